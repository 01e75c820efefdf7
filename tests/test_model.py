import math
import os
import sys
import tomllib

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import measure  # noqa: E402
import model  # noqa: E402
import params  # noqa: E402

with open(os.path.join(ROOT, "tests", "fixtures", "mod2_sqnr.toml"), "rb") as handle:
    FIXTURE = tomllib.load(handle)

# every figure that model_terms reads, at plausible values
FIGURES = {
    "ota1_gain_db": 60.0, "ota1_beta": 0.78, "ota1_ugf_mhz": 30.0, "ota2_gain_db": 60.0, "ota2_beta": 0.75,
    "tau_ns": 5.0, "slew_v_per_us": 40.0, "kick_ratio": 1.5, "g_ppm": 200.0,
    "int1_loss_ppm": 250.0, "w_u": 1 / 21, "w_x1": 8 / 21,
    "w_x2": 12 / 21, "gain_total": 0.98, "offset_mv": 1.0, "noise_band_uv": 10.0, "noise_white_nv": 20.0,
}


# --- derivation of the terms, known answers by hand

def test_kt_c_of_one_picofarad_at_27_c():
    print("4 kT / C of 1 pF at 300.15 K: 1.6576e-8 V^2, 128.75 uV rms")
    assert params.kt_c_sigma(1e-12, 27.0) == pytest.approx(1.28749e-4, rel=1e-4)


def test_kt_c_of_cs1_at_125_c():
    print("Cs1 of 2 pF at 398.15 K: 4 kT / C = 1.0994e-8 V^2; twice the capacitance halves the power")
    assert params.kt_c_sigma(2e-12, 125.0) ** 2 == pytest.approx(1.0994e-8, rel=1e-3)
    assert params.kt_c_sigma(1e-12, 125.0) ** 2 == pytest.approx(2 * 1.0994e-8, rel=1e-3)


def test_kt_c_follows_temperature():
    print("kT/C power goes with absolute temperature: 398.15 / 233.15 from -40 to 125 C")
    ratio = (params.kt_c_sigma(2e-12, 125.0) / params.kt_c_sigma(2e-12, -40.0)) ** 2
    assert ratio == pytest.approx(398.15 / 233.15, rel=1e-6)


def test_leak_and_gain_error_from_gain():
    print("A = 60 dB, beta = 0.8, ratio 0.25: pole 1.001 / 1.00125, gain 1 / 1.00125; leak about ratio / A")
    pole, gain = params.integrator_terms(60.0, 0.8, 0.25)
    assert pole == pytest.approx(1.001 / 1.00125, rel=1e-9)
    assert gain == pytest.approx(1 / 1.00125, rel=1e-9)
    assert 1 - pole == pytest.approx(0.25 / 1000, rel=0.01)
    assert 1 - gain == pytest.approx(1 / (1000 * 0.8), rel=0.01)


def test_leak_halves_with_6_db_more_gain():
    print("6.02 dB more gain halves the leak and the gain error")
    pole, gain = params.integrator_terms(60.0, 0.8, 0.25)
    better_pole, better_gain = params.integrator_terms(60.0 + 20 * math.log10(2), 0.8, 0.25)
    assert (1 - better_pole) / (1 - pole) == pytest.approx(0.5, rel=0.01)
    assert (1 - better_gain) / (1 - gain) == pytest.approx(0.5, rel=0.01)


def test_impossible_feedback_factor_fails():
    print("a feedback factor above Ci / (Ci + Cs) means negative parasitics and fails")
    with pytest.raises(params.ParameterError, match="feedback factor"):
        params.integrator_terms(60.0, 0.85, 0.25)


def test_ota_noise_terms():
    print("10 uV in band a white sequence of 10 uV sqrt(128); 20 nV/sqrt(Hz) through pi/2 30 MHz less 2 MHz")
    band, wide = params.ota_noise_sigmas(10e-6, 20e-9, 30e6, 4e6)
    assert band == pytest.approx(10e-6 * math.sqrt(128), rel=1e-9)
    assert wide ** 2 == pytest.approx(4e-16 * (math.pi / 2 * 30e6 - 2e6), rel=1e-9)


def test_summer_gains_and_swing_and_time():
    print("summer gains are weight times total gain; swing and phase-2 time from supply and clock")
    assert params.summer_gains(0.05, 0.38, 0.57, 0.98) == pytest.approx((0.049, 0.3724, 0.5586))
    assert params.swing(1.8) == pytest.approx(1.1)
    assert params.swing(1.7) == pytest.approx(0.9)
    assert params.integration_time(4e6) == pytest.approx(117e-9)
    assert params.integration_time(1e6) == pytest.approx(492e-9)


