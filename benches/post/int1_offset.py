"""int1_offset: input-referred offset of integrator 1 from the drift of x1, chopper running and held."""
import os

import numpy as np

import wave

# x1 moves by Cs1 / Ci1 of the offset at the summing node each cycle
CS1_OVER_CI1 = 0.25
SKIP = 2


def drift(waves):
    """x1 change per cycle at the sampling instants (ph1e falling), from samples two cycles apart, so
    that both samples see the chopper in the same state."""
    time = wave.column(waves, "time")
    early = wave.column(waves, "v(ph1e)")
    if early.max() - early.min() < 0.5:
        raise wave.MeasureError("ph1e does not switch")
    edges = wave.crossings(time, early, 0.5 * (early.max() + early.min()), -1)[SKIP:]
    if edges.size < 7:
        raise wave.MeasureError(f"{edges.size} sampling instants after the first {SKIP}, need 7")
    x1 = wave.sample(time, wave.column(waves, "x1"), edges)
    steps = (x1[2:] - x1[:-2]) / 2
    return float(np.mean(steps)), float(np.ptp(x1[1:] - x1[:-1]))


def offset_mv(waves):
    """Offset as an equivalent input u (mV), which x1 integrates like the input, and the spread of x1's
    cycle-to-cycle change (mV), which a running chopper makes at fs / 2."""
    per_cycle, ripple = drift(waves)
    return per_cycle / CS1_OVER_CI1 * 1e3, ripple * 1e3


def run():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    for state in ("running", "held"):
        offset, ripple = offset_mv(wave.read(os.path.join(folder, f"int1_offset_{state}.dat")))
        wave.emit(f"offset_{state}_mv", offset)
        wave.emit(f"ripple_{state}_mv", ripple)


if __name__ == "__main__":
    wave.main(run)
