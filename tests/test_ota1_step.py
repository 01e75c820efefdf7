import os
import re
import subprocess
import sys

import numpy as np
import pytest

import ota1_step
import wave
from conftest import write_record

POST = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches", "post", "ota1_step.py")
VDD = 1.8
EDGE = 130e-9
STOP = 340e-9
NAMES = ["time", "v(x1p)", "v(x1n)", "v(xdut.sump)", "v(xdut.sumn)", "v(ph2)", "v(vbnc1)",
         "v(xdut.xota.casp)", "v(xdut.xota.casn)"]
CAS = 0.38
SHEET = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "xschem", "ota1.sch")

# ota1's branch devices in xschem/ota1.sch, each one instance with mult units, and their models
SCHEMATIC = {
    "mt": 32, "mpp": 40, "mpn": 40, "mfp": 40, "mfn": 40, "mcp": 1, "mcn": 1, "mqp": 1, "mqn": 1,
    "mlp": 16, "mln": 16, "mkp": 8, "mkn": 8,
}
MODELS = {"mt": "pfet_01v8", "mp": "pfet_01v8_lvt", "mf": "nfet_01v8", "mc": "nfet_01v8_lvt",
          "mq": "pfet_01v8", "ml": "pfet_01v8", "mk": "pfet_01v8"}
VBP1 = "@m.xbias.xmp_vbp1.msky130_fd_pr__pfet_01v8[id]"
VBN1 = "@m.xbias.xmn_vbn1.msky130_fd_pr__nfet_01v8[id]"


def timeline(step=0.05e-9):
    return np.arange(0.0, STOP + step / 2, step)


def node_waves(tau=5e-9, start=0.25, final=-0.125, sums=((0.1, 0.7), (0.5, 1.1)), cas_rise=(0.09, 0.05),
               out_dip=(0.0, 0.0)):
    """x1 settles exponentially from start to final (differential) after ph2 rises at EDGE.

    Each n cascode's source rises by cas_rise for 10 ns after the edge; each output dips by out_dip from
    0.5 to 5 ns after it.
    """
    time = timeline()
    after = time >= EDGE
    diff = np.where(after, final + (start - final) * np.exp(-(time - EDGE) / tau), start)
    phase2 = np.where(after, VDD, 0.0)
    burst = np.where(after & (time < EDGE + 30e-9), 1.0, 0.0)
    spike = after & (time < EDGE + 1e-9)
    (low_p, high_p), (low_n, high_n) = sums
    sum_p = np.where(spike, low_p, 0.6 - 0.15 * burst)
    sum_n = np.where(spike, high_n, 0.6 + 0.15 * burst)
    sum_p = np.where(after & (time > EDGE + 40e-9) & (time < EDGE + 41e-9), high_p, sum_p)
    sum_n = np.where(after & (time > EDGE + 40e-9) & (time < EDGE + 41e-9), low_n, sum_n)
    kick = after & (time < EDGE + 10e-9)
    dip = (time >= EDGE + 0.5e-9) & (time < EDGE + 5e-9)
    cas_p = CAS + cas_rise[0] * kick
    cas_n = CAS + cas_rise[1] * kick
    out_p = 0.9 + diff / 2 - out_dip[0] * dip
    out_n = 0.9 - diff / 2 - out_dip[1] * dip
    columns = [time, out_p, out_n, sum_p, sum_n, phase2, np.full_like(time, 0.85), cas_p, cas_n]
    return dict(zip(NAMES, columns))


def write_waves(path, waves):
    return write_record(path, list(waves), list(waves.values()))


def synthetic(path, **options):
    return wave.read(write_waves(path, node_waves(**options)))


def device(name):
    return f"@m.xdut.xota.x{name}.msky130_fd_pr__{MODELS[name[:2]]}[id]"


