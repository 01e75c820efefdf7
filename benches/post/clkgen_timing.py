"""Edge order, gaps, chopper clock and supply current of the clock generator from the clkgen_timing record."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import wave  # noqa: E402

PHASES = ("ph1", "ph1b", "ph1e", "ph1eb", "ph2", "ph2b", "ph2e", "ph2eb", "phc")
STROBE_WINDOW = 5e-9
COMPLEMENTS = (("ph1", "ph1b"), ("ph1e", "ph1eb"), ("ph2", "ph2b"), ("ph2e", "ph2eb"))
# a chopper period after the last ph2 fall counts only if the record runs this long past it
LAST_SPAN = 10e-9
# the ramped supply has settled once it is this close to vdd
RAMP_SETTLED = 0.999
# the clock generators of the record, by the prefix of their nets
GENERATORS = {"": "fast", "s": "slow", "r": "ramped-supply"}


def edges(time, value, vdd, direction):
    return wave.crossings(time, value, vdd / 2, direction)


def next_after(times, start, name):
    """First edge after start, or an error naming the edge that is missing."""
    later = times[times > start]
    if later.size == 0:
        raise wave.MeasureError(f"no {name} edge after {start * 1e9:.1f} ns")
    return float(later[0])


def cycle_timing(waves, vdd, clk_fall, clk_rise_next):
    """Edge times of one cycle, from the clk falling edge that ends phase 1 to the next phase 1."""
    time = wave.column(waves, "time")
    rise = {name: edges(time, wave.column(waves, f"v({name})"), vdd, +1) for name in PHASES}
    fall = {name: edges(time, wave.column(waves, f"v({name})"), vdd, -1) for name in PHASES}
    for name in ("ph1b", "ph1eb", "ph2b", "ph2eb"):
        rise[name], fall[name] = fall[name], rise[name]
    t = {}
    t["ph1e_fall"] = next_after(fall["ph1e"], clk_fall, "ph1e falling")
    t["phc_rise"] = next_after(rise["phc"], clk_fall, "phc rising")
    t["ph1_fall"] = next_after(fall["ph1"], clk_fall, "ph1 falling")
    t["ph2_rise"] = next_after(rise["ph2"], clk_fall, "ph2 rising")
    t["ph2e_rise"] = next_after(rise["ph2e"], clk_fall, "ph2e rising")
    t["phc_fall"] = next_after(fall["phc"], t["phc_rise"], "phc falling")
    t["ph2e_fall"] = next_after(fall["ph2e"], clk_rise_next, "ph2e falling")
    t["ph2_fall"] = next_after(fall["ph2"], clk_rise_next, "ph2 falling")
    t["ph1_rise"] = next_after(rise["ph1"], clk_rise_next, "ph1 rising")
    t["ph1e_rise"] = next_after(rise["ph1e"], clk_rise_next, "ph1e rising")
    end = max(t["ph1e_rise"], t["ph1_rise"]) + 2e-9

    # every phc rising edge is a strobe just after a clk falling edge
    clock_falls = edges(time, wave.column(waves, "v(clkf)"), vdd, -1)
    for strobe in rise["phc"]:
        before = clock_falls[clock_falls < strobe]
        if before.size == 0 or strobe - before[-1] > STROBE_WINDOW:
            raise wave.MeasureError(f"extra rising edge of phc at {strobe * 1e9:.1f} ns")

    # complements: worst edge skew against their phase inside the cycle
    skew = 0.0
    for main, comp in COMPLEMENTS:
        for direction in (rise, fall):
            for edge in direction[main][(direction[main] > clk_fall) & (direction[main] < end)]:
                nearest = direction[comp][np.argmin(np.abs(direction[comp] - edge))]
                skew = max(skew, abs(nearest - edge))
    t["skew"] = skew
    return t


def average(time, value):
    """Trapezoidal mean of value over the span of time."""
    area = np.sum(0.5 * (value[1:] + value[:-1]) * np.diff(time))
    return float(area / (time[-1] - time[0]))


def transition_points(time, value, vdd, at, direction):
    """10 % and 90 % points, in that order, of the edge whose mid-supply crossing is at.

    The points are 10 and 90 % of the way through the edge, so a falling edge starts at 0.9 vdd.
    """
    low = wave.crossings(time, value, 0.1 * vdd, direction)
    high = wave.crossings(time, value, 0.9 * vdd, direction)
    start, end = (low, high) if direction == 1 else (high, low)
    before, after = start[start <= at], end[end >= at]
    if before.size == 0 or after.size == 0:
        raise wave.MeasureError(f"edge at {at * 1e9:.1f} ns does not run from rail to rail")
    return float(before[-1]), float(after[0])


def chop_timing(waves, vdd, prefix, settled=None, sampled=True):
    """Chopper-clock edges of one clock generator against its phase-2 falls.

    The divider is clocked by ph2b and ph2, so chop and chopb swap just after each ph2 fall. Every
    period, from one ph2 fall to the next, must hold one chop and one chopb edge, in opposite
    directions; each missing, extra or same-direction edge is one toggle error, and so is any edge
    between the start (or settled) and the first ph2 fall. Delays (ph2 falling to the mid-supply
    crossing), skew and edge time come from the periods that toggle; when sampled, so do
    after_ph2e, the least time from the period's ph2e fall to an edge's 10 % point, and before_ph1,
    the least time from an edge's 90 % point to the period's first ph1 or ph1e rise. Both are
    negative when an edge starts before ph2e falls or ends after phase 1 begins.
    """
    time = wave.column(waves, "time")
    start = time[0] if settled is None else settled
    fall = edges(time, wave.column(waves, f"v({prefix}ph2)"), vdd, -1)
    fall = fall[fall >= start]
    ends = np.append(fall[1:], time[-1])
    whole = ends - fall >= LAST_SPAN
    fall, ends = fall[whole], ends[whole]
    if fall.size < 2:
        raise wave.MeasureError(f"fewer than two phase-2 periods of the {GENERATORS[prefix]} clock generator")
    if sampled:
        early_falls = edges(time, wave.column(waves, f"v({prefix}ph2e)"), vdd, -1)
        phase_1 = np.sort(np.concatenate([edges(time, wave.column(waves, f"v({prefix}{name})"), vdd, +1)
                                          for name in ("ph1", "ph1e")]))
    signals = {}
    for name in ("chop", "chopb"):
        value = wave.column(waves, f"v({prefix}{name})")
        up, down = edges(time, value, vdd, +1), edges(time, value, vdd, -1)
        moments = np.concatenate([up, down])
        signs = np.concatenate([np.ones(up.size), -np.ones(down.size)])
        order = np.argsort(moments)
        signals[name] = (value, moments[order], signs[order])
    errors = 0
    for _, times, _ in signals.values():
        errors += int(np.count_nonzero((times >= start) & (times < fall[0])))
    delays, skews, transitions, after_ph2e, before_ph1 = [], [], [], [], []
    for begin, end in zip(fall, ends):
        found = {}
        for name, (value, times, signs) in signals.items():
            inside = (times >= begin) & (times < end)
            errors += abs(int(np.count_nonzero(inside)) - 1)
            if np.count_nonzero(inside) == 1:
                found[name] = (float(times[inside][0]), float(signs[inside][0]), value)
        if len(found) < 2:
            continue
        if found["chop"][1] == found["chopb"][1]:
            errors += 1
            continue
        if sampled:
            # this period's ph2e fall is the one nearest its ph2 fall (1 to 2 ns before it)
            if early_falls.size == 0:
                raise wave.MeasureError(f"no {prefix}ph2e falling edge in the record")
            early = float(early_falls[np.argmin(np.abs(early_falls - begin))])
            rises = phase_1[(phase_1 > begin) & (phase_1 < end)]
            if rises.size == 0:
                raise wave.MeasureError(f"no {prefix}ph1 or {prefix}ph1e rising edge after the {prefix}ph2 fall "
                                        f"at {begin * 1e9:.1f} ns")
        for at, sign, value in found.values():
            low, high = transition_points(time, value, vdd, at, int(sign))
            delays.append(at - begin)
            transitions.append(high - low)
            if sampled:
                after_ph2e.append(low - early)
                before_ph1.append(float(rises[0]) - high)
        skews.append(abs(found["chop"][0] - found["chopb"][0]))
    if not delays:
        raise wave.MeasureError(f"no period of the {GENERATORS[prefix]} clock generator toggles chop and chopb")
    return {"delay_min": min(delays), "delay_max": max(delays), "skew": max(skews), "edge": max(transitions),
            "after_ph2e": min(after_ph2e) if sampled else None,
            "before_ph1": min(before_ph1) if sampled else None, "errors": errors}


def ramp_settled(waves, vdd):
    """First moment the ramped supply is within RAMP_SETTLED of vdd."""
    time = wave.column(waves, "time")
    up = np.nonzero(wave.column(waves, "v(vddr)") >= RAMP_SETTLED * vdd)[0]
    if up.size == 0:
        raise wave.MeasureError("the ramped supply never reaches vdd")
    return float(time[up[0]])


def measure(path, vdd):
    waves = wave.read(path)
    time = wave.column(waves, "time")
    clock = wave.column(waves, "v(clkf)")
    falls = edges(time, clock, vdd, -1)
    rises = edges(time, clock, vdd, +1)
    # the last whole cycle: a clk falling edge with a rising edge and a phase 1 after it
    usable = [f for f in falls if np.any(rises > f) and rises[rises > f][0] < time[-1] - 20e-9]
    if len(usable) < 2:
        raise wave.MeasureError("fewer than two whole clock cycles in the record")
    clk_fall = usable[-1]
    clk_rise = float(rises[rises > clk_fall][0])
    t = cycle_timing(waves, vdd, clk_fall, clk_rise)
    ns = 1e9
    figures = {
        "ph1e_fall_delay_ns": (t["ph1e_fall"] - clk_fall) * ns,
        "phc_rise_delay_ns": (t["phc_rise"] - clk_fall) * ns,
        "ph1_fall_delay_ns": (t["ph1_fall"] - clk_fall) * ns,
        "ph2_rise_delay_ns": (t["ph2_rise"] - clk_fall) * ns,
        "ph2e_fall_delay_ns": (t["ph2e_fall"] - clk_rise) * ns,
        "ph2_fall_delay_ns": (t["ph2_fall"] - clk_rise) * ns,
        "ph1_rise_delay_ns": (t["ph1_rise"] - clk_rise) * ns,
        "strobe_after_ph1e_ns": (t["phc_rise"] - t["ph1e_fall"]) * ns,
        "early_main_1_ns": (t["ph1_fall"] - t["ph1e_fall"]) * ns,
        "early_main_2_ns": (t["ph2_fall"] - t["ph2e_fall"]) * ns,
        "early_rise_skew_ns": max(abs(t["ph2e_rise"] - t["ph2_rise"]), abs(t["ph1e_rise"] - t["ph1_rise"])) * ns,
        "gap_12_ns": (t["ph2_rise"] - t["ph1_fall"]) * ns,
        "gap_21_ns": (t["ph1_rise"] - t["ph2_fall"]) * ns,
        "phc_fall_after_ph2e_ns": (t["phc_fall"] - t["ph2e_rise"]) * ns,
        "phc_fall_before_ph2e_fall_ns": (t["ph2e_fall"] - t["phc_fall"]) * ns,
        "complement_skew_ns": t["skew"] * ns,
    }
    # supply current over the last whole cycle, clk rising to rising
    for name, clock_name, current in (("idd_fast_ua", "v(clkf)", "iddf"), ("idd_slow_ua", "v(clks)", "idds")):
        starts = edges(time, wave.column(waves, clock_name), vdd, +1)
        if len(starts) < 2:
            raise wave.MeasureError(f"fewer than two {clock_name} cycles for {name}")
        window = (time >= starts[-2]) & (time <= starts[-1])
        figures[name] = average(time[window], wave.column(waves, current)[window]) * 1e6
    # chopper clock of each rate from the operating point, and after the supply ramp
    for rate, prefix in (("fast", ""), ("slow", "s")):
        chop = chop_timing(waves, vdd, prefix)
        figures[f"chop_delay_min_{rate}_ns"] = chop["delay_min"] * ns
        figures[f"chop_delay_max_{rate}_ns"] = chop["delay_max"] * ns
        figures[f"chop_skew_{rate}_ns"] = chop["skew"] * ns
        figures[f"chop_edge_{rate}_ns"] = chop["edge"] * ns
        figures[f"chop_after_ph2e_{rate}_ns"] = chop["after_ph2e"] * ns
        figures[f"chop_before_ph1_{rate}_ns"] = chop["before_ph1"] * ns
        figures[f"chop_toggle_errors_{rate}"] = chop["errors"]
    ramp = chop_timing(waves, vdd, "r", ramp_settled(waves, vdd), sampled=False)
    figures["chop_toggle_errors_ramp"] = ramp["errors"]
    return figures


def run():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    figures = measure(os.path.join(folder, "clkgen_timing.dat"), wave.env_float("SIGNOFF_VDD"))
    for name, value in figures.items():
        wave.emit(name, value)


if __name__ == "__main__":
    wave.main(run)
