"""Terms of the real-number model from the block figures of one corner and mode.

Each function turns simulated figures into one named term of model/gendualmod_model.sv; doc/model.md
gives the equations and where each figure comes from.
"""
import math

BOLTZMANN = 1.380649e-23
CELSIUS = 273.15

# capacitors as drawn, each side
CS1 = 2e-12
CI1 = 8e-12
CS2 = 0.5e-12
CI2 = 1.5e-12
B1 = CS1 / CI1
B2 = CS2 / CI2

# loop and clock
OSR = 128
VCM = 0.9
# each OTA output stays this far inside either rail (hand estimate of two saturation voltages)
HEADROOM = 0.35
# two non-overlap gaps of the clock table's 3 to 8 ns are taken from phase 2
GAPS = 8e-9


class ParameterError(Exception):
    pass


def positive(name, value):
    if value is None or not math.isfinite(value) or value <= 0:
        raise ParameterError(f"{name} = {value} is not a positive number")
    return value


def sample_rate(rate):
    """Clock frequency of the mode: 4 MHz fast (rate 1), 1 MHz slow (rate 0)."""
    if rate not in (0, 1):
        raise ParameterError(f"rate = {rate} is neither 0 nor 1")
    return 4e6 if rate == 1 else 1e6


def kt_c_sigma(capacitance, temp_c, phases=2, sides=2):
    """Rms differential kT/C noise, referred to the input of a sampling capacitor of each side.

    Each phase leaves kT/C on the capacitor of each side; the sides are independent, so the
    differential variance is phases * sides * kT/C.
    """
    positive("capacitance", capacitance)
    kelvin = positive("temperature in kelvin", temp_c + CELSIUS)
    return math.sqrt(phases * sides * BOLTZMANN * kelvin / capacitance)


def integrator_terms(gain_db, beta, ratio):
    """Pole (1 - leak) and gain (1 - gain error) of an SC integrator with OTA gain A and feedback
    factor beta in the integration phase.

    With a = 1/A, charge conservation at the summing node gives
        x[n+1] (1 + a / beta) = x[n] (1 + a / beta_hold) + ratio (input)
    where 1 / beta = 1 + (Cs + Cp) / Ci and 1 / beta_hold = 1 + Cp / Ci = 1 / beta - ratio, so the
    leak is about ratio / A (the lecture's mu C1 / C2) and the gain error about 1 / (A beta).
    """
    positive("feedback factor", beta)
    positive("capacitor ratio", ratio)
    inverse_hold = 1 / beta - ratio
    if not inverse_hold >= 1:
        raise ParameterError(f"feedback factor {beta:.4g} is above Ci / (Ci + Cs) for ratio {ratio:.4g}")
    a = 10 ** (-gain_db / 20)
    pole = (1 + a * inverse_hold) / (1 + a / beta)
    gain = 1 / (1 + a / beta)
    return pole, gain


def ota_noise_sigmas(band_v, white_density, unity_hz, fs):
    """Rms of OTA1's two noise terms a cycle, referred to the input.

    band_v is the in-band noise from .noise (1/f included), which a white sequence of variance
    band_v^2 * OSR puts into the band. The white density, sampled at the end of phase 2 through the
    loop's noise bandwidth (pi / 2) unity_hz, adds white_density^2 ((pi / 2) unity_hz - fs / 2): the
    subtracted part is its share already inside band_v.
    """
    positive("in-band noise", band_v)
    positive("white noise density", white_density)
    positive("unity-gain frequency", unity_hz)
    positive("sample rate", fs)
    band_sigma = band_v * math.sqrt(OSR)
    wide = white_density ** 2 * (math.pi / 2 * unity_hz - fs / 2)
    return band_sigma, math.sqrt(max(wide, 0.0))


def integrator_pole(loss_ppm):
    """Pole of an integrator that loses loss_ppm of its state a cycle."""
    if loss_ppm is None or not math.isfinite(loss_ppm) or abs(loss_ppm) >= 1e5:
        raise ParameterError(f"integrator loss {loss_ppm} ppm is not a number under 10 % a cycle")
    return 1 - loss_ppm * 1e-6


def summer_gains(w_u, w_x1, w_x2, gain_total):
    """Gains from u, x1 and x2 (volts) to the comparator input: the weights, which add up to 1 in
    magnitude, times the summer's total gain."""
    positive("summer gain", gain_total)
    return w_u * gain_total, w_x1 * gain_total, w_x2 * gain_total