def branch_vectors(time, pair=(300e-6, 120e-6), slew=(50e-6, 60e-6), fold=(3e-6, 7e-6), unit=2.5e-6,
                   references=(2.5e-6, 2.5e-6)):
    """Each mirror its units times unit at rest, the pair 40 uA a side, each cascode 60 uA; in the 30 ns
    after EDGE the pair, the n cascodes (fold) and the p cascodes (fold + slew) move."""
    after = (time >= EDGE) & (time < EDGE + 30e-9)
    vectors = {name: np.full_like(time, units * unit) for name, units in
               ((device(group), units) for group, units in SCHEMATIC.items())}
    for index, side in enumerate("pn"):
        vectors[device(f"mp{side}")] = np.where(after, pair[index], 40e-6)
        vectors[device(f"mc{side}")] = np.where(after, fold[index], 60e-6)
        vectors[device(f"mq{side}")] = np.where(after, fold[index] + slew[index], 60e-6)
    vectors[VBP1] = np.full_like(time, references[0])
    vectors[VBN1] = np.full_like(time, references[1])
    return vectors


def branch_record(path, **options):
    """The record of the ota1_branches deck: the step's nodes and every unit's current."""
    waves = node_waves()
    waves.update(branch_vectors(waves["time"], **options))
    return wave.read(write_waves(path, waves))


def run_post(folder, *arguments):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, POST, *arguments], env=env, capture_output=True, text=True)


def printed(output):
    figures = {}
    for line in output.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return figures


def test_known_settling(tmp_path):
    # 0.01 % of the step: 9.21 time constants after the edge
    print("settling of a 5 ns exponential")
    figures = ota1_step.measure(synthetic(tmp_path / "s.dat", tau=5e-9))
    assert figures["settle_ns"] == pytest.approx(5 * np.log(1e4), abs=0.1)


def test_factor_of_two_shows(tmp_path):
    print("a 10 ns exponential takes twice as long")
    figures = ota1_step.measure(synthetic(tmp_path / "s.dat", tau=10e-9))
    assert figures["settle_ns"] == pytest.approx(10 * np.log(1e4), abs=0.2)


def test_step_printed(tmp_path):
    print("initial, final and step of the intended -0.375 V step")
    figures = ota1_step.measure(synthetic(tmp_path / "s.dat"))
    assert figures["initial_v"] == pytest.approx(0.25, abs=1e-4)
    assert figures["final_v"] == pytest.approx(-0.125, abs=1e-4)
    assert figures["step_v"] == pytest.approx(-0.375, abs=1e-4)


def test_step_within_five_percent_passes(tmp_path):
    print("a step 4 % short still gives a figure")
    figures = ota1_step.measure(synthetic(tmp_path / "s.dat", final=-0.11))
    assert figures["step_v"] == pytest.approx(-0.36, abs=1e-4)


def test_short_step_fails(tmp_path):
    print("a step 6 % short gives no figure")
    with pytest.raises(wave.MeasureError, match="intended"):
        ota1_step.measure(synthetic(tmp_path / "s.dat", final=-0.1025))


def test_decision_slip_fails(tmp_path):
    print("the +0.125 V step of a swapped decision gives no figure")
    with pytest.raises(wave.MeasureError, match="intended"):
        ota1_step.measure(synthetic(tmp_path / "s.dat", start=-0.25, final=-0.125))


def test_step_of_the_other_sign_fails(tmp_path):
    print("swapped outputs give +0.375 V and no figure")
    waves = synthetic(tmp_path / "s.dat")
    waves["v(x1p)"], waves["v(x1n)"] = waves["v(x1n)"].copy(), waves["v(x1p)"].copy()
    with pytest.raises(wave.MeasureError, match="intended"):
        ota1_step.measure(waves)


def test_cascode_voltage_in_both_orders(tmp_path):
    print("least cascode drain-source voltage (output to cascode source), worst side either way round")
    first = ota1_step.measure(synthetic(tmp_path / "a.dat", cas_rise=(0.0, 0.0), out_dip=(0.4, 0.1)))
    second = ota1_step.measure(synthetic(tmp_path / "b.dat", cas_rise=(0.0, 0.0), out_dip=(0.1, 0.4)))
    # p side lowest at the dip's last sample (4.95 ns), n side at its first (0.5 ns)
    late = -0.125 + 0.375 * np.exp(-0.99)
    early = -0.125 + 0.375 * np.exp(-0.1)
    assert first["fold_vds_min_mv"] == pytest.approx((0.9 + late / 2 - 0.4 - CAS) * 1e3, abs=1)
    assert second["fold_vds_min_mv"] == pytest.approx((0.9 - early / 2 - 0.4 - CAS) * 1e3, abs=1)