def test_integrator_pole_from_the_fitted_loss():
    print("a loss of 250 ppm a cycle is a pole of 0.99975; a gain above one is a loss below zero")
    assert params.integrator_pole(250.0) == pytest.approx(0.99975, abs=1e-12)
    assert params.integrator_pole(-40.0) == pytest.approx(1.00004, abs=1e-12)
    assert params.integrator_pole(500.0) < params.integrator_pole(250.0)
    for bad in (float("nan"), float("inf"), None, 2e5):
        with pytest.raises(params.ParameterError):
            params.integrator_pole(bad)


def test_model_terms_and_a_missing_figure():
    print("model_terms maps the figures and refuses a missing one")
    terms = params.model_terms(FIGURES, 27.0, 1.8, 1)
    assert terms["g"] == pytest.approx(2e-4)
    assert terms["v_os"] == pytest.approx(1e-3)
    assert terms["sigma_kt1"] == pytest.approx(params.kt_c_sigma(2e-12, 27.0))
    assert terms["sigma_kt2"] == pytest.approx(2 * terms["sigma_kt1"])
    assert terms["t_int"] == pytest.approx(117e-9)
    assert terms["pole1"] == pytest.approx(1 - 250e-6)
    figures = dict(FIGURES)
    del figures["offset_mv"]
    with pytest.raises(params.ParameterError, match="offset_mv"):
        params.model_terms(figures, 27.0, 1.8, 1)
    with pytest.raises(params.ParameterError, match="rate"):
        params.model_terms(FIGURES, 27.0, 1.8, 2)


# --- the model against its equations

def settling_loss(step, terms):
    excursion = abs(step) * (1 + terms["kick"])
    tau, slew, time = terms["tau"], terms["slew"], terms["t_int"]
    if excursion <= slew * tau:
        residual = excursion * math.exp(-time / tau)
    else:
        slewing = excursion / slew - tau
        residual = excursion - slew * time if slewing >= time else slew * tau * math.exp(-(time - slewing) / tau)
    return math.copysign(terms["b1"] * terms["beta1"] * residual, step)


def reference(terms, inputs):
    """The loop's equations in Python, noise off: x1, x2 and v of each cycle."""
    x1 = x2 = 0.0
    rows = []
    for u in inputs:
        v = 1.0 if terms["g_u"] * u + terms["g_x1"] * x1 + terms["g_x2"] * x2 > terms["v_os"] else -1.0
        rows.append((x1, x2, v))
        step = terms["gain1"] * (terms["b1"] * (u - v) - terms["g"] / terms["b2"] * x2)
        step -= settling_loss(step, terms)
        x1, x2 = (min(max(terms["pole1"] * x1 + step, -terms["swing1"]), terms["swing1"]),
                  min(max(terms["pole2"] * x2 + terms["gain2"] * terms["b2"] * x1, -terms["swing2"]), terms["swing2"]))
    return np.array(rows)


def run_trace(tmp_path, terms, inputs):
    path = tmp_path / "u.txt"
    path.write_text("\n".join(f"{u:.12g}" for u in inputs) + "\n")
    trace = tmp_path / "trace.txt"
    model.run(terms, cycles=len(inputs), noise=False, input_path=str(path), trace=str(trace), folder=str(tmp_path))
    return np.loadtxt(trace, skiprows=1)


def test_first_steps_by_hand(tmp_path):
    print("ideal loop, u = 0.5: v = +1, x1 = b1 (0.5 - 1) = -0.125 V, then x2 = b2 x1 = -0.041667 V")
    rows = run_trace(tmp_path, params.ideal_terms(), [0.5, 0.5, 0.5])
    assert rows[0, 4] == 1
    assert rows[1, 2] == pytest.approx(-0.125, abs=1e-12)
    assert rows[2, 3] == pytest.approx(-0.125 / 3, abs=1e-9)


def every_term():
    """Every non-ideal term set away from its ideal value, and a 300-cycle input that clips and slews."""
    terms = dict(params.ideal_terms(), pole1=0.99, gain1=0.995, pole2=0.98, gain2=0.99, g=3e-3, g_u=0.05,
                 g_x1=0.37, g_x2=0.55, v_os=2e-3, tau=20e-9, slew=5e6, t_int=100e-9, kick=1.5, beta1=0.78,
                 swing1=0.3, swing2=0.25)
    return terms, 0.6 * np.cos(2 * np.pi * np.arange(300) / 37.0)


def test_every_term_against_the_equations(tmp_path):
    print("leak, gain error, g, summer gains, offset, slow settling and clipping: model equals the equations")
    terms, inputs = every_term()
    rows = run_trace(tmp_path, terms, inputs)
    expected = reference(terms, inputs)
    assert np.allclose(rows[:, 2:4], expected[:, :2], atol=1e-8)
    assert np.array_equal(rows[:, 4], expected[:, 2])
    # the run must have clipped and slewed, or the test shows nothing
    assert np.max(np.abs(rows[:, 2])) == pytest.approx(0.3)
    assert abs(settling_loss(terms["b1"] * 1.6, terms)) > 1e-3


