"""Loop gain, unity-gain frequency and phase margin from a broken-loop AC sweep."""
import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import wave  # noqa: E402

FIRST_FREQUENCY_MIN = 100.0
FIRST_PHASE_MAX = 10.0


def loop_figures(frequency, loop, gain=None):
    """Gain at the first point, the unity-gain frequency and the phase margin of loop gain T.

    T must be real and positive at the first point (within FIRST_PHASE_MAX degrees), so a loop
    whose feedback has the wrong sign gives no figure. The phase is unwrapped from the first point
    and the margin is 180 + phase at unity gain. Where |T| falls through 1 more than once, the
    smallest margin is returned.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if frequency.size < 2 or loop.shape != frequency.shape:
        raise wave.MeasureError("need a sweep of at least two points with T at each")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(loop))):
        raise wave.MeasureError("non-finite value in the sweep")
    if np.any(np.diff(frequency) <= 0):
        raise wave.MeasureError("frequency does not rise through the sweep")
    if frequency[0] < FIRST_FREQUENCY_MIN:
        raise wave.MeasureError(f"sweep starts at {frequency[0]:g} Hz, below {FIRST_FREQUENCY_MIN:g} Hz")

    # check the sign of the loop at the first point
    first_phase = math.degrees(np.angle(loop[0]))
    if loop[0].real <= 0 or abs(first_phase) > FIRST_PHASE_MAX:
        raise wave.MeasureError(f"T at {frequency[0]:g} Hz is {loop[0]:.4g}, not real and positive "
                                f"(phase {first_phase:.1f} deg): wrong feedback sign or no DC loop")
    magnitude_db = 20 * np.log10(np.abs(loop))
    if magnitude_db[0] <= 0:
        raise wave.MeasureError(f"|T| at the first point is {magnitude_db[0]:.2f} dB, no unity crossing")

    # unwrap the phase from the first point
    phase = np.degrees(np.unwrap(np.angle(loop)))

    # interpolate each downward unity crossing in log frequency
    falls = np.nonzero((magnitude_db[:-1] > 0) & (magnitude_db[1:] <= 0))[0]
    if falls.size == 0:
        raise wave.MeasureError("|T| never falls through 0 dB inside the sweep")
    margins, unity = [], []
    for index in falls:
        db0, db1 = magnitude_db[index], magnitude_db[index + 1]
        share = db0 / (db0 - db1)
        log_f = math.log10(frequency[index]) + share * math.log10(frequency[index + 1] / frequency[index])
        unity.append(10 ** log_f)
        margins.append(180 + phase[index] + share * (phase[index + 1] - phase[index]))
    worst = int(np.argmin(margins))

    reference = loop if gain is None else np.asarray(gain, dtype=complex)
    return {
        "gain_db": float(20 * math.log10(abs(reference[0]))),
        "ugf_mhz": unity[worst] / 1e6,
        "pm_deg": float(margins[worst]),
    }


def combine(voltage_ratio, current_ratio):
    """Loop gain from voltage and current injection at one break (Middlebrook's double injection).

    Exact for any impedances on either side of the break, where voltage injection alone is right only
    when the amplifier side's impedance is far above the network side's.
    """
    voltage_ratio = np.asarray(voltage_ratio, dtype=complex)
    current_ratio = np.asarray(current_ratio, dtype=complex)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def read_loop(path):
    """Frequency, T and, where written, the amplifier's own gain from a wrdata sweep file.

    The file holds the voltage-injection ratio Tv = -v(return) / v(amplifier input) and the
    current-injection ratio Ti = i(return) / i(amplifier input), each as real and imaginary parts.
    """
    waves = wave.read(path)
    frequency = wave.column(waves, "frequency")
    voltage_ratio = wave.column(waves, "tv_re") + 1j * wave.column(waves, "tv_im")
    current_ratio = wave.column(waves, "ti_re") + 1j * wave.column(waves, "ti_im")
    gain = None
    if "a_re" in waves or "a_im" in waves:
        gain = wave.column(waves, "a_re") + 1j * wave.column(waves, "a_im")
    return frequency, combine(voltage_ratio, current_ratio), gain


def read_levels(path):
    """Operating-point levels written by the deck as 'name = value' lines."""
    if not os.path.isfile(path):
        raise wave.MeasureError(f"{path}: no such file")
    levels = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            if not line.strip():
                continue
            name, equals, text = line.partition("=")
            try:
                value = float(text)
            except ValueError:
                value = float("nan")
            if not equals or not name.strip() or not math.isfinite(value):
                raise wave.MeasureError(f"{path}:{number}: not 'name = number': {line.strip()}")
            levels[name.strip()] = value
    return levels


def settled_levels(time, phase_early, cmfb, outp, outn, vdd):
    """CMFB and output common-mode levels just before the last falling edge of an early phase.

    Returns the levels and their change since the edge one cycle before.
    """
    edges = wave.crossings(time, phase_early, vdd / 2, -1)
    if len(edges) < 2:
        raise wave.MeasureError(f"{len(edges)} falling edges of the phase, need at least 2")
    at = np.array(edges[-2:]) - 2e-9
    common = (outp + outn) / 2
    cmfb_at = wave.sample(time, cmfb, at)
    common_at = wave.sample(time, common, at)
    return {
        "cmfb": float(cmfb_at[1]),
        "vocm": float(common_at[1]),
        "cmfb_change": float(cmfb_at[1] - cmfb_at[0]),
        "vocm_change": float(common_at[1] - common_at[0]),
    }


def compare_levels(prefix, levels, transient, bound):
    """Print AC and transient levels side by side; fail where they differ by more than bound."""
    for name in ("cmfb", "vocm"):
        key = f"{prefix}{name}"
        if key not in levels:
            raise wave.MeasureError(f"no level {key} in the operating-point file")
        wave.emit(f"{key}_ac_v", levels[key])
        wave.emit(f"{key}_tran_v", transient[name])
    for name in ("cmfb", "vocm"):
        if abs(transient[f"{name}_change"]) > bound / 4:
            raise wave.MeasureError(f"transient {prefix}{name} still moves {transient[name + '_change'] * 1e3:.1f} "
                                    f"mV a cycle, not settled")
        difference = levels[f"{prefix}{name}"] - transient[name]
        if abs(difference) > bound:
            raise wave.MeasureError(f"{prefix}{name}: AC operating point {levels[prefix + name]:.4f} V, transient "
                                    f"{transient[name]:.4f} V, {difference * 1e3:.1f} mV apart, bound "
                                    f"{bound * 1e3:.0f} mV")


def measure(arguments):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    runs = [("", "loop.dat")] + ([("hold_", "loop_hold.dat")] if arguments.hold else [])

    # bound the operating point against the transient
    if arguments.levels is not None:
        if not arguments.levels > 0:
            raise wave.MeasureError("the level bound must be positive")
        vdd = wave.env_float("SIGNOFF_VDD")
        levels = read_levels(os.path.join(folder, "levels.txt"))
        waves = wave.read(os.path.join(folder, "tran.dat"))
        time = wave.column(waves, "time")
        nets = [wave.column(waves, name) for name in ("cmfb", "v(outp)", "v(outn)")]
        for prefix, _ in runs:
            early = wave.column(waves, "v(ph1e)" if prefix else "v(ph2e)")
            compare_levels(prefix, levels, settled_levels(time, early, *nets, vdd), arguments.levels)

    # measure each loop
    for prefix, name in runs:
        figures = loop_figures(*read_loop(os.path.join(folder, name)))
        for key in ("gain_db", "ugf_mhz", "pm_deg"):
            wave.emit(prefix + key, figures[key])


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--hold", action="store_true", help="also measure loop_hold.dat, figures prefixed hold_")
    parser.add_argument("--levels", type=float, metavar="BOUND_V",
                        help="compare levels.txt with tran.dat and give no figure beyond this bound")
    wave.main(lambda: measure(parser.parse_args()))