def test_cascode_voltage_follows_the_source(tmp_path):
    print("a cascode source that rises with the kick lowers the drain-source voltage by as much")
    flat = ota1_step.measure(synthetic(tmp_path / "a.dat", cas_rise=(0.0, 0.0), out_dip=(0.0, 0.3)))
    risen = ota1_step.measure(synthetic(tmp_path / "b.dat", cas_rise=(0.0, 0.1), out_dip=(0.0, 0.3)))
    assert flat["fold_vds_min_mv"] - risen["fold_vds_min_mv"] == pytest.approx(100, abs=1)


def test_cas_rise_in_both_orders(tmp_path):
    print("cascode-source rise, worst side either way round")
    first = ota1_step.measure(synthetic(tmp_path / "a.dat", cas_rise=(0.09, 0.05)))
    second = ota1_step.measure(synthetic(tmp_path / "b.dat", cas_rise=(0.05, 0.09)))
    for figures in (first, second):
        assert figures["cas_rise_mv"] == pytest.approx(90, abs=0.5)


def test_summing_node_extremes_in_both_orders(tmp_path):
    print("summing-node range over both nodes, either way round")
    first = ota1_step.measure(synthetic(tmp_path / "a.dat", sums=((0.1, 0.7), (0.5, 1.1))))
    second = ota1_step.measure(synthetic(tmp_path / "b.dat", sums=((0.3, 1.1), (0.1, 0.8))))
    for figures in (first, second):
        assert figures["sum_min_v"] == pytest.approx(0.1)
        assert figures["sum_max_v"] == pytest.approx(1.1)


def test_branch_currents_in_both_orders(tmp_path):
    print("slew, folding minimum and input peak take the worse side, either way round")
    first = ota1_step.measure(branch_record(tmp_path / "a.dat"), branches=True)
    second = ota1_step.measure(branch_record(tmp_path / "b.dat", pair=(120e-6, 300e-6), slew=(60e-6, 50e-6),
                                             fold=(7e-6, 3e-6)), branches=True)
    for figures in (first, second):
        assert figures["slew_ua"] == pytest.approx(50, abs=0.01)
        assert figures["fold_min_ua"] == pytest.approx(3, abs=0.01)
        assert figures["input_peak_ua"] == pytest.approx(300, abs=0.01)
    assert (first["slew_p_ua"], first["slew_n_ua"]) == pytest.approx((50, 60), abs=0.01)
    assert (second["slew_p_ua"], second["slew_n_ua"]) == pytest.approx((60, 50), abs=0.01)


def test_branch_sums_and_minima(tmp_path):
    print("each branch is its device's current at rest, and its least over the record")
    figures = ota1_step.measure(branch_record(tmp_path / "s.dat"), branches=True)
    rest = {"tail": 80, "input_p": 40, "input_n": 40, "sink_p": 100, "sink_n": 100,
            "ncascode_n": 60, "pcascode_p": 60, "fixed_load_n": 40, "cmfb_load_p": 20}
    for name, value in rest.items():
        assert figures[f"{name}_ua"] == pytest.approx(value, abs=0.01), name
    assert figures["ncascode_p_min_ua"] == pytest.approx(3, abs=0.01)
    assert figures["ncascode_n_min_ua"] == pytest.approx(7, abs=0.01)
    assert figures["pcascode_n_min_ua"] == pytest.approx(60, abs=0.01)
    assert figures["input_n_min_ua"] == pytest.approx(40, abs=0.01)


