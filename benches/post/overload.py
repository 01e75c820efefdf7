"""Overload recovery figures of the whole modulator from the overload bench's record."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import wave  # noqa: E402
from startup import bit_mean, peak  # noqa: E402,F401

SETTLE_CYCLES = 20
NORMAL_CYCLES = 100
OVERLOAD_LEVEL = 1.0
STAY_CYCLES = 50
# the orbit of the loop after an overload differs from the one before it and, with the same tone, reaches
# up to 27 % above the peaks of the 131 cycles before it (x2 at tt); 1.5 times the normal peak still lies far
# below the clipped levels, about 12 times the normal peak of x2
PEAK_MARGIN = 1.5
CONVERTING_MEAN = 0.9


def split(u_samples, settle=SETTLE_CYCLES, normal=NORMAL_CYCLES, level=OVERLOAD_LEVEL):
    """Index ranges of the normal tone, the overload and the tone after it, one sample a cycle.

    The overload is the one run of samples whose input u exceeds level (the tone stays within 0.5);
    the normal tone runs from sample settle to the overload and must hold at least normal samples.
    """
    over = np.asarray(u_samples, dtype=float) > level
    runs = np.flatnonzero(np.diff(np.concatenate([[0], over.astype(int), [0]])))
    if runs.size != 2:
        raise wave.MeasureError(f"{runs.size // 2} overload stretches in the record, need one")
    first, end = int(runs[0]), int(runs[1])
    if first - settle < normal:
        raise wave.MeasureError(f"{first - settle} normal cycles before the overload, need {normal}")
    if end >= len(over):
        raise wave.MeasureError("the record ends inside the overload")
    return range(settle, first), range(first, end), range(end, len(over))


def recovery_cycles(states, bounds, stay=STAY_CYCLES):
    """Cycles after the overload until every state returns inside its bound and stays there.

    states are arrays sampled once a cycle from the first sampling instant after the overload ends, and
    bounds are PEAK_MARGIN times their normal peaks (measure). The count is the index of the first sample from which every later sample
    of every state has a magnitude no larger than its bound, to the end of the record: 0 if the first
    sample after the overload is already inside and stays. At least stay samples must follow that index,
    so a record that ends outside, or returns only in its last stay cycles, has not recovered.
    """
    if len(states) != len(bounds) or not states:
        raise wave.MeasureError("one bound for each state is needed")
    length = len(states[0])
    inside = np.ones(length, dtype=bool)
    for values, bound in zip(states, bounds):
        if len(values) != length:
            raise wave.MeasureError("every state needs one sample a cycle")
        inside &= np.abs(np.asarray(values, dtype=float)) <= bound
    outside = np.flatnonzero(~inside)
    count = 0 if outside.size == 0 else int(outside[-1] + 1)
    if length - count < stay:
        raise wave.MeasureError(f"not back inside the normal peaks for {stay} cycles by the end of the record")
    return count


def first_return(states, bounds):
    """Index of the first sample at which every state is inside its bound: the first return after the
    overload, against the bare normal peaks; an error if no sample is."""
    if len(states) != len(bounds) or not states:
        raise wave.MeasureError("one bound for each state is needed")
    inside = np.ones(len(states[0]), dtype=bool)
    for values, bound in zip(states, bounds):
        if len(values) != len(inside):
            raise wave.MeasureError("every state needs one sample a cycle")
        inside &= np.abs(np.asarray(values, dtype=float)) <= bound
    if not np.any(inside):
        raise wave.MeasureError("the states never return inside their normal peaks together")
    return int(np.flatnonzero(inside)[0])


def measure(path, vdd):
    waves = wave.read(path)
    time = wave.column(waves, "time")
    clock = wave.column(waves, "v(clk)")
    rising = wave.crossings(time, clock, vdd / 2, +1)
    falling = wave.crossings(time, clock, vdd / 2, -1)
    if len(rising) < 2:
        raise wave.MeasureError("the clock never ran")
    # sample at each clk falling edge that has a rising edge after it, where its bit is taken
    instants = falling[(falling > rising[0]) & (falling < rising[-1])]
    takes = rising[np.searchsorted(rising, instants)]
    u = wave.sample(time, wave.column(waves, "u"), instants)
    x1 = wave.sample(time, wave.column(waves, "x1d"), instants)
    x2 = wave.sample(time, wave.column(waves, "x2d"), instants)
    bits = wave.sample(time, wave.column(waves, "v(dout)"), takes)

    normal, overload, after = split(u)
    peaks = [peak(x1[normal]), peak(x2[normal])]
    excursion = slice(overload.start, len(instants))
    over_mean = bit_mean(bits[overload], vdd)
    try:
        count = recovery_cycles([x1[after], x2[after]], [PEAK_MARGIN * value for value in peaks])
    except wave.MeasureError as error:
        last = [peak(x1[after][-STAY_CYCLES:]) * 1e3, peak(x2[after][-STAY_CYCLES:]) * 1e3]
        raise wave.MeasureError(f"{error}: normal peaks {peaks[0] * 1e3:.1f} and {peaks[1] * 1e3:.1f} mV, "
                                f"last {STAY_CYCLES} cycles {last[0]:.1f} and {last[1]:.1f} mV") from None
    first = first_return([x1[after], x2[after]], peaks)
    return {
        "recovery_cycles": count,
        "first_return_cycles": first,
        "x1_after_peak_ratio": peak(x1[after][count:]) / peaks[0],
        "x2_after_peak_ratio": peak(x2[after][count:]) / peaks[1],
        "x1_normal_peak_mv": peaks[0] * 1e3,
        "x2_normal_peak_mv": peaks[1] * 1e3,
        "x1_overload_peak_mv": peak(x1[excursion]) * 1e3,
        "x2_overload_peak_mv": peak(x2[excursion]) * 1e3,
        "overload_bit_mean": over_mean,
        "kept_converting": 1.0 if over_mean >= CONVERTING_MEAN else 0.0,
        "overload_cycles": float(len(overload)),
    }


def run():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    figures = measure(os.path.join(folder, "overload.dat"), wave.env_float("SIGNOFF_VDD"))
    for name, value in figures.items():
        wave.emit(name, value)


if __name__ == "__main__":
    wave.main(run)
