import numpy as np
import pytest

import overload
import wave
from conftest import write_record

VDD = 1.8
PERIOD = 250e-9
EDGE = 1e-9


def levels(*stretches, length=80):
    """A state held at each (value, cycles) in turn, then at 0.1 to the end."""
    values = np.concatenate([np.full(cycles, value) for value, cycles in stretches])
    return np.concatenate([values, np.full(length - values.size, 0.1)])


def test_recovery_known_count():
    # x1 is above 0.4 up to index 4 and above 0.25 up to index 11
    # x2 is above 0.4 up to index 7 and above 0.25 up to index 14
    x1 = levels((0.6, 5), (0.3, 7))
    x2 = levels((-0.5, 8), (0.3, 7))
    assert overload.recovery_cycles([x1, x2], [0.25, 0.4]) == 12
    # the worst is taken whichever order the states come in
    assert overload.recovery_cycles([x2, x1], [0.4, 0.25]) == 12
    # each state keeps its own bound: the bounds the other way round give another count
    assert overload.recovery_cycles([x1, x2], [0.4, 0.25]) == 15


def test_recovery_negative_excursion_and_return_count():
    x1 = np.full(60, 0.1)
    x2 = np.full(60, -0.1)
    # a negative excursion of x2 at index 9 after both were inside
    x2[9] = -0.5
    assert overload.recovery_cycles([x1, x2], [0.2, 0.2]) == 10
    assert overload.recovery_cycles([x2, x1], [0.2, 0.2]) == 10
    # inside from the first cycle after the overload
    assert overload.recovery_cycles([x1, -x1], [0.2, 0.2]) == 0


def test_never_recovers_fails():
    with pytest.raises(wave.MeasureError):
        overload.recovery_cycles([np.full(80, 0.3), np.zeros(80)], [0.25, 0.4])
    # back inside only for the last 49 cycles, fewer than it must stay
    late = np.concatenate([np.full(31, 0.3), np.zeros(49)])
    with pytest.raises(wave.MeasureError):
        overload.recovery_cycles([np.zeros(80), late], [0.25, 0.25])
    # one more cycle inside is enough
    assert overload.recovery_cycles([np.zeros(80), late[1:].tolist() + [0.0]], [0.25, 0.25]) == 30


def test_recovery_needs_matching_states():
    with pytest.raises(wave.MeasureError):
        overload.recovery_cycles([np.zeros(80), np.zeros(79)], [0.2, 0.2])
    with pytest.raises(wave.MeasureError):
        overload.recovery_cycles([np.zeros(80)], [0.2, 0.2])


def test_split_known_and_bad():
    u = np.concatenate([np.zeros(130), np.full(50, 1.2), np.zeros(70)])
    normal, over, after = overload.split(u)
    assert (normal.start, normal.stop) == (20, 130)
    assert (over.start, over.stop) == (130, 180)
    assert (after.start, after.stop) == (180, 250)
    # two overload stretches
    twice = u.copy()
    twice[200:205] = 1.2
    with pytest.raises(wave.MeasureError):
        overload.split(twice)
    # too few normal cycles before it, and none at all
    with pytest.raises(wave.MeasureError):
        overload.split(np.concatenate([np.zeros(119), np.full(50, 1.2), np.zeros(70)]))
    with pytest.raises(wave.MeasureError):
        overload.split(np.zeros(250))
    # the record ends inside the overload
    with pytest.raises(wave.MeasureError):
        overload.split(np.concatenate([np.zeros(130), np.full(50, 1.2)]))


def record(path, u, x1, x2, bits, names=("time", "v(clk)", "v(dout)", "u", "x1d", "x2d")):
    """The clock starts at T; u, x1 and x2 hold the value of cycle n from 0.25 T to 0.75 T into cycle n,
    around clk falling at 0.5 T, and read 2 V for the rest of the cycle, clk rising included. Bit n is set
    2 ns after clk falls in cycle n and read at the next clk rising edge."""
    cycles = len(u)
    starts = PERIOD * (1 + np.arange(cycles + 1))
    clock_t = np.concatenate([[0.0], np.ravel([[s, s + EDGE, s + PERIOD / 2, s + PERIOD / 2 + EDGE] for s in starts])])
    clock_v = np.concatenate([[0.0], np.tile([0.0, VDD, VDD, 0.0], cycles + 1)])
    state_t = np.ravel([[s + PERIOD / 4, s + PERIOD / 4 + EDGE, s + 0.75 * PERIOD, s + 0.75 * PERIOD + EDGE]
                        for s in starts[:-1]])
    bit_t = np.ravel([[s + PERIOD / 2 + 2e-9, s + PERIOD / 2 + 3e-9] for s in starts[:-1]])
    time = np.unique(np.concatenate([clock_t, state_t, bit_t, [starts[-1] + 0.4 * PERIOD]]))

    def state(values):
        return np.interp(time, state_t, np.ravel([[2.0, value, value, 2.0] for value in values]), left=2.0)

    def bit(values):
        held = np.repeat(np.where(np.asarray(values) > 0, VDD, 0.0), 2)
        return np.interp(time, bit_t, np.concatenate([[held[0]], held[:-1]]), left=0.0)

    columns = {
        "time": time,
        "v(clk)": np.interp(time, clock_t, clock_v),
        "v(dout)": bit(bits),
        "u": state(u),
        "x1d": state(x1),
        "x2d": state(x2),
    }
    return write_record(path, list(names), [columns[name] for name in names])


