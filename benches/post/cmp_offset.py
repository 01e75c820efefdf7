"""Comparator input offset from the first flip of q on a slow differential ramp."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import wave  # noqa: E402

SKIP_STROBES = 1
STEP_LIMIT = 0.5e-3


def strobe_levels(waves, vdd):
    """Per strobe: the differential input as the strobe starts and q just before the next strobe."""
    time = wave.column(waves, "time")
    phc = wave.column(waves, "v(phc)")
    starts = wave.crossings(time, phc, 0.1 * vdd, +1)[SKIP_STROBES:]
    if len(starts) < 3:
        raise wave.MeasureError(f"{len(starts)} strobes after the first, need 3")
    ends = np.append(starts[1:], time[-1]) - 1e-9
    vid = wave.sample(time, wave.column(waves, "vid"), starts)
    q = wave.sample(time, wave.column(waves, "v(q)"), ends)
    return starts, vid, q


def measure(path, vdd):
    waves = wave.read(path)
    starts, vid, q = strobe_levels(waves, vdd)
    if np.max(np.abs(np.diff(vid))) > STEP_LIMIT:
        raise wave.MeasureError(f"ramp step {np.max(np.abs(np.diff(vid))) * 1e3:.2f} mV a strobe, limit 0.5 mV")
    if np.any(np.abs(q - vdd / 2) < 0.3 * vdd):
        raise wave.MeasureError("q is between levels before a strobe")
    high = q > vdd / 2
    if high[0]:
        raise wave.MeasureError(f"q is high at the first strobe ({vid[0] * 1e3:.1f} mV): offset below the ramp")
    if not np.any(high):
        raise wave.MeasureError(f"q never flips up to {vid[-1] * 1e3:.1f} mV: offset above the ramp")
    flip = int(np.argmax(high))
    # the offset lies between the last low and the first high decision
    offset = 0.5 * (vid[flip - 1] + vid[flip])
    time = wave.column(waves, "time")
    strobe = wave.crossings(time, wave.column(waves, "v(phc)"), vdd / 2, +1)
    strobe = strobe[strobe >= starts[flip]][0]
    settled = wave.crossings(time, wave.column(waves, "v(q)"), 0.9 * vdd, +1)
    settled = settled[settled > strobe - 2e-9]
    if settled.size == 0:
        raise wave.MeasureError("q does not settle after the flip")
    return {
        "offset_mv": offset * 1e3,
        "decision_ns": (settled[0] - strobe) * 1e9,
        "flips_back": float(np.sum(high[:-1] & ~high[1:])),
    }


def run():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    figures = measure(os.path.join(folder, "cmp_offset.dat"), wave.env_float("SIGNOFF_VDD"))
    for name, value in figures.items():
        wave.emit(name, value)


if __name__ == "__main__":
    wave.main(run)
