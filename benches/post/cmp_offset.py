"""Comparator input offset and hysteresis from the flips of q on a slow ramp up and back down."""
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


def first_flip(vid, high, rising):
    """Input level between the last decision before q first changes and the first after it."""
    if rising and high[0]:
        raise wave.MeasureError(f"q is high at the first strobe ({vid[0] * 1e3:.1f} mV): offset below the ramp")
    if not rising and not high[0]:
        raise wave.MeasureError(f"q is low at the top of the ramp ({vid[0] * 1e3:.1f} mV): offset above the ramp")
    changed = high != high[0]
    if not np.any(changed):
        way = "up" if rising else "down"
        raise wave.MeasureError(f"q never flips {way} to {vid[-1] * 1e3:.1f} mV: offset outside the ramp")
    flip = int(np.argmax(changed))
    return flip, 0.5 * (vid[flip - 1] + vid[flip])


def measure(path, vdd):
    waves = wave.read(path)
    starts, vid, q = strobe_levels(waves, vdd)
    if np.max(np.abs(np.diff(vid))) > STEP_LIMIT:
        raise wave.MeasureError(f"ramp step {np.max(np.abs(np.diff(vid))) * 1e3:.2f} mV a strobe, limit 0.5 mV")
    if np.any(np.abs(q - vdd / 2) < 0.3 * vdd):
        raise wave.MeasureError("q is between levels before a strobe")
    high = q > vdd / 2

    # split the record at the top of the ramp
    top = int(np.argmax(vid))
    if top < 3 or len(vid) - top < 3:
        raise wave.MeasureError("the ramp does not go up and come back down")
    up_flip, up = first_flip(vid[: top + 1], high[: top + 1], True)
    down_flip, down = first_flip(vid[top:], high[top:], False)

    # decision time at the upward flip
    time = wave.column(waves, "time")
    strobe = wave.crossings(time, wave.column(waves, "v(phc)"), vdd / 2, +1)
    strobe = strobe[strobe >= starts[up_flip]][0]
    settled = wave.crossings(time, wave.column(waves, "v(q)"), 0.9 * vdd, +1)
    settled = settled[settled > strobe - 2e-9]
    if settled.size == 0:
        raise wave.MeasureError("q does not settle after the flip")
    rising, falling = high[: top + 1], high[top:]
    return {
        "offset_mv": 0.5 * (up + down) * 1e3,
        "hysteresis_mv": (up - down) * 1e3,
        "offset_up_mv": up * 1e3,
        "offset_down_mv": down * 1e3,
        "decision_ns": (settled[0] - strobe) * 1e9,
        "flips_back": float(np.sum(rising[:-1] & ~rising[1:]) + np.sum(~falling[:-1] & falling[1:])),
    }


def run():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    figures = measure(os.path.join(folder, "cmp_offset.dat"), wave.env_float("SIGNOFF_VDD"))
    for name, value in figures.items():
        wave.emit(name, value)


if __name__ == "__main__":
    wave.main(run)