def scenario(recovery_x1=12, recovery_x2=8, late=None):
    """130 tone cycles, 50 at 1.2, 80 after; x1 and x2 leave their normal peaks after the overload."""
    n = np.arange(260)
    u = 0.5 * np.cos(2 * np.pi * n / 50)
    u[130:180] = 1.2
    x1 = 0.2 * np.sin(2 * np.pi * n / 50)
    x2 = -0.3 * np.cos(2 * np.pi * n / 50)
    # settling excursions are no part of the normal peaks
    x1[5], x2[6] = 0.9, -0.9
    # the normal peaks: 0.25 (x1, negative) and 0.4 (x2)
    x1[100], x2[60] = -0.25, 0.4
    x1[130:180] = np.linspace(0.3, 1.5, 50)
    x2[130:180] = np.linspace(0.5, 1.1, 50)
    # after the overload each state sits at 0.9, above 1.5 times its normal peak, until its count, then
    # at 0.1; a late excursion of x1 to 0.4 is above 1.5 times its 0.25
    x1[180:180 + recovery_x1] = 0.9
    x1[180 + recovery_x1:] = 0.1
    x2[180:180 + recovery_x2] = -0.9
    x2[180 + recovery_x2:] = 0.1
    if late is not None:
        x1[180 + late] = 0.4
    bits = np.where(np.arange(260) % 2 == 0, 1, -1)
    # 45 of the 50 overload bits are ones: mean 0.8
    bits[130:180] = 1
    bits[[131, 140, 150, 160, 170]] = -1
    return u, x1, x2, bits


def test_measure_known_record(tmp_path):
    u, x1, x2, bits = scenario()
    figures = overload.measure(record(tmp_path / "o.dat", u, x1, x2, bits), VDD)
    assert figures["recovery_cycles"] == 12
    assert figures["x1_normal_peak_mv"] == pytest.approx(250, abs=0.01)
    assert figures["x2_normal_peak_mv"] == pytest.approx(400, abs=0.01)
    assert figures["x1_overload_peak_mv"] == pytest.approx(1500, abs=0.01)
    assert figures["x2_overload_peak_mv"] == pytest.approx(1100, abs=0.01)
    assert figures["overload_bit_mean"] == pytest.approx(0.8)
    assert figures["kept_converting"] == 0
    assert figures["overload_cycles"] == 50


def test_measure_bound_is_one_and_a_half_normal_peaks(tmp_path):
    # x2's normal peak is 0.4: 0.58 after the return is inside 1.5 times it, 0.62 is not
    u, x1, x2, bits = scenario(recovery_x1=3, recovery_x2=5)
    x2[190] = -0.58
    assert overload.measure(record(tmp_path / "i.dat", u, x1, x2, bits), VDD)["recovery_cycles"] == 5
    x2[190] = -0.62
    assert overload.measure(record(tmp_path / "o.dat", u, x1, x2, bits), VDD)["recovery_cycles"] == 11


def test_measure_worst_state_either_way(tmp_path):
    # x2 is the later one here
    u, x1, x2, bits = scenario(recovery_x1=3, recovery_x2=17)
    assert overload.measure(record(tmp_path / "a.dat", u, x1, x2, bits), VDD)["recovery_cycles"] == 17
    # a return and a late excursion above the normal peak count from the excursion
    u, x1, x2, bits = scenario(recovery_x1=3, recovery_x2=5, late=20)
    assert overload.measure(record(tmp_path / "b.dat", u, x1, x2, bits), VDD)["recovery_cycles"] == 21


def test_measure_converting_overload(tmp_path):
    u, x1, x2, bits = scenario()
    bits[130:180] = 1
    figures = overload.measure(record(tmp_path / "c.dat", u, x1, x2, bits), VDD)
    assert figures["overload_bit_mean"] == pytest.approx(1.0)
    assert figures["kept_converting"] == 1


def test_measure_never_recovers_fails(tmp_path):
    u, x1, x2, bits = scenario(recovery_x2=75)
    with pytest.raises(wave.MeasureError, match="not back inside"):
        overload.measure(record(tmp_path / "n.dat", u, x1, x2, bits), VDD)


def test_measure_missing_or_garbled_fails(tmp_path):
    u, x1, x2, bits = scenario()
    short = record(tmp_path / "m.dat", u, x1, x2, bits, names=("time", "v(clk)", "v(dout)", "u", "x1d"))
    with pytest.raises(wave.MeasureError):
        overload.measure(short, VDD)
    with pytest.raises(wave.MeasureError):
        overload.measure(str(tmp_path / "none.dat"), VDD)
    good = record(tmp_path / "g.dat", u, x1, x2, bits)
    lines = open(good).read().splitlines()
    lines[500] = lines[500].rsplit(" ", 1)[0]
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("\n".join(lines) + "\n")
    with pytest.raises(wave.MeasureError):
        overload.measure(str(garbled), VDD)


def test_measure_undecided_dout_fails(tmp_path):
    u, x1, x2, bits = scenario()
    path = record(tmp_path / "u.dat", u, x1, x2, bits)
    waves = wave.read(path)
    waves["v(dout)"][:] = VDD / 2
    bad = write_record(tmp_path / "b.dat", list(waves), list(waves.values()))
    with pytest.raises(wave.MeasureError):
        overload.measure(bad, VDD)


def test_first_return_is_the_first_cycle_inside_every_bound():
    x1 = [0.9, 0.5, 0.3, 0.2, 0.6]
    x2 = [0.9, 0.9, 0.1, 0.1, 0.1]
    assert overload.first_return([x1, x2], [0.4, 0.5]) == 2
    # the order of the states does not matter
    assert overload.first_return([x2, x1], [0.5, 0.4]) == 2
    # signs count by magnitude: a state stuck at the negative rail never returns
    with pytest.raises(wave.MeasureError):
        overload.first_return([[-0.9, -0.9]], [0.4])
    with pytest.raises(wave.MeasureError):
        overload.first_return([[0.1, 0.1], [0.1]], [0.4, 0.4])