def test_output_follows_the_input(tmp_path):
    print("a constant u = +0.1 gives a mean v of +0.1: the output has the input's sign")
    rows = run_trace(tmp_path, params.ideal_terms(), [0.1] * 2000)
    assert np.mean(rows[:, 4]) == pytest.approx(0.1, abs=0.01)


def write_lines(path, values, fmt="{:.12g}"):
    path.write_text("\n".join(fmt.format(value) for value in values) + "\n")
    return str(path)


def run_forced(tmp_path, terms, inputs, decisions, x1_in=None, x2_in=None):
    """A forced run: v from decisions (1 or 0), and x1 and x2 of the summer and integrator 2 from files."""
    files = {"decisions": write_lines(tmp_path / "v.txt", decisions, "{:d}")}
    if x1_in is not None:
        files["x1_in"] = write_lines(tmp_path / "x1_in.txt", x1_in)
    if x2_in is not None:
        files["x2_in"] = write_lines(tmp_path / "x2_in.txt", x2_in)
    path = write_lines(tmp_path / "u.txt", inputs)
    trace = tmp_path / "trace.txt"
    model.run(terms, cycles=len(inputs), noise=False, input_path=path, trace=str(trace), folder=str(tmp_path), **files)
    return np.loadtxt(trace, skiprows=1)


def test_forced_steps_by_hand(tmp_path):
    print("ideal loop, g = 0, u = 0.5, v forced to -1, -1, +1, -1: x1 = 0, 0.375, 0.75, 0.625 and x2 = b2 sum x1")
    rows = run_forced(tmp_path, dict(params.ideal_terms(), g=0.0), [0.5] * 4, [0, 0, 1, 0])
    assert rows[:, 4].tolist() == [-1, -1, 1, -1]
    assert rows[:, 2] == pytest.approx([0.0, 0.375, 0.75, 0.625], abs=1e-12)
    assert rows[:, 3] == pytest.approx([0.0, 0.0, 0.125, 0.375], abs=1e-12)
    # the comparator's own decision is still recorded: u / 21 > 0 in the first cycle, so q = +1 against v = -1
    assert rows[0, 5] == pytest.approx(0.5 / 21, abs=1e-9)
    assert rows[0, 6] == 1


def test_forced_run_against_the_equations(tmp_path):
    print("every term, v forced from another sequence: x1 and x2 equal the equations with that v")
    terms, inputs = every_term()
    decisions = (np.random.default_rng(5).random(300) < 0.5).astype(int)
    rows = run_forced(tmp_path, terms, inputs, decisions)
    x1 = x2 = 0.0
    for n, (u, bit) in enumerate(zip(inputs, decisions)):
        v = 1.0 if bit else -1.0
        assert rows[n, 2:5] == pytest.approx([x1, x2, v], abs=1e-8)
        assert rows[n, 5] == pytest.approx(terms["g_u"] * u + terms["g_x1"] * x1 + terms["g_x2"] * x2 - terms["v_os"], abs=1e-8)
        step = terms["gain1"] * (terms["b1"] * (u - v) - terms["g"] / terms["b2"] * x2)
        step -= settling_loss(step, terms)
        x1, x2 = (min(max(terms["pole1"] * x1 + step, -0.3), 0.3),
                  min(max(terms["pole2"] * x2 + terms["gain2"] * terms["b2"] * x1, -0.25), 0.25))


def test_states_from_files_by_hand(tmp_path):
    print("x1 and x2 from files: the summer weighs them, integrator 2 integrates the given x1")
    terms = dict(params.ideal_terms(), g=0.0, v_os=1e-3)
    x1_in, x2_in = [0.1, -0.2, 0.3], [0.05, 0.0, -0.4]
    rows = run_forced(tmp_path, terms, [0.2, 0.2, 0.2], [1, 0, 1], x1_in=x1_in, x2_in=x2_in)
    w = [0.2 / 21 + 8 / 21 * a + 12 / 21 * b - 1e-3 for a, b in zip(x1_in, x2_in)]
    assert rows[:, 5] == pytest.approx(w, abs=1e-9)
    assert rows[:, 6].tolist() == [1, -1, -1]
    # x2 of integrator 2: 0, then b2 x1_in[0], then b2 (x1_in[0] + x1_in[1])
    assert rows[:, 3] == pytest.approx([0.0, 0.1 / 3, -0.1 / 3], abs=1e-9)
    # integrator 1 stays the model's, with the forced v: 0, b1 (0.2 - 1), then + b1 (0.2 + 1)
    assert rows[:, 2] == pytest.approx([0.0, -0.2, 0.1], abs=1e-9)


