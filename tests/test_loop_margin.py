"""Tests of the loop-margin measurement on loops with known answers."""
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import write_record

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
POST = os.path.join(ROOT, "benches", "post")
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, POST)
import loop_margin  # noqa: E402
import wave  # noqa: E402

VDD = 1.8


def two_pole(frequency, dc_gain, pole_1, pole_2, sign=1):
    s = 1j * frequency
    return sign * dc_gain / ((1 + s / pole_1) * (1 + s / pole_2))


def sweep(start=100.0, stop=1e9, per_decade=40):
    return np.logspace(np.log10(start), np.log10(stop), int(per_decade * np.log10(stop / start)) + 1)


def run_post(folder, *arguments):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, os.path.join(POST, "loop_margin.py"), *arguments], env=env,
                          capture_output=True, text=True)


def figures(output):
    found = {}
    for line in output.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            found[name.strip()] = float(value)
    return found


def write_loop(path, frequency, loop, gain=None, load_ratio=0.25):
    """Write T as the two injection ratios that a break of impedance ratio Zs/Zl = load_ratio gives."""
    voltage_ratio = loop * (1 + load_ratio) + load_ratio
    current_ratio = loop * (1 + 1 / load_ratio) + 1 / load_ratio
    names = ["frequency", "tv_re", "tv_im", "ti_re", "ti_im"]
    columns = [frequency, voltage_ratio.real, voltage_ratio.imag, current_ratio.real, current_ratio.imag]
    if gain is not None:
        names += ["a_re", "a_im"]
        columns += [gain.real, gain.imag]
    return write_record(path, names, columns)


# known-answer decks through ngspice and the same script
@pytest.mark.parametrize("deck, margin, unity_mhz", [
    ("loop_pm45.sp", 45.0, 7.374),
    ("loop_pm70.sp", 70.0, 9.565),
])
def test_known_answer_decks(tmp_path, deck, margin, unity_mhz):
    print(f"running {deck} through ngspice and loop_margin.py")
    assert shutil.which("ngspice"), "ngspice is not installed, so the known-answer decks cannot run"
    shutil.copy(os.path.join(CASES, deck), tmp_path)
    simulation = subprocess.run(["ngspice", "-b", deck], cwd=tmp_path, capture_output=True, text=True)
    assert simulation.returncode == 0, simulation.stdout + simulation.stderr
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    found = figures(result.stdout)
    assert found["pm_deg"] == pytest.approx(margin, abs=1.0)
    assert found["ugf_mhz"] == pytest.approx(unity_mhz, rel=0.02)
    assert found["gain_db"] == pytest.approx(60.0, abs=0.1)
    waves = wave.read(str(tmp_path / "loop.dat"))
    voltage_only = loop_margin.loop_figures(waves["frequency"], waves["tv_re"] + 1j * waves["tv_im"])
    assert abs(voltage_only["pm_deg"] - margin) > 1.0, "the deck does not load its break"


def test_sign_swapped_deck_prints_no_margin(tmp_path):
    print("running loop_pm45_swapped.sp: positive feedback must give no margin")
    assert shutil.which("ngspice"), "ngspice is not installed, so the known-answer decks cannot run"
    shutil.copy(os.path.join(CASES, "loop_pm45_swapped.sp"), tmp_path)
    simulation = subprocess.run(["ngspice", "-b", "loop_pm45_swapped.sp"], cwd=tmp_path, capture_output=True,
                                text=True)
    assert simulation.returncode == 0, simulation.stdout + simulation.stderr
    assert os.path.isfile(tmp_path / "loop.dat"), "the swapped deck wrote no sweep"
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "pm_deg" not in figures(result.stdout)
    assert "not real and positive" in result.stdout