def swing(vdd):
    """Differential swing of an OTA output: HEADROOM inside either rail on each side (estimate)."""
    single = min(vdd - VCM, VCM) - HEADROOM
    return 2 * positive("single-ended swing", single)


def integration_time(fs):
    """Time phase 2 gives integrator 1 to settle."""
    return positive("integration time", 0.5 / fs - GAPS)


def model_terms(figures, temp_c, vdd, rate):
    """Every plusarg of the model from the block figures of one corner and mode.

    figures holds: ota1 gain_db, beta, ugf_mhz; ota2 gain_db, beta; step
    tau_ns, slew_v_per_us, kick_ratio; g_ppm and int1_loss_ppm; summer w_u, w_x1, w_x2, gain_total;
    offset_mv; noise_band_uv, noise_white_nv.

    Integrator 1's pole is the charge loss that int1_g fits with the top level's loads and clocks,
    which holds the finite-gain leak and whatever else the summer, integrator 2 and the chopper take
    from x1; its gain stays the finite-gain one of the AC run.
    """
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise ParameterError(f"block figures missing: {', '.join(missing)}")
    fs = sample_rate(rate)
    g = figures["g_ppm"] * 1e-6
    beta1 = positive("ota1 feedback factor", figures["ota1_beta"])
    beta2 = positive("ota2 feedback factor", figures["ota2_beta"])
    # Cg joins Cs1 on integrator 1's summing node: Cg / Ci1 = g / b2
    _, gain1 = integrator_terms(figures["ota1_gain_db"], beta1, B1 + abs(g) / B2)
    pole1 = integrator_pole(figures["int1_loss_ppm"])
    pole2, gain2 = integrator_terms(figures["ota2_gain_db"], beta2, B2)
    g_u, g_x1, g_x2 = summer_gains(figures["w_u"], figures["w_x1"], figures["w_x2"], figures["gain_total"])
    band, wide = ota_noise_sigmas(figures["noise_band_uv"] * 1e-6, figures["noise_white_nv"] * 1e-9,
                                  figures["ota1_ugf_mhz"] * 1e6, fs)
    return {
        "b1": B1,
        "b2": B2,
        "g": g,
        "g_u": g_u,
        "g_x1": g_x1,
        "g_x2": g_x2,
        "v_os": figures["offset_mv"] * 1e-3,
        "pole1": pole1,
        "gain1": gain1,
        "pole2": pole2,
        "gain2": gain2,
        "tau": positive("tau", figures["tau_ns"] * 1e-9),
        "slew": positive("slew rate", figures["slew_v_per_us"] * 1e6),
        "t_int": integration_time(fs),
        "kick": figures["kick_ratio"],
        "beta1": beta1,
        "swing1": swing(vdd),
        "swing2": swing(vdd),
        "sigma_kt1": kt_c_sigma(CS1, temp_c),
        "sigma_ota_band": band,
        "sigma_ota_wide": wide,
        "sigma_kt2": kt_c_sigma(CS2, temp_c),
    }


FIGURES = (
    "ota1_gain_db", "ota1_beta", "ota1_ugf_mhz", "ota2_gain_db", "ota2_beta",
    "tau_ns", "slew_v_per_us", "kick_ratio", "g_ppm", "int1_loss_ppm", "w_u", "w_x1", "w_x2", "gain_total",
    "offset_mv", "noise_band_uv", "noise_white_nv",
)


def ideal_terms():
    """The ideal loop: no leak, gain error, settling loss, clipping, offset or noise; g as the
    specification's 2e-4 and the summer exactly 1 : 8 : 12 over 21."""
    return {
        "b1": B1, "b2": B2, "g": 2e-4, "g_u": 1 / 21, "g_x1": 8 / 21, "g_x2": 12 / 21, "v_os": 0.0,
        "pole1": 1.0, "gain1": 1.0, "pole2": 1.0, "gain2": 1.0,
        "tau": 1e-12, "slew": 1e12, "t_int": 1e-7, "kick": 0.0, "beta1": 1.0,
        "swing1": 1e3, "swing2": 1e3,
        "sigma_kt1": 0.0, "sigma_ota_band": 0.0, "sigma_ota_wide": 0.0, "sigma_kt2": 0.0,
    }
