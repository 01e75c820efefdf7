import numpy as np
import pytest

import summer
import wave
from conftest import write_record

VDD = 1.8
PERIOD = 250e-9
FIRST = 136.5e-9
EDGE = 0.2e-9
# inputs of each strobe: baseline twice, then u, x1 and x2 each stepped up and down
SCHEDULE = [(0, 0, 0), (0, 0, 0), (0.8, 0, 0), (-0.8, 0, 0), (0, 0.2, 0), (0, -0.2, 0), (0, 0, 0.2), (0, 0, -0.2)]


def synthetic(path, gains, offset=3e-3, schedule=SCHEDULE):
    """Inputs held from 100 ns before each strobe; outd is the weighted sum plus an offset."""
    strobes = FIRST + PERIOD * np.arange(len(schedule))
    time = np.unique(np.concatenate([np.arange(0, strobes[-1] + 50e-9, 1e-9),
                                     np.concatenate([strobes + d for d in np.arange(-1e-9, 1e-9, 0.02e-9)])]))
    phc = np.zeros_like(time)
    inputs = np.zeros((3, len(time)))
    for strobe, values in zip(strobes, schedule):
        phc += np.interp(time, [strobe, strobe + EDGE, strobe + 7e-9, strobe + 7e-9 + EDGE], [0, VDD, VDD, 0], left=0, right=0)
        inside = (time > strobe - 100e-9) & (time < strobe + 100e-9)
        inputs[:, inside] = np.array(values)[:, None]
    outd = offset + np.dot(np.array(gains), inputs)
    return write_record(path, ["time", "v(phc)", "outd", "ud", "x1d", "x2d"], [time, phc, outd, *inputs])


def test_ideal_weights(tmp_path):
    figures = summer.measure(synthetic(tmp_path / "s.dat", [1 / 22, 8 / 22, 12 / 22]), VDD)
    assert figures["w_u"] == pytest.approx(1 / 21, rel=1e-6)
    assert figures["w_x1"] == pytest.approx(8 / 21, rel=1e-6)
    assert figures["w_x2"] == pytest.approx(12 / 21, rel=1e-6)
    assert figures["weight_error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["gain_total"] == pytest.approx(21 / 22, rel=1e-6)


def test_worst_error_in_both_orders(tmp_path):
    # x1 3% high and x2 7% low, then the other way round: the worst is 7% either way
    first = summer.measure(synthetic(tmp_path / "a.dat", [1, 8 * 1.03, 12 * 0.93]), VDD)
    second = summer.measure(synthetic(tmp_path / "b.dat", [1, 8 * 0.93, 12 * 1.03]), VDD)
    assert first["weight_error_pct"] == pytest.approx(7.0, rel=1e-4)
    assert second["weight_error_pct"] == pytest.approx(7.0, rel=1e-4)


def test_swapped_or_doubled_path(tmp_path):
    swapped = summer.measure(synthetic(tmp_path / "s.dat", [1, 8, -12]), VDD)
    assert swapped["w_x2"] == pytest.approx(-12 / 21, rel=1e-6)
    assert swapped["weight_error_pct"] == pytest.approx(200.0, rel=1e-4)
    doubled = summer.measure(synthetic(tmp_path / "d.dat", [2, 8, 12]), VDD)
    assert doubled["weight_error_pct"] == pytest.approx(50.0, rel=1e-4)


def test_missing_step_fails(tmp_path):
    schedule = SCHEDULE[:6] + [(0, 0, 0), (0, 0, 0)]
    with pytest.raises(wave.MeasureError, match="x2d"):
        summer.measure(synthetic(tmp_path / "m.dat", [1, 8, 12], schedule=schedule), VDD)


def test_missing_and_garbled_record_fail(tmp_path):
    with pytest.raises(wave.MeasureError):
        summer.measure(str(tmp_path / "none.dat"), VDD)
    path = tmp_path / "g.dat"
    path.write_text("time v(phc) outd ud x1d x2d\n0 0 0 0 0 0\n1e-9 0 0 0 nan\n")
    with pytest.raises(wave.MeasureError):
        summer.measure(str(path), VDD)
