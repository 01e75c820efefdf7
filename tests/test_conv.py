import numpy as np
import pytest

import conv
import wave
from conftest import write_record

VDD = 1.8
PERIOD = 250e-9


def synthetic(path, bits, x1=None, step=5e-9, inputs=None):
    """A clk that is high in the first half of each cycle, and dout that takes bit n just after clk falls.

    The strobe rises when clk falls and stays high for 10 ns; the comparator input of cycle n is
    inputs[n], by default 50 mV with the sign of bit n, from the clk rising edge until 5 ns after the
    strobe, and the opposite of it for the rest of the cycle, so a read off the strobe finds it reversed.
    """
    cycles = len(bits)
    time = np.arange(0, (cycles + 1) * PERIOD, step)
    phase = np.mod(time, PERIOD)
    clock = np.where(phase < PERIOD / 2, VDD, 0.0)
    strobe = np.where((phase >= PERIOD / 2) & (phase < PERIOD / 2 + 10e-9), VDD, 0.0)
    index = np.floor((time - PERIOD / 2 - 1e-9) / PERIOD).astype(int)
    dout = np.where(index >= 0, np.array(bits + [bits[-1]])[np.clip(index, 0, cycles)] * VDD, 0.0)
    x1 = np.zeros_like(time) if x1 is None else x1(time)
    if inputs is None:
        inputs = [0.05 if bit else -0.05 for bit in bits]
    # the input of cycle n holds from the clk rising edge before its strobe to the next one
    cycle = np.clip(np.floor(time / PERIOD).astype(int), 0, cycles - 1)
    vcmp = np.where(phase < PERIOD / 2 + 5e-9, 1.0, -1.0) * np.array(inputs)[cycle]
    return write_record(path, ["time", "v(clk)", "v(dout)", "x1d", "v(xdut.phc)", "sumd"],
                        [time, clock, dout, x1, strobe, vcmp])


def test_known_mean(tmp_path):
    # 220 cycles, the counted 200 hold 150 ones: mean 0.5
    bits = [0] * 20 + [1, 1, 1, 0] * 50
    figures = conv.measure(synthetic(tmp_path / "c.dat", bits), 0.5, VDD)
    assert figures["mean"] == pytest.approx(0.5)
    assert figures["error"] == pytest.approx(0.0)


def test_error_sign_and_size(tmp_path):
    bits = [1] * 20 + [1, 0] * 100
    path = synthetic(tmp_path / "c.dat", bits)
    assert conv.measure(path, 0.25, VDD)["error"] == pytest.approx(0.25)
    assert conv.measure(path, -0.25, VDD)["error"] == pytest.approx(0.25)
    # dout inverted reads as the opposite mean
    inverted = synthetic(tmp_path / "i.dat", [1 - bit for bit in [0] * 20 + [1, 1, 1, 0] * 50])
    assert conv.measure(inverted, -0.5, VDD)["error"] == pytest.approx(0.0)


def test_settling_cycles_are_left_out(tmp_path):
    bits = [1] * 20 + [0, 1] * 100
    assert conv.measure(synthetic(tmp_path / "c.dat", bits), 0.0, VDD)["error"] == pytest.approx(0.0)


def test_x1_figures(tmp_path):
    bits = [0, 1] * 110
    figures = conv.measure(synthetic(tmp_path / "c.dat", bits, x1=lambda t: 0.1 + 0 * t), 0.0, VDD)
    assert figures["x1_mean_mv"] == pytest.approx(100.0)
    assert figures["x1_peak_mv"] == pytest.approx(100.0)


def test_short_record_fails(tmp_path):
    with pytest.raises(wave.MeasureError):
        conv.measure(synthetic(tmp_path / "c.dat", [0, 1] * 50), 0.0, VDD)


def test_decisions_follow_their_inputs(tmp_path):
    bits = [0, 1, 1] * 73 + [1]
    figures = conv.measure(synthetic(tmp_path / "c.dat", bits, step=2.5e-9), 1 / 3, VDD)
    assert figures["decisions_against"] == 0
    assert figures["against_input_max_mv"] == 0.0
    assert figures["cmp_input_min_mv"] == pytest.approx(50.0)


def against_record(path, planted, size=0.05):
    """Alternating decisions with inputs of 50 mV by their sign; in the planted cycles the input is size against."""
    bits = [0, 1] * 110
    inputs = [0.05 if bit else -0.05 for bit in bits]
    for cycle in planted:
        inputs[cycle] = -size if bits[cycle] else size
    return synthetic(path, bits, step=2.5e-9, inputs=inputs)


def test_decisions_against_counted(tmp_path):
    # three counted cycles (20 to 219) decide against 50 mV; one before the window does not count
    figures = conv.measure(against_record(tmp_path / "a.dat", [5, 20, 100, 219]), 0.0, VDD)
    assert figures["decisions_against"] == 3
    assert figures["against_input_max_mv"] == pytest.approx(50.0)


