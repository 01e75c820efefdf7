"""Start-up figures: common-mode settling, integrator peaks and the bitstream mean."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import wave  # noqa: E402

BAND = 0.05
VCM = 0.9


def settle_cycles(instants, common_modes, band=BAND, target=VCM):
    """Cycles counted from the first clock edge until every common mode stays within band of target.

    instants are the sampling instants, one a cycle, and common_modes a list of arrays sampled there.
    The count is the index of the first instant from which every later sample is inside the band; a
    record that ends outside the band, or whose last two samples are not both inside, has not settled.
    """
    inside = np.ones(len(instants), dtype=bool)
    for values in common_modes:
        if len(values) != len(instants):
            raise wave.MeasureError("one common-mode sample a cycle is needed")
        inside &= np.abs(np.asarray(values) - target) <= band
    if len(inside) < 2 or not (inside[-1] and inside[-2]):
        raise wave.MeasureError("common mode not settled by the end of the record")
    outside = np.nonzero(~inside)[0]
    return 0 if outside.size == 0 else int(outside[-1] + 1)


def peak(values):
    """Largest magnitude of a differential state over its samples."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise wave.MeasureError("no samples for a peak")
    return float(np.max(np.abs(values)))


def bit_mean(levels, vdd):
    """Mean of the bits as +1/-1; a level between the logic levels is an error."""
    levels = np.asarray(levels, dtype=float)
    if levels.size == 0:
        raise wave.MeasureError("no dout samples")
    undecided = np.abs(levels - vdd / 2) < 0.3 * vdd
    if np.any(undecided):
        raise wave.MeasureError(f"dout is between levels at sample {int(np.nonzero(undecided)[0][0])}")
    return float(np.mean(np.where(levels > vdd / 2, 1.0, -1.0)))


def measure(path, vdd):
    waves = wave.read(path)
    time = wave.column(waves, "time")
    clock = wave.column(waves, "v(clk)")
    rising = wave.crossings(time, clock, vdd / 2, +1)
    falling = wave.crossings(time, clock, vdd / 2, -1)
    if len(rising) < 3:
        raise wave.MeasureError("the clock never ran")
    # end of phase 1 of each cycle, when both integrators hold their outputs
    instants = falling[falling > rising[0]]
    first = rising[0]
    cms = [wave.sample(time, wave.column(waves, name), instants) for name in ("x1cm", "x2cm")]
    cycles = settle_cycles(instants - first, cms)

    # states at the sampling instants, from the first one on, start-up included
    x1 = wave.sample(time, wave.column(waves, "x1d"), instants)
    x2 = wave.sample(time, wave.column(waves, "x2d"), instants)

    # dout is taken on clk rising, one bit for each sampling instant before it
    takes = rising[rising > instants[0]]
    bits = wave.sample(time, wave.column(waves, "v(dout)"), takes)
    return {
        "settle_cycles": cycles,
        "x1_cm_end_mv": (cms[0][-1] - VCM) * 1e3,
        "x2_cm_end_mv": (cms[1][-1] - VCM) * 1e3,
        "x1_peak_mv": peak(x1) * 1e3,
        "x2_peak_mv": peak(x2) * 1e3,
        "dout_mean": bit_mean(bits, vdd),
    }


def run():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    figures = measure(os.path.join(folder, "startup.dat"), wave.env_float("SIGNOFF_VDD"))
    for name, value in figures.items():
        wave.emit(name, value)


if __name__ == "__main__":
    wave.main(run)
