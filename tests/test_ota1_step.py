import numpy as np
import pytest

import ota1_step
import wave
from conftest import write_record

VDD = 1.8
EDGE = 130e-9
STOP = 340e-9
NAMES = ["time", "v(x1p)", "v(x1n)", "v(xdut.sump)", "v(xdut.sumn)", "v(ph2)", "v(vbnc1)",
         "v(xdut.xota.fold_p)", "v(xdut.xota.fold_n)"]
FOLD = 0.28


def timeline(step=0.05e-9):
    return np.arange(0.0, STOP + step / 2, step)


def synthetic(path, tau=5e-9, start=0.25, final=-0.125, sums=((0.1, 0.7), (0.5, 1.1)),
              fold_rise=(0.09, 0.05), out_dip=(0.0, 0.0)):
    """x1 settles exponentially from start to final (differential) after ph2 rises at EDGE.

    Each folding node rises by fold_rise for 10 ns after the edge; each output dips by out_dip from 0.5 to 5 ns after it.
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
    fold_p = FOLD + fold_rise[0] * kick
    fold_n = FOLD + fold_rise[1] * kick
    out_p = 0.9 + diff / 2 - out_dip[0] * dip
    out_n = 0.9 - diff / 2 - out_dip[1] * dip
    columns = [time, out_p, out_n, sum_p, sum_n, phase2, np.full_like(time, 0.85), fold_p, fold_n]
    return wave.read(write_record(path, NAMES, columns))


def write_raw(path, vectors, points=None):
    """Write vectors (name to array, time first) as an ngspice ASCII raw file."""
    names = list(vectors)
    count = len(names)
    points = len(vectors[names[0]]) if points is None else points
    with open(path, "w") as handle:
        handle.write("Title: test\nPlotname: Transient Analysis\nFlags: real\n")
        handle.write(f"No. Variables: {count}\nNo. Points: {points}\nVariables:\n")
        for index, name in enumerate(names):
            handle.write(f"\t{index}\t{name}\t{'time' if index == 0 else 'current'}\n")
        handle.write("Values:\n")
        for row in range(len(vectors[names[0]])):
            handle.write(f" {row}\t{vectors[names[0]][row]:.9e}\n")
            for name in names[1:]:
                handle.write(f"\t{vectors[name][row]:.9e}\n")
    return str(path)


def device(unit, model):
    return f"i(@m.xdut.xota.x{unit}.msky130_fd_pr__{model}[id])"


def branch_vectors(time, direct=(20e-6, 12e-6), slew=(50e-6, 60e-6), fold=(3e-6, 7e-6)):
    """Unit currents: every unit 2.5 uA at rest; in the 30 ns after EDGE the named branches move."""
    after = (time >= EDGE) & (time < EDGE + 30e-9)
    models = {"mt": "pfet_01v8", "ma": "pfet_01v8_lvt", "mb": "pfet_01v8_lvt", "md": "nfet_01v8_lvt",
              "mm": "nfet_01v8_lvt", "mf": "nfet_01v8", "mc": "nfet_01v8_lvt", "mq": "pfet_01v8",
              "ml": "pfet_01v8", "mk": "pfet_01v8"}
    vectors = {"time": time}
    for group, units in ota1_step.UNITS.items():
        model = models[group[:2]]
        names = [group] if units == 1 and group[:2] in ("mb", "md", "mc", "mq") else \
            [f"{group}{index}" for index in range(1, units + 1)]
        for name in names:
            vectors[device(name, model)] = np.full_like(time, 2.5e-6)
    load = 60e-6
    for index, side in enumerate("pn"):
        vectors[device(f"mb{side}", models["mb"])] = np.where(after, direct[index], 2.5e-6)
        vectors[device(f"mc{side}", models["mc"])] = np.where(after, fold[index], load)
        vectors[device(f"mq{side}", models["mq"])] = np.where(after, fold[index] + slew[index], load)
    return vectors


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
    print("least cascode drain-source voltage, worst side either way round")
    first = ota1_step.measure(synthetic(tmp_path / "a.dat", fold_rise=(0.0, 0.0), out_dip=(0.5, 0.1)))
    second = ota1_step.measure(synthetic(tmp_path / "b.dat", fold_rise=(0.0, 0.0), out_dip=(0.1, 0.5)))
    # p side lowest at the dip's last sample (4.95 ns), n side at its first (0.5 ns)
    late = -0.125 + 0.375 * np.exp(-0.99)
    early = -0.125 + 0.375 * np.exp(-0.1)
    assert first["fold_vds_min_mv"] == pytest.approx((0.9 + late / 2 - 0.5 - FOLD) * 1e3, abs=1)
    assert second["fold_vds_min_mv"] == pytest.approx((0.9 - early / 2 - 0.5 - FOLD) * 1e3, abs=1)


def test_fold_rise_in_both_orders(tmp_path):
    print("folding-node rise, worst side either way round")
    first = ota1_step.measure(synthetic(tmp_path / "a.dat", fold_rise=(0.09, 0.05)))
    second = ota1_step.measure(synthetic(tmp_path / "b.dat", fold_rise=(0.05, 0.09)))
    for figures in (first, second):
        assert figures["fold_rise_mv"] == pytest.approx(90, abs=0.5)


def test_summing_node_extremes_in_both_orders(tmp_path):
    print("summing-node range over both nodes, either way round")
    first = ota1_step.measure(synthetic(tmp_path / "a.dat", sums=((0.1, 0.7), (0.5, 1.1))))
    second = ota1_step.measure(synthetic(tmp_path / "b.dat", sums=((0.3, 1.1), (0.1, 0.8))))
    for figures in (first, second):
        assert figures["sum_min_v"] == pytest.approx(0.1)
        assert figures["sum_max_v"] == pytest.approx(1.1)


def test_branch_currents_in_both_orders(tmp_path):
    print("slew, folding minimum and direct peak take the worse side, either way round")
    waves = synthetic(tmp_path / "s.dat")
    time = waves["time"]
    first = ota1_step.read_raw(write_raw(tmp_path / "a.raw", branch_vectors(time)))
    second = ota1_step.read_raw(write_raw(tmp_path / "b.raw", branch_vectors(
        time, direct=(12e-6, 20e-6), slew=(60e-6, 50e-6), fold=(7e-6, 3e-6))))
    for raw in (first, second):
        figures = ota1_step.measure(waves, raw)
        assert figures["slew_ua"] == pytest.approx(50, abs=0.01)
        assert figures["fold_min_ua"] == pytest.approx(3, abs=0.01)
        assert figures["direct_peak_ua"] == pytest.approx(20, abs=0.01)
        assert figures["tail_ua"] == pytest.approx(16 * 2.5, abs=0.01)
        assert figures["load_p_ua"] == pytest.approx(30 * 2.5, abs=0.01)


def test_missing_unit_fails(tmp_path):
    print("a record with one tail unit missing must fail")
    waves = synthetic(tmp_path / "s.dat")
    vectors = branch_vectors(waves["time"])
    del vectors[device("mt16", "pfet_01v8")]
    with pytest.raises(wave.MeasureError, match="units"):
        ota1_step.measure(waves, ota1_step.read_raw(write_raw(tmp_path / "m.raw", vectors)))


def test_no_device_currents_gives_node_figures_only(tmp_path):
    print("an extracted record without device currents keeps the node figures")
    waves = synthetic(tmp_path / "s.dat")
    raw = ota1_step.read_raw(write_raw(tmp_path / "e.raw", {"time": waves["time"], "v(x1p)": waves["v(x1p)"]}))
    figures = ota1_step.measure(waves, raw)
    assert "fold_vds_min_mv" in figures and "tail_ua" not in figures


def test_short_raw_fails(tmp_path):
    print("a raw file with fewer values than its header promises must fail")
    waves = synthetic(tmp_path / "s.dat")
    path = write_raw(tmp_path / "s.raw", {"time": waves["time"], "x": waves["v(x1p)"]},
                     points=len(waves["time"]) + 1)
    with pytest.raises(wave.MeasureError):
        ota1_step.read_raw(path)


def test_garbled_raw_fails(tmp_path):
    print("a raw file with text in its values must fail")
    path = tmp_path / "g.raw"
    path.write_text("No. Variables: 2\nNo. Points: 1\nVariables:\n\t0\ttime\ttime\n\t1\tx\tcurrent\n"
                    "Values:\n 0\t0.0\n\tnonsense\n")
    with pytest.raises(wave.MeasureError):
        ota1_step.read_raw(str(path))


def test_missing_raw_fails(tmp_path):
    print("no raw file must fail")
    with pytest.raises(wave.MeasureError):
        ota1_step.read_raw(str(tmp_path / "none.raw"))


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


def test_missing_file_fails(tmp_path):
    print("no record must fail")
    with pytest.raises(wave.MeasureError):
        wave.read(str(tmp_path / "none.dat"))


def test_garbled_file_fails(tmp_path):
    print("a garbled record must fail")
    path = tmp_path / "g.dat"
    path.write_text("time v(x1p)\n0 0.9\n1e-9 nonsense\n")
    with pytest.raises(wave.MeasureError):
        wave.read(str(path))


def test_missing_vector_fails(tmp_path):
    print("a record without the folding nodes must fail")
    time = np.linspace(0, STOP, 2000)
    diff = np.where(time > EDGE + 2e-9, -0.125, 0.25)
    path = write_record(tmp_path / "m.dat", ["time", "v(x1p)", "v(x1n)", "v(ph2)"],
                        [time, 0.9 + diff / 2, 0.9 - diff / 2, np.where(time > EDGE, VDD, 0.0)])
    with pytest.raises(wave.MeasureError, match="fold"):
        ota1_step.measure(wave.read(path))
