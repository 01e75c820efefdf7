"""ota1_step: settling, step, folding-branch and slew figures of the integrator-1 step."""
import os
import re

import numpy as np

import wave

TOLERANCE = 1e-4
FINAL_WINDOW = 3e-9
SLEW_INPUT = 0.2
INTENDED_STEP = -0.375
STEP_TOLERANCE = 0.05
QUIET_BEFORE = (5e-9, 1e-9)

# units of each ota1 branch in the schematic, by instance name without its number
UNITS = {
    "mt": 16, "map": 3, "man": 3, "mbp": 1, "mbn": 1, "mdp": 1, "mdn": 1, "mmp": 4, "mmn": 4,
    "mfp": 8, "mfn": 8, "mcp": 1, "mcn": 1, "mqp": 1, "mqn": 1, "mlp": 20, "mln": 20,
    "mkp": 10, "mkn": 10,
}

# branches printed, each a sum of unit groups
BRANCHES = {
    "tail": (["mt"], 1),
    "diode_p": (["mdp"], 1),
    "diode_n": (["mdn"], 1),
    "direct_p": (["mbp"], 1),
    "direct_n": (["mbn"], 1),
    "mirror_p": (["mmp"], 1),
    "mirror_n": (["mmn"], 1),
    "sink_p": (["mfp"], 1),
    "sink_n": (["mfn"], 1),
    "ncascode_p": (["mcp"], 1),
    "ncascode_n": (["mcn"], 1),
    "pcascode_p": (["mqp"], 1),
    "pcascode_n": (["mqn"], 1),
    "load_p": (["mlp", "mkp"], 1),
    "load_n": (["mln", "mkn"], 1),
}

DEVICE = re.compile(r"^i\(@m\.xdut\.xota\.x([a-z]+?)(\d*)\.m[a-z0-9_]+\[id\]\)$")


def read_raw(path):
    """Read an ngspice ASCII raw file into a dictionary of vectors by lower-case name."""
    if not os.path.isfile(path):
        raise wave.MeasureError(f"{path}: no such file")
    with open(path) as handle:
        lines = handle.read().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise wave.MeasureError(f"{path}: not an ASCII raw file") from None
    names = []
    for line in lines[start:start + count]:
        words = line.split()
        if len(words) < 2:
            raise wave.MeasureError(f"{path}: garbled variable line: {line}")
        names.append(words[1].lower())
    words = " ".join(lines[values:]).split()
    if len(words) != points * (count + 1):
        raise wave.MeasureError(f"{path}: {len(words)} values, header promises {points} points of {count}")
    try:
        table = np.array(words, dtype=float).reshape(points, count + 1)[:, 1:]
    except ValueError:
        raise wave.MeasureError(f"{path}: a value is not a number") from None
    if not np.all(np.isfinite(table)):
        raise wave.MeasureError(f"{path}: non-finite values")
    return {name: table[:, index] for index, name in enumerate(names)}


def unit_groups(raw):
    """Sum the drain currents of ota1's repeated units by group; checks each group's unit count."""
    groups, counts = {}, {}
    for name, values in raw.items():
        match = DEVICE.match(name)
        if match is None:
            continue
        group = match.group(1)
        groups[group] = groups.get(group, 0.0) + values
        counts[group] = counts.get(group, 0) + 1
    if not groups:
        return None
    for group, units in UNITS.items():
        if counts.get(group, 0) != units:
            raise wave.MeasureError(f"group {group}: {counts.get(group, 0)} units in the record, schematic has {units}")
    extra = sorted(set(counts) - set(UNITS))
    if extra:
        raise wave.MeasureError(f"unknown device groups in the record: {', '.join(extra)}")
    return groups


def phase2_window(waves):
    """Last phase-2 rising edge and the following falling edge (or the record's end)."""
    time = wave.column(waves, "time")
    phase2 = wave.column(waves, "v(ph2)")
    if phase2.max() - phase2.min() < 0.5:
        raise wave.MeasureError("ph2 does not switch")
    level = 0.5 * (phase2.max() + phase2.min())
    rising = wave.crossings(time, phase2, level, 1)
    if rising.size == 0:
        raise wave.MeasureError("no phase-2 rising edge")
    start = float(rising[-1])
    if start - QUIET_BEFORE[0] < time[0]:
        raise wave.MeasureError("the record starts too close to the phase-2 edge")
    falling = wave.crossings(time, phase2, level, 1)
    falling = falling[falling > start]
    stop = float(falling[0]) if falling.size else float(time[-1])
    return start, stop


