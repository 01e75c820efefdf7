"""Conversion figures of the whole modulator from the conv bench's record."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import wave  # noqa: E402

SETTLE_CYCLES = 20
COUNT_CYCLES = 200
# a decision against a comparator input larger than this counts as wrong
AGAINST_V = 5e-3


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


def decisions(time, clock, dout, strobe, vcmp, vdd, start, stop):
    """Comparator input at each strobe between start and stop, and the decision latched from it.

    The strobe is phc rising through vdd / 2; the decision is dout at the first clk rising edge after
    that strobe, where the bitstream takes it, and that edge must come before the next strobe.
    """
    strobes = wave.crossings(time, strobe, vdd / 2, +1)
    if strobes.size == 0:
        raise wave.MeasureError("the strobe never rises")
    following = np.append(strobes[1:], np.inf)
    keep = (strobes > start) & (strobes < stop)
    strobes, following = strobes[keep], following[keep]
    if strobes.size == 0:
        raise wave.MeasureError("no strobe in the counted window")
    rising = wave.crossings(time, clock, vdd / 2, +1)
    index = np.searchsorted(rising, strobes)
    if np.any(index >= rising.size):
        raise wave.MeasureError("a strobe has no clk rising edge after it")
    taken = rising[index]
    if np.any(taken >= following):
        raise wave.MeasureError("two strobes in one clock cycle")
    levels = wave.sample(time, dout, taken)
    undecided = np.abs(levels - vdd / 2) < 0.3 * vdd
    if np.any(undecided):
        raise wave.MeasureError(f"dout is between levels at {taken[undecided][0] * 1e9:.1f} ns")
    inputs = wave.sample(time, vcmp, strobes)
    return inputs, np.where(levels > vdd / 2, 1.0, -1.0)


def decisions_against(inputs, signs, threshold=AGAINST_V):
    """Decisions whose sign opposes a comparator input larger than threshold, and the largest such input."""
    against = (np.abs(inputs) > threshold) & (np.sign(inputs) != signs)
    largest = float(np.max(np.abs(inputs[against]))) if np.any(against) else 0.0
    return int(np.count_nonzero(against)), largest


def decision_threshold(inputs, signs):
    """The comparator input at which the decisions change sign, as the record shows it.

    The threshold that the fewest decisions contradict, between two neighbouring inputs; where several
    do equally well, the middle one. A mismatch sample's comparator offset moves it; a wrong decision here
    and there does not.
    """
    order = np.argsort(inputs)
    x, s = inputs[order], signs[order]
    # a threshold below the k-th smallest input: the k below it should be -1, the rest +1
    wrong = np.concatenate([[0], np.cumsum(s > 0)]) + np.concatenate([np.cumsum((s < 0)[::-1])[::-1], [0]])
    candidates = np.concatenate([[x[0] - 1e-3], (x[1:] + x[:-1]) / 2, [x[-1] + 1e-3]])
    best = np.flatnonzero(wrong == wrong.min())
    return float(candidates[best[len(best) // 2]])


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
    start, stop = edges[SETTLE_CYCLES - 1], edges[SETTLE_CYCLES + COUNT_CYCLES - 1]
    inputs, signs = decisions(time, wave.column(waves, "v(clk)"), wave.column(waves, "v(dout)"),
                              wave.column(waves, "v(xdut.phc)"), wave.column(waves, "sumd"), vdd, start, stop)
    if inputs.size != COUNT_CYCLES:
        raise wave.MeasureError(f"{inputs.size} strobes in the counted window, need {COUNT_CYCLES}")
    against, against_largest = decisions_against(inputs, signs)
    threshold = decision_threshold(inputs, signs)
    against_offset, _ = decisions_against(inputs - threshold, signs)
    return {
        "error": conversion_error(bits, vin),
        "mean": float(np.mean(bits)),
        "x1_mean_mv": float(np.mean(x1_samples)) * 1e3,
        "x1_peak_mv": float(np.max(np.abs(x1_samples))) * 1e3,
        "dout_delay_min_ns": float(np.min(delays)) * 1e9,
        "dout_delay_max_ns": float(np.max(delays)) * 1e9,
        "decisions_against": against,
        "against_input_max_mv": against_largest * 1e3,
        "cmp_input_min_mv": float(np.min(np.abs(inputs))) * 1e3,
        "cmp_threshold_mv": threshold * 1e3,
        "decisions_against_offset": against_offset,
    }


def run():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    figures = measure(os.path.join(folder, "conv.dat"), wave.env_float("SIGNOFF_VIN"), wave.env_float("SIGNOFF_VDD"))
    for name in ("error", "mean", "x1_mean_mv", "x1_peak_mv", "dout_delay_min_ns", "dout_delay_max_ns",
                 "decisions_against", "against_input_max_mv", "cmp_input_min_mv", "cmp_threshold_mv",
                 "decisions_against_offset"):
        wave.emit(name, figures[name])


if __name__ == "__main__":
    wave.main(run)
