"""Agreement figures: integrator-1 output of transistors and model, sampled at each phase-1e fall."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import wave  # noqa: E402

CYCLES = 200


def sampling_instants(time, ph1e, vdd, cycles=CYCLES):
    """The first cycles falling edges of ph1e: the sampling instant of every cycle from the first."""
    edges = wave.crossings(time, ph1e, vdd / 2, -1)
    if len(edges) < cycles:
        raise wave.MeasureError(f"{len(edges)} ph1e falling edges, need {cycles}")
    return edges[:cycles]


def transistor_record(path, vdd, cycles=CYCLES):
    """Input u and differential x1 at each sampling instant, from the agree deck's record."""
    waves = wave.read(path)
    time = wave.column(waves, "time")
    instants = sampling_instants(time, wave.column(waves, "v(xdut.ph1e)"), vdd, cycles)
    return wave.sample(time, wave.column(waves, "ud"), instants), wave.sample(time, wave.column(waves, "x1d"), instants)


def peak_error_pct(transistor, model):
    """|peak |x1| of transistors - peak |x1| of the model| as a percentage of the model's peak."""
    transistor, model = np.asarray(transistor, dtype=float), np.asarray(model, dtype=float)
    if transistor.size == 0 or transistor.size != model.size:
        raise wave.MeasureError(f"{transistor.size} transistor samples against {model.size} of the model")
    if not (np.all(np.isfinite(transistor)) and np.all(np.isfinite(model))):
        raise wave.MeasureError("non-finite x1 samples")
    model_peak = float(np.max(np.abs(model)))
    if model_peak <= 0:
        raise wave.MeasureError("the model's x1 never leaves zero")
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
