"""Agreement figures: transistor and model records of the agree bench, one sample a cycle.

Cycle n runs from the n-th phase-1e fall (integrator 1's sampling instant) to the next. The
comparator strobes (phc rises) just after that fall and decides v[n], which dout holds until the
next strobe and which integrator 1 integrates in phase 2 of the same cycle: the model's x1[n + 1] =
x1[n] + b1 (u[n] - v[n]) + ... takes the same v[n].
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import wave  # noqa: E402

# 20 start-up cycles, then the 200 that the agreement row compares
CYCLES = 220
# the strobe follows the phase-1e fall by 0 to 0.5 ns in the plan: take the phc rise within this
STROBE_WINDOW = 5e-9
# a decision is dout at a quarter and three quarters of its cycle, both at a logic level
LOGIC_MARGIN = 0.3
# the model's comparator counts as deciding against dout only beyond this input
DECISION_MARGIN = 5e-3

COLUMNS = ("v(xdut.ph1e)", "v(xdut.phc)", "v(dout)", "x1d", "x2d", "sumd", "ud")


def sampling_instants(time, ph1e, vdd, cycles=CYCLES):
    """The first cycles falling edges of ph1e: the sampling instant of every cycle from the first."""
    edges = wave.crossings(time, ph1e, vdd / 2, -1)
    if len(edges) < cycles:
        raise wave.MeasureError(f"{len(edges)} ph1e falling edges, need {cycles}")
    return edges[:cycles]


def strobes(time, phc, instants, vdd):
    """The phc rise that follows each sampling instant within STROBE_WINDOW."""
    rises = wave.crossings(time, phc, vdd / 2, +1)
    index = np.searchsorted(rises, instants)
    if np.any(index >= len(rises)):
        raise wave.MeasureError("no strobe after the last sampling instant")
    found = rises[index]
    late = np.nonzero(found - instants > STROBE_WINDOW)[0]
    if late.size:
        raise wave.MeasureError(f"no strobe within {STROBE_WINDOW * 1e9:.0f} ns of the sampling instant of cycle {late[0]}")
    return found


def decisions(time, dout, instants, vdd):
    """v[n] (+1 or -1) of each cycle: dout at a quarter and at three quarters of the cycle, which agree."""
    period = float(np.median(np.diff(instants)))
    levels = [wave.sample(time, dout, instants + share * period) for share in (0.25, 0.75)]
    for level in levels:
        undecided = np.nonzero(np.abs(level - vdd / 2) < LOGIC_MARGIN * vdd)[0]
        if undecided.size:
            raise wave.MeasureError(f"dout is between levels in cycle {undecided[0]}")
    bits = [np.where(level > vdd / 2, 1.0, -1.0) for level in levels]
    changed = np.nonzero(bits[0] != bits[1])[0]
    if changed.size:
        raise wave.MeasureError(f"dout changes inside cycle {changed[0]}")
    return bits[0]


def transistor_record(path, vdd, cycles=CYCLES):
    """Every per-cycle sample of the agree deck's record.

    u, x1 and x2 are taken at each phase-1e fall, where integrators 1 and 2 sample; u_strobe,
    x1_strobe, x2_strobe and w (the comparator input) at the strobe, where the summer's output is
    decided; v is the decision dout holds through the cycle.
    """
    waves = wave.read(path)
    for name in COLUMNS:
        wave.column(waves, name)
    time = wave.column(waves, "time")
    instants = sampling_instants(time, wave.column(waves, "v(xdut.ph1e)"), vdd, cycles)
    strobe = strobes(time, wave.column(waves, "v(xdut.phc)"), instants, vdd)
    record = {"v": decisions(time, wave.column(waves, "v(dout)"), instants, vdd)}
    for name, vector in (("u", "ud"), ("x1", "x1d"), ("x2", "x2d")):
        record[name] = wave.sample(time, wave.column(waves, vector), instants)
        record[name + "_strobe"] = wave.sample(time, wave.column(waves, vector), strobe)
    record["w"] = wave.sample(time, wave.column(waves, "sumd"), strobe)
    return record


def decisions_against(w, v, margin=DECISION_MARGIN):
    """Cycles whose comparator input w (offset taken off) is beyond margin on the side against v."""
    w, v = np.asarray(w, dtype=float), np.asarray(v, dtype=float)
    if w.size == 0 or w.size != v.size:
        raise wave.MeasureError(f"{w.size} comparator inputs against {v.size} decisions")
    if not np.all(np.isfinite(w)) or not np.all(np.isin(v, (-1.0, 1.0))):
        raise wave.MeasureError("comparator inputs not finite or decisions not +1 or -1")
    return int(np.count_nonzero(w * v < -margin))


def peak_error_pct(transistor, model):
    """|peak |x| of transistors - peak |x| of the model| as a percentage of the model's peak."""
    transistor, model = np.asarray(transistor, dtype=float), np.asarray(model, dtype=float)
    if transistor.size == 0 or transistor.size != model.size:
        raise wave.MeasureError(f"{transistor.size} transistor samples against {model.size} of the model")
    if not (np.all(np.isfinite(transistor)) and np.all(np.isfinite(model))):
        raise wave.MeasureError("non-finite samples")
    model_peak = float(np.max(np.abs(model)))
    if model_peak <= 0:
        raise wave.MeasureError("the model's record never leaves zero")
    return abs(float(np.max(np.abs(transistor))) - model_peak) / model_peak * 100


def lag_of_best_match(transistor, model, most=3):
    """Cycle shift of the model against the transistors that matches x1 best, from -most to +most."""
    transistor, model = np.asarray(transistor, dtype=float), np.asarray(model, dtype=float)
    errors = {}
    for lag in range(-most, most + 1):
        a = transistor[max(lag, 0):len(transistor) + min(lag, 0)]
        b = model[max(-lag, 0):len(model) + min(-lag, 0)]
        errors[lag] = float(np.sqrt(np.mean((a - b) ** 2)))
    return min(errors, key=errors.get)
