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
           "ph2e_fall": 0.6, "ph2_fall": 2.0, "ph1_rise": 6.5}
# chop and chopb delays in ns from ph1 rising, one pair a period, repeated
CHOP = [(0.6, 0.65)]
RAMP_END = 300 * NS
POST = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches", "post", "clkgen_timing.py")


def level(time, initial, events):
    return logic_wave(time, initial, events, VDD, EDGE)


def phases(time, rises, falls, period, d, skews, chop, on_fall=False, skip=(), glitch=(), extra_phc=False):
    """Ideal phases of one clock generator, its complements late by skews[name] ns, and its chopper clock.

    chop and chopb toggle after each ph1 rising edge (falling, if on_fall) by the period's pair of
    delays, except in the periods listed in skip; glitch lists moments of a 1 ns chop pulse.
    """
    events = {name: [] for name in ("ph1", "ph1e", "ph2", "ph2e", "phc")}
    for rise, fall in zip(rises, falls):
        events["ph1"] += [(rise + d["ph1_rise"] * NS, 1), (fall + d["ph1_fall"] * NS, 0)]
        events["ph1e"] += [(rise + d["ph1_rise"] * NS, 1), (fall + d["ph1e_fall"] * NS, 0)]
        events["ph2"] += [(fall + d["ph2_rise"] * NS, 1), (rise + period + d["ph2_fall"] * NS, 0)]
        events["ph2e"] += [(fall + d["ph2_rise"] * NS, 1), (rise + period + d["ph2e_fall"] * NS, 0)]
        events["phc"] += [(fall + d["phc_rise"] * NS, 1), (fall + d["phc_fall"] * NS, 0)]
        if extra_phc:
            events["phc"] += [(rise + period + 3 * NS, 1), (rise + period + 4 * NS, 0)]
    columns = {}
    for name in events:
        columns[name] = level(time, 0, events[name])
        if name != "phc":
            late = [(moment + skews.get(name, 0) * NS, 1 - high) for moment, high in events[name]]
            columns[f"{name}b"] = level(time, 1, late)
    toggles = {"chop": [], "chopb": []}
    state = 0
    triggers = [fall + d["ph1_fall"] * NS if on_fall else rise + d["ph1_rise"] * NS for rise, fall in zip(rises, falls)]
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
    columns["chop"] = level(time, 0, toggles["chop"])
    columns["chopb"] = level(time, 1, toggles["chopb"])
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


def test_known_edges(tmp_path):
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
    f = clkgen_timing.measure(synthetic(tmp_path / "c.dat"), VDD)
    for rate in ("fast", "slow"):
        assert f[f"chop_delay_min_{rate}_ns"] == pytest.approx(0.6, abs=0.01)
        assert f[f"chop_delay_max_{rate}_ns"] == pytest.approx(0.65, abs=0.01)
        assert f[f"chop_skew_{rate}_ns"] == pytest.approx(0.05, abs=0.01)
        # chop 0.6 ns after ph1 rises, which is 6.5 ns after clk rises; ph2 fell 2.0 ns after it
        assert f[f"chop_margin_{rate}_ns"] == pytest.approx(5.1, abs=0.01)
        # 10 to 90 % of a linear EDGE-long ramp
        assert f[f"chop_edge_{rate}_ns"] == pytest.approx(0.16, abs=0.01)
        assert f[f"chop_toggle_errors_{rate}"] == 0
    assert f["chop_toggle_errors_ramp"] == 0


def test_chop_worst_delay_and_skew_in_both_orders(tmp_path):
    pairs = [(0.6, 0.65), (0.9, 0.7)]
    first = clkgen_timing.measure(synthetic(tmp_path / "a.dat", fast={"chop": pairs}), VDD)
    second = clkgen_timing.measure(synthetic(tmp_path / "b.dat", fast={"chop": [(b, a) for a, b in pairs]}), VDD)
    for f in (first, second):
        assert f["chop_delay_min_fast_ns"] == pytest.approx(0.6, abs=0.01)
        assert f["chop_delay_max_fast_ns"] == pytest.approx(0.9, abs=0.01)
        assert f["chop_skew_fast_ns"] == pytest.approx(0.2, abs=0.01)


def test_chop_on_the_wrong_edge_reads_late_and_near_a_sampling_instant(tmp_path):
    # toggling on ph1 falling: 125 - 6.5 + 2.0 + 0.6 ns after ph1 rises, 2.0 ns after ph1e falls
    f = clkgen_timing.measure(synthetic(tmp_path / "c.dat", fast={"on_fall": True}), VDD)
    assert f["chop_delay_max_fast_ns"] == pytest.approx(121.15, abs=0.01)
    assert f["chop_margin_fast_ns"] == pytest.approx(2.0, abs=0.01)


