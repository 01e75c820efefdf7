import os
import subprocess
import sys

import numpy as np
import pytest

import clkgen_timing
import wave
from conftest import logic_wave, write_record

VDD = 1.8
EDGE = 0.2e-9
NS = 1e-9
# delays in ns from clk falling (first group) and clk rising (second group)
NOMINAL = {"ph1e_fall": 0.6, "phc_rise": 0.8, "ph1_fall": 2.0, "ph2_rise": 6.5, "phc_fall": 8.0,
           "ph2e_fall": 0.6, "ph2_fall": 2.0, "ph1_rise": 6.5, "ph1e_rise": 6.5}
# chop and chopb delays in ns from the trigger (ph2 falling unless told), one pair a period, repeated
CHOP = [(0.6, 0.65)]
RAMP_END = 300 * NS
POST = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches", "post", "clkgen_timing.py")
# phase 2 is clk low, so ph2 and ph2e start high and fall one delay after each clk rise
STARTS_HIGH = ("ph2", "ph2e")


def level(time, initial, events, edge=EDGE):
    return logic_wave(time, initial, events, VDD, edge)


def phases(time, rises, falls, period, d, skews, chop, on="ph2_fall", skip=(), glitch=(), extra_phc=False,
           chop_edges=(EDGE, EDGE)):
    """Ideal phases of one clock generator, its complements late by skews[name] ns, and its chopper clock.

    chop and chopb toggle after each edge named by on (ph2_fall, ph2_rise or ph1_rise) by the period's
    pair of delays, except in the periods listed in skip; glitch lists moments of a 1 ns chop pulse;
    chop_edges are the lengths of chop's and chopb's ramps.
    """
    events = {name: [] for name in ("ph1", "ph1e", "ph2", "ph2e", "phc")}
    events["ph2"].append((rises[0] + d["ph2_fall"] * NS, 0))
    events["ph2e"].append((rises[0] + d["ph2e_fall"] * NS, 0))
    for rise, fall in zip(rises, falls):
        events["ph1"] += [(rise + d["ph1_rise"] * NS, 1), (fall + d["ph1_fall"] * NS, 0)]
        events["ph1e"] += [(rise + d["ph1e_rise"] * NS, 1), (fall + d["ph1e_fall"] * NS, 0)]
        events["ph2"] += [(fall + d["ph2_rise"] * NS, 1), (rise + period + d["ph2_fall"] * NS, 0)]
        events["ph2e"] += [(fall + d["ph2_rise"] * NS, 1), (rise + period + d["ph2e_fall"] * NS, 0)]
        events["phc"] += [(fall + d["phc_rise"] * NS, 1), (fall + d["phc_fall"] * NS, 0)]
        if extra_phc:
            events["phc"] += [(rise + period + 3 * NS, 1), (rise + period + 4 * NS, 0)]
    columns = {}
    for name in events:
        initial = 1 if name in STARTS_HIGH else 0
        columns[name] = level(time, initial, events[name])
        if name != "phc":
            late = [(moment + skews.get(name, 0) * NS, 1 - high) for moment, high in events[name]]
            columns[f"{name}b"] = level(time, 1 - initial, late)
    toggles = {"chop": [], "chopb": []}
    state = 0
    triggers = {"ph2_fall": [rise + d["ph2_fall"] * NS for rise in rises],
                "ph2_rise": [fall + d["ph2_rise"] * NS for fall in falls],
                "ph1_rise": [rise + d["ph1_rise"] * NS for rise in rises]}[on]
    for index, moment in enumerate(triggers):
        if index in skip:
            continue
        first, second = chop[index % len(chop)]
        state = 1 - state
        toggles["chop"].append((moment + first * NS, state))
        toggles["chopb"].append((moment + second * NS, 1 - state))
    for moment in glitch:
        now = sum(1 for at, _ in toggles["chop"] if at < moment) % 2
        toggles["chop"] += [(moment, 1 - now), (moment + 1 * NS, now)]
    columns["chop"] = level(time, 0, toggles["chop"], chop_edges[0])
    columns["chopb"] = level(time, 1, toggles["chopb"], chop_edges[1])
    return columns


