"""Per-cycle charge transfer of integrator 2 from the int2_check record."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import wave  # noqa: E402

STEP_MIN = 10e-3
ZERO_MAX = 1e-3


def transfer(time, ph1e, x1, x2, vdd):
    """Per-cycle ratio of the x2 change to the x1 sampled at the ph1e falling edge before it.

    The change seen over cycles with x1 at zero is the drift, and is taken off every step cycle.
    Returns the ratios of the step cycles and the drift per cycle.
    """
    edges = wave.crossings(time, ph1e, vdd / 2, -1)
    if len(edges) < 3:
        raise wave.MeasureError(f"{len(edges)} ph1e falling edges, need at least 3")
    x1_sampled = wave.sample(time, x1, edges[:-1])
    x2_sampled = wave.sample(time, x2, edges)
    change = np.diff(x2_sampled)
    zero = np.abs(x1_sampled) < ZERO_MAX
    step = np.abs(x1_sampled) > STEP_MIN
    if not np.any(zero):
        raise wave.MeasureError("no cycle with x1 at zero to show the drift")
    if not np.any(step):
        raise wave.MeasureError(f"no cycle with |x1| above {STEP_MIN * 1e3:g} mV")
    drift = float(np.mean(change[zero]))
    ratios = (change[step] - drift) / x1_sampled[step]
    return ratios, drift


def measure():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = wave.env_float("SIGNOFF_VDD")
    waves = wave.read(os.path.join(folder, "int2_check.dat"))
    time = wave.column(waves, "time")
    x1 = wave.column(waves, "v(x1p)") - wave.column(waves, "v(x1n)")
    x2 = wave.column(waves, "v(x2p)") - wave.column(waves, "v(x2n)")
    ratios, drift = transfer(time, wave.column(waves, "v(ph1e)"), x1, x2, vdd)
    common = (wave.column(waves, "v(x2p)") + wave.column(waves, "v(x2n)")) / 2
    wave.emit("b2", float(np.mean(ratios)))
    wave.emit("b2_min", float(np.min(ratios)))
    wave.emit("b2_max", float(np.max(ratios)))
    wave.emit("drift_mv", drift * 1e3)
    wave.emit("x2_cm_v", float(common[-1]))


if __name__ == "__main__":
    wave.main(measure)
