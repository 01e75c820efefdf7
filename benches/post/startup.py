"""Start-up figures: clock cycles until both integrator output common modes stay near vcm."""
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
    return {
        "settle_cycles": cycles,
        "x1_cm_end_mv": (cms[0][-1] - VCM) * 1e3,
        "x2_cm_end_mv": (cms[1][-1] - VCM) * 1e3,
    }


def run():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    figures = measure(os.path.join(folder, "startup.dat"), wave.env_float("SIGNOFF_VDD"))
    for name, value in figures.items():
        wave.emit(name, value)


if __name__ == "__main__":
    wave.main(run)
