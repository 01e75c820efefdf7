"""int1_g: signed resonator coefficient from two int1 cycles with opposite x2."""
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

    # sample x1 at the last four sampling instants (ph1e falling)
    edges = wave.crossings(time, early, 0.5 * (early.max() + early.min()), -1)
    if edges.size < 4:
        raise wave.MeasureError(f"{edges.size} sampling instants, need 4")
    x1 = wave.sample(time, wave.column(waves, "x1"), edges[-4:])

    # x2 positive in the first measured cycle, negative in the last
    step_positive = float(x1[1] - x1[0])
    step_negative = float(x1[3] - x1[2])
    return -B2 * (step_positive - step_negative) / (2 * step) * 1e6, step_positive, step_negative


def run():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    g_ppm, step_positive, step_negative = coefficient(wave.read(os.path.join(folder, "int1_g.dat")))
    wave.emit("dx1_pos_mv", step_positive * 1e3)
    wave.emit("dx1_neg_mv", step_negative * 1e3)
    wave.emit("g_ppm", g_ppm)


if __name__ == "__main__":
    wave.main(run)