def test_supply_current(tmp_path):
    print("ota1 draws the tail and the four loads from vdd")
    figures = ota1_step.measure(branch_record(tmp_path / "s.dat", unit=2e-6), branches=True)
    # 32 + 2 x (16 + 8) units of 2 uA
    assert figures["ota1_ua"] == pytest.approx(160, abs=0.01)


def test_full_scale_step_needs_its_intended_step(tmp_path):
    print("the -0.5 V step of ota1_step_fs: a figure with --step -0.5, none with the default -0.375")
    waves = synthetic(tmp_path / "s.dat", start=0.0, final=-0.5)
    figures = ota1_step.measure(waves, intended=-0.5)
    assert figures["step_v"] == pytest.approx(-0.5, abs=1e-4)
    assert figures["settle_ns"] == pytest.approx(5 * np.log(1e4), abs=0.1)
    with pytest.raises(wave.MeasureError, match="intended -0.375"):
        ota1_step.measure(waves)


def test_half_scale_step_refused_at_full_scale(tmp_path):
    print("the -0.375 V step is 25 % short of -0.5 V: no figure with --step -0.5")
    with pytest.raises(wave.MeasureError, match="intended -0.5"):
        ota1_step.measure(synthetic(tmp_path / "s.dat"), intended=-0.5)


def test_script_takes_the_intended_step(tmp_path):
    print("the script with --step -0.5 prints the settling of a -0.5 V step, and fails without it")
    write_waves(tmp_path / "ota1_step.dat", node_waves(start=0.0, final=-0.5, tau=4e-9))
    result = run_post(tmp_path, "--step", "-0.5")
    assert result.returncode == 0, result.stderr
    assert printed(result.stdout)["settle_ns"] == pytest.approx(4 * np.log(1e4), abs=0.1)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "intended -0.375" in result.stdout + result.stderr


def test_unit_counts_match_the_schematic():
    print("the post script's unit counts are the mult of each branch device in xschem/ota1.sch")
    sheet = open(SHEET).read()
    for name, (device, units) in ota1_step.GROUPS.items():
        match = re.search(r"\{name=" + device + r" [^}]*?\bmult=(\d+)", sheet, re.IGNORECASE)
        assert match is not None, device
        assert int(match.group(1)) == units, (name, match.group(1), units)
    assert set(SCHEMATIC) == {device for device, _ in ota1_step.GROUPS.values()}


def test_mirror_ratios(tmp_path):
    print("each mirror against its unit count times the reference it copies")
    figures = ota1_step.measure(branch_record(tmp_path / "s.dat", references=(2e-6, 5e-6)), branches=True)
    assert figures["ref_vbp1_ua"] == pytest.approx(2, abs=0.001)
    assert figures["ref_vbn1_ua"] == pytest.approx(5, abs=0.001)
    # 32, 16 and 8 units of 2.5 uA against 2 uA, 40 units of 2.5 uA against 5 uA
    for name in ("tail", "fixed_load_p", "fixed_load_n", "cmfb_load_p", "cmfb_load_n"):
        assert figures[f"{name}_ratio"] == pytest.approx(1.25, abs=1e-4), name
    for side in "pn":
        assert figures[f"sink_{side}_ratio"] == pytest.approx(0.5, abs=1e-4)
    assert "input_p_ratio" not in figures and "ncascode_p_ratio" not in figures


@pytest.mark.parametrize("change, message", [
    (lambda vectors: vectors.pop(device("mt")), "missing"),
    (lambda vectors: vectors.pop(device("mqn")), "missing"),
    (lambda vectors: vectors.update({"@m.xdut.xota.xmkp.msky130_fd_pr__nfet_01v8[id]": vectors[device("mkp")]}),
     "twice"),
    (lambda vectors: vectors.update({"@m.xdut.xota.xmxp.msky130_fd_pr__pfet_01v8[id]": vectors[VBP1]}), "unknown"),
    (lambda vectors: vectors.update({VBN1: np.zeros_like(vectors[VBN1])}), "vbn1 reference"),
    (lambda vectors: vectors.pop(VBP1), "xmp_vbp1"),
])
def test_wrong_device_set_fails(tmp_path, change, message):
    print("a missing or doubled device, an unknown device or a dead or missing reference must fail")
    waves = node_waves()
    vectors = branch_vectors(waves["time"])
    change(vectors)
    waves.update(vectors)
    with pytest.raises(wave.MeasureError, match=message):
        ota1_step.measure(wave.read(write_waves(tmp_path / "s.dat", waves)), branches=True)


