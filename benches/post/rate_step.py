"""Rate step figures of the whole modulator from the rate_step bench's record."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import wave  # noqa: E402

WINDOW_CYCLES = 200
TOLERANCE = 0.02
SEARCH_CYCLES = 50


def rate_steps(time, rate, clock, vdd):
    """Times of the rate pin's fall (fast to slow) and rise (slow to fast) after the clock starts.

    The pin rises once with the supply before the clock's first rising edge; after that edge it must
    fall once and then rise once.
    """
    rising = wave.crossings(time, clock, vdd / 2, +1)
    if rising.size == 0:
        raise wave.MeasureError("the clock never ran")
    down = wave.crossings(time, rate, vdd / 2, -1)
    up = wave.crossings(time, rate, vdd / 2, +1)
    down, up = down[down > rising[0]], up[up > rising[0]]
    if down.size != 1 or up.size != 1:
        raise wave.MeasureError(f"{down.size} falls and {up.size} rises of rate after the clock starts, need one each")
    if up[0] < down[0]:
        raise wave.MeasureError("rate rises before it falls")
    return float(down[0]), float(up[0])


def bits_per_cycle(time, clock, dout, vdd):
    """Sampling instants (clk falling) and their bits as +1/-1, each taken at the next clk rising edge."""
    rising = wave.crossings(time, clock, vdd / 2, +1)
    falling = wave.crossings(time, clock, vdd / 2, -1)
    if rising.size < 2:
        raise wave.MeasureError("the clock never ran")
    instants = falling[(falling > rising[0]) & (falling < rising[-1])]
    levels = wave.sample(time, dout, rising[np.searchsorted(rising, instants)])
    undecided = np.abs(levels - vdd / 2) < 0.3 * vdd
    if np.any(undecided):
        raise wave.MeasureError(f"dout is between levels for the sample at {instants[undecided][0] * 1e9:.1f} ns")
    return instants, np.where(levels > vdd / 2, 1.0, -1.0)


def settle_cycles(bits, vin, window=WINDOW_CYCLES, tolerance=TOLERANCE, search=SEARCH_CYCLES):
    """Cycles after a step until the bitstream mean over the next window cycles is within tolerance of vin.

    bits are +1/-1, one a cycle, from the first sampling instant after the step. The count is the
    smallest k from 0 to search with |mean(bits[k:k + window]) - vin / 1 V| <= tolerance, full scale being
    +-1 V differential. A record too short for a window at every k tried, or no such k up to search, fails.
    """
    bits = np.asarray(bits, dtype=float)
    if np.any(np.abs(bits) != 1):
        raise wave.MeasureError("bits must be +1 or -1")
    for count in range(search + 1):
        if count + window > bits.size:
            raise wave.MeasureError(f"{bits.size} cycles after the step, too few for a {window}-cycle mean at {count}")
        # allow for rounding: a mean of whole bits often lands exactly on the tolerance
        if abs(float(np.mean(bits[count:count + window])) - vin) <= tolerance + 1e-9:
            return count
    last = float(np.mean(bits[search:search + window]))
    raise wave.MeasureError(f"bitstream mean not within {tolerance} of {vin} within {search} cycles of the step "
                            f"({last:.3f} from cycle {search})")


def high_pulses(time, value, level, start, stop):
    """Lengths of the high pulses of value that rise between start and stop and fall before the record ends."""
    rises = wave.crossings(time, value, level, +1)
    falls = wave.crossings(time, value, level, -1)
    rises = rises[(rises > start) & (rises < stop)]
    index = np.searchsorted(falls, rises)
    whole = index < falls.size
    if not np.any(whole):
        raise wave.MeasureError(f"no whole pulse between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    return falls[index[whole]] - rises[whole]


def overlap(time, first, second, level):
    """Time during which both phases are above level, summed over the record."""
    both = (first > level) & (second > level)
    return float(np.sum(np.diff(time)[both[:-1] & both[1:]]))


def input_level(time, vind, start):
    """The driven differential input after start, which must be constant within 1 mV."""
    values = vind[time > start]
    if values.size == 0:
        raise wave.MeasureError("no input samples after the clock starts")
    if np.ptp(values) > 1e-3:
        raise wave.MeasureError(f"the input moves by {np.ptp(values) * 1e3:.1f} mV, need a DC input")
    return float(np.mean(values))


def measure(path, vdd):
    waves = wave.read(path)
    time = wave.column(waves, "time")
    clock = wave.column(waves, "v(clk)")
    down, up = rate_steps(time, wave.column(waves, "v(rate)"), clock, vdd)
    start = wave.crossings(time, clock, vdd / 2, +1)[0]
    vin = input_level(time, wave.column(waves, "vind"), start)
    instants, bits = bits_per_cycle(time, clock, wave.column(waves, "v(dout)"), vdd)
    slow = bits[(instants > down) & (instants < up)]
    fast = bits[instants > up]
    ph1 = wave.column(waves, "v(xdut.ph1)")
    ph2 = wave.column(waves, "v(xdut.ph2)")
    figures = {
        "cycles_fast_to_slow": settle_cycles(slow, vin),
        "cycles_slow_to_fast": settle_cycles(fast, vin),
        "vin": vin,
        "mean_slow_end": float(np.mean(slow[-WINDOW_CYCLES:])),
        "mean_fast_end": float(np.mean(fast[-WINDOW_CYCLES:])),
    }
    # shortest main-phase pulse in each stretch, to show a runt phase at a step; the first two cycles
    # are left out, since the clock generator starts from 0 V
    begin = wave.crossings(time, clock, vdd / 2, +1)[2]
    stretches = {"fast": [(begin, down), (up, time[-1])], "slow": [(down, up)]}
    for name, phase in (("ph1", ph1), ("ph2", ph2)):
        for mode, spans in stretches.items():
            shortest = min(float(np.min(high_pulses(time, phase, vdd / 2, *span))) for span in spans)
            figures[f"{name}_shortest_{mode}_ns"] = shortest * 1e9
    figures["phase_overlap_ns"] = overlap(time, ph1, ph2, vdd / 2) * 1e9
    return figures


def run():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    figures = measure(os.path.join(folder, "rate_step.dat"), wave.env_float("SIGNOFF_VDD"))
    for name, value in figures.items():
        wave.emit(name, value)


if __name__ == "__main__":
    wave.main(run)
