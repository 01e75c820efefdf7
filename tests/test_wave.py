import numpy as np
import pytest

import wave
from conftest import write_record


def test_read_header_and_columns(tmp_path):
    path = write_record(tmp_path / "a.dat", ["time", "v(a)"], [[0, 1e-9, 2e-9], [0.0, 0.5, 1.0]])
    waves = wave.read(path)
    assert list(waves) == ["time", "v(a)"]
    assert waves["v(a)"][2] == 1.0


def test_read_missing_file_fails(tmp_path):
    with pytest.raises(wave.MeasureError):
        wave.read(str(tmp_path / "none.dat"))


@pytest.mark.parametrize("text", [
    "time v(a)\n0 0\n1e-9 oops\n2e-9 1\n",
    "time v(a)\n0 0\n1e-9\n2e-9 1\n",
    "0 0\n1e-9 0.5\n2e-9 1\n",
    "time v(a)\n0 0\n2e-9 nan\n3e-9 1\n",
    "time v(a)\n2e-9 0\n1e-9 0.5\n3e-9 1\n",
    "",
])
def test_read_garbled_fails(tmp_path, text):
    path = tmp_path / "g.dat"
    path.write_text(text)
    with pytest.raises(wave.MeasureError):
        wave.read(str(path))


def test_crossings_direction_and_interpolation():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert np.allclose(wave.crossings(time, value, 0.25, +1), [0.25, 2.25])
    assert np.allclose(wave.crossings(time, value, 0.25, -1), [1.75, 3.75])
    with pytest.raises(wave.MeasureError):
        wave.crossings(time, value, 0.5, 0)


def test_sample_inside_only():
    time = np.array([0.0, 1.0])
    value = np.array([0.0, 2.0])
    assert np.allclose(wave.sample(time, value, [0.25]), [0.5])
    with pytest.raises(wave.MeasureError):
        wave.sample(time, value, [1.5])


def test_settle_time_of_exponential():
    time = np.linspace(0, 100e-9, 100001)
    tau = 5e-9
    value = 1.0 - np.exp(-time / tau)
    # 0.01 % of the step: tau ln(1e4) = 46.05 ns
    assert wave.settle_time(time, value, 0.0, 1e-4, 1e-9) == pytest.approx(tau * np.log(1e4), rel=0.01)
    # a falling step settles the same
    assert wave.settle_time(time, -value, 0.0, 1e-4, 1e-9) == pytest.approx(tau * np.log(1e4), rel=0.01)


def test_settle_time_never_settles_fails():
    time = np.linspace(0, 10e-9, 1001)
    value = np.sin(2 * np.pi * time / 1e-9)
    with pytest.raises(wave.MeasureError):
        wave.settle_time(time, value + time * 1e9, 0.0, 1e-4, 1e-9)


def test_emit_rejects_nan(capsys):
    with pytest.raises(wave.MeasureError):
        wave.emit("x", float("nan"))
    wave.emit("x", 1.5)
    assert capsys.readouterr().out == "x = 1.5\n"
