"""Comparator decision time against the strobe-to-phase-2 time, and dacsel's selection, vcm window and break before make."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import wave  # noqa: E402

SKIP_STROBES = 1
SETTLED = 0.9


def first_after(times, start, limit, name):
    later = times[(times > start) & (times < limit)]
    if later.size == 0:
        raise wave.MeasureError(f"no {name} between {start * 1e9:.1f} and {limit * 1e9:.1f} ns")
    return float(later[0])


def decisions(waves, vdd):
    """Per strobe: input sign, decision time (phc rising to q or qb settled) and phc rising to ph2 rising."""
    time = wave.column(waves, "time")
    phc = wave.column(waves, "v(phc)")
    q = wave.column(waves, "v(q)")
    qb = wave.column(waves, "v(qb)")
    strobes = wave.crossings(time, phc, vdd / 2, +1)[SKIP_STROBES:]
    ph2_rise = wave.crossings(time, wave.column(waves, "v(ph2)"), vdd / 2, +1)
    if len(strobes) < 2:
        raise wave.MeasureError(f"{len(strobes)} strobes after the first, need 2")
    rows = []
    for index, strobe in enumerate(strobes):
        limit = strobes[index + 1] if index + 1 < len(strobes) else time[-1]
        sign = 1 if wave.sample(time, wave.column(waves, "vid"), strobe)[0] > 0 else -1
        level = wave.sample(time, q, limit - 1e-9)[0]
        if (level > vdd / 2) != (sign > 0):
            raise wave.MeasureError(f"wrong decision at {strobe * 1e9:.1f} ns: input sign {sign:+d}, q {level:.2f} V")
        # the output that must rise settles within 10% of vdd
        rising = q if sign > 0 else qb
        settled = first_after(wave.crossings(time, rising, SETTLED * vdd, +1), strobe - 2e-9, limit, "q settling")
        phase2 = first_after(ph2_rise, strobe, limit, "ph2 rising")
        rows.append((sign, settled - strobe, phase2 - strobe, phase2))
    return rows


def selection(waves, vdd, rows):
    """dp or dn, by q, rises after ph2: worst delay, and an error if the wrong one rises."""
    time = wave.column(waves, "time")
    worst = 0.0
    for sign, _, _, phase2 in rows:
        on, off = ("v(dp)", "v(dn)") if sign > 0 else ("v(dn)", "v(dp)")
        if wave.sample(time, wave.column(waves, off), phase2 + 60e-9)[0] > vdd / 2:
            raise wave.MeasureError(f"{off} is on in the phase 2 at {phase2 * 1e9:.1f} ns")
        rise = first_after(wave.crossings(time, wave.column(waves, on), vdd / 2, +1), phase2 - 5e-9, phase2 + 60e-9, f"{on} rising")
        worst = max(worst, rise - phase2)
    return worst


def vcm_window(waves, vdd, rows):
    """Least vcm window (ph2 rising to pv falling) and least gap from the vcm switches off to dp or dn rising.

    The switches are off at the later of pv falling and pvb rising; an overlap reads negative.
    """
    time = wave.column(waves, "time")
    pv, pvb = wave.column(waves, "v(pv)"), wave.column(waves, "v(pvb)")
    windows, gaps = [], []
    for sign, _, _, phase2 in rows:
        on = "v(dp)" if sign > 0 else "v(dn)"
        opened = first_after(wave.crossings(time, pv, vdd / 2, +1), phase2 - 5e-9, phase2 + 5e-9, "pv rising")
        shut = first_after(wave.crossings(time, pv, vdd / 2, -1), opened, phase2 + 60e-9, "pv falling")
        shut_b = first_after(wave.crossings(time, pvb, vdd / 2, +1), opened, phase2 + 60e-9, "pvb rising")
        rise = first_after(wave.crossings(time, wave.column(waves, on), vdd / 2, +1), phase2 - 5e-9, phase2 + 60e-9,
                           f"{on} rising")
        windows.append(shut - phase2)
        gaps.append(rise - max(shut, shut_b))
    return min(windows), min(gaps)


def break_before_make(waves, vdd):
    """Least time from one side's gates off (d low and db high, the later) to the other side's d rising.

    A hand-over is a rise of one side within 20 ns of the other side's fall; an overlap reads negative.
    """
    time = wave.column(waves, "time")
    least = None
    for on, off, offb in (("v(tdn)", "v(tdp)", "v(tdpb)"), ("v(tdp)", "v(tdn)", "v(tdnb)")):
        falls = wave.crossings(time, wave.column(waves, off), vdd / 2, -1)
        rises_b = wave.crossings(time, wave.column(waves, offb), vdd / 2, +1)
        for rise in wave.crossings(time, wave.column(waves, on), vdd / 2, +1):
            near = falls[np.abs(falls - rise) < 20e-9]
            near_b = rises_b[np.abs(rises_b - rise) < 20e-9]
            if near.size == 0:
                continue
            if near_b.size == 0:
                raise wave.MeasureError(f"{offb} does not follow {off} near {rise * 1e9:.1f} ns")
            gap = rise - max(near.max(), near_b.max())
            least = gap if least is None else min(least, gap)
    if least is None:
        raise wave.MeasureError("no hand-over from dp to dn or back inside phase 2")
    return least


def supply_current(waves, vdd):
    """Comparator supply current averaged over whole cycles, strobe to strobe, after the first."""
    time = wave.column(waves, "time")
    strobes = wave.crossings(time, wave.column(waves, "v(phc)"), vdd / 2, +1)[SKIP_STROBES:]
    window = (time >= strobes[0]) & (time <= strobes[-1])
    current, span = wave.column(waves, "icmp")[window], time[window]
    return float(np.sum(0.5 * (current[1:] + current[:-1]) * np.diff(span)) / (span[-1] - span[0]))


def measure(path, vdd):
    waves = wave.read(path)
    rows = decisions(waves, vdd)
    signs = {row[0] for row in rows}
    if signs != {-1, 1}:
        raise wave.MeasureError("the record does not hold decisions of both signs")
    decision = max(row[1] for row in rows)
    window = min(row[2] for row in rows)
    return {
        "decision_ns": decision * 1e9,
        "strobe_to_ph2_ns": window * 1e9,
        "margin": window / decision,
        "dac_delay_ns": selection(waves, vdd, rows) * 1e9,
        "vcm_window_ns": vcm_window(waves, vdd, rows)[0] * 1e9,
        "vcm_to_ref_ns": vcm_window(waves, vdd, rows)[1] * 1e9,
        "break_before_make_ns": break_before_make(waves, vdd) * 1e9,
        "idd_cmp_ua": supply_current(waves, vdd) * 1e6,
    }


def run():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    figures = measure(os.path.join(folder, "cmp_decision.dat"), wave.env_float("SIGNOFF_VDD"))
    for name, value in figures.items():
        wave.emit(name, value)


if __name__ == "__main__":
    wave.main(run)