def test_phase2_fall_ends_the_window(tmp_path):
    print("a cascode-source rise after ph2 falls is not counted")
    waves = node_waves()
    time = waves["time"]
    waves["v(ph2)"] = np.where(time > EDGE + 150e-9, 0.0, waves["v(ph2)"])
    late = (time > EDGE + 160e-9) & (time < EDGE + 170e-9)
    waves["v(xdut.xota.casp)"] = waves["v(xdut.xota.casp)"] + 0.2 * late
    figures = ota1_step.measure(wave.read(write_waves(tmp_path / "s.dat", waves)))
    assert figures["cas_rise_mv"] == pytest.approx(90, abs=0.5)


def test_script_with_branches_prints_every_branch(tmp_path):
    print("--branches reads ota1_branches.dat and prints every branch with the node figures")
    waves = node_waves()
    waves.update(branch_vectors(waves["time"]))
    write_waves(tmp_path / "ota1_branches.dat", waves)
    result = run_post(tmp_path, "--branches")
    assert result.returncode == 0, result.stdout + result.stderr
    figures = printed(result.stdout)
    assert figures["tail_ua"] == pytest.approx(80, abs=0.01)
    assert figures["fixed_load_p_ua"] == pytest.approx(40, abs=0.01)
    assert figures["settle_ns"] == pytest.approx(5 * np.log(1e4), abs=0.1)
    for name in ota1_step.GROUPS:
        assert f"{name}_min_ua" in figures


def test_script_without_branches_never_reads_them(tmp_path):
    print("without --branches a garbled ota1_branches.dat beside the record is not read")
    write_waves(tmp_path / "ota1_step.dat", node_waves())
    (tmp_path / "ota1_branches.dat").write_text("nonsense\n")
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = printed(result.stdout)
    assert figures["step_v"] == pytest.approx(-0.375, abs=1e-4)
    assert not any(name.endswith("_ua") for name in figures)


@pytest.mark.parametrize("arguments, files, message", [
    (["--branches"], {"ota1_step.dat": "nodes"}, "ota1_branches.dat: no such file"),
    (["--branches"], {"ota1_branches.dat": "nodes"}, "no ota1 device currents"),
    (["--branches"], {"ota1_branches.dat": "garbled"}, "ota1_branches.dat"),
    ([], {"ota1_branches.dat": "branches"}, "ota1_step.dat: no such file"),
    ([], {"ota1_step.dat": "garbled"}, "ota1_step.dat"),
])
def test_script_fails_on_a_missing_or_garbled_record(tmp_path, arguments, files, message):
    print("the record the flag asks for must be there, whole, with what it should hold")
    for name, content in files.items():
        waves = node_waves()
        if content == "garbled":
            (tmp_path / name).write_text("time v(x1p)\n0 0.9\n1e-9 nonsense\n")
            continue
        if content == "branches":
            waves.update(branch_vectors(waves["time"]))
        write_waves(tmp_path / name, waves)
    result = run_post(tmp_path, *arguments)
    assert result.returncode != 0
    assert message in result.stdout


def test_unsettled_record_fails(tmp_path):
    print("a record that ends before settling must fail")
    with pytest.raises(wave.MeasureError):
        ota1_step.measure(synthetic(tmp_path / "s.dat", tau=200e-9))


def test_missing_phase_fails(tmp_path):
    print("a ph2 that never switches must fail")
    waves = synthetic(tmp_path / "s.dat")
    waves["v(ph2)"] = np.zeros_like(waves["v(ph2)"])
    with pytest.raises(wave.MeasureError):
        ota1_step.measure(waves)


