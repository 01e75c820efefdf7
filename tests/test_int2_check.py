"""Tests of the int2_check measurement on records with known answers."""
import os
import subprocess
import sys

import numpy as np
import pytest

POST = os.path.join(os.path.dirname(__file__), "..", "benches", "post")
sys.path.insert(0, POST)
import int2_check  # noqa: E402
import wave  # noqa: E402

VDD = 1.8
PERIOD = 250e-9


def record(gains, x1_step=0.1, zero_cycles=3, drift=0.0, points=50):
    """ph1e high in the first half of each cycle; x2 moves at three quarters by gain * x1 + drift."""
    cycles = len(gains) + zero_cycles + 1
    time = np.linspace(0, cycles * PERIOD, cycles * points + 1)
    phase = (time % PERIOD) < PERIOD / 2
    ph1e = np.where(phase, VDD, 0.0)
    index = np.floor(time / PERIOD).astype(int)
    x1 = np.where(index >= zero_cycles, x1_step, 0.0)
    levels = [0.0]
    for cycle in range(cycles):
        gain = gains[cycle - zero_cycles] if zero_cycles <= cycle < zero_cycles + len(gains) else 0.0
        x1_here = x1_step if cycle >= zero_cycles else 0.0
        levels.append(levels[-1] + gain * x1_here + drift)
    moved = (time % PERIOD) >= 0.75 * PERIOD
    x2 = np.array([levels[i + 1] if m else levels[i] for i, m in zip(index, moved)])
    return time, ph1e, x1, x2


def write(path, time, ph1e, x1, x2):
    with open(path, "w") as handle:
        handle.write("time v(ph1e) v(x1p) v(x1n) v(x2p) v(x2n)\n")
        for row in zip(time, ph1e, 0.9 + x1 / 2, 0.9 - x1 / 2, 0.9 + x2 / 2, 0.9 - x2 / 2):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def run_post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, os.path.join(POST, "int2_check.py")], env=env,
                          capture_output=True, text=True)


def test_known_gain_of_one_third():
    print("checking b2 = 1/3 on a clean staircase")
    ratios, drift = int2_check.transfer(*record([1 / 3] * 5), VDD)
    assert np.allclose(ratios, 1 / 3, atol=1e-6)
    assert abs(drift) < 1e-12


def test_factor_of_two_and_sign_are_seen():
    print("checking that twice the gain and a swapped sign show")
    ratios, _ = int2_check.transfer(*record([2 / 3] * 5), VDD)
    assert np.allclose(ratios, 2 / 3, atol=1e-6)
    ratios, _ = int2_check.transfer(*record([-1 / 3] * 5), VDD)
    assert np.allclose(ratios, -1 / 3, atol=1e-6)


def test_drift_is_taken_off():
    print("checking that a 2 mV per cycle drift is removed")
    ratios, drift = int2_check.transfer(*record([1 / 3] * 5, drift=2e-3), VDD)
    assert drift == pytest.approx(2e-3, abs=1e-9)
    assert np.allclose(ratios, 1 / 3, atol=1e-6)


def test_worst_cycles_in_both_orders(tmp_path):
    print("checking min and max with unequal cycles in both orders")
    for gains in ([0.30, 0.34, 0.32], [0.34, 0.32, 0.30]):
        write(tmp_path / "int2_check.dat", *record(gains))
        result = run_post(tmp_path)
        assert result.returncode == 0, result.stdout
        figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
        assert float(figures["b2_min"]) == pytest.approx(0.30, abs=1e-4)
        assert float(figures["b2_max"]) == pytest.approx(0.34, abs=1e-4)
        assert float(figures["b2"]) == pytest.approx(0.32, abs=1e-4)


def test_no_zero_cycle_fails():
    print("checking that a record without a zero-input cycle fails")
    with pytest.raises(wave.MeasureError):
        int2_check.transfer(*record([1 / 3] * 5, zero_cycles=0), VDD)


def test_missing_record_fails(tmp_path):
    print("checking that a missing record fails")
    result = run_post(tmp_path)
    assert result.returncode != 0


def test_garbled_record_fails(tmp_path):
    print("checking that a garbled record fails")
    (tmp_path / "int2_check.dat").write_text("time v(ph1e) v(x1p) v(x1n) v(x2p) v(x2n)\n0 1 2\n1 x 2 3 4 5\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
