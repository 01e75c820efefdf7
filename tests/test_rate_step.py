import io
import os
import sys

import numpy as np
import pytest

import rate_step
import wave
from conftest import logic_wave, write_record

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tools"))
import clock_pwl  # noqa: E402

VDD = 1.8
TRAMP = 1e-6
EDGE = 1e-9
SEGMENTS = [(1, 250e-9, 20), (0, 1e-6, 212), (1, 250e-9, 210)]
PATTERN = [1, 1, 1, -1]


def settling_bits(cycles, bad):
    """Bits of mean 0.5 over any 200 cycles (1, 1, 1, -1 repeated), the first bad of them -1."""
    bits = np.array([PATTERN[index % 4] for index in range(cycles)])
    bits[:bad] = -1
    return bits


def test_settle_known_count():
    # the first 10 bits -1: over 200 cycles from k the mean is 0.42, 0.43, 0.44, 0.45, 0.45, 0.46, 0.47 for
    # k = 0 to 6, and 0.48 from k = 7, which is within 0.02 of 0.5
    assert rate_step.settle_cycles(settling_bits(260, 10), 0.5) == 7
    # the first 5 bits -1: 0.46, 0.47, then 0.48 at k = 2
    assert rate_step.settle_cycles(settling_bits(260, 5), 0.5) == 2
    # the same bits inverted settle on -0.5, not on +0.5
    assert rate_step.settle_cycles(-settling_bits(260, 10), -0.5) == 7
    assert rate_step.settle_cycles(-settling_bits(260, 0), -0.5) == 0
    with pytest.raises(wave.MeasureError):
        rate_step.settle_cycles(-settling_bits(260, 0), 0.5)


def test_settle_never_or_short_fails():
    # within 0.02 only from cycle 7, but the search stops at 5
    with pytest.raises(wave.MeasureError):
        rate_step.settle_cycles(settling_bits(260, 10), 0.5, search=5)
    # too few cycles for a 200-cycle mean before the count is found
    with pytest.raises(wave.MeasureError):
        rate_step.settle_cycles(settling_bits(205, 10), 0.5)
    with pytest.raises(wave.MeasureError):
        rate_step.settle_cycles(np.zeros(260), 0.0)


def cycle_starts(segments):
    """Absolute start and period of every clock cycle, and the start of each segment."""
    starts, periods = [], []
    moment = TRAMP
    for _, period, cycles in segments:
        for _ in range(cycles):
            starts.append(moment)
            periods.append(period)
            moment += period
    return np.array(starts), np.array(periods), moment


def record(path, slow_bad=10, fast_bad=5, vin=0.5, runt=None, rate_steps=True, drop=None):
    """A rate_step record: the clock from clock_pwl, rate steps 1 ns after each segment's first rising
    edge, bits -1 before the first step, and main phases with 3 ns gaps. Bit n is set 2 ns after clk falls
    in cycle n; a rising edge after the last cycle takes the last bit. runt = (cycle, ns) shortens that
    cycle's ph2 pulse."""
    points, segment_starts, end = clock_pwl.clock_points(SEGMENTS)
    starts, periods, _ = cycle_starts(SEGMENTS)
    fast_before, slow, fast_after = (cycles for _, _, cycles in SEGMENTS)
    bits = np.concatenate([-np.ones(fast_before), settling_bits(slow, slow_bad), settling_bits(fast_after, fast_bad)])
    clock_t = np.array([0.0] + [TRAMP + moment for moment, _ in points])
    clock_v = np.array([0.0] + [VDD if high else 0.0 for _, high in points])
    falls = starts + periods / 2
    ph1_events = [(s + 2e-9, 1) for s in starts] + [(f - 2e-9, 0) for f in falls]
    ph2_ends = starts + periods - 2e-9
    if runt is not None:
        ph2_ends[runt[0]] = falls[runt[0]] + 3e-9 + runt[1] * 1e-9
    ph2_events = [(f + 3e-9, 1) for f in falls] + [(e, 0) for e in ph2_ends]
    bit_events = [(f + 2e-9, int(b > 0)) for f, b in zip(falls, bits)]
    down, up = TRAMP + segment_starts[1] + 1e-9, TRAMP + segment_starts[2] + 1e-9
    rate_events = [(down, 0), (up, 1)] if rate_steps else []
    stop = TRAMP + end + 0.4 * SEGMENTS[-1][1]
    moments = [moment for moment, _ in ph1_events + ph2_events + bit_events + rate_events]
    time = np.unique(np.concatenate([clock_t, moments, np.array(moments) + EDGE, [TRAMP / 2, TRAMP, stop]]))
    time = time[time <= stop]
    rate = np.minimum(logic_wave(time, 1, rate_events, VDD, EDGE), VDD * time / TRAMP)
    columns = {
        "time": time,
        "v(clk)": np.interp(time, clock_t, clock_v),
        "v(dout)": logic_wave(time, 0, bit_events, VDD, EDGE),
        "v(rate)": rate,
        "vind": vin * np.minimum(time / TRAMP, 1.0),
        "v(xdut.ph1)": logic_wave(time, 0, ph1_events, VDD, EDGE),
        "v(xdut.ph2)": logic_wave(time, 0, ph2_events, VDD, EDGE),
    }
    names = [name for name in columns if name != drop]
    return write_record(path, names, [columns[name] for name in names])