def synthetic(path, delays=None, skews=None, extra_phc=False, cycles=4, fast=None, slow=None, ramp=None,
              ramp_noise=False, drop=()):
    """Fast, slow and ramped-supply clock generators at the given delays; EDGE-long ramps.

    fast, slow and ramp are keyword arguments of phases() for each generator's chopper clock;
    ramp_noise toggles the ramped generator's chop before its supply settles; drop leaves columns out.
    """
    d = dict(NOMINAL, **(delays or {}))
    skews = skews or {}
    period = 250 * NS
    rises = 20 * NS + period * np.arange(cycles + 1)
    falls = rises + 125 * NS
    time = np.unique(np.concatenate([np.arange(0, rises[-1] + 40 * NS, 1 * NS)]
                                    + [t + np.arange(-1, 12, 0.01) * NS for t in np.concatenate([rises, falls])]))
    clock = level(time, 0, [(r, 1) for r in rises] + [(f, 0) for f in falls])
    slow_clock = level(time, 0, [(20 * NS, 1), (520 * NS, 0)] + [(r, 1) for r in (1020 * NS,)])
    columns = {"v(clkf)": clock, "v(clks)": slow_clock}
    for prefix, rise, fall, length, options, extra in (
            ("", rises, falls, period, fast, extra_phc),
            ("s", rises[::4], rises[::4] + 500 * NS, 1000 * NS, slow, False),
            ("r", rises, falls, period, ramp, False)):
        options = dict({"chop": CHOP}, **(options or {}))
        if prefix == "r" and ramp_noise:
            options["glitch"] = list(options.get("glitch", [])) + [100 * NS, 150 * NS, 200 * NS]
        generated = phases(time, rise, fall, length, d, skews if prefix == "" else {}, extra_phc=extra, **options)
        for name, value in generated.items():
            columns[f"v({prefix}{name})"] = value
    columns["v(vddr)"] = np.interp(time, [0, RAMP_END], [0, VDD])
    columns["iddf"] = np.full_like(time, 20e-6)
    columns["idds"] = np.full_like(time, 5e-6)
    names = [name for name in columns if name not in drop]
    return write_record(path, ["time"] + names, [time] + [columns[name] for name in names])


def rewrite(path, waves):
    """Write a record read by wave.read back as a record, after a test has changed its columns."""
    names = list(waves)
    return write_record(path, names, [waves[name] for name in names])


def test_known_edges(tmp_path):
    print("edge order, gaps and supply currents of a record with known delays")
    f = clkgen_timing.measure(synthetic(tmp_path / "c.dat"), VDD)
    assert f["strobe_after_ph1e_ns"] == pytest.approx(0.2, abs=0.01)
    assert f["early_main_1_ns"] == pytest.approx(1.4, abs=0.01)
    assert f["early_main_2_ns"] == pytest.approx(1.4, abs=0.01)
    assert f["gap_12_ns"] == pytest.approx(4.5, abs=0.01)
    assert f["gap_21_ns"] == pytest.approx(4.5, abs=0.01)
    assert f["phc_fall_after_ph2e_ns"] == pytest.approx(1.5, abs=0.01)
    assert f["ph1e_fall_delay_ns"] == pytest.approx(0.6, abs=0.01)
    assert f["idd_fast_ua"] == pytest.approx(20.0, rel=1e-6)
    assert f["idd_slow_ua"] == pytest.approx(5.0, rel=1e-6)


def test_known_chopper_clock(tmp_path):
    print("chop 0.6 ns and chopb 0.65 ns after ph2 falls: delays, skew, edge and both margins, each rate")
    f = clkgen_timing.measure(synthetic(tmp_path / "c.dat"), VDD)
    for rate in ("fast", "slow"):
        assert f[f"chop_delay_min_{rate}_ns"] == pytest.approx(0.6, abs=0.01)
        assert f[f"chop_delay_max_{rate}_ns"] == pytest.approx(0.65, abs=0.01)
        assert f[f"chop_skew_{rate}_ns"] == pytest.approx(0.05, abs=0.01)
        # 10 to 90 % of a linear EDGE-long ramp
        assert f[f"chop_edge_{rate}_ns"] == pytest.approx(0.16, abs=0.01)
        # ph2e falls 1.4 ns before ph2; chop's 10 % point is 0.08 ns before its mid-supply crossing
        assert f[f"chop_after_ph2e_{rate}_ns"] == pytest.approx(1.4 + 0.6 - 0.08, abs=0.01)
        # ph1 and ph1e rise 4.5 ns after ph2 falls; chopb's 90 % point is 0.08 ns after its crossing
        assert f[f"chop_before_ph1_{rate}_ns"] == pytest.approx(4.5 - 0.65 - 0.08, abs=0.01)
        assert f[f"chop_toggle_errors_{rate}"] == 0
        assert f"chop_margin_{rate}_ns" not in f
    assert f["chop_toggle_errors_ramp"] == 0


