"""Conversion figures of the whole modulator from the conv bench's record."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import wave  # noqa: E402

SETTLE_CYCLES = 20
COUNT_CYCLES = 200


def bit_times(time, clock, vdd):
    """clk rising edges: dout of the cycle decided after the previous falling edge is taken here."""
    return wave.crossings(time, clock, vdd / 2, +1)


def bitstream(time, clock, dout, vdd, settle=SETTLE_CYCLES, count=COUNT_CYCLES):
    """Bits as +1/-1, one per cycle, after settle cycles; exactly count of them or an error."""
    edges = bit_times(time, clock, vdd)
    if len(edges) < settle + count:
        raise wave.MeasureError(f"{len(edges)} clk rising edges, need {settle + count}")
    levels = wave.sample(time, dout, edges[settle:settle + count])
    undecided = np.abs(levels - vdd / 2) < 0.3 * vdd
    if np.any(undecided):
        first = edges[settle:settle + count][undecided][0]
        raise wave.MeasureError(f"dout is between levels at {first * 1e9:.1f} ns")
    return np.where(levels > vdd / 2, 1.0, -1.0), edges


def conversion_error(bits, vin):
    """|mean of the bitstream (as +-1) - vin / 1 V|: full scale is +-1 V differential."""
    return abs(float(np.mean(bits)) - vin)


def dout_delays(time, clock, dout, vdd, start, stop):
    """Delay of every dout change after the clk falling edge before it, for changes between start and stop."""
    falling = wave.crossings(time, clock, vdd / 2, -1)
    changes = np.sort(np.concatenate([wave.crossings(time, dout, vdd / 2, +1), wave.crossings(time, dout, vdd / 2, -1)]))
    changes = changes[(changes > start) & (changes < stop)]
    if changes.size == 0:
        raise wave.MeasureError("dout never changes in the counted window")
    index = np.searchsorted(falling, changes) - 1
    if np.any(index < 0):
        raise wave.MeasureError("a dout change comes before the first clk falling edge")
    return changes - falling[index]


def measure(path, vin, vdd):
    waves = wave.read(path)
    time = wave.column(waves, "time")
    bits, edges = bitstream(time, wave.column(waves, "v(clk)"), wave.column(waves, "v(dout)"), vdd)
    x1 = wave.column(waves, "x1d")
    # x1 at each sampling instant (clk falling) inside the counted window
    falling = wave.crossings(time, wave.column(waves, "v(clk)"), vdd / 2, -1)
    window = falling[(falling > edges[SETTLE_CYCLES - 1]) & (falling < edges[SETTLE_CYCLES + COUNT_CYCLES - 1])]
    if len(window) < COUNT_CYCLES - 1:
        raise wave.MeasureError(f"{len(window)} sampling instants in the counted window")
    x1_samples = wave.sample(time, x1, window)
    delays = dout_delays(time, wave.column(waves, "v(clk)"), wave.column(waves, "v(dout)"), vdd,
                         edges[SETTLE_CYCLES - 1], edges[SETTLE_CYCLES + COUNT_CYCLES - 1])
    return {
        "error": conversion_error(bits, vin),
        "mean": float(np.mean(bits)),
        "x1_mean_mv": float(np.mean(x1_samples)) * 1e3,
        "x1_peak_mv": float(np.max(np.abs(x1_samples))) * 1e3,
        "dout_delay_min_ns": float(np.min(delays)) * 1e9,
        "dout_delay_max_ns": float(np.max(delays)) * 1e9,
    }


def run():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    figures = measure(os.path.join(folder, "conv.dat"), wave.env_float("SIGNOFF_VIN"), wave.env_float("SIGNOFF_VDD"))
    for name in ("error", "mean", "x1_mean_mv", "x1_peak_mv", "dout_delay_min_ns", "dout_delay_max_ns"):
        wave.emit(name, figures[name])


if __name__ == "__main__":
    wave.main(run)