def test_decisions_against_threshold(tmp_path):
    # 4 mV against is under the threshold, 6 mV is over it; the largest is reported in either order
    under = conv.measure(against_record(tmp_path / "u.dat", [40, 150], size=0.004), 0.0, VDD)
    assert under["decisions_against"] == 0
    over = conv.measure(against_record(tmp_path / "o.dat", [40, 150], size=0.006), 0.0, VDD)
    assert over["decisions_against"] == 2
    assert over["against_input_max_mv"] == pytest.approx(6.0)
    inputs = np.array([0.03, -0.012, 0.2, -0.02])
    signs = np.array([-1.0, 1.0, 1.0, 1.0])
    assert conv.decisions_against(inputs, signs) == (3, pytest.approx(0.03))
    assert conv.decisions_against(inputs[::-1], signs[::-1]) == (3, pytest.approx(0.03))


def test_decisions_against_swapped_sign(tmp_path):
    # the input read with the opposite sign opposes every decision
    path = against_record(tmp_path / "a.dat", [])
    waves = wave.read(path)
    waves["sumd"] = -waves["sumd"]
    swapped = write_record(tmp_path / "s.dat", list(waves), list(waves.values()))
    figures = conv.measure(swapped, 0.0, VDD)
    assert figures["decisions_against"] == 200
    # no threshold explains reversed decisions: half of them stay against by over 5 mV
    assert figures["decisions_against_offset"] == 100


def test_decision_is_taken_after_its_strobe(tmp_path):
    # the record's own decisions are right; dout before the strobe (the previous decision) opposes
    # every alternating input, so a swapped edge counts all 200
    path = against_record(tmp_path / "a.dat", [])
    waves = wave.read(path)
    time, clock, dout = waves["time"], waves["v(clk)"], waves["v(dout)"]
    inputs, signs = conv.decisions(time, clock, dout, waves["v(xdut.phc)"], waves["sumd"], VDD, 20 * PERIOD, 220 * PERIOD)
    assert conv.decisions_against(inputs, signs)[0] == 0
    before = wave.sample(time, dout, wave.crossings(time, waves["v(xdut.phc)"], VDD / 2, +1)[20:220] - 1e-9)
    assert conv.decisions_against(inputs, np.where(before > VDD / 2, 1.0, -1.0))[0] == 200
    # the input read on the strobe's falling edge, 10 ns late, opposes every decision
    falling = VDD - waves["v(xdut.phc)"]
    inputs, signs = conv.decisions(time, clock, dout, falling, waves["sumd"], VDD, 20 * PERIOD, 220 * PERIOD)
    assert conv.decisions_against(inputs, signs)[0] == 200


def offset_record(path, offset, planted=()):
    """Decisions that follow a comparator offset: +1 where the input lies above it; planted cycles reversed."""
    rng = np.random.default_rng(7)
    inputs = list(rng.uniform(-0.02, 0.02, 220))
    bits = [1 if value > offset else 0 for value in inputs]
    for cycle in planted:
        bits[cycle] = 1 - bits[cycle]
    return synthetic(path, bits, step=2.5e-9, inputs=inputs)


def test_threshold_follows_the_offset(tmp_path):
    # a -6 mV offset: the plain count takes the decisions between -6 and -5 mV as wrong, the count
    # about the record's own threshold does not, and a planted wrong decision counts in both
    figures = conv.measure(offset_record(tmp_path / "o.dat", -0.006), 0.0, VDD)
    assert figures["cmp_threshold_mv"] == pytest.approx(-6.0, abs=0.3)
    assert figures["decisions_against_offset"] == 0
    assert figures["decisions_against"] > 0
    # two counted cycles with inputs over 8 mV decided -1
    inputs = np.random.default_rng(7).uniform(-0.02, 0.02, 220)
    cycles = [cycle for cycle in range(20, 220) if inputs[cycle] > 0.008][:2]
    planted = conv.measure(offset_record(tmp_path / "p.dat", -0.006, planted=cycles), 0.0, VDD)
    assert planted["decisions_against_offset"] == 2
    assert planted["cmp_threshold_mv"] == pytest.approx(-6.0, abs=0.3)


def test_threshold_known_in_either_order():
    inputs = np.array([-0.03, -0.01, -0.007, -0.005, 0.002, 0.02])
    signs = np.array([-1.0, -1.0, -1.0, 1.0, 1.0, 1.0])
    assert conv.decision_threshold(inputs, signs) == pytest.approx(-0.006)
    assert conv.decision_threshold(inputs[::-1], signs[::-1]) == pytest.approx(-0.006)
    # one wrong decision far above does not move it; decisions reversed throughout put it at an end
    signs_wrong = signs.copy()
    signs_wrong[-1] = -1.0
    assert conv.decision_threshold(inputs, signs_wrong) == pytest.approx(-0.006)
    assert conv.decisions_against(inputs - conv.decision_threshold(inputs, signs_wrong), signs_wrong)[0] == 1


