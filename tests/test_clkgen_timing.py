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


def level(time, initial, events):
    return logic_wave(time, initial, events, VDD, EDGE)


def synthetic(path, delays=None, skews=None, extra_phc=False, cycles=4):
    """Ideal phases at the given delays; complements late by skews[name] ns; EDGE-long ramps."""
    d = dict(NOMINAL, **(delays or {}))
    skews = skews or {}
    period = 250 * NS
    rises = 20 * NS + period * np.arange(cycles + 1)
    falls = rises + 125 * NS
    time = np.unique(np.concatenate([np.arange(0, rises[-1] + 40 * NS, 1 * NS)]
                                    + [t + np.arange(-1, 12, 0.01) * NS for t in np.concatenate([rises, falls])]))
    events = {name: [] for name in ("ph1", "ph1e", "ph2", "ph2e", "phc")}
    for rise, fall in zip(rises, falls):
        events["ph1"] += [(rise + d["ph1_rise"] * NS, 1), (fall + d["ph1_fall"] * NS, 0)]
        events["ph1e"] += [(rise + d["ph1_rise"] * NS, 1), (fall + d["ph1e_fall"] * NS, 0)]
        events["ph2"] += [(fall + d["ph2_rise"] * NS, 1), (rise + period + d["ph2_fall"] * NS, 0)]
        events["ph2e"] += [(fall + d["ph2_rise"] * NS, 1), (rise + period + d["ph2e_fall"] * NS, 0)]
        events["phc"] += [(fall + d["phc_rise"] * NS, 1), (fall + d["phc_fall"] * NS, 0)]
        if extra_phc:
            events["phc"] += [(rise + period + 3 * NS, 1), (rise + period + 4 * NS, 0)]
    clock = level(time, 0, [(r, 1) for r in rises] + [(f, 0) for f in falls])
    slow = level(time, 0, [(20 * NS, 1), (520 * NS, 0)] + [(r, 1) for r in (1020 * NS,)])
    columns = {"v(clkf)": clock, "v(clks)": slow}
    for name in ("ph1", "ph1e", "ph2", "ph2e", "phc"):
        columns[f"v({name})"] = level(time, 0, events[name])
        if name != "phc":
            late = [(moment + skews.get(name, 0) * NS, 1 - high) for moment, high in events[name]]
            columns[f"v({name}b)"] = level(time, 1, late)
    columns["iddf"] = np.full_like(time, 20e-6)
    columns["idds"] = np.full_like(time, 5e-6)
    names = list(columns)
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


def test_missing_and_garbled_record_fail(tmp_path):
    with pytest.raises(wave.MeasureError):
        clkgen_timing.measure(str(tmp_path / "none.dat"), VDD)
    path = tmp_path / "g.dat"
    path.write_text("time v(clkf)\n0 0\n1e-9 zero\n")
    with pytest.raises(wave.MeasureError):
        clkgen_timing.measure(str(path), VDD)