def test_measure_known_record(tmp_path):
    figures = rate_step.measure(record(tmp_path / "r.dat"), VDD)
    assert figures["cycles_fast_to_slow"] == 7
    assert figures["cycles_slow_to_fast"] == 2
    assert figures["vin"] == pytest.approx(0.5)
    assert figures["mean_slow_end"] == pytest.approx(0.5)
    assert figures["mean_fast_end"] == pytest.approx(0.5)
    # ph1 is high from 2.5 ns after the clk cycle starts to 1.5 ns before clk falls; ph2 from 3.5 ns after
    # clk falls to 1.5 ns before the next cycle
    assert figures["ph1_shortest_fast_ns"] == pytest.approx(121, abs=0.01)
    assert figures["ph1_shortest_slow_ns"] == pytest.approx(496, abs=0.01)
    assert figures["ph2_shortest_fast_ns"] == pytest.approx(120, abs=0.01)
    assert figures["ph2_shortest_slow_ns"] == pytest.approx(495, abs=0.01)
    assert figures["phase_overlap_ns"] == pytest.approx(0.0)


def test_measure_directions_in_both_orders(tmp_path):
    figures = rate_step.measure(record(tmp_path / "s.dat", slow_bad=5, fast_bad=10), VDD)
    assert figures["cycles_fast_to_slow"] == 2
    assert figures["cycles_slow_to_fast"] == 7


def test_measure_shows_a_runt_phase(tmp_path):
    # the first fast cycle after the step back, then the first slow cycle
    fast = rate_step.measure(record(tmp_path / "f.dat", runt=(232, 40)), VDD)
    assert fast["ph2_shortest_fast_ns"] == pytest.approx(40, abs=0.01)
    assert fast["ph2_shortest_slow_ns"] == pytest.approx(495, abs=0.01)
    slow = rate_step.measure(record(tmp_path / "s.dat", runt=(20, 300)), VDD)
    assert slow["ph2_shortest_slow_ns"] == pytest.approx(300, abs=0.01)
    assert slow["ph2_shortest_fast_ns"] == pytest.approx(120, abs=0.01)


def test_measure_never_settles_fails(tmp_path):
    # the bits settle on +0.5, the input was -0.5
    with pytest.raises(wave.MeasureError):
        rate_step.measure(record(tmp_path / "n.dat", vin=-0.5), VDD)
    # a transient that lasts beyond the search
    with pytest.raises(wave.MeasureError):
        rate_step.measure(record(tmp_path / "l.dat", fast_bad=120), VDD)


def test_measure_missing_or_garbled_fails(tmp_path):
    with pytest.raises(wave.MeasureError):
        rate_step.measure(record(tmp_path / "p.dat", drop="v(xdut.ph2)"), VDD)
    with pytest.raises(wave.MeasureError):
        rate_step.measure(record(tmp_path / "d.dat", drop="v(dout)"), VDD)
    with pytest.raises(wave.MeasureError):
        rate_step.measure(str(tmp_path / "none.dat"), VDD)
    # no rate step in the record
    with pytest.raises(wave.MeasureError):
        rate_step.measure(record(tmp_path / "k.dat", rate_steps=False), VDD)
    lines = open(record(tmp_path / "g.dat")).read().splitlines()
    lines[300] = lines[300].replace(" ", " x", 1)
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("\n".join(lines) + "\n")
    with pytest.raises(wave.MeasureError):
        rate_step.measure(str(garbled), VDD)


def test_moving_input_fails():
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(wave.MeasureError):
        rate_step.input_level(time, 0.5 + 0.01 * np.sin(time * 1e6), 1e-6)
    assert rate_step.input_level(time, np.full(101, 0.5), 1e-6) == pytest.approx(0.5)