def test_missing_strobe_fails(tmp_path):
    path = against_record(tmp_path / "a.dat", [])
    waves = wave.read(path)
    waves["v(xdut.phc)"][:] = 0.0
    flat = write_record(tmp_path / "f.dat", list(waves), list(waves.values()))
    with pytest.raises(wave.MeasureError):
        conv.measure(flat, 0.0, VDD)
    del waves["sumd"]
    missing = write_record(tmp_path / "m.dat", list(waves), list(waves.values()))
    with pytest.raises(wave.MeasureError):
        conv.measure(missing, 0.0, VDD)


def test_extra_strobe_fails(tmp_path):
    # a second strobe pulse inside one counted cycle must fail, not be paired silently
    path = against_record(tmp_path / "a.dat", [])
    waves = wave.read(path)
    time = waves["time"]
    extra = (time > 100.75 * PERIOD) & (time < 100.75 * PERIOD + 5e-9)
    waves["v(xdut.phc)"][extra] = VDD
    bad = write_record(tmp_path / "e.dat", list(waves), list(waves.values()))
    with pytest.raises(wave.MeasureError):
        conv.measure(bad, 0.0, VDD)


def test_garbled_record_fails(tmp_path):
    path = against_record(tmp_path / "a.dat", [])
    lines = open(path).read().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    garbled = tmp_path / "g.dat"
    garbled.write_text("\n".join(lines) + "\n")
    with pytest.raises(wave.MeasureError):
        conv.measure(str(garbled), 0.0, VDD)


def test_missing_vector_fails(tmp_path):
    path = write_record(tmp_path / "m.dat", ["time", "v(clk)"], [[0, 1e-9, 2e-9], [0, 1, 0]])
    with pytest.raises(wave.MeasureError):
        conv.measure(path, 0.0, VDD)


def test_undecided_dout_fails(tmp_path):
    path = synthetic(tmp_path / "c.dat", [0, 1] * 110)
    waves = wave.read(path)
    waves["v(dout)"][:] = VDD / 2
    bad = write_record(tmp_path / "u.dat", list(waves), list(waves.values()))
    with pytest.raises(wave.MeasureError):
        conv.measure(bad, 0.0, VDD)


def test_dout_delays_known_and_both_orders():
    # clk falls at 125 ns and 375 ns; dout rises 2 ns after the first and falls 5 ns after the second
    time = np.array([0, 124, 126, 126.9, 127.1, 200, 374, 376, 379.9, 380.1, 400]) * 1e-9
    clock = np.array([VDD, VDD, 0, 0, 0, 0, VDD, 0, 0, 0, 0])
    dout = np.array([0, 0, 0, 0, VDD, VDD, VDD, VDD, VDD, 0, 0])
    delays = conv.dout_delays(time, clock, dout, VDD, 0.0, 400e-9)
    assert delays * 1e9 == pytest.approx([2.0, 5.0], abs=0.01)
    # the same changes the other way round give the same delays
    swapped = conv.dout_delays(time, clock, VDD - dout, VDD, 0.0, 400e-9)
    assert sorted(swapped) == pytest.approx(sorted(delays))


def test_dout_delays_without_change_fails():
    time = np.array([0, 124, 126, 200]) * 1e-9
    clock = np.array([VDD, VDD, 0, 0])
    with pytest.raises(wave.MeasureError):
        conv.dout_delays(time, clock, np.zeros(4), VDD, 0.0, 200e-9)


def delayed_record(path, late_cycle, step=0.25e-9):
    """dout alternates, each change 1 ns after clk falls, except 4 ns after it in late_cycle."""
    cycles = 221
    time = np.arange(0, (cycles + 1) * PERIOD, step)
    clock = np.where(np.mod(time, PERIOD) < PERIOD / 2, VDD, 0.0)
    changes = np.arange(cycles) * PERIOD + PERIOD / 2 + 1e-9
    changes[late_cycle] += 3e-9
    count = np.searchsorted(changes, time, side="right")
    dout = np.where(np.mod(count, 2) == 1, VDD, 0.0)
    phase = np.mod(time, PERIOD)
    strobe = np.where((phase >= PERIOD / 2) & (phase < PERIOD / 2 + 10e-9), VDD, 0.0)
    vcmp = np.where(np.mod(np.floor(time / PERIOD), 2) == 0, 0.05, -0.05)
    return write_record(path, ["time", "v(clk)", "v(dout)", "x1d", "v(xdut.phc)", "sumd"],
                        [time, clock, dout, np.zeros_like(time), strobe, vcmp])


def test_dout_delay_worst_in_either_order(tmp_path):
    # the late change first in the window, then last: the same extremes either way
    for late_cycle in (30, 210):
        figures = conv.measure(delayed_record(tmp_path / f"d{late_cycle}.dat", late_cycle), 0.0, VDD)
        assert figures["dout_delay_max_ns"] == pytest.approx(4.0, abs=0.2)
        assert figures["dout_delay_min_ns"] == pytest.approx(1.0, abs=0.2)
