"""int1_g: resonator coefficient and charge loss of integrator 1.

The deck runs integrator 1 as loaded in the modulator for two start-up cycles and eight measured
ones, with x2 = +0.3 V for four cycles and -0.3 V for four, decisions v = +1, -1, -1, -1 and the
chopper toggling each cycle. The last nine sampling instants (ph1e falling) give eight steps of x1,
fitted by least squares to

    d[n] = x1[n+1] - x1[n] = a0 + a1*c[n] - k*v[n] - (G + Gc*c[n])*x2[n] - L*x1[n]

with c[n] = +-1 the chopper state at instant n and v[n] the decision in phase 2 of cycle n. g = B2*G is
the resonator coefficient of the normalised loop (positive for a correct resonator), L the charge lost
from integrator 1 per cycle, k = b1 times the integrator gain, a0 holds b1*u and a1 the chopper's
residue. Gc is the part of G that changes sign with the chopper state, where a swap that moves charge
with x2 shows. x1 repeats every four cycles, as the decisions do, so a part of L that changes sign with
the chopper cannot be told from a0, a1, k and L, and is not fitted.
"""
import os

import numpy as np

import wave

B2 = 1.0 / 3.0
STEPS = 8
UNKNOWNS = 6
# least swing of a logic column, volts
LOGIC_SWING = 0.5


def threshold(name, value):
    """Mid-level of a logic column, which must switch."""
    if value.max() - value.min() < LOGIC_SWING:
        raise wave.MeasureError(f"{name} does not switch: swing {value.max() - value.min():.3g} V")
    return 0.5 * (value.max() + value.min())


def fit(waves):
    """Fit the eight x1 steps; return g_ppm, loss_ppm, g_chop_ppm, gain_b1, offset_mv, chop_mv and
    residual_uv."""
    time = wave.column(waves, "time")
    early = wave.column(waves, "v(ph1e)")
    x1_wave = wave.column(waves, "x1")
    x2_wave = wave.column(waves, "x2")
    decision = wave.column(waves, "v(q)")
    chopper = wave.column(waves, "v(chop)")

    # refuse non-finite values
    for name, value in (("time", time), ("ph1e", early), ("x1", x1_wave), ("x2", x2_wave), ("q", decision),
                        ("chop", chopper)):
        if not np.all(np.isfinite(value)):
            raise wave.MeasureError(f"{name} holds non-finite values")

    # find the last nine sampling instants
    edges = wave.crossings(time, early, threshold("ph1e", early), -1)
    if edges.size < STEPS + 1:
        raise wave.MeasureError(f"{edges.size} sampling instants, need {STEPS + 1}")
    instants = edges[-(STEPS + 1):]
    middles = 0.5 * (instants[:-1] + instants[1:])

    # sample the states and decisions
    x1 = wave.sample(time, x1_wave, instants)
    x2 = wave.sample(time, x2_wave, instants[:-1])
    chop = np.where(wave.sample(time, chopper, instants[:-1]) > threshold("chop", chopper), 1.0, -1.0)
    v = np.where(wave.sample(time, decision, middles) > threshold("q", decision), 1.0, -1.0)

    # check the pattern excites every term
    if not (np.any(x2 > 0) and np.any(x2 < 0)):
        raise wave.MeasureError("x2 does not take both signs in the eight measured cycles")
    if np.all(v == v[0]):
        raise wave.MeasureError(f"the decision is {v[0]:+.0f} in all eight measured cycles")
    if np.all(chop == chop[0]):
        raise wave.MeasureError("the chopper does not toggle in the eight measured cycles")

    # solve for a0, a1, k, G, L and Gc
    step = np.diff(x1)
    matrix = np.column_stack([np.ones(STEPS), chop, -v, -x2, -x1[:-1], -chop * x2])
    solution, _, rank, _ = np.linalg.lstsq(matrix, step, rcond=None)
    if rank < UNKNOWNS:
        raise wave.MeasureError(f"the fit matrix has rank {rank}, need {UNKNOWNS}: the pattern does not "
                                "separate the terms")
    a0, a1, k, resonator, loss, resonator_chop = solution
    residual = step - matrix @ solution

    # scale the figures
    figures = {
        "g_ppm": B2 * resonator * 1e6,
        "loss_ppm": loss * 1e6,
        "g_chop_ppm": B2 * resonator_chop * 1e6,
        "gain_b1": k,
        "offset_mv": a0 * 1e3,
        "chop_mv": a1 * 1e3,
        "residual_uv": float(np.sqrt(np.mean(residual ** 2))) * 1e6,
    }
    figures = {name: float(value) for name, value in figures.items()}
    for name, value in figures.items():
        if not np.isfinite(value):
            raise wave.MeasureError(f"{name} is not finite")
    return figures


def run():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    for name, value in fit(wave.read(os.path.join(folder, "int1_g.dat"))).items():
        wave.emit(name, value)


if __name__ == "__main__":
    wave.main(run)
