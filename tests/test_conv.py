import numpy as np
import pytest

import conv
import wave
from conftest import write_record

VDD = 1.8
PERIOD = 250e-9


def synthetic(path, bits, x1=None, step=5e-9):
    """A clk that is high in the first half of each cycle, and dout that takes bit n just after clk falls."""
    cycles = len(bits)
    time = np.arange(0, (cycles + 1) * PERIOD, step)
    phase = np.mod(time, PERIOD)
    clock = np.where(phase < PERIOD / 2, VDD, 0.0)
    index = np.floor((time - PERIOD / 2 - 1e-9) / PERIOD).astype(int)
    dout = np.where(index >= 0, np.array(bits + [bits[-1]])[np.clip(index, 0, cycles)] * VDD, 0.0)
    x1 = np.zeros_like(time) if x1 is None else x1(time)
    return write_record(path, ["time", "v(clk)", "v(dout)", "x1d"], [time, clock, dout, x1])


def test_known_mean(tmp_path):
    # 220 cycles, the counted 200 hold 150 ones: mean 0.5
    bits = [0] * 20 + [1, 1, 1, 0] * 50
    figures = conv.measure(synthetic(tmp_path / "c.dat", bits), 0.5, VDD)
    assert figures["mean"] == pytest.approx(0.5)
    assert figures["error"] == pytest.approx(0.0)


def test_error_sign_and_size(tmp_path):
    bits = [1] * 20 + [1, 0] * 100
    path = synthetic(tmp_path / "c.dat", bits)
    assert conv.measure(path, 0.25, VDD)["error"] == pytest.approx(0.25)
    assert conv.measure(path, -0.25, VDD)["error"] == pytest.approx(0.25)
    # dout inverted reads as the opposite mean
    inverted = synthetic(tmp_path / "i.dat", [1 - bit for bit in [0] * 20 + [1, 1, 1, 0] * 50])
    assert conv.measure(inverted, -0.5, VDD)["error"] == pytest.approx(0.0)


def test_settling_cycles_are_left_out(tmp_path):
    bits = [1] * 20 + [0, 1] * 100
    assert conv.measure(synthetic(tmp_path / "c.dat", bits), 0.0, VDD)["error"] == pytest.approx(0.0)


def test_x1_figures(tmp_path):
    bits = [0, 1] * 110
    figures = conv.measure(synthetic(tmp_path / "c.dat", bits, x1=lambda t: 0.1 + 0 * t), 0.0, VDD)
    assert figures["x1_mean_mv"] == pytest.approx(100.0)
    assert figures["x1_peak_mv"] == pytest.approx(100.0)


def test_short_record_fails(tmp_path):
    with pytest.raises(wave.MeasureError):
        conv.measure(synthetic(tmp_path / "c.dat", [0, 1] * 50), 0.0, VDD)


def test_missing_vector_fails(tmp_path):
    path = write_record(tmp_path / "m.dat", ["time", "v(clk)"], [[0, 1e-9, 2e-9], [0, 1, 0]])
    with pytest.raises(wave.MeasureError):
        conv.measure(path, 0.0, VDD)


def test_undecided_dout_fails(tmp_path):
    path = synthetic(tmp_path / "c.dat", [0, 1] * 110)
    waves = wave.read(path)
    waves["v(dout)"][:] = VDD / 2
    bad = write_record(tmp_path / "u.dat", list(waves), list(waves.values()))
    with pytest.raises(wave.MeasureError):
        conv.measure(bad, 0.0, VDD)


def test_dout_delays_known_and_both_orders():
    # clk falls at 125 ns and 375 ns; dout rises 2 ns after the first and falls 5 ns after the second
    time = np.array([0, 124, 126, 126.9, 127.1, 200, 374, 376, 379.9, 380.1, 400]) * 1e-9
    clock = np.array([VDD, VDD, 0, 0, 0, 0, VDD, 0, 0, 0, 0])
    dout = np.array([0, 0, 0, 0, VDD, VDD, VDD, VDD, VDD, 0, 0])
    delays = conv.dout_delays(time, clock, dout, VDD, 0.0, 400e-9)
    assert delays * 1e9 == pytest.approx([2.0, 5.0], abs=0.01)
    # the same changes the other way round give the same delays
    swapped = conv.dout_delays(time, clock, VDD - dout, VDD, 0.0, 400e-9)
    assert sorted(swapped) == pytest.approx(sorted(delays))


def test_dout_delays_without_change_fails():
    time = np.array([0, 124, 126, 200]) * 1e-9
    clock = np.array([VDD, VDD, 0, 0])
    with pytest.raises(wave.MeasureError):
        conv.dout_delays(time, clock, np.zeros(4), VDD, 0.0, 200e-9)


def delayed_record(path, late_cycle, step=0.25e-9):
    """dout alternates, each change 1 ns after clk falls, except 4 ns after it in late_cycle."""
    cycles = 221
    time = np.arange(0, (cycles + 1) * PERIOD, step)
    clock = np.where(np.mod(time, PERIOD) < PERIOD / 2, VDD, 0.0)
    changes = np.arange(cycles) * PERIOD + PERIOD / 2 + 1e-9
    changes[late_cycle] += 3e-9
    count = np.searchsorted(changes, time, side="right")
    dout = np.where(np.mod(count, 2) == 1, VDD, 0.0)
    return write_record(path, ["time", "v(clk)", "v(dout)", "x1d"], [time, clock, dout, np.zeros_like(time)])


def test_dout_delay_worst_in_either_order(tmp_path):
    # the late change first in the window, then last: the same extremes either way
    for late_cycle in (30, 210):
        figures = conv.measure(delayed_record(tmp_path / f"d{late_cycle}.dat", late_cycle), 0.0, VDD)
        assert figures["dout_delay_max_ns"] == pytest.approx(4.0, abs=0.2)
        assert figures["dout_delay_min_ns"] == pytest.approx(1.0, abs=0.2)
