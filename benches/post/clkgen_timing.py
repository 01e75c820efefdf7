"""Edge order, gaps and supply current of the clock generator from the clkgen_timing record."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import wave  # noqa: E402

PHASES = ("ph1", "ph1b", "ph1e", "ph1eb", "ph2", "ph2b", "ph2e", "ph2eb", "phc")
STROBE_WINDOW = 5e-9
COMPLEMENTS = (("ph1", "ph1b"), ("ph1e", "ph1eb"), ("ph2", "ph2b"), ("ph2e", "ph2eb"))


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
    return figures


def run():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    figures = measure(os.path.join(folder, "clkgen_timing.dat"), wave.env_float("SIGNOFF_VDD"))
    for name, value in figures.items():
        wave.emit(name, value)


if __name__ == "__main__":
    wave.main(run)