def test_missing_vector_fails(tmp_path):
    print("a record without the cascode sources must fail")
    time = np.linspace(0, STOP, 2000)
    diff = np.where(time > EDGE + 2e-9, -0.125, 0.25)
    path = write_record(tmp_path / "m.dat", ["time", "v(x1p)", "v(x1n)", "v(ph2)"],
                        [time, 0.9 + diff / 2, 0.9 - diff / 2, np.where(time > EDGE, VDD, 0.0)])
    with pytest.raises(wave.MeasureError, match="cas"):
        ota1_step.measure(wave.read(path))


def slew_waves(tau=5e-9, slew=40e6, kick=0.6, start=0.25, final=-0.125):
    """x1 kicks by kick against the step 0.5 ns after ph2 rises at EDGE, slews at slew (V/s) until it is
    within slew * tau of final, then settles with tau; the summing nodes differ by 0.5 V while it slews."""
    waves = node_waves(start=start, final=final)
    time = waves["time"]
    step = final - start
    direction = np.sign(step)
    behind = abs(step) + kick
    kicked = EDGE + 0.5e-9
    slewing_end = kicked + (behind - slew * tau) / slew
    error = np.where(time < slewing_end, behind - slew * (time - kicked),
                     slew * tau * np.exp(-(time - slewing_end) / tau))
    diff = np.where(time >= kicked, final - direction * error, start)
    steered = (time >= kicked) & (time < slewing_end)
    waves["v(x1p)"] = 0.9 + diff / 2
    waves["v(x1n)"] = 0.9 - diff / 2
    waves["v(xdut.sump)"] = np.where(steered, 0.35, 0.6)
    waves["v(xdut.sumn)"] = np.where(steered, 0.85, 0.6)
    return waves


def test_settling_terms_known(tmp_path):
    print("kick, slew rate and time constant of a slew-then-settle step read back")
    waves = wave.read(write_waves(tmp_path / "s.dat", slew_waves(tau=5e-9, slew=40e6, kick=0.6)))
    figures = ota1_step.measure(waves)
    assert figures["tau_ns"] == pytest.approx(5.0, rel=0.02)
    assert figures["slew_v_per_us"] == pytest.approx(40.0, rel=0.02)
    assert figures["kick_ratio"] == pytest.approx(0.6 / 0.375, rel=0.02)


def test_settling_terms_factor_of_two(tmp_path):
    print("twice the time constant and half the slew rate read as such")
    waves = wave.read(write_waves(tmp_path / "s.dat", slew_waves(tau=10e-9, slew=20e6, kick=0.3)))
    figures = ota1_step.measure(waves)
    assert figures["tau_ns"] == pytest.approx(10.0, rel=0.02)
    assert figures["slew_v_per_us"] == pytest.approx(20.0, rel=0.02)
    assert figures["kick_ratio"] == pytest.approx(0.3 / 0.375, rel=0.02)


def test_settling_terms_of_a_step_the_other_way(tmp_path):
    print("a rising step gives the same terms: the kick is measured against the step's own direction")
    waves = slew_waves(tau=5e-9, slew=40e6, kick=0.6, start=-0.25, final=0.125)
    figures = ota1_step.settling_terms(wave.read(write_waves(tmp_path / "s.dat", waves)), EDGE, STOP)
    assert figures["tau_ns"] == pytest.approx(5.0, rel=0.02)
    assert figures["slew_v_per_us"] == pytest.approx(40.0, rel=0.02)
    assert figures["kick_ratio"] == pytest.approx(1.6, rel=0.02)


def test_kick_towards_the_final_value_is_no_kick(tmp_path):
    print("a jump towards the final value is not read as a kick")
    waves = slew_waves(kick=0.6)
    diff = waves["v(x1p)"] - waves["v(x1n)"]
    # mirror the kick: jump 0.2 V towards final and slew from there
    time = waves["time"]
    diff = np.where((time >= EDGE + 0.5e-9) & (diff > 0.05), 0.05, diff)
    waves["v(x1p)"], waves["v(x1n)"] = 0.9 + diff / 2, 0.9 - diff / 2
    figures = ota1_step.settling_terms(wave.read(write_waves(tmp_path / "s.dat", waves)), EDGE, STOP)
    assert figures["kick_ratio"] == pytest.approx(0.0, abs=1e-6)