# analytic loops
@pytest.mark.parametrize("load_ratio", [0.01, 0.4, 3.0])
def test_double_injection_recovers_the_loop(load_ratio):
    print(f"checking the two injections combined at a break of impedance ratio {load_ratio}")
    frequency = sweep()
    loop = two_pole(frequency, 1000, 1e4, 7.0410677e6)
    voltage_ratio = loop * (1 + load_ratio) + load_ratio
    current_ratio = loop * (1 + 1 / load_ratio) + 1 / load_ratio
    assert np.allclose(loop_margin.combine(voltage_ratio, current_ratio), loop, rtol=1e-9)
    assert np.allclose(loop_margin.combine(current_ratio, voltage_ratio), loop, rtol=1e-9)


def test_analytic_margin_and_gain():
    print("checking a two-pole loop of 45 degrees and a separate amplifier gain")
    frequency = sweep()
    loop = two_pole(frequency, 1000, 1e4, 7.0410677e6)
    found = loop_margin.loop_figures(frequency, loop, gain=2 * loop)
    assert found["pm_deg"] == pytest.approx(45.0, abs=0.2)
    assert found["ugf_mhz"] == pytest.approx(7.061, rel=0.005)
    assert found["gain_db"] == pytest.approx(60.0 + 6.02, abs=0.05)


def test_one_pole_loop_has_ninety_degrees():
    print("checking a one-pole loop: margin 90 degrees, unity at A0 times the pole")
    frequency = sweep()
    loop = 1000 / (1 + 1j * frequency / 1e4)
    found = loop_margin.loop_figures(frequency, loop)
    assert found["pm_deg"] == pytest.approx(90.0, abs=0.1)
    assert found["ugf_mhz"] == pytest.approx(10.0, rel=0.005)


def test_phase_beyond_minus_180_is_unwrapped():
    print("checking a three-pole loop whose phase passes -180 degrees before unity gain")
    frequency = sweep()
    loop = 1000 / ((1 + 1j * frequency / 1e4) * (1 + 1j * frequency / 1e5) * (1 + 1j * frequency / 2e5))
    found = loop_margin.loop_figures(frequency, loop)
    unity = found["ugf_mhz"] * 1e6
    exact = 180 - np.degrees(np.arctan(unity / 1e4) + np.arctan(unity / 1e5) + np.arctan(unity / 2e5))
    assert exact < 0
    assert found["pm_deg"] == pytest.approx(exact, abs=0.5)


def test_swapped_sign_fails():
    print("checking that a negative T at the first point gives no figure")
    frequency = sweep()
    with pytest.raises(wave.MeasureError, match="not real and positive"):
        loop_margin.loop_figures(frequency, two_pole(frequency, 1000, 1e4, 7e6, sign=-1))


def test_quarter_turn_at_first_point_fails():
    print("checking that T at +/-90 degrees at the first point gives no figure")
    frequency = sweep()
    for turn in (1j, -1j):
        with pytest.raises(wave.MeasureError, match="not real and positive"):
            loop_margin.loop_figures(frequency, turn * two_pole(frequency, 1000, 1e4, 7e6))


def test_sweep_below_100_hz_fails():
    print("checking that a sweep from 1 Hz is refused")
    frequency = sweep(start=1.0)
    with pytest.raises(wave.MeasureError, match="below 100 Hz"):
        loop_margin.loop_figures(frequency, two_pole(frequency, 1000, 1e4, 7e6))


def test_no_crossing_fails():
    print("checking loops that never cross unity or start below it")
    frequency = sweep(stop=1e5)
    with pytest.raises(wave.MeasureError, match="never falls"):
        loop_margin.loop_figures(frequency, two_pole(frequency, 1000, 1e4, 7e6))
    frequency = sweep()
    with pytest.raises(wave.MeasureError, match="no unity crossing"):
        loop_margin.loop_figures(frequency, two_pole(frequency, 0.5, 1e4, 7e6))


