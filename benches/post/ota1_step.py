"""ota1_step: settling, slew and range figures of the integrator-1 step."""
import os

import numpy as np

import wave

TOLERANCE = 1e-4
FINAL_WINDOW = 3e-9
SLEW_INPUT = 0.2


def measure(waves):
    time = wave.column(waves, "time")
    diff = wave.column(waves, "v(x1p)") - wave.column(waves, "v(x1n)")
    phase2 = wave.column(waves, "v(ph2)")

    # find the last phase-2 rising edge
    level = 0.5 * (phase2.max() + phase2.min())
    if phase2.max() - phase2.min() < 0.5:
        raise wave.MeasureError("ph2 does not switch")
    edges = wave.crossings(time, phase2, level, 1)
    if edges.size == 0:
        raise wave.MeasureError("no phase-2 rising edge")
    start = float(edges[-1])
    settle = wave.settle_time(time, diff, start, TOLERANCE, FINAL_WINDOW)

    # slew: the part of phase 2 where the input pair is fully steered
    measured = time >= start
    sum_p = wave.column(waves, "v(xdut.sump)")
    sum_n = wave.column(waves, "v(xdut.sumn)")
    slewing = measured & (np.abs(sum_p - sum_n) > SLEW_INPUT)
    if not np.any(slewing):
        raise wave.MeasureError("the input pair never slews after the phase-2 edge")

    # net output current and folding current of each side while slewing, worst side
    slew = min(np.median(np.abs(wave.column(waves, name)[slewing])) for name in ("out_p", "out_n"))
    fold = min(np.min(wave.column(waves, name)[slewing]) for name in ("fold_p", "fold_n"))
    settled = time >= time[0] + 5e-9
    nodes = [sum_p[settled], sum_n[settled]]
    return {
        "settle_ns": settle * 1e9,
        "slew_ua": slew * 1e6,
        "fold_min_ua": fold * 1e6,
        "sum_min_v": min(float(np.min(node)) for node in nodes),
        "sum_max_v": max(float(np.max(node)) for node in nodes),
    }


def run():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    figures = measure(wave.read(os.path.join(folder, "ota1_step.dat")))
    for name, value in figures.items():
        wave.emit(name, value)


if __name__ == "__main__":
    wave.main(run)
