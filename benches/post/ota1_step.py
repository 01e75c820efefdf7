"""ota1_step: settling, step, folding-branch and slew figures of the integrator-1 step.

The settling terms of the real-number model come from the node record too: the kick of x1 against
the step at the start of phase 2 (kick_ratio), its slew rate (slew_v_per_us) and the linear time
constant of its last approach (tau_ns).

With --branches it reads ota1_branches.dat, which must also hold the drain current of every ota1 branch
device (the schematic's device names, one instance a mirror), and prints every branch current as well.
"""
import argparse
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
# band of the error, against the step, where the approach is fitted as one exponential
TAU_BAND = (1e-2, 3e-4)
TAU_POINTS = 5
# an approach that crosses its final value once is fitted up to the crossing if the error beyond it stays
# under this share of the band's top (an overshoot ratio of 0.1 is a damping factor of about 0.6)
OVERSHOOT_SHARE = 0.1

# ota1's branches in the schematic: name, device name without its side, units a side. Each mirror is one
# instance of the kit's device with mult = its unit count, so each name is one device whose current is
# the whole branch.
SIDED = [
    ("input", "mp", 40), ("sink", "mf", 40), ("ncascode", "mc", 1), ("pcascode", "mq", 1),
    ("fixed_load", "ml", 16), ("cmfb_load", "mk", 8),
]
GROUPS = {"tail": ("mt", 32)}
GROUPS.update({f"{name}_{side}": (device + side, units) for name, device, units in SIDED for side in "pn"})

# what each mirror copies: a bias line's reference device, the size of one unit
MIRRORS = {"tail": "vbp1", "fixed_load": "vbp1", "cmfb_load": "vbp1", "sink": "vbn1"}
REFERENCES = {
    "vbp1": "@m.xbias.xmp_vbp1.msky130_fd_pr__pfet_01v8[id]",
    "vbn1": "@m.xbias.xmn_vbn1.msky130_fd_pr__nfet_01v8[id]",
}

DEVICE = re.compile(r"^@m\.xdut\.xota\.x(m[a-z]+)\.msky130_fd_pr__[a-z0-9_]+\[id\]$")


def unit_groups(waves):
    """Drain current of each ota1 branch device; each must be in the record exactly once."""
    found = {}
    for name, values in waves.items():
        match = DEVICE.match(name)
        if match is None:
            continue
        device = match.group(1)
        if device in found:
            raise wave.MeasureError(f"device {device} is in the record twice")
        found[device] = values
    if not found:
        raise wave.MeasureError("no ota1 device currents in the record; they exist only in the schematic")
    missing = sorted(device for device, _ in GROUPS.values() if device not in found)
    if missing:
        raise wave.MeasureError(f"devices missing from the record: {', '.join(missing)}")
    extra = sorted(set(found) - {device for device, _ in GROUPS.values()})
    if extra:
        raise wave.MeasureError(f"unknown ota1 devices in the record: {', '.join(extra)}")
    return {name: found[device] for name, (device, _) in GROUPS.items()}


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
    falling = wave.crossings(time, phase2, level, -1)
    falling = falling[falling > start]
    stop = float(falling[0]) if falling.size else float(time[-1])
    return start, stop


def step_figures(waves, start, intended=INTENDED_STEP):
    """Initial, final and step of the differential output, and the settling time; refuses a step more
    than STEP_TOLERANCE away from the intended one."""
    time = wave.column(waves, "time")
    diff = wave.column(waves, "v(x1p)") - wave.column(waves, "v(x1n)")
    if start >= time[-1] - FINAL_WINDOW:
        raise wave.MeasureError("record too short for the final window")
    initial = float(np.interp(start, time, diff))
    final = float(np.mean(diff[time >= time[-1] - FINAL_WINDOW]))
    step = final - initial
    figures = {"initial_v": initial, "final_v": final, "step_v": step}
    if abs(step - intended) > STEP_TOLERANCE * abs(intended):
        raise wave.MeasureError(
            f"step {step:.4f} V (from {initial:.4f} to {final:.4f} V) is not within "
            f"{STEP_TOLERANCE:.0%} of the intended {intended} V: no settling figure")
    figures["settle_ns"] = wave.settle_time(time, diff, start, TOLERANCE, FINAL_WINDOW) * 1e9
    return figures