@pytest.mark.parametrize("first, second", [(40.0, 70.0), (70.0, 40.0)])
def test_two_crossings_give_the_smaller_margin(first, second):
    print(f"checking two unity crossings of {first} and {second} degrees margin")
    frequency = np.array([100.0, 1e3, 1e4, 1e5, 1e6, 1e7])
    magnitude = np.array([100.0, 1.0, 0.5, 2.0, 1.0, 0.1])
    phase = np.array([0.0, first - 180, -150.0, -150.0, second - 180, -170.0])
    loop = magnitude * np.exp(1j * np.radians(phase))
    found = loop_margin.loop_figures(frequency, loop)
    assert found["pm_deg"] == pytest.approx(min(first, second), abs=1e-6)
    assert found["ugf_mhz"] == pytest.approx(1e-3 if first < second else 1.0, rel=1e-6)


def test_rising_frequency_required():
    print("checking that a sweep out of order is refused")
    frequency = sweep()[::-1]
    with pytest.raises(wave.MeasureError, match="does not rise"):
        loop_margin.loop_figures(frequency, two_pole(frequency, 1000, 1e4, 7e6))


# sweep files
def test_file_round_trip(tmp_path):
    print("checking the sweep file through the script")
    frequency = sweep()
    loop = two_pole(frequency, 1000, 1e4, 25.722572e6)
    write_loop(tmp_path / "loop.dat", frequency, loop, gain=10 * loop)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    found = figures(result.stdout)
    assert found["pm_deg"] == pytest.approx(70.0, abs=0.2)
    assert found["gain_db"] == pytest.approx(80.0, abs=0.05)


def test_missing_and_garbled_files_fail(tmp_path):
    print("checking a missing sweep, a garbled value and a missing column")
    result = run_post(tmp_path)
    assert result.returncode != 0 and "no such file" in result.stdout
    frequency = sweep()
    path = write_loop(tmp_path / "loop.dat", frequency, two_pole(frequency, 1000, 1e4, 7e6))
    text = open(path).read().splitlines()
    text[5] = text[5].replace("e", "x", 1)
    open(path, "w").write("\n".join(text) + "\n")
    result = run_post(tmp_path)
    assert result.returncode != 0 and "not a number" in result.stdout
    write_record(tmp_path / "loop.dat", ["frequency", "tv_re", "tv_im", "ti_re"], [frequency] + [frequency * 0 + 1] * 3)
    result = run_post(tmp_path)
    assert result.returncode != 0 and "no vector ti_im" in result.stdout


def test_hold_loop_needs_its_file(tmp_path):
    print("checking that --hold without loop_hold.dat fails")
    frequency = sweep()
    write_loop(tmp_path / "loop.dat", frequency, two_pole(frequency, 1000, 1e4, 7e6))
    result = run_post(tmp_path, "--hold")
    assert result.returncode != 0 and "loop_hold.dat" in result.stdout


# operating-point levels against the transient
def clocked_record(cmfb_final, vocm_final, cycles=6, period=250e-9, start_error=0.0, decay=0.0):
    """ph1e high in the first half of each cycle, ph2e in the second; levels settle geometrically."""
    time = np.linspace(0, cycles * period, cycles * 200 + 1)
    ph1e = np.where((time % period) < period / 2 - 2e-9, VDD, 0.0)
    ph2e = np.where(((time % period) >= period / 2) & ((time % period) < period - 2e-9), VDD, 0.0)
    error = start_error * decay ** (time / period)
    cmfb = cmfb_final + error
    outp = vocm_final + 0.1 + error
    outn = vocm_final - 0.1 + error
    return time, ph1e, ph2e, cmfb, outp, outn


def test_settled_levels_known_answer():
    print("checking levels sampled before the last early-phase edge")
    time, ph1e, ph2e, cmfb, outp, outn = clocked_record(0.62, 0.91)
    found = loop_margin.settled_levels(time, ph2e, cmfb, outp, outn, VDD)
    assert found["cmfb"] == pytest.approx(0.62, abs=1e-9)
    assert found["vocm"] == pytest.approx(0.91, abs=1e-9)
    assert found["cmfb_change"] == pytest.approx(0.0, abs=1e-9)


