import numpy as np
import pytest

import startup
import wave
from conftest import write_record

VDD = 1.8
PERIOD = 250e-9


def test_count_from_known_sequence():
    instants = np.arange(10) * PERIOD
    x1 = np.array([0.0, 0.5, 0.8, 0.87, 0.9, 0.91, 0.9, 0.9, 0.9, 0.9])
    x2 = np.array([0.0, 0.2, 0.4, 0.6, 0.7, 0.8, 0.86, 0.88, 0.9, 0.9])
    # x2 is the later one: outside up to index 5, so six cycles
    assert startup.settle_cycles(instants, [x1, x2]) == 6
    # the worst is taken whichever order the common modes come in
    assert startup.settle_cycles(instants, [x2, x1]) == 6


def test_excursion_after_settling_counts():
    instants = np.arange(8) * PERIOD
    cm = np.array([0.9, 0.9, 0.9, 0.99, 0.9, 0.9, 0.9, 0.9])
    assert startup.settle_cycles(instants, [cm, cm]) == 4


def test_never_settles_fails():
    instants = np.arange(5) * PERIOD
    with pytest.raises(wave.MeasureError):
        startup.settle_cycles(instants, [np.full(5, 0.5), np.full(5, 0.9)])


def test_record(tmp_path):
    time = np.arange(0, 12 * PERIOD, 1e-9)
    clock = np.where(np.mod(time, PERIOD) < PERIOD / 2, VDD, 0.0)
    clock[time < PERIOD] = 0.0
    x1 = 0.9 - 0.5 * np.exp(-time / (2 * PERIOD))
    x2 = np.full_like(time, 0.9)
    x1d = np.where(time < 3 * PERIOD, -0.3, 0.1)
    x2d = np.full_like(time, 0.2)
    # dout changes at mid-cycle and is low in every fourth cycle m (m = 3, 7, ...)
    dout = np.where(np.mod(np.floor(time / PERIOD - 0.5), 4) == 3, 0.0, VDD)
    names = ["time", "v(clk)", "v(dout)", "x1cm", "x2cm", "x1d", "x2d"]
    path = write_record(tmp_path / "s.dat", names, [time, clock, dout, x1, x2, x1d, x2d])
    figures = startup.measure(path, VDD)
    # 0.5 exp(-t / 2T) <= 0.05 from t = 4.6 T; the instants 1.5 T to 4.5 T (four cycles) are outside
    assert figures["settle_cycles"] == 4
    # the negative start-up excursion is the peak, not the later +0.1 V
    assert figures["x1_peak_mv"] == pytest.approx(300, abs=1)
    assert figures["x2_peak_mv"] == pytest.approx(200, abs=1)
    # takes at 2T to 11T read cycles m = 1 to 10: eight +1 and two -1
    assert figures["dout_mean"] == pytest.approx(0.6, abs=1e-6)


def test_peak_either_sign():
    assert startup.peak([0.1, -0.4, 0.3]) == pytest.approx(0.4)
    assert startup.peak([-0.1, 0.4, -0.3]) == pytest.approx(0.4)
    with pytest.raises(wave.MeasureError):
        startup.peak([])


def test_bit_mean_known_and_undecided():
    assert startup.bit_mean([VDD, VDD, VDD, 0.0], VDD) == pytest.approx(0.5)
    assert startup.bit_mean([0.0, 0.0, 0.0, VDD], VDD) == pytest.approx(-0.5)
    with pytest.raises(wave.MeasureError):
        startup.bit_mean([VDD, 0.9, 0.0], VDD)
    with pytest.raises(wave.MeasureError):
        startup.bit_mean([], VDD)


def test_missing_column_fails(tmp_path):
    time = np.arange(0, 12 * PERIOD, 1e-9)
    clock = np.where(np.mod(time, PERIOD) < PERIOD / 2, VDD, 0.0)
    flat = np.full_like(time, 0.9)
    path = write_record(tmp_path / "s.dat", ["time", "v(clk)", "x1cm", "x2cm"], [time, clock, flat, flat])
    with pytest.raises(wave.MeasureError):
        startup.measure(path, VDD)