def test_ringing_in_the_fitting_band_fails(tmp_path):
    print("an approach that rings through the final value gives no time constant")
    waves = node_waves(tau=5e-9)
    time = waves["time"]
    diff = waves["v(x1p)"] - waves["v(x1n)"]
    after = time >= EDGE
    diff = np.where(after, -0.125 + 0.375 * np.exp(-(time - EDGE) / 5e-9) * np.cos(2 * np.pi * (time - EDGE) / 8e-9), diff)
    waves["v(x1p)"], waves["v(x1n)"] = 0.9 + diff / 2, 0.9 - diff / 2
    with pytest.raises(wave.MeasureError, match="rings"):
        ota1_step.settling_terms(wave.read(write_waves(tmp_path / "s.dat", waves)), EDGE, STOP)


def test_small_overshoot_fits_the_approach(tmp_path):
    print("one overshoot of 0.045 % of the step after an exponential approach: tau from the approach")
    waves = node_waves(tau=5e-9)
    time = waves["time"]
    diff = waves["v(x1p)"] - waves["v(x1n)"]
    final = -0.125
    cross = EDGE + 5e-9 * np.log(0.375 / (1.2e-3 * 0.375))
    bump = 0.375 * 4.5e-4 * np.sin(np.pi * np.clip((time - cross) / 6e-9, 0, 1))
    diff = np.where(time >= cross, final - bump, diff)
    waves["v(x1p)"], waves["v(x1n)"] = 0.9 + diff / 2, 0.9 - diff / 2
    figures = ota1_step.settling_terms(wave.read(write_waves(tmp_path / "s.dat", waves)), EDGE, STOP)
    assert figures["tau_ns"] == pytest.approx(5.0, rel=0.05)


def test_large_overshoot_still_fails(tmp_path):
    print("the same shape with an overshoot of 0.2 % of the step is ringing, and gives no time constant")
    waves = node_waves(tau=5e-9)
    time = waves["time"]
    diff = waves["v(x1p)"] - waves["v(x1n)"]
    cross = EDGE + 5e-9 * np.log(0.375 / (1.2e-3 * 0.375))
    bump = 0.375 * 2e-3 * np.sin(np.pi * np.clip((time - cross) / 6e-9, 0, 1))
    diff = np.where(time >= cross, -0.125 - bump, diff)
    waves["v(x1p)"], waves["v(x1n)"] = 0.9 + diff / 2, 0.9 - diff / 2
    with pytest.raises(wave.MeasureError, match="rings"):
        ota1_step.settling_terms(wave.read(write_waves(tmp_path / "s.dat", waves)), EDGE, STOP)


def test_no_slewing_fails(tmp_path):
    print("summing nodes that never part give no slew rate")
    waves = slew_waves()
    waves["v(xdut.sump)"] = np.full_like(waves["time"], 0.6)
    waves["v(xdut.sumn)"] = np.full_like(waves["time"], 0.6)
    with pytest.raises(wave.MeasureError, match="slew"):
        ota1_step.settling_terms(wave.read(write_waves(tmp_path / "s.dat", waves)), EDGE, STOP)


def test_coarse_record_fails(tmp_path):
    print("a record with too few samples in the fitting band gives no time constant")
    waves = slew_waves()
    keep = np.zeros(waves["time"].size, dtype=bool)
    keep[::200] = True
    keep[waves["time"] < EDGE + 20e-9] = True
    keep[-100:] = True
    thinned = {name: values[keep] for name, values in waves.items()}
    with pytest.raises(wave.MeasureError, match="fitting band"):
        ota1_step.settling_terms(wave.read(write_waves(tmp_path / "s.dat", thinned)), EDGE, STOP)