def test_settled_levels_see_a_drift():
    print("checking that a level still settling shows its change over the last cycle")
    time, ph1e, ph2e, cmfb, outp, outn = clocked_record(0.62, 0.91, start_error=0.1, decay=0.5)
    found = loop_margin.settled_levels(time, ph1e, cmfb, outp, outn, VDD)
    assert found["cmfb_change"] < -1e-3
    assert found["vocm_change"] == pytest.approx(found["cmfb_change"], rel=1e-6)


@pytest.mark.parametrize("shift", [+0.03, -0.03])
def test_level_beyond_bound_fails_both_ways(shift):
    print(f"checking an AC level {shift * 1e3:+.0f} mV from the transient against a 20 mV bound")
    transient = {"cmfb": 0.6, "vocm": 0.9, "cmfb_change": 0.0, "vocm_change": 0.0}
    within = {"cmfb": 0.6 + shift / 3, "vocm": 0.9 - shift / 3}
    loop_margin.compare_levels("", within, transient, 0.02)
    with pytest.raises(wave.MeasureError, match="apart"):
        loop_margin.compare_levels("", {"cmfb": 0.6 + shift, "vocm": 0.9}, transient, 0.02)
    with pytest.raises(wave.MeasureError, match="apart"):
        loop_margin.compare_levels("hold_", {"hold_cmfb": 0.6, "hold_vocm": 0.9 + shift}, transient, 0.02)


def test_unsettled_transient_fails():
    print("checking that a transient still moving gives no figure")
    transient = {"cmfb": 0.6, "vocm": 0.9, "cmfb_change": 0.01, "vocm_change": 0.0}
    with pytest.raises(wave.MeasureError, match="not settled"):
        loop_margin.compare_levels("", {"cmfb": 0.6, "vocm": 0.9}, transient, 0.02)


def test_levels_through_the_script(tmp_path):
    print("checking --levels with the files a bench writes, within and beyond the bound")
    time, ph1e, ph2e, cmfb, outp, outn = clocked_record(0.62, 0.91)
    write_record(tmp_path / "tran.dat", ["time", "v(ph1e)", "v(ph2e)", "cmfb", "v(outp)", "v(outn)"],
                 [time, ph1e, ph2e, cmfb, outp, outn])
    frequency = sweep()
    write_loop(tmp_path / "loop.dat", frequency, two_pole(frequency, 1000, 1e4, 7.0410677e6))
    write_loop(tmp_path / "loop_hold.dat", frequency, two_pole(frequency, 1000, 1e4, 25.722572e6))
    levels = tmp_path / "levels.txt"
    levels.write_text("cmfb = 0.625\nvocm = 0.905\nhold_cmfb = 0.615\nhold_vocm = 0.915\n")
    result = run_post(tmp_path, "--hold", "--levels", "0.02")
    assert result.returncode == 0, result.stdout + result.stderr
    found = figures(result.stdout)
    assert found["pm_deg"] == pytest.approx(45.0, abs=0.2)
    assert found["hold_pm_deg"] == pytest.approx(70.0, abs=0.2)
    assert found["cmfb_tran_v"] == pytest.approx(0.62, abs=1e-6)
    assert found["hold_vocm_ac_v"] == pytest.approx(0.915, abs=1e-6)
    levels.write_text("cmfb = 0.625\nvocm = 0.905\nhold_cmfb = -0.48\nhold_vocm = 0.915\n")
    result = run_post(tmp_path, "--hold", "--levels", "0.02")
    assert result.returncode != 0
    assert "pm_deg" not in figures(result.stdout)
    levels.write_text("cmfb = 0.625\nvocm = garbled\n")
    result = run_post(tmp_path, "--levels", "0.02")
    assert result.returncode != 0 and "not 'name = number'" in result.stdout
