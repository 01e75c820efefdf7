"""Tests of the agreement measurement: sampling instants, peak error and record alignment."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches", "post"))
import agreement  # noqa: E402
import wave  # noqa: E402

VDD = 1.8
PERIOD = 250e-9


def record(path, cycles=205, x1=None, early_fall=5e-9):
    """A made-up agree.dat: ph1e high in the first half of each cycle, falling early_fall before mid-cycle."""
    time = np.arange(0, cycles * PERIOD, 0.5e-9)
    phase = time % PERIOD
    ph1e = np.where(phase < PERIOD / 2 - early_fall, VDD, 0.0)
    cycle = np.floor(time / PERIOD)
    x1d = (x1(cycle) if x1 else 0.1 * np.sin(2 * np.pi * cycle / 50)) * np.ones_like(time)
    ud = 0.5 * np.cos(2 * np.pi * time / (50 * PERIOD))
    dout = np.where(cycle % 2 == 0, VDD, 0.0)
    with open(path, "w") as handle:
        handle.write("time v(xdut.ph1e) v(dout) x1d ud\n")
        for row in zip(time, ph1e, dout, x1d, ud):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_samples_at_each_ph1e_fall(tmp_path):
    path = tmp_path / "agree.dat"
    record(path, x1=lambda cycle: cycle * 1e-3)
    u, x1 = agreement.transistor_record(str(path), VDD)
    assert len(u) == agreement.CYCLES
    # x1 steps once a cycle; the sample of cycle n is inside cycle n, so it reads n mV
    assert x1[:5] == pytest.approx([0, 1e-3, 2e-3, 3e-3, 4e-3], abs=1e-9)
    # u at the fall, 5 ns before mid-cycle of cycle 0
    assert u[0] == pytest.approx(0.5 * np.cos(2 * np.pi * (PERIOD / 2 - 5e-9) / (50 * PERIOD)), abs=2e-3)


def test_too_few_cycles_fail(tmp_path):
    path = tmp_path / "agree.dat"
    record(path, cycles=100)
    with pytest.raises(wave.MeasureError):
        agreement.transistor_record(str(path), VDD)


def test_a_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(wave.MeasureError):
        agreement.transistor_record(str(tmp_path / "none.dat"), VDD)
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("time v(xdut.ph1e) v(dout) x1d ud\n0 1.8 0 0 x\n1e-9 1.8 0 0 0\n")
    with pytest.raises(wave.MeasureError):
        agreement.transistor_record(str(garbled), VDD)


def test_peak_error_known_answers_both_ways():
    model = np.array([0.1, -0.4, 0.2])
    assert agreement.peak_error_pct([0.1, -0.44, 0.2], model) == pytest.approx(10.0)
    assert agreement.peak_error_pct([0.1, -0.36, 0.2], model) == pytest.approx(10.0)
    # twice the model's peak is 100 %, half of it 50 %: a factor of 2 is caught either way
    assert agreement.peak_error_pct(2 * model, model) == pytest.approx(100.0)
    assert agreement.peak_error_pct(model / 2, model) == pytest.approx(50.0)
    # the peak is by magnitude: a sign flip of the transistors' x1 alone does not move it
    assert agreement.peak_error_pct(-model, model) == pytest.approx(0.0)


def test_peak_error_refuses_unequal_or_empty_records():
    with pytest.raises(wave.MeasureError):
        agreement.peak_error_pct([0.1, 0.2], [0.1, 0.2, 0.3])
    with pytest.raises(wave.MeasureError):
        agreement.peak_error_pct([], [])
    with pytest.raises(wave.MeasureError):
        agreement.peak_error_pct([0.1], [0.0])
    with pytest.raises(wave.MeasureError):
        agreement.peak_error_pct([np.nan], [0.1])


def test_lag_finds_a_shift_either_way():
    base = np.sin(2 * np.pi * np.arange(200) / 50) * np.linspace(0.5, 1, 200)
    assert agreement.lag_of_best_match(base, base) == 0
    assert agreement.lag_of_best_match(base[1:], base[:-1]) == -1
    assert agreement.lag_of_best_match(base[:-2], base[2:]) == 2
