import numpy as np
import pytest

import cmp_offset
import wave
from conftest import write_record

VDD = 1.8
PERIOD = 250e-9
FIRST = 136.5e-9
EDGE = 0.2e-9


def pulses(time, starts, width, low=0.0, high=VDD):
    """Pulses of the given width from each start, with EDGE-long ramps."""
    points = [(0.0, low)]
    for start in starts:
        points += [(start, low), (start + EDGE, high), (start + width, high), (start + width + EDGE, low)]
    points.append((time[-1], low))
    at, level = zip(*points)
    return np.interp(time, at, level)


def synthetic(path, offset, start=-40e-3, step=0.4e-3, cycles=200, decision=1e-9, q_first=None,
              hysteresis=0.0, back=True):
    """A ramp of step per strobe up (and back down), and q that takes (vid > threshold) after each
    strobe; the threshold sits hysteresis/2 above the offset going up and as far below it going down."""
    count = 2 * cycles if back else cycles
    strobes = FIRST + PERIOD * np.arange(count)
    grid = np.arange(0, strobes[-1] + PERIOD, 5e-9)
    fine = np.concatenate([strobes + d for d in np.arange(-2e-9, 3e-9, 0.05e-9)])
    time = np.unique(np.concatenate([grid, fine]))
    slope = step / PERIOD
    top_time = FIRST + PERIOD * (cycles - 0.5)
    vid = start + slope * np.minimum(time - FIRST, 2 * (top_time - FIRST) - (time - FIRST))
    level = np.interp(strobes, time, vid)
    going_up = strobes < top_time
    threshold = np.where(going_up, offset + hysteresis / 2, offset - hysteresis / 2)
    decided = level > threshold
    if q_first is not None:
        decided[0] = q_first
    phc = pulses(time, strobes, 7e-9)
    points = [(0.0, VDD if decided[0] else 0.0)]
    for strobe, bit in zip(strobes, decided):
        previous = points[-1][1]
        points += [(strobe + decision, previous), (strobe + decision + EDGE, VDD if bit else 0.0)]
    at, value = zip(*points)
    q = np.interp(time, at, value)
    return write_record(path, ["time", "v(phc)", "v(q)", "vid"], [time, phc, q, vid])


@pytest.mark.parametrize("offset", [3.1e-3, -5.3e-3, 17.0e-3])
def test_known_offset_and_sign(tmp_path, offset):
    figures = cmp_offset.measure(synthetic(tmp_path / "o.dat", offset), VDD)
    assert figures["offset_mv"] == pytest.approx(offset * 1e3, abs=0.25)
    assert figures["hysteresis_mv"] == pytest.approx(0.0, abs=0.5)
    assert figures["flips_back"] == 0


@pytest.mark.parametrize("offset, hysteresis", [(2.0e-3, 6.0e-3), (-4.0e-3, -3.2e-3)])
def test_hysteresis_sign_and_mean(tmp_path, offset, hysteresis):
    figures = cmp_offset.measure(synthetic(tmp_path / "o.dat", offset, hysteresis=hysteresis), VDD)
    assert figures["offset_mv"] == pytest.approx(offset * 1e3, abs=0.25)
    assert figures["hysteresis_mv"] == pytest.approx(hysteresis * 1e3, abs=0.5)
    assert figures["offset_up_mv"] - figures["offset_down_mv"] == pytest.approx(hysteresis * 1e3, abs=0.5)


def test_ramp_without_way_down_fails(tmp_path):
    with pytest.raises(wave.MeasureError, match="come back down"):
        cmp_offset.measure(synthetic(tmp_path / "o.dat", 1e-3, back=False), VDD)


def test_decision_time(tmp_path):
    figures = cmp_offset.measure(synthetic(tmp_path / "o.dat", 2e-3, decision=1.5e-9), VDD)
    # q reaches 90% of vdd 0.18 ns into its 0.2 ns edge; phc is at 50% 0.1 ns after its start
    assert figures["decision_ns"] == pytest.approx(1.5 + 0.18 - 0.1, abs=0.02)


def test_coarse_ramp_fails(tmp_path):
    with pytest.raises(wave.MeasureError, match="ramp step"):
        cmp_offset.measure(synthetic(tmp_path / "o.dat", 0.0, step=1.0e-3, cycles=100), VDD)


def test_offset_outside_the_ramp_fails(tmp_path):
    with pytest.raises(wave.MeasureError, match="never flips up"):
        cmp_offset.measure(synthetic(tmp_path / "o.dat", 60e-3), VDD)
    with pytest.raises(wave.MeasureError, match="high at the first strobe"):
        cmp_offset.measure(synthetic(tmp_path / "o.dat", -60e-3), VDD)


def test_missing_and_garbled_record_fail(tmp_path):
    with pytest.raises(wave.MeasureError):
        cmp_offset.measure(str(tmp_path / "none.dat"), VDD)
    path = tmp_path / "g.dat"
    path.write_text("time v(phc) v(q) vid\n0 0 0\n1e-9 0 x 0\n")
    with pytest.raises(wave.MeasureError):
        cmp_offset.measure(str(path), VDD)
    # a record without the input vector
    path = tmp_path / "n.dat"
    write_record(path, ["time", "v(phc)", "v(q)"], [np.arange(3) * 1e-9, np.zeros(3), np.zeros(3)])
    with pytest.raises(wave.MeasureError):
        cmp_offset.measure(str(path), VDD)