def test_clock_has_no_runt_and_steps_on_rising_edges():
    points, starts, end = clock_pwl.clock_points(SEGMENTS)
    moments = np.array([moment for moment, _ in points])
    levels = np.array([1.0 if high else 0.0 for _, high in points])
    assert np.all(np.diff(moments) > 0)
    # every high and low stretch lasts at least half a fast period
    changes = moments[1:][np.diff(levels) != 0]
    assert np.min(np.diff(changes)) == pytest.approx(125e-9)
    # each segment starts where the clock begins to rise
    for start in starts[1:]:
        index = int(np.argmin(np.abs(moments - start)))
        assert moments[index] == pytest.approx(start, abs=1e-15)
        assert levels[index] == 0 and levels[index + 1] == 1
    assert end == pytest.approx(20 * 250e-9 + 212 * 1e-6 + 210 * 250e-9)


def test_clock_include_and_bad_schedules():
    out = io.StringIO()
    clock_pwl.write(clock_pwl.parse_segments([("1", "250n", "2"), ("0", "1u", "2")]), "python3 tools/clock_pwl.py", out)
    text = out.getvalue()
    assert text.startswith("* generated by python3 tools/clock_pwl.py")
    assert "{tramp + 5e-07} {1*vdd} {tramp + 5.01e-07} {0*vdd}" in text
    assert ".param clock_stop = 2.9e-06" in text
    for row in [("2", "250n", "20"), ("1", "250x", "20"), ("1", "250n", "0"), ("1", "1n", "5")]:
        with pytest.raises(clock_pwl.ScheduleError):
            clock_pwl.parse_segments([row])


def test_clock_include_sets_strobe_breakpoints():
    # a 250 ns segment of 2 cycles and a 1 us one of 2: breakpoints from 0.5 ns after each segment's
    # first falling edge (125 ns and 500 + 500 ns), on the segment's period, for its cycles only
    out = io.StringIO()
    clock_pwl.write(clock_pwl.parse_segments([("1", "250n", "2"), ("0", "1u", "2")]), "python3 tools/clock_pwl.py", out)
    text = out.getvalue()
    assert "vbrk1_1 brk1_1 0 pulse(0 1 {tramp + 1.255e-07} 1e-10 1e-10 1e-10 2.5e-07 2)" in text
    assert "vbrk1_3 brk1_3 0 pulse(0 1 {tramp + 1.263e-07} 1e-10 1e-10 1e-10 2.5e-07 2)" in text
    assert "vbrk2_2 brk2_2 0 pulse(0 1 {tramp + 1.0009e-06} 1e-10 1e-10 1e-10 1e-06 2)" in text
    assert "rbrk2_2 brk2_2 0 1k" in text
    # and from 3.2 ns after each segment's first rising edge (0 and 500 ns), 0.35 ns apart
    assert "vbrk1_4 brk1_4 0 pulse(0 1 {tramp + 3.2e-09} 3.5e-10 3.5e-10 3.5e-10 2.5e-07 2)" in text
    assert "vbrk2_9 brk2_9 0 pulse(0 1 {tramp + 5.102e-07} 3.5e-10 3.5e-10 3.5e-10 1e-06 2)" in text
    assert "rbrk2_9 brk2_9 0 1k" in text
    assert text.count("pulse(") == 18


def test_undecided_dout_fails(tmp_path):
    waves = wave.read(record(tmp_path / "r.dat"))
    waves["v(dout)"][:] = VDD / 2
    bad = write_record(tmp_path / "u.dat", list(waves), list(waves.values()))
    with pytest.raises(wave.MeasureError, match="between levels"):
        rate_step.measure(bad, VDD)


def test_committed_clock_include_is_current(tmp_path):
    # the include's first line names the command that wrote it; running it again must give the same lines
    committed = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches", "rate_step_clock.inc")
    lines = open(committed).read().splitlines()
    command = lines[0].removeprefix("* generated by ").split(";")[0].split()
    assert command[:2] == ["python3", "tools/clock_pwl.py"]
    clock_pwl.main(command[2:-1] + [str(tmp_path / "clock.inc")])
    assert open(tmp_path / "clock.inc").read().splitlines()[1:] == lines[1:]


def test_phase_overlap_known_either_order():
    # both high from 40 to 50 ns, on a 1 ns grid
    step = np.arange(0, 101)
    time = step * 1e-9
    first = np.where(step <= 50, VDD, 0.0)
    second = np.where(step >= 40, VDD, 0.0)
    assert rate_step.overlap(time, first, second, VDD / 2) == pytest.approx(10e-9)
    assert rate_step.overlap(time, second, first, VDD / 2) == pytest.approx(10e-9)
    assert rate_step.overlap(time, first, VDD - first, VDD / 2) == 0
