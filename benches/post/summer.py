"""Signed summer weights from steps of u, x1 and x2 taken one at a time."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import wave  # noqa: E402

INPUTS = ("ud", "x1d", "x2d")
IDEAL = {"x1d": 8.0, "x2d": 12.0}
QUIET = 5e-3


def strobe_samples(waves, vdd):
    """Output and inputs as each strobe starts (phc through 10% of vdd), before any kickback."""
    time = wave.column(waves, "time")
    starts = wave.crossings(time, wave.column(waves, "v(phc)"), 0.1 * vdd, +1)
    if len(starts) == 0:
        raise wave.MeasureError("no strobe in the record")
    samples = {name: wave.sample(time, wave.column(waves, name), starts) for name in INPUTS + ("outd",)}
    return samples


def gain(samples, name):
    """Output change over input change between the strobes where name alone is stepped up and down."""
    others = [other for other in INPUTS if other != name]
    alone = np.all([np.abs(samples[other]) < QUIET for other in others], axis=0)
    up = alone & (samples[name] > QUIET)
    down = alone & (samples[name] < -QUIET)
    if not np.any(up) or not np.any(down):
        raise wave.MeasureError(f"no strobe with {name} stepped alone both ways")
    change = np.mean(samples[name][up]) - np.mean(samples[name][down])
    return (np.mean(samples["outd"][up]) - np.mean(samples["outd"][down])) / change


def weights(gains):
    # normalise by the sum of magnitudes, so a reversed path reads negative
    total = sum(abs(value) for value in gains.values())
    if total < 1e-6:
        raise wave.MeasureError("the weights add up to nothing")
    figures = {f"w_{name[:-1]}": gains[name] / total for name in INPUTS}
    figures["weight_error_pct"] = 100 * max(abs(gains[name] / gains["ud"] - ideal) / ideal for name, ideal in IDEAL.items())
    return figures


def measure(path, vdd):
    samples = strobe_samples(wave.read(path), vdd)
    gains = {name: gain(samples, name) for name in INPUTS}
    figures = weights(gains)
    figures["gain_total"] = sum(gains.values())
    return figures


def run():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    figures = measure(os.path.join(folder, "summer.dat"), wave.env_float("SIGNOFF_VDD"))
    for name, value in figures.items():
        wave.emit(name, value)


if __name__ == "__main__":
    wave.main(run)