def test_chop_worst_delay_skew_and_margins_in_every_order(tmp_path):
    print("least and most delay, skew and margins whichever of chop and chopb, and whichever period, is worst")
    pairs = [(0.6, 0.65), (0.9, 0.7)]
    orders = {"a": pairs, "b": [(b, a) for a, b in pairs], "c": pairs[::-1], "d": [(b, a) for a, b in pairs[::-1]]}
    for name, chop in orders.items():
        f = clkgen_timing.measure(synthetic(tmp_path / f"{name}.dat", fast={"chop": chop}), VDD)
        assert f["chop_delay_min_fast_ns"] == pytest.approx(0.6, abs=0.01)
        assert f["chop_delay_max_fast_ns"] == pytest.approx(0.9, abs=0.01)
        assert f["chop_skew_fast_ns"] == pytest.approx(0.2, abs=0.01)
        assert f["chop_after_ph2e_fast_ns"] == pytest.approx(1.4 + 0.6 - 0.08, abs=0.01)
        assert f["chop_before_ph1_fast_ns"] == pytest.approx(4.5 - 0.9 - 0.08, abs=0.01)
        assert f["chop_toggle_errors_fast"] == 0


def test_slowest_chop_edge_in_both_orders(tmp_path):
    print("a 0.5 ns chop or chopb ramp reads 0.4 ns (10 to 90 %) and sets the margins, whichever it is")
    slow_chop = clkgen_timing.measure(synthetic(tmp_path / "a.dat", fast={"chop_edges": (0.5 * NS, EDGE)}), VDD)
    slow_chopb = clkgen_timing.measure(synthetic(tmp_path / "b.dat", fast={"chop_edges": (EDGE, 0.5 * NS)}), VDD)
    for f in (slow_chop, slow_chopb):
        assert f["chop_edge_fast_ns"] == pytest.approx(0.4, abs=0.01)
        assert f["chop_edge_slow_ns"] == pytest.approx(0.16, abs=0.01)
    # ramps start 0.1 ns before ph2's mid-supply crossing plus the delay: 10 % of 0.5 ns is 0.05 ns in
    assert slow_chop["chop_after_ph2e_fast_ns"] == pytest.approx(1.4 + 0.6 - 0.1 + 0.05, abs=0.01)
    assert slow_chop["chop_before_ph1_fast_ns"] == pytest.approx(4.5 - 0.6 + 0.1 - 0.45, abs=0.01)
    assert slow_chopb["chop_after_ph2e_fast_ns"] == pytest.approx(1.4 + 0.6 - 0.08, abs=0.01)
    assert slow_chopb["chop_before_ph1_fast_ns"] == pytest.approx(4.5 - 0.65 + 0.1 - 0.45, abs=0.01)


def test_chop_referred_to_ph2_rising_reads_late(tmp_path):
    print("chop swapping after ph2 rises instead of falls reads 130 ns late and ends after phase 1 begins")
    # ph2 rises 125 - 2.0 + 6.5 ns after it fell
    f = clkgen_timing.measure(synthetic(tmp_path / "c.dat", fast={"on": "ph2_rise"}), VDD)
    assert f["chop_delay_min_fast_ns"] == pytest.approx(129.5 + 0.6, abs=0.01)
    assert f["chop_delay_max_fast_ns"] == pytest.approx(129.5 + 0.65, abs=0.01)
    assert f["chop_before_ph1_fast_ns"] == pytest.approx(4.5 - 129.5 - 0.65 - 0.08, abs=0.01)
    assert f["chop_after_ph2e_fast_ns"] == pytest.approx(1.4 + 129.5 + 0.6 - 0.08, abs=0.01)


def test_chop_clocked_by_ph1_reads_after_phase_1_begins(tmp_path):
    print("chop swapping after ph1 rises, the old clocking, ends 0.73 ns after phase 1 begins")
    f = clkgen_timing.measure(synthetic(tmp_path / "c.dat", fast={"on": "ph1_rise"}), VDD)
    assert f["chop_delay_min_fast_ns"] == pytest.approx(4.5 + 0.6, abs=0.01)
    assert f["chop_before_ph1_fast_ns"] == pytest.approx(-0.65 - 0.08, abs=0.01)
    assert f["chop_after_ph2e_fast_ns"] == pytest.approx(1.4 + 4.5 + 0.6 - 0.08, abs=0.01)
    assert f["chop_toggle_errors_fast"] == 0


