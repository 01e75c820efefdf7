"""Waveform reading and measurement for the bench post scripts."""
import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


def read(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")
    names = lines[0]
    if any(_is_number(word) for word in names):
        raise MeasureError(f"{path}: first line is not a header of vector names")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} columns, header has {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {' '.join(words)}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def column(waves, name):
    key = name.lower()
    if key not in waves:
        raise MeasureError(f"no vector {name}; have {', '.join(sorted(waves))}")
    return waves[key]


def crossings(time, value, level, direction):
    """Times where value crosses level, rising (direction +1) or falling (-1), interpolated."""
    if direction not in (1, -1):
        raise MeasureError("direction must be +1 or -1")
    above = value > level
    if direction == 1:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample(time, value, at):
    """Value linearly interpolated at the given times, which must lie inside the record."""
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if at.size and (at.min() < time[0] or at.max() > time[-1]):
        raise MeasureError("sample time outside the record")
    return np.interp(at, time, value)


def settle_time(time, value, start, tolerance, final_window):
    """Time from start until value stays within tolerance (relative to the step) of its final value.

    The final value is the mean over the last final_window seconds of the record, and the step is that
    final value minus the value at start.
    """
    if final_window <= 0 or start >= time[-1] - final_window:
        raise MeasureError("record too short for the final window")
    final = np.mean(value[time >= time[-1] - final_window])
    initial = float(np.interp(start, time, value))
    step = final - initial
    if step == 0:
        raise MeasureError("no step to settle")
    band = abs(tolerance * step)
    after = time >= start
    outside = np.nonzero(after & (np.abs(value - final) > band))[0]
    if outside.size == 0:
        return 0.0
    settled = time[outside[-1] + 1] if outside[-1] + 1 < len(time) else time[-1]
    if settled >= time[-1] - final_window:
        raise MeasureError("does not settle before the final window")
    return float(settled - start)


def env_float(name):
    text = os.environ.get(name)
    if text is None:
        raise MeasureError(f"environment variable {name} is not set")
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"{name} = {text!r} is not a number") from None


def emit(name, value):
    if value is None or not math.isfinite(value):
        raise MeasureError(f"{name} is not a finite number")
    print(f"{name} = {value:.6g}")
    sys.stdout.flush()


def main(function):
    """Run a post script's measurement, exiting non-zero with the reason on any failure."""
    try:
        function()
    except MeasureError as error:
        print(f"measure error: {error}", file=sys.stderr)
        print(f"measure error: {error}")
        sys.exit(1)
