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
    path = write_record(tmp_path / "s.dat", ["time", "v(clk)", "x1cm", "x2cm"], [time, clock, x1, x2])
    figures = startup.measure(path, VDD)
    # 0.5 exp(-t / 2T) <= 0.05 from t = 4.6 T; the instants 1.5 T to 4.5 T (four cycles) are outside
    assert figures["settle_cycles"] == 4