def step_figures(waves, start):
    """Initial, final and step of the differential output, and the settling time; refuses a wrong step."""
    time = wave.column(waves, "time")
    diff = wave.column(waves, "v(x1p)") - wave.column(waves, "v(x1n)")
    if start >= time[-1] - FINAL_WINDOW:
        raise wave.MeasureError("record too short for the final window")
    initial = float(np.interp(start, time, diff))
    final = float(np.mean(diff[time >= time[-1] - FINAL_WINDOW]))
    step = final - initial
    figures = {"initial_v": initial, "final_v": final, "step_v": step}
    if abs(step - INTENDED_STEP) > STEP_TOLERANCE * abs(INTENDED_STEP):
        raise wave.MeasureError(
            f"step {step:.4f} V (from {initial:.4f} to {final:.4f} V) is not within "
            f"{STEP_TOLERANCE:.0%} of the intended {INTENDED_STEP} V: no settling figure")
    figures["settle_ns"] = wave.settle_time(time, diff, start, TOLERANCE, FINAL_WINDOW) * 1e9
    return figures


def fold_rise(waves, start, stop):
    """Largest rise of either folding node above its level before the edge, in phase 2, in mV."""
    time = wave.column(waves, "time")
    quiet = (time >= start - QUIET_BEFORE[0]) & (time <= start - QUIET_BEFORE[1])
    during = (time >= start) & (time <= stop)
    if not np.any(quiet) or not np.any(during):
        raise wave.MeasureError("no samples before or after the phase-2 edge")
    rises = []
    for name in ("v(xdut.xota.fold_p)", "v(xdut.xota.fold_n)"):
        node = wave.column(waves, name)
        rises.append(float(np.max(node[during]) - np.mean(node[quiet])))
    return max(rises) * 1e3


def cascode_vds(waves, start, stop):
    """Smallest drain-source voltage of either n cascode (output to folding node) in phase 2, in mV."""
    time = wave.column(waves, "time")
    during = (time >= start) & (time <= stop)
    if not np.any(during):
        raise wave.MeasureError("no samples after the phase-2 edge")
    drops = []
    for out, fold in (("v(x1p)", "v(xdut.xota.fold_p)"), ("v(x1n)", "v(xdut.xota.fold_n)")):
        drops.append(float(np.min((wave.column(waves, out) - wave.column(waves, fold))[during])))
    return min(drops) * 1e3


def summing_range(waves):
    time = wave.column(waves, "time")
    settled = time >= time[0] + 5e-9
    nodes = [wave.column(waves, name)[settled] for name in ("v(xdut.sump)", "v(xdut.sumn)")]
    return {
        "sum_min_v": min(float(np.min(node)) for node in nodes),
        "sum_max_v": max(float(np.max(node)) for node in nodes),
    }


def branch_figures(waves, groups, start, stop):
    """Branch currents before the edge, the folding minimum, the direct peak and each side's slew."""
    time = wave.column(waves, "time")
    if len(time) != len(next(iter(groups.values()))):
        raise wave.MeasureError("the raw record and the node record have different time points")
    quiet = (time >= start - QUIET_BEFORE[0]) & (time <= start - QUIET_BEFORE[1])
    during = (time >= start) & (time <= stop)
    branch = {name: sign * sum(groups[group] for group in members)
              for name, (members, sign) in BRANCHES.items()}
    figures = {f"{name}_ua": float(np.mean(values[quiet])) * 1e6 for name, values in branch.items()}

    # folding branch and direct units through phase 2
    figures["fold_min_ua"] = min(float(np.min(branch[name][during])) for name in ("ncascode_p", "ncascode_n")) * 1e6
    figures["direct_peak_ua"] = max(float(np.max(branch[name][during])) for name in ("direct_p", "direct_n")) * 1e6

    # slew: output current of each side while the input pair is fully steered
    sum_p = wave.column(waves, "v(xdut.sump)")
    sum_n = wave.column(waves, "v(xdut.sumn)")
    slewing = during & (np.abs(sum_p - sum_n) > SLEW_INPUT)
    if not np.any(slewing):
        raise wave.MeasureError("the input pair never slews after the phase-2 edge")
    for side in ("p", "n"):
        out = branch[f"pcascode_{side}"] - branch[f"ncascode_{side}"]
        figures[f"slew_{side}_ua"] = float(np.median(np.abs(out[slewing]))) * 1e6
    figures["slew_ua"] = min(figures["slew_p_ua"], figures["slew_n_ua"])
    return figures


def measure(waves, raw=None):
    start, stop = phase2_window(waves)
    figures = step_figures(waves, start)
    figures["fold_vds_min_mv"] = cascode_vds(waves, start, stop)
    figures["fold_rise_mv"] = fold_rise(waves, start, stop)
    figures.update(summing_range(waves))
    groups = unit_groups(raw) if raw is not None else None
    if groups is not None:
        figures.update(branch_figures(waves, groups, start, stop))
    return figures


def run():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    waves = wave.read(os.path.join(folder, "ota1_step.dat"))
    # the deck writes device currents only where the devices exist (the schematic)
    path = os.path.join(folder, "ota1_branches.raw")
    raw = read_raw(path) if os.path.isfile(path) else None
    figures = measure(waves, raw)
    for name, value in figures.items():
        wave.emit(name, value)

    # an extracted netlist has renumbered devices, so only the node figures exist
    if not any(name.endswith("_ua") for name in figures):
        print("note: no ota1 device currents in this netlist; branch currents are schematic figures")


if __name__ == "__main__":
    wave.main(run)