def test_missed_and_extra_toggles_count(tmp_path):
    missed = clkgen_timing.measure(synthetic(tmp_path / "a.dat", fast={"skip": (2,)}), VDD)
    assert missed["chop_toggle_errors_fast"] == 2
    assert missed["chop_toggle_errors_slow"] == 0
    glitch = clkgen_timing.measure(synthetic(tmp_path / "b.dat", slow={"glitch": (300 * NS,)}), VDD)
    assert glitch["chop_toggle_errors_slow"] == 2
    assert glitch["chop_toggle_errors_fast"] == 0
    early = clkgen_timing.measure(synthetic(tmp_path / "c.dat", fast={"glitch": (10 * NS,)}), VDD)
    assert early["chop_toggle_errors_fast"] == 2


def test_chop_moving_with_chopb_is_an_error(tmp_path):
    f = clkgen_timing.measure(synthetic(tmp_path / "c.dat", slow={"skip": (0,)}), VDD)
    assert f["chop_toggle_errors_slow"] == 2
    together = synthetic(tmp_path / "d.dat", drop=("v(chopb)",))
    waves = wave.read(together)
    waves["v(chopb)"] = waves["v(chop)"]
    with pytest.raises(wave.MeasureError, match="toggles"):
        clkgen_timing.chop_timing(waves, VDD, "")


def test_ramp_counts_only_after_the_supply_settles(tmp_path):
    f = clkgen_timing.measure(synthetic(tmp_path / "a.dat", ramp_noise=True), VDD)
    assert f["chop_toggle_errors_ramp"] == 0
    # the ramped generator's ph1 rises at 26.5, 276.5, 526.5 ... ns; 526.5 is the first after the supply settles
    g = clkgen_timing.measure(synthetic(tmp_path / "b.dat", ramp={"skip": (2,)}), VDD)
    assert g["chop_toggle_errors_ramp"] == 2


def test_late_early_phase_reads_negative(tmp_path):
    # ph1e falling after ph1: an early phase that is late must show as a negative margin
    f = clkgen_timing.measure(synthetic(tmp_path / "c.dat", delays={"ph1e_fall": 2.5, "phc_rise": 2.7}), VDD)
    assert f["early_main_1_ns"] == pytest.approx(-0.5, abs=0.01)


def test_worst_complement_skew_in_both_orders(tmp_path):
    first = clkgen_timing.measure(synthetic(tmp_path / "a.dat", skews={"ph1": 0.1, "ph2e": 0.3}), VDD)
    second = clkgen_timing.measure(synthetic(tmp_path / "b.dat", skews={"ph1": 0.3, "ph2e": 0.1}), VDD)
    assert first["complement_skew_ns"] == pytest.approx(0.3, abs=0.01)
    assert second["complement_skew_ns"] == pytest.approx(0.3, abs=0.01)


def test_phc_glitch_fails(tmp_path):
    with pytest.raises(wave.MeasureError, match="extra rising"):
        clkgen_timing.measure(synthetic(tmp_path / "c.dat", extra_phc=True), VDD)


@pytest.mark.parametrize("column", ["v(chopb)", "v(sph2)", "v(rchop)", "v(vddr)"])
def test_missing_column_fails(tmp_path, column):
    with pytest.raises(wave.MeasureError, match="no vector"):
        clkgen_timing.measure(synthetic(tmp_path / "c.dat", drop=(column,)), VDD)


def test_missing_and_garbled_record_fail(tmp_path):
    with pytest.raises(wave.MeasureError):
        clkgen_timing.measure(str(tmp_path / "none.dat"), VDD)
    path = tmp_path / "g.dat"
    path.write_text("time v(clkf)\n0 0\n1e-9 zero\n")
    with pytest.raises(wave.MeasureError):
        clkgen_timing.measure(str(path), VDD)


def test_script_prints_no_figure_and_exits_nonzero_on_a_missing_column(tmp_path):
    synthetic(tmp_path / "clkgen_timing.dat", drop=("v(schop)",))
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD))
    run = subprocess.run([sys.executable, POST], env=env, capture_output=True, text=True)
    assert run.returncode != 0
    assert " = " not in run.stdout
    assert "v(schop)" in run.stdout