def settling_terms(waves, start, stop):
    """Kick, slew rate and linear time constant of x1 in phase 2.

    The kick is how far x1 first moves against the step, over the step. The slew rate is the median
    of |dx1/dt| from the kick's extreme while the summing nodes differ by more than SLEW_INPUT. The
    time constant is fitted to log|x1 - final| where the error lies inside TAU_BAND of the step, up to
    a single small overshoot (OVERSHOOT_SHARE of the band's top) if x1 crosses its final value there.
    """
    time = wave.column(waves, "time")
    diff = wave.column(waves, "v(x1p)") - wave.column(waves, "v(x1n)")
    final = float(np.mean(diff[time >= time[-1] - FINAL_WINDOW]))
    initial = float(np.interp(start, time, diff))
    step = final - initial
    if step == 0:
        raise wave.MeasureError("no step to settle")
    during = np.nonzero((time >= start) & (time <= stop))[0]
    if during.size < 3:
        raise wave.MeasureError("no samples in phase 2")

    # kick: distance from the final value on the initial side, beyond the step
    behind = -np.sign(step) * (diff[during] - final)
    peak = during[int(np.argmax(behind))]
    kick = max(float(np.max(behind)) - abs(step), 0.0)

    # slew: median rate after the kick's extreme while the input pair is steered
    sums = wave.column(waves, "v(xdut.sump)") - wave.column(waves, "v(xdut.sumn)")
    rate = np.gradient(diff, time)
    slewing = during[(during > peak) & (np.abs(sums[during]) > SLEW_INPUT)]
    if slewing.size < 3:
        raise wave.MeasureError("x1 does not slew after the phase-2 kick")
    slew = float(np.median(np.abs(rate[slewing])))

    # time constant: fit the error inside the band, after the last sample above its top
    error = np.abs(diff - final)
    high, low = (bound * abs(step) for bound in TAU_BAND)
    above = during[error[during] > high]
    if above.size == 0:
        raise wave.MeasureError("the error never exceeds the top of the fitting band")
    fit = during[(during > above[-1]) & (error[during] >= low)]
    if fit.size == 0:
        raise wave.MeasureError(f"0 samples in the fitting band, need {TAU_POINTS}")
    side = np.sign(diff[fit[0]] - final)
    crossed = fit[np.sign(diff[fit] - final) != side]
    if crossed.size:
        # allow one small overshoot past the final value: fit the approach before it
        beyond = during[(during >= crossed[0]) & (np.sign(diff[during] - final) != side)]
        if float(np.max(error[beyond])) > OVERSHOOT_SHARE * high:
            raise wave.MeasureError("x1 rings through its final value in the fitting band")
        fit = fit[fit < crossed[0]]
    if fit.size < TAU_POINTS:
        raise wave.MeasureError(f"{fit.size} samples in the fitting band, need {TAU_POINTS}")
    slope = np.polyfit(time[fit], np.log(error[fit]), 1)[0]
    if not slope < 0:
        raise wave.MeasureError("the error does not decay in the fitting band")
    return {"kick_ratio": kick / abs(step), "slew_v_per_us": slew * 1e-6, "tau_ns": float(-1e9 / slope)}


def cas_rise(waves, start, stop):
    """Largest rise of either n cascode's source above its level before the edge, in phase 2, in mV."""
    time = wave.column(waves, "time")
    quiet = (time >= start - QUIET_BEFORE[0]) & (time <= start - QUIET_BEFORE[1])
    during = (time >= start) & (time <= stop)
    if not np.any(quiet) or not np.any(during):
        raise wave.MeasureError("no samples before or after the phase-2 edge")
    rises = []
    for name in ("v(xdut.xota.casp)", "v(xdut.xota.casn)"):
        node = wave.column(waves, name)
        rises.append(float(np.max(node[during]) - np.mean(node[quiet])))
    return max(rises) * 1e3


