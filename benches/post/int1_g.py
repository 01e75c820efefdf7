"""int1_g: signed resonator coefficient from two int1 runs with opposite x2."""
import os

import numpy as np

import wave

B2 = 1.0 / 3.0
X2_STEP = 0.3


def coefficient(waves, step=X2_STEP):
    time = wave.column(waves, "time")
    early = wave.column(waves, "v(ph1e)")
    if early.max() - early.min() < 0.5:
        raise wave.MeasureError("ph1e does not switch")

    # sample both x1 at the last two sampling instants (ph1e falling)
    edges = wave.crossings(time, early, 0.5 * (early.max() + early.min()), -1)
    if edges.size < 2:
        raise wave.MeasureError("fewer than two sampling instants")
    instants = edges[-2:]
    positive = wave.sample(time, wave.column(waves, "x1_pos"), instants)
    negative = wave.sample(time, wave.column(waves, "x1_neg"), instants)
    step_positive = float(positive[1] - positive[0])
    step_negative = float(negative[1] - negative[0])
    return -B2 * (step_positive - step_negative) / (2 * step) * 1e6, step_positive, step_negative


def run():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    g_ppm, step_positive, step_negative = coefficient(wave.read(os.path.join(folder, "int1_g.dat")))
    wave.emit("dx1_pos_mv", step_positive * 1e3)
    wave.emit("dx1_neg_mv", step_negative * 1e3)
    wave.emit("g_ppm", g_ppm)


if __name__ == "__main__":
    wave.main(run)