def test_first_of_ph1_and_ph1e_bounds_the_chop_in_both_orders(tmp_path):
    print("ph1e or ph1 rising 1 ns early, whichever it is, takes 1 ns off chop_before_ph1")
    early_e = clkgen_timing.measure(synthetic(tmp_path / "a.dat", delays={"ph1e_rise": 5.5}), VDD)
    early_main = clkgen_timing.measure(synthetic(tmp_path / "b.dat", delays={"ph1_rise": 5.5}), VDD)
    for f in (early_e, early_main):
        for rate in ("fast", "slow"):
            assert f[f"chop_before_ph1_{rate}_ns"] == pytest.approx(3.5 - 0.65 - 0.08, abs=0.01)
            assert f[f"chop_after_ph2e_{rate}_ns"] == pytest.approx(1.4 + 0.6 - 0.08, abs=0.01)


def test_ph2e_falling_after_the_chop_starts_reads_negative(tmp_path):
    print("ph2e falling 3.0 ns after clk rises, after ph2 and after chop starts, reads -0.48 ns")
    f = clkgen_timing.measure(synthetic(tmp_path / "c.dat", delays={"ph2e_fall": 3.0}), VDD)
    for rate in ("fast", "slow"):
        assert f[f"chop_after_ph2e_{rate}_ns"] == pytest.approx(2.0 + 0.6 - 0.08 - 3.0, abs=0.01)
        assert f[f"chop_delay_min_{rate}_ns"] == pytest.approx(0.6, abs=0.01)


def test_missed_and_extra_toggles_count(tmp_path):
    print("a missed toggle, a chop glitch and a chop edge before the first ph2 fall each count two errors")
    missed = clkgen_timing.measure(synthetic(tmp_path / "a.dat", fast={"skip": (2,)}), VDD)
    assert missed["chop_toggle_errors_fast"] == 2
    assert missed["chop_toggle_errors_slow"] == 0
    glitch = clkgen_timing.measure(synthetic(tmp_path / "b.dat", slow={"glitch": (300 * NS,)}), VDD)
    assert glitch["chop_toggle_errors_slow"] == 2
    assert glitch["chop_toggle_errors_fast"] == 0
    early = clkgen_timing.measure(synthetic(tmp_path / "c.dat", fast={"glitch": (10 * NS,)}), VDD)
    assert early["chop_toggle_errors_fast"] == 2


def test_chop_moving_with_chopb_is_an_error(tmp_path):
    print("a period without a swap counts two errors; chop and chopb moving together never toggle and fail")
    f = clkgen_timing.measure(synthetic(tmp_path / "c.dat", slow={"skip": (0,)}), VDD)
    assert f["chop_toggle_errors_slow"] == 2
    together = synthetic(tmp_path / "d.dat", drop=("v(chopb)",))
    waves = wave.read(together)
    waves["v(chopb)"] = waves["v(chop)"]
    with pytest.raises(wave.MeasureError, match="toggles"):
        clkgen_timing.chop_timing(waves, VDD, "")


def test_ramp_counts_only_after_the_supply_settles(tmp_path):
    print("chop noise while the supply ramps is no error; a missed toggle after it settles is")
    f = clkgen_timing.measure(synthetic(tmp_path / "a.dat", ramp_noise=True), VDD)
    assert f["chop_toggle_errors_ramp"] == 0
    # the ramped generator's ph2 falls at 22.1, 272.1, 522.1 ... ns; 522.1 is the first after the supply settles
    g = clkgen_timing.measure(synthetic(tmp_path / "b.dat", ramp={"skip": (2,)}), VDD)
    assert g["chop_toggle_errors_ramp"] == 2
    h = clkgen_timing.measure(synthetic(tmp_path / "c.dat", ramp={"skip": (1,)}), VDD)
    assert h["chop_toggle_errors_ramp"] == 0


def test_late_early_phase_reads_negative(tmp_path):
    print("ph1e falling after ph1 reads a negative early-to-main margin")
    f = clkgen_timing.measure(synthetic(tmp_path / "c.dat", delays={"ph1e_fall": 2.5, "phc_rise": 2.7}), VDD)
    assert f["early_main_1_ns"] == pytest.approx(-0.5, abs=0.01)


