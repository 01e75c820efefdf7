import numpy as np
import pytest

import ota1_step
import wave
from conftest import write_record

VDD = 1.8
EDGE = 130e-9
STOP = 340e-9
NAMES = ["time", "v(x1p)", "v(x1n)", "v(xdut.sump)", "v(xdut.sumn)", "v(ph2)",
         "fold_p", "fold_n", "out_p", "out_n"]


def synthetic(path, tau=5e-9, out=(50e-6, 60e-6), fold=(3e-6, 7e-6), sums=((0.1, 0.7), (0.5, 1.1)),
              step=0.05e-9):
    """x1 settles exponentially from +0.25 V to -0.125 V differential after ph2 rises at EDGE."""
    time = np.arange(0.0, STOP + step / 2, step)
    after = time >= EDGE
    diff = np.where(after, -0.125 + 0.375 * np.exp(-(time - EDGE) / tau), 0.25)
    phase2 = np.where(after, VDD, 0.0)
    burst = np.where(after & (time < EDGE + 30e-9), 1.0, 0.0)
    spike = after & (time < EDGE + 1e-9)
    (low_p, high_p), (low_n, high_n) = sums
    sum_p = np.where(spike, low_p, 0.6 - 0.15 * burst)
    sum_n = np.where(spike, high_n, 0.6 + 0.15 * burst)
    sum_p = np.where(after & (time > EDGE + 40e-9) & (time < EDGE + 41e-9), high_p, sum_p)
    sum_n = np.where(after & (time > EDGE + 40e-9) & (time < EDGE + 41e-9), low_n, sum_n)
    columns = [time, 0.9 + diff / 2, 0.9 - diff / 2, sum_p, sum_n]
    columns.append(phase2)
    columns += [7e-6 + (level - 7e-6) * burst for level in fold]
    columns += [-level * burst for level in out]
    return wave.read(write_record(path, NAMES, columns))


def test_known_settling(tmp_path):
    # 0.01 % of the step: 9.21 time constants after the edge
    print("settling of a 5 ns exponential")
    figures = ota1_step.measure(synthetic(tmp_path / "s.dat", tau=5e-9))
    assert figures["settle_ns"] == pytest.approx(5 * np.log(1e4), abs=0.1)


def test_factor_of_two_shows(tmp_path):
    print("a 10 ns exponential takes twice as long")
    figures = ota1_step.measure(synthetic(tmp_path / "s.dat", tau=10e-9))
    assert figures["settle_ns"] == pytest.approx(10 * np.log(1e4), abs=0.2)


def test_worst_side_in_both_orders(tmp_path):
    print("slew and folding current take the weaker side, either way round")
    first = ota1_step.measure(synthetic(tmp_path / "a.dat", out=(50e-6, 60e-6), fold=(3e-6, 7e-6)))
    second = ota1_step.measure(synthetic(tmp_path / "b.dat", out=(60e-6, 50e-6), fold=(7e-6, 3e-6)))
    for figures in (first, second):
        assert figures["slew_ua"] == pytest.approx(50, abs=0.01)
        assert figures["fold_min_ua"] == pytest.approx(3, abs=0.01)


def test_summing_node_extremes_in_both_orders(tmp_path):
    print("summing-node range over both nodes, either way round")
    first = ota1_step.measure(synthetic(tmp_path / "a.dat", sums=((0.1, 0.7), (0.5, 1.1))))
    second = ota1_step.measure(synthetic(tmp_path / "b.dat", sums=((0.3, 1.1), (0.1, 0.8))))
    for figures in (first, second):
        assert figures["sum_min_v"] == pytest.approx(0.1)
        assert figures["sum_max_v"] == pytest.approx(1.1)


def test_sign_of_the_step_does_not_matter(tmp_path):
    print("a step of the other sign settles in the same time")
    waves = synthetic(tmp_path / "s.dat")
    waves["v(x1p)"], waves["v(x1n)"] = waves["v(x1n)"].copy(), waves["v(x1p)"].copy()
    assert ota1_step.measure(waves)["settle_ns"] == pytest.approx(5 * np.log(1e4), abs=0.1)


def test_unsettled_record_fails(tmp_path):
    print("a record that ends before settling must fail")
    with pytest.raises(wave.MeasureError):
        ota1_step.measure(synthetic(tmp_path / "s.dat", tau=200e-9))


def test_no_slew_fails(tmp_path):
    print("a record whose input pair never steers must fail")
    waves = synthetic(tmp_path / "s.dat")
    waves["v(xdut.sump)"] = np.full_like(waves["v(xdut.sump)"], 0.6)
    waves["v(xdut.sumn)"] = np.full_like(waves["v(xdut.sumn)"], 0.6)
    with pytest.raises(wave.MeasureError):
        ota1_step.measure(waves)


def test_missing_phase_fails(tmp_path):
    print("a ph2 that never switches must fail")
    waves = synthetic(tmp_path / "s.dat")
    waves["v(ph2)"] = np.zeros_like(waves["v(ph2)"])
    with pytest.raises(wave.MeasureError):
        ota1_step.measure(waves)


def test_missing_file_fails(tmp_path):
    print("no record must fail")
    with pytest.raises(wave.MeasureError):
        wave.read(str(tmp_path / "none.dat"))


def test_garbled_file_fails(tmp_path):
    print("a garbled record must fail")
    path = tmp_path / "g.dat"
    path.write_text("time v(x1p)\n0 0.9\n1e-9 nonsense\n")
    with pytest.raises(wave.MeasureError):
        wave.read(str(path))


def test_missing_vector_fails(tmp_path):
    print("a record without the fold currents must fail")
    time = np.linspace(0, STOP, 100)
    path = write_record(tmp_path / "m.dat", ["time", "v(x1p)", "v(x1n)", "v(ph2)"],
                        [time, time, time, np.where(time > EDGE, VDD, 0.0)])
    with pytest.raises(wave.MeasureError):
        ota1_step.measure(wave.read(path))