@pytest.mark.parametrize("name, text", [("decisions", "1\n0\n"), ("decisions", "1\n2\n0\n"),
                                        ("decisions", "1\nx\n0\n"), ("x1_in", "0.1\n0.2\n"),
                                        ("x2_in", "0.1\nnope\n0.3\n")])
def test_short_or_garbled_forcing_file_fails(tmp_path, name, text):
    print("a decisions or state file that ends early or holds a wrong value fails")
    path = tmp_path / f"{name}.txt"
    path.write_text(text)
    inputs = write_lines(tmp_path / "u.txt", [0.1, 0.1, 0.1])
    with pytest.raises(model.ModelError, match="ends or is not"):
        model.run(params.ideal_terms(), cycles=3, noise=False, input_path=inputs, folder=str(tmp_path), **{name: str(path)})


def test_missing_forcing_file_fails(tmp_path):
    print("a decisions file that is not there fails")
    inputs = write_lines(tmp_path / "u.txt", [0.1, 0.1, 0.1])
    with pytest.raises(model.ModelError, match="cannot read"):
        model.run(params.ideal_terms(), cycles=3, noise=False, input_path=inputs, folder=str(tmp_path),
                  decisions=str(tmp_path / "none.txt"))


def test_short_input_file_fails(tmp_path):
    print("an input file shorter than the run fails")
    path = tmp_path / "u.txt"
    path.write_text("0.1\n0.2\n")
    with pytest.raises(model.ModelError, match="ends or is not a number"):
        model.run(params.ideal_terms(), cycles=5, noise=False, input_path=str(path), folder=str(tmp_path))


def test_missing_term_fails(tmp_path):
    print("a run without one of its terms fails")
    terms = params.ideal_terms()
    del terms["v_os"]
    with pytest.raises(model.ModelError, match="v_os"):
        model.run(terms, cycles=5, folder=str(tmp_path))


def test_parameter_file_round_trip_and_garbled(tmp_path):
    print("a parameter file reads back its terms; a garbled line fails")
    path = tmp_path / "model.params"
    model.write_params(str(path), params.ideal_terms(), comments=["made by the test"])
    assert model.read_params(str(path)) == pytest.approx(params.ideal_terms())
    path.write_text("+b1=0.25\nb2 0.3\n")
    with pytest.raises(model.ModelError, match="not '\\+name=value'"):
        model.read_params(str(path))


# --- the ideal loop against the plan and the textbook (one model run each)

@pytest.fixture(scope="module")
def ideal_snr():
    figures = {}
    for g in (0.0, FIXTURE["plan"]["g"]):
        bits = model.run(dict(params.ideal_terms(), g=g), noise=False)
        figures[g] = measure.figures(bits)
    return figures


def test_ideal_mod2_sqnr(ideal_snr):
    print("ideal 1-bit MOD2 at -6 dBFS, OSR 128, within 0.5 dB of the plan's range")
    low, high = FIXTURE["plan"]["sqnr_g0_db"]
    assert low - 0.5 <= ideal_snr[0.0]["snr_db"] <= high + 0.5


def test_ideal_resonator_sqnr(ideal_snr):
    print("g = 2e-4 within 0.5 dB of the plan's range, and its gain over g = 0 within 1 dB of the textbook's")
    low, high = FIXTURE["plan"]["sqnr_g_db"]
    with_g = ideal_snr[FIXTURE["plan"]["g"]]["snr_db"]
    assert low - 0.5 <= with_g <= high + 0.5
    gain = with_g - ideal_snr[0.0]["snr_db"]
    assert gain == pytest.approx(FIXTURE["textbook"]["optimised_zeros_gain_db"], abs=1.0)


def test_optimum_g_places_the_zeros():
    print("g of the plan puts the NTF zeros at +-pi / (sqrt(3) OSR): g = that angle squared")
    angle = math.pi / (math.sqrt(3) * params.OSR)
    assert FIXTURE["plan"]["g"] == pytest.approx(angle ** 2, rel=0.01)


def test_noise_reads_back(tmp_path, ideal_snr):
    print("input-referred white noise of known power lowers the SNR to the known sum with quantisation")
    sigma = math.sqrt(1e-9 * params.OSR)
    bits = model.run(dict(params.ideal_terms(), sigma_kt1=sigma), noise=True, folder=str(tmp_path))
    quantisation = 0.125 / 10 ** (ideal_snr[FIXTURE["plan"]["g"]]["snr_db"] / 10)
    expected = 10 * math.log10(0.125 / (1e-9 + quantisation))
    assert measure.figures(bits)["snr_db"] == pytest.approx(expected, abs=0.5)
