import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches", "post"))


def write_record(path, names, columns):
    """Write columns as an ngspice wrdata file with a header of vector names."""
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return str(path)


def logic_wave(time, initial, events, vdd, edge):
    """A logic level from (moment, high) events, each edge a ramp of the given length."""
    import numpy as np

    at, value = [0.0], [vdd * initial]
    for moment, high in sorted(events):
        at += [moment, moment + edge]
        value += [value[-1], vdd * high]
    return np.interp(time, at, value)