def test_worst_complement_skew_in_both_orders(tmp_path):
    print("the worst complement skew, whichever phase has it")
    first = clkgen_timing.measure(synthetic(tmp_path / "a.dat", skews={"ph1": 0.1, "ph2e": 0.3}), VDD)
    second = clkgen_timing.measure(synthetic(tmp_path / "b.dat", skews={"ph1": 0.3, "ph2e": 0.1}), VDD)
    assert first["complement_skew_ns"] == pytest.approx(0.3, abs=0.01)
    assert second["complement_skew_ns"] == pytest.approx(0.3, abs=0.01)


def test_phc_glitch_fails(tmp_path):
    print("an extra phc pulse away from any clk fall fails")
    with pytest.raises(wave.MeasureError, match="extra rising"):
        clkgen_timing.measure(synthetic(tmp_path / "c.dat", extra_phc=True), VDD)


@pytest.mark.parametrize("column", ["v(chopb)", "v(sph2)", "v(sph2e)", "v(sph1)", "v(sph1e)", "v(rchop)",
                                    "v(rph2)", "v(vddr)"])
def test_missing_column_fails(tmp_path, column):
    print(f"a record without {column} fails")
    with pytest.raises(wave.MeasureError, match="no vector"):
        clkgen_timing.measure(synthetic(tmp_path / "c.dat", drop=(column,)), VDD)


def test_garbled_slow_generator_fails(tmp_path):
    print("a slow generator whose ph2 never falls, whose phase 1 never begins, or whose chop stops short fails")
    waves = wave.read(synthetic(tmp_path / "c.dat"))
    stuck = dict(waves, **{"v(sph2)": np.full_like(waves["time"], VDD)})
    with pytest.raises(wave.MeasureError, match="fewer than two phase-2 periods"):
        clkgen_timing.measure(rewrite(tmp_path / "a.dat", stuck), VDD)
    no_phase_1 = dict(waves, **{"v(sph1)": np.zeros_like(waves["time"]), "v(sph1e)": np.zeros_like(waves["time"])})
    with pytest.raises(wave.MeasureError, match="no sph1 or sph1e rising edge"):
        clkgen_timing.measure(rewrite(tmp_path / "b.dat", no_phase_1), VDD)
    # ph1e alone still marks the start of phase 1
    only_e = clkgen_timing.measure(rewrite(tmp_path / "d.dat", dict(waves, **{"v(sph1)": no_phase_1["v(sph1)"]})), VDD)
    assert only_e["chop_before_ph1_slow_ns"] == pytest.approx(4.5 - 0.65 - 0.08, abs=0.01)
    short = dict(waves, **{"v(schop)": 0.7 * waves["v(schop)"]})
    with pytest.raises(wave.MeasureError, match="rail to rail"):
        clkgen_timing.measure(rewrite(tmp_path / "e.dat", short), VDD)


def test_missing_and_garbled_record_fail(tmp_path):
    print("no record, or a record with a word for a number, fails")
    with pytest.raises(wave.MeasureError):
        clkgen_timing.measure(str(tmp_path / "none.dat"), VDD)
    path = tmp_path / "g.dat"
    path.write_text("time v(clkf)\n0 0\n1e-9 zero\n")
    with pytest.raises(wave.MeasureError):
        clkgen_timing.measure(str(path), VDD)


def test_script_prints_the_chopper_figures(tmp_path):
    print("the post script prints both chop margins at each rate and no chop_margin figure")
    synthetic(tmp_path / "clkgen_timing.dat")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD))
    run = subprocess.run([sys.executable, POST], env=env, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    printed = dict(line.split(" = ") for line in run.stdout.splitlines())
    for rate in ("fast", "slow"):
        assert float(printed[f"chop_after_ph2e_{rate}_ns"]) == pytest.approx(1.92, abs=0.01)
        assert float(printed[f"chop_before_ph1_{rate}_ns"]) == pytest.approx(3.77, abs=0.01)
    assert not any(name.startswith("chop_margin") for name in printed)
    assert printed["chop_toggle_errors_ramp"] == "0"


def test_script_prints_no_figure_and_exits_nonzero_on_a_missing_column(tmp_path):
    print("the post script prints no figure and exits non-zero when v(schop) is missing")
    synthetic(tmp_path / "clkgen_timing.dat", drop=("v(schop)",))
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD))
    run = subprocess.run([sys.executable, POST], env=env, capture_output=True, text=True)
    assert run.returncode != 0
    assert " = " not in run.stdout
    assert "v(schop)" in run.stdout