def cascode_vds(waves, start, stop):
    """Smallest drain-source voltage of either n cascode (output to its source, behind the folding
    chopper) in phase 2, in mV."""
    time = wave.column(waves, "time")
    during = (time >= start) & (time <= stop)
    if not np.any(during):
        raise wave.MeasureError("no samples after the phase-2 edge")
    drops = []
    for out, source in (("v(x1p)", "v(xdut.xota.casp)"), ("v(x1n)", "v(xdut.xota.casn)")):
        drops.append(float(np.min((wave.column(waves, out) - wave.column(waves, source))[during])))
    return min(drops) * 1e3


def summing_range(waves):
    time = wave.column(waves, "time")
    settled = time >= time[0] + 5e-9
    nodes = [wave.column(waves, name)[settled] for name in ("v(xdut.sump)", "v(xdut.sumn)")]
    return {
        "sum_min_v": min(float(np.min(node)) for node in nodes),
        "sum_max_v": max(float(np.max(node)) for node in nodes),
    }


def branch_figures(waves, start, stop):
    """Each branch before the edge and its least over the record, each mirror against what it copies,
    the folding minimum, the input pair's peak and each side's slew."""
    time = wave.column(waves, "time")
    branch = unit_groups(waves)
    quiet = (time >= start - QUIET_BEFORE[0]) & (time <= start - QUIET_BEFORE[1])
    during = (time >= start) & (time <= stop)
    rest = {name: float(np.mean(values[quiet])) for name, values in branch.items()}

    # bias references, each the size of one unit
    figures, reference = {}, {}
    for line, vector in REFERENCES.items():
        reference[line] = float(np.mean(wave.column(waves, vector)[quiet]))
        if not reference[line] > 0:
            raise wave.MeasureError(f"the {line} reference carries {reference[line]:.3g} A")
        figures[f"ref_{line}_ua"] = reference[line] * 1e6

    # every branch, and each mirror against its unit count times what it copies
    for name, values in branch.items():
        figures[f"{name}_ua"] = rest[name] * 1e6
        figures[f"{name}_min_ua"] = float(np.min(values)) * 1e6
        kind = name if name == "tail" else name.rsplit("_", 1)[0]
        copies = MIRRORS.get(kind)
        if copies is not None:
            figures[f"{name}_ratio"] = rest[name] / (GROUPS[name][1] * reference[copies])

    # ota1's supply current: the tail and the loads are all it draws from vdd
    supplied = ("tail", "fixed_load_p", "fixed_load_n", "cmfb_load_p", "cmfb_load_n")
    figures["ota1_ua"] = sum(rest[name] for name in supplied) * 1e6

    # folding branch and input pair through phase 2
    figures["fold_min_ua"] = min(float(np.min(branch[name][during])) for name in ("ncascode_p", "ncascode_n")) * 1e6
    figures["input_peak_ua"] = max(float(np.max(branch[name][during])) for name in ("input_p", "input_n")) * 1e6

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


def measure(waves, branches=False, intended=INTENDED_STEP):
    """Node figures of the step; with branches also the branch currents, which the record must hold."""
    start, stop = phase2_window(waves)
    figures = step_figures(waves, start, intended)
    figures["fold_vds_min_mv"] = cascode_vds(waves, start, stop)
    figures["cas_rise_mv"] = cas_rise(waves, start, stop)
    figures.update(settling_terms(waves, start, stop))
    figures.update(summing_range(waves))
    if branches:
        figures.update(branch_figures(waves, start, stop))
    return figures


def run(arguments):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    record = "ota1_branches.dat" if arguments.branches else "ota1_step.dat"
    figures = measure(wave.read(os.path.join(folder, record)), arguments.branches, arguments.step)
    for name, value in figures.items():
        wave.emit(name, value)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--branches", action="store_true",
                        help="read ota1_branches.dat in place of ota1_step.dat and print every ota1 branch current")
    parser.add_argument("--step", type=float, default=INTENDED_STEP,
                        help=f"intended differential step of x1 in volts (default {INTENDED_STEP}); a step more "
                             f"than {STEP_TOLERANCE:.0%} away from it gives no settling figure")
    wave.main(lambda: run(parser.parse_args()))
