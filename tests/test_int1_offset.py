"""Tests of the integrator-1 offset measure (benches/post/int1_offset.py)."""
import numpy as np
import pytest

import int1_offset
import wave
from conftest import write_record

PERIOD = 250e-9


def record(tmp_path, offset_v, ripple_v=0.0, cycles=12, name="offset.dat", flat=False):
    """x1 that steps by Cs1 / Ci1 of the offset each cycle just after phase 2, plus an alternating
    ripple, sampled where ph1e falls (7.5 ns + half a period before each cycle ends)."""
    print(f"record: offset {offset_v * 1e3} mV, ripple {ripple_v * 1e3} mV, {cycles} cycles")
    time = np.linspace(0, cycles * PERIOD, cycles * 500 + 1)
    cycle = np.floor(time / PERIOD)
    x1 = 0.25 * offset_v * cycle + ripple_v * (cycle % 2)
    phase = time % PERIOD
    ph1e = np.where(flat, 0.0, np.where((phase > 8e-9) & (phase < 118e-9), 1.8, 0.0))
    return wave.read(write_record(tmp_path / name, ["time", "x1", "v(ph1e)", "v(chop)"],
                                  [time, x1, ph1e, np.zeros_like(time)]))


def test_known_offset_both_signs(tmp_path):
    offset, ripple = int1_offset.offset_mv(record(tmp_path, 4e-3))
    assert offset == pytest.approx(4.0, rel=1e-6)
    assert ripple == pytest.approx(0.0, abs=1e-9)
    offset, _ = int1_offset.offset_mv(record(tmp_path, -1.5e-3))
    assert offset == pytest.approx(-1.5, rel=1e-6)


def test_alternating_ripple_is_not_an_offset(tmp_path):
    # a chopped offset leaves x1 stepping up and down each cycle: no drift, a ripple of twice the step
    offset, ripple = int1_offset.offset_mv(record(tmp_path, 0.0, ripple_v=2e-3))
    assert offset == pytest.approx(0.0, abs=1e-6)
    assert ripple == pytest.approx(4.0, rel=1e-6)
    offset, _ = int1_offset.offset_mv(record(tmp_path, 2e-3, ripple_v=2e-3))
    assert offset == pytest.approx(2.0, rel=1e-6)


def test_short_or_dead_records_fail(tmp_path):
    with pytest.raises(wave.MeasureError, match="need 7"):
        int1_offset.offset_mv(record(tmp_path, 1e-3, cycles=6))
    with pytest.raises(wave.MeasureError, match="does not switch"):
        int1_offset.offset_mv(record(tmp_path, 1e-3, flat=True))
    with pytest.raises(wave.MeasureError):
        wave.read(str(tmp_path / "missing.dat"))
