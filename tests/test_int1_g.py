import numpy as np
import pytest

import int1_g
import wave
from conftest import write_record

VDD = 1.8
PERIOD = 250e-9


def synthetic(path, step_positive, step_negative, cycles=5, step=0.5e-9):
    """ph1e falls at the middle of each cycle; each x1 moves by its step in every phase 2."""
    time = np.arange(0.0, cycles * PERIOD + PERIOD / 2 + step / 2, step)
    phase = np.mod(time, PERIOD)
    early = np.where(phase < PERIOD / 2, VDD, 0.0)
    count = np.floor((time - PERIOD / 2 - 10e-9) / PERIOD) + 1
    count = np.clip(count, 0, None)
    positive = 0.1 + step_positive * count
    negative = 0.1 + step_negative * count
    return wave.read(write_record(path, ["time", "v(ph1e)", "x1_pos", "x1_neg"],
                                  [time, early, positive, negative]))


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
    print("a step shared by both runs leaves g unchanged")
    small, _, _ = int1_g.coefficient(synthetic(tmp_path / "a.dat", -1.8e-4, 1.8e-4))
    large, _, _ = int1_g.coefficient(synthetic(tmp_path / "b.dat", 0.2 - 1.8e-4, 0.2 + 1.8e-4))
    assert small == pytest.approx(large, abs=0.5)


def test_no_sampling_edge_fails(tmp_path):
    print("a ph1e that never switches must fail")
    waves = synthetic(tmp_path / "g.dat", -1.8e-4, 1.8e-4)
    waves["v(ph1e)"] = np.full_like(waves["v(ph1e)"], VDD)
    with pytest.raises(wave.MeasureError):
        int1_g.coefficient(waves)


def test_missing_run_fails(tmp_path):
    print("a record without the second run must fail")
    time = np.linspace(0, PERIOD * 3, 300)
    path = write_record(tmp_path / "m.dat", ["time", "v(ph1e)", "x1_pos"],
                        [time, np.where(np.mod(time, PERIOD) < PERIOD / 2, VDD, 0.0), time])
    with pytest.raises(wave.MeasureError):
        int1_g.coefficient(wave.read(path))


def test_garbled_file_fails(tmp_path):
    print("a garbled record must fail")
    path = tmp_path / "g.dat"
    path.write_text("time v(ph1e) x1_pos x1_neg\n0 1.8 0.1\n")
    with pytest.raises(wave.MeasureError):
        wave.read(str(path))
