import numpy as np
import pytest

import int1_g
import wave
from conftest import write_record

VDD = 1.8
PERIOD = 250e-9


def synthetic(path, step_positive, step_negative, step=0.5e-9, other=-0.02):
    """ph1e falls at the middle of each of seven cycles; x1 moves by other in each phase 2, by
    step_positive in cycle 3 and by step_negative in cycle 5."""
    cycles = 6
    time = np.arange(0.0, cycles * PERIOD + PERIOD / 2 + 10e-9, step)
    phase = np.mod(time, PERIOD)
    early = np.where(phase < PERIOD / 2, VDD, 0.0)
    steps = [other, -other, other, step_positive, other, step_negative]
    starts = PERIOD / 2 + 10e-9 + PERIOD * np.arange(cycles)
    x1 = 0.1 + sum(np.where(time >= start, size, 0.0) for start, size in zip(starts, steps))
    return wave.read(write_record(path, ["time", "v(ph1e)", "x1"], [time, early, x1]))


def test_known_coefficient(tmp_path):
    # Cg/Ci1 = 6e-4: x2 = +0.3 V pulls x1 down by 0.18 mV, -0.3 V pushes it up by as much
    print("g of a correct resonator path")
    g_ppm, _, _ = int1_g.coefficient(synthetic(tmp_path / "g.dat", -0.01 - 1.8e-4, -0.01 + 1.8e-4))
    assert g_ppm == pytest.approx(200, abs=0.5)


def test_sign_slip_shows(tmp_path):
    print("the crossed-over path gives the opposite sign")
    g_ppm, _, _ = int1_g.coefficient(synthetic(tmp_path / "g.dat", -0.01 + 1.8e-4, -0.01 - 1.8e-4))
    assert g_ppm == pytest.approx(-200, abs=0.5)


def test_factor_of_two_shows(tmp_path):
    print("twice the capacitor gives twice the coefficient")
    g_ppm, _, _ = int1_g.coefficient(synthetic(tmp_path / "g.dat", -3.6e-4, 3.6e-4))
    assert g_ppm == pytest.approx(400, abs=0.5)


def test_common_step_cancels(tmp_path):
    print("a step shared by both cycles leaves g unchanged")
    small, _, _ = int1_g.coefficient(synthetic(tmp_path / "a.dat", -1.8e-4, 1.8e-4))
    large, _, _ = int1_g.coefficient(synthetic(tmp_path / "b.dat", 0.2 - 1.8e-4, 0.2 + 1.8e-4))
    assert small == pytest.approx(large, abs=0.5)


def test_steps_taken_from_the_right_cycles(tmp_path):
    print("the positive step is cycle 3's and the negative one cycle 5's, not the others")
    g_ppm, positive, negative = int1_g.coefficient(synthetic(tmp_path / "c.dat", 0.011, 0.013, other=-0.05))
    assert positive == pytest.approx(0.011, abs=1e-6)
    assert negative == pytest.approx(0.013, abs=1e-6)
    assert g_ppm == pytest.approx(-1e6 / 3 * (0.011 - 0.013) / 0.6, abs=0.5)


def test_short_record_fails(tmp_path):
    print("a record with fewer than four sampling instants must fail")
    waves = synthetic(tmp_path / "s.dat", -1.8e-4, 1.8e-4)
    keep = waves["time"] < 2.2 * PERIOD
    short = {name: vector[keep] for name, vector in waves.items()}
    with pytest.raises(wave.MeasureError):
        int1_g.coefficient(short)


def test_no_sampling_edge_fails(tmp_path):
    print("a ph1e that never switches must fail")
    waves = synthetic(tmp_path / "g.dat", -1.8e-4, 1.8e-4)
    waves["v(ph1e)"] = np.full_like(waves["v(ph1e)"], VDD)
    with pytest.raises(wave.MeasureError):
        int1_g.coefficient(waves)


def test_missing_run_fails(tmp_path):
    print("a record without x1 must fail")
    time = np.linspace(0, PERIOD * 5, 500)
    path = write_record(tmp_path / "m.dat", ["time", "v(ph1e)", "x1_pos"],
                        [time, np.where(np.mod(time, PERIOD) < PERIOD / 2, VDD, 0.0), time])
    with pytest.raises(wave.MeasureError):
        int1_g.coefficient(wave.read(path))


def test_garbled_file_fails(tmp_path):
    print("a garbled record must fail")
    path = tmp_path / "g.dat"
    path.write_text("time v(ph1e) x1\n0 1.8 0.1\n1e-9 1.8\n")
    with pytest.raises(wave.MeasureError):
        wave.read(str(path))
