"""Tests of the agreement measurement: sampling instants, strobes, decisions, peaks and alignment."""
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import agree  # noqa: E402
import agreement  # noqa: E402
import model  # noqa: E402
import params  # noqa: E402
import wave  # noqa: E402

VDD = 1.8
PERIOD = 250e-9
START = PERIOD
EDGE = 0.5e-9
STROBE_DELAY = 0.3e-9
DOUT_DELAY = 3e-9
HEADER = "time v(xdut.ph1e) v(xdut.phc) v(dout) x1d x2d sumd ud"

# a loop near the transistors' terms: leak, gain error, the summer bench's weights at 0.95 gain, an offset
TERMS = dict(params.ideal_terms(), pole1=0.9995, gain1=0.998, pole2=0.999, gain2=0.997,
             g_u=0.0468 * 0.95, g_x1=0.374 * 0.95, g_x2=0.562 * 0.95, v_os=1e-3)


def input_at(time):
    return 0.5 * np.cos(2 * np.pi * (time - START) / (50 * PERIOD))


def write_record(path, x1, x2, v, w=None, dout_shift=0, state_shift=0, drop=None, garble=None):
    """A made-up agree.dat of a loop's per-cycle x1[n], x2[n], v[n] and comparator input w[n].

    Cycle n starts at its ph1e fall t_n = START + n PERIOD; phc rises STROBE_DELAY later, dout takes
    v[n] DOUT_DELAY later, and x1 and x2 move from their n-th to their (n+1)-th value in phase 2.
    dout_shift and state_shift move dout or the states by whole cycles (positive: late).
    """
    cycles = len(v)
    v = np.roll(np.asarray(v, dtype=float), dout_shift)
    x1, x2 = np.roll(np.asarray(x1, dtype=float), state_shift), np.roll(np.asarray(x2, dtype=float), state_shift)
    w = np.zeros(cycles) if w is None else np.asarray(w, dtype=float)
    end = START + (cycles + 0.9) * PERIOD
    knots = {name: [(0.0, 0.0)] for name in ("ph1e", "phc", "dout", "x1", "x2", "w")}
    knots["ph1e"] += [(START - PERIOD / 2 + 5e-9, 0.0), (START - PERIOD / 2 + 5e-9 + EDGE, VDD)]
    for n in range(cycles + 1):
        t = START + n * PERIOD
        # ph1e falls through VDD / 2 at t, rises again in the second half; phc strobes after the fall
        knots["ph1e"] += [(t - EDGE, VDD), (t + EDGE, 0.0), (t + PERIOD / 2 + 5e-9, 0.0),
                          (t + PERIOD / 2 + 5e-9 + EDGE, VDD)]
        knots["phc"] += [(t + STROBE_DELAY, 0.0), (t + STROBE_DELAY + EDGE, VDD), (t + PERIOD / 2 - 10e-9, VDD),
                         (t + PERIOD / 2 - 10e-9 + EDGE, 0.0)]
        if n == cycles:
            break
        # dout takes the decision after the strobe; the states move in phase 2
        level = VDD if v[n] > 0 else 0.0
        knots["dout"] += [(t + DOUT_DELAY, knots["dout"][-1][1]), (t + DOUT_DELAY + EDGE, level)]
        following = n + 1 if n + 1 < cycles else n
        for name, values in (("x1", x1), ("x2", x2)):
            knots[name] += [(t + 10e-9, values[n]), (t + 100e-9, values[following])]
        knots["w"] += [(t - 20e-9, w[n]), (t + 20e-9, w[n])]
    times = sorted({time for points in knots.values() for time, _ in points}
                   | {START + n * PERIOD for n in range(cycles + 1)} | {end})
    times = np.array(times)
    columns = [times]
    for name in ("ph1e", "phc", "dout", "x1", "x2", "w"):
        at, values = zip(*knots[name])
        columns.append(np.interp(times, at, values))
    columns.append(input_at(times))
    text = [HEADER] + [" ".join(f"{value:.12e}" for value in row) for row in zip(*columns)]
    if garble is not None:
        words = text[garble].split()
        text[garble] = " ".join(words[:4] + ["nan?"] + words[5:])
    if drop == "header":
        text = text[1:]
    elif drop:
        text = text[:drop]
    path.write_text("\n".join(text) + "\n")


@pytest.fixture(scope="module")
def loop(tmp_path_factory):
    """A closed-loop run of 220 cycles on the sampled input: the stand-in for the transistors."""
    folder = tmp_path_factory.mktemp("loop")
    u = input_at(START + np.arange(agreement.CYCLES) * PERIOD)
    path = folder / "u.txt"
    np.savetxt(path, u, fmt="%.12g")
    trace = folder / "trace.txt"
    model.run(TERMS, cycles=len(u), noise=False, input_path=str(path), trace=str(trace), folder=str(folder))
    return agree.read_trace(str(trace), len(u))


def record_of(tmp_path, loop, **options):
    path = tmp_path / "agree.dat"
    write_record(path, loop["x1_v"], loop["x2_v"], loop["v"], w=loop["w_v"], **options)
    return agreement.transistor_record(str(path), VDD)


# --- the record

def test_samples_each_cycle_at_its_instants(tmp_path, loop):
    print("u, x1, x2 at each ph1e fall and at the strobe, and dout's decision of the same cycle")
    record = record_of(tmp_path, loop)
    assert len(record["u"]) == agreement.CYCLES
    assert record["x1"] == pytest.approx(loop["x1_v"], abs=1e-12)
    assert record["x2_strobe"] == pytest.approx(loop["x2_v"], abs=1e-12)
    assert np.array_equal(record["v"], loop["v"])
    assert record["u"] == pytest.approx(loop["u"], abs=1e-9)
    # the strobe is 0.55 ns after the fall: u has moved by its slope times that
    slope = -0.5 * 2 * np.pi / (50 * PERIOD) * np.sin(2 * np.pi * np.arange(agreement.CYCLES) / 50)
    assert record["u_strobe"] - record["u"] == pytest.approx(slope * (STROBE_DELAY + EDGE / 2), abs=1e-7)


def test_a_ramp_reads_the_cycle_number(tmp_path):
    print("x1 stepping by 1 mV a cycle reads n mV at the n-th instant, not n - 1 or n + 1")
    cycles = agreement.CYCLES
    v = np.where(np.arange(cycles) % 3 == 0, 1.0, -1.0)
    path = tmp_path / "agree.dat"
    write_record(path, np.arange(cycles) * 1e-3, -np.arange(cycles) * 2e-3, v)
    record = agreement.transistor_record(str(path), VDD)
    assert record["x1"][:4] == pytest.approx([0, 1e-3, 2e-3, 3e-3], abs=1e-12)
    assert record["x2"][:4] == pytest.approx([0, -2e-3, -4e-3, -6e-3], abs=1e-12)
    assert record["v"][:4].tolist() == [1, -1, -1, 1]


def test_too_few_cycles_fail(tmp_path, loop):
    print("a record of 150 cycles fails")
    path = tmp_path / "agree.dat"
    write_record(path, loop["x1_v"][:150], loop["x2_v"][:150], loop["v"][:150])
    with pytest.raises(wave.MeasureError, match="need 220"):
        agreement.transistor_record(str(path), VDD)


@pytest.mark.parametrize("damage", [dict(drop=800), dict(garble=500), dict(drop="header")])
def test_missing_short_or_garbled_record_fails(tmp_path, loop, damage):
    print("a record cut short, with a value that is not a number, or without its header fails")
    with pytest.raises(wave.MeasureError):
        record_of(tmp_path, loop, **damage)


def test_missing_record_or_column_fails(tmp_path, loop):
    print("no file, or a record without x2, fails")
    with pytest.raises(wave.MeasureError, match="no such file"):
        agreement.transistor_record(str(tmp_path / "none.dat"), VDD)
    path = tmp_path / "agree.dat"
    write_record(path, loop["x1_v"], loop["x2_v"], loop["v"])
    lines = path.read_text().splitlines()
    path.write_text("\n".join(" ".join(line.split()[:5] + line.split()[6:]) for line in lines) + "\n")
    with pytest.raises(wave.MeasureError, match="x2d"):
        agreement.transistor_record(str(path), VDD)


def written_record(tmp_path, loop):
    """The loop's record written and read back, with its time and sampling instants."""
    path = tmp_path / "agree.dat"
    write_record(path, loop["x1_v"], loop["x2_v"], loop["v"])
    waves = wave.read(str(path))
    time = waves["time"]
    return waves, time, agreement.sampling_instants(time, waves["v(xdut.ph1e)"], VDD)


def test_dout_between_levels_or_changing_fails(tmp_path, loop):
    print("dout at mid-rail, or changing inside a cycle, fails")
    waves, time, instants = written_record(tmp_path, loop)
    half = np.full_like(time, VDD / 2)
    with pytest.raises(wave.MeasureError, match="between levels"):
        agreement.decisions(time, half, instants, VDD)
    toggling = np.where((time - START) % PERIOD < PERIOD / 2, VDD, 0.0)
    with pytest.raises(wave.MeasureError, match="changes inside"):
        agreement.decisions(time, toggling, instants, VDD)


def test_no_strobe_after_the_instant_fails(tmp_path, loop):
    print("a phc that rises 10 ns after the ph1e fall is no strobe of that cycle")
    waves, time, instants = written_record(tmp_path, loop)
    with pytest.raises(wave.MeasureError, match="no strobe"):
        agreement.strobes(time + 0.0, np.interp(time - 10e-9, time, waves["v(xdut.phc)"]), instants, VDD)


# --- the comparison on one bit sequence

def test_forced_model_follows_its_own_loop(tmp_path, loop):
    print("the loop's own record: forced x1 equal, no decision against dout, lag 0")
    values, columns = agree.compare(record_of(tmp_path, loop), TERMS, str(tmp_path))
    assert values["int1_peak_error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert values["x1_rms_difference_mv"] == pytest.approx(0.0, abs=1e-6)
    assert values["x2_peak_error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert values["decisions_against_dout"] == 0
    assert values["lag_cycles"] == 0
    assert values["closed_loop_bits_differing"] == 0
    assert values["forced_from_zero_peak_error_pct"] == pytest.approx(0.0, abs=1e-6)
    start = agree.START_CYCLES
    assert values["forced_start_cycle"] == start
    assert columns["x1_model_v"][start:] == pytest.approx(loop["x1_v"][start:], abs=1e-8)
    assert np.all(np.isnan(columns["x1_model_v"][:start]))


def test_forced_model_starts_after_the_start_up(tmp_path):
    print("transistors whose integrator 1 holds nothing for six cycles, then a loop from zero state:")
    print("the forced model from their state at cycle 20 follows them, from zero state at cycle 0 it fails")
    idle = 6
    u = input_at(START + np.arange(agreement.CYCLES) * PERIOD)
    path = tmp_path / "u.txt"
    np.savetxt(path, u[idle:], fmt="%.12g")
    trace = tmp_path / "trace.txt"
    model.run(TERMS, cycles=len(u) - idle, noise=False, input_path=str(path), trace=str(trace), folder=str(tmp_path))
    after = agree.read_trace(str(trace), len(u) - idle)
    zeros = np.zeros(idle)
    record_path = tmp_path / "agree.dat"
    write_record(record_path, np.concatenate([zeros, after["x1_v"]]), np.concatenate([zeros, after["x2_v"]]),
                 np.concatenate([np.ones(idle), after["v"]]), w=np.concatenate([zeros + 0.02, after["w_v"]]))
    record = agreement.transistor_record(str(record_path), VDD)
    values, _ = agree.compare(record, TERMS, str(tmp_path))
    assert values["int1_peak_error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert values["decisions_against_dout"] == 0
    assert values["forced_from_zero_peak_error_pct"] > 10
    from_zero, _ = agree.compare(record, TERMS, str(tmp_path), start=0)
    assert from_zero["int1_peak_error_pct"] > 10


def test_start_cycle_outside_the_record_fails(tmp_path, loop):
    print("a start cycle past the record fails")
    with pytest.raises(wave.MeasureError, match="start cycle"):
        agree.compare(record_of(tmp_path, loop), TERMS, str(tmp_path), start=agreement.CYCLES)


@pytest.mark.parametrize("shift", [1, -1])
def test_decisions_a_cycle_off_fail_the_row(tmp_path, loop, shift):
    print("dout a cycle late or early: forced x1 off by more than the row's 10 %, and decisions against dout")
    values, _ = agree.compare(record_of(tmp_path, loop, dout_shift=shift), TERMS, str(tmp_path))
    assert values["int1_peak_error_pct"] > 10
    assert values["decisions_against_dout"] > 0


@pytest.mark.parametrize("shift", [1, -1])
def test_states_a_cycle_off_fail_the_decisions(tmp_path, loop, shift):
    print("x1 and x2 sampled a cycle late or early: the summer decides against dout")
    values, _ = agree.compare(record_of(tmp_path, loop, state_shift=shift), TERMS, str(tmp_path))
    assert values["decisions_against_dout"] > 0


def test_reversed_comparator_fails_the_decisions(tmp_path, loop):
    print("model terms with the comparator's sign reversed: decisions against dout; the forced x1 does not move")
    reversed_terms = dict(TERMS, g_u=-TERMS["g_u"], g_x1=-TERMS["g_x1"], g_x2=-TERMS["g_x2"], v_os=-TERMS["v_os"])
    values, _ = agree.compare(record_of(tmp_path, loop), reversed_terms, str(tmp_path))
    assert values["decisions_against_dout"] > 100
    assert values["int1_peak_error_pct"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("first, second", [("g_x1", "g_x2"), ("g_u", "g_x1"), ("g_u", "g_x2")])
def test_swapped_summer_weights_fail_the_decisions(tmp_path, loop, first, second):
    print("two summer weights swapped: decisions against dout")
    swapped = dict(TERMS, **{first: TERMS[second], second: TERMS[first]})
    values, _ = agree.compare(record_of(tmp_path, loop), swapped, str(tmp_path))
    assert values["decisions_against_dout"] > 0


def test_decisions_against_counts_beyond_the_margin_only():
    print("inputs of 6 mV against the decision count, 4 mV against and any with it do not")
    v = np.array([1, 1, -1, -1, 1, -1])
    w = np.array([-6e-3, -4e-3, 6e-3, 4e-3, 0.2, -0.2])
    assert agreement.decisions_against(w, v) == 2
    assert agreement.decisions_against(-w, -v) == 2
    assert agreement.decisions_against(-w, v) == 2
    with pytest.raises(wave.MeasureError):
        agreement.decisions_against(w[:3], v)
    with pytest.raises(wave.MeasureError):
        agreement.decisions_against(w, v * 0.5)


def test_short_record_column_fails(tmp_path, loop):
    print("a record whose decisions are one short fails before the model runs")
    record = record_of(tmp_path, loop)
    record["v"] = record["v"][:-1]
    with pytest.raises(wave.MeasureError, match="samples of v"):
        agree.compare(record, TERMS, str(tmp_path))


# --- the model's trace

def test_trace_missing_short_or_garbled_fails(tmp_path, loop):
    print("a missing trace, one row short, a garbled value or a wrong header fails")
    with pytest.raises(model.ModelError):
        agree.read_trace(str(tmp_path / "none.txt"), 3)
    good = "n u x1_v x2_v v w_v q\n0 0.5 0 0 1 0.02 1\n1 0.5 -0.125 0 -1 -0.02 -1\n"
    path = tmp_path / "trace.txt"
    path.write_text(good)
    assert agree.read_trace(str(path), 2)["x1_v"].tolist() == [0, -0.125]
    for text in (good, good.replace("-0.125", "x"), good.replace("n u x1_v", "n u x1"),
                 good.replace(" -1 -0.02", " 0 -0.02"), good.replace("1 0.5", "3 0.5")):
        path.write_text(text)
        with pytest.raises(model.ModelError):
            agree.read_trace(str(path), 3 if text == good else 2)


# --- the peaks

def test_peak_error_known_answers_both_ways():
    model_x1 = np.array([0.1, -0.4, 0.2])
    assert agreement.peak_error_pct([0.1, -0.44, 0.2], model_x1) == pytest.approx(10.0)
    assert agreement.peak_error_pct([0.1, -0.36, 0.2], model_x1) == pytest.approx(10.0)
    # twice the model's peak is 100 %, half of it 50 %: a factor of 2 is caught either way
    assert agreement.peak_error_pct(2 * model_x1, model_x1) == pytest.approx(100.0)
    assert agreement.peak_error_pct(model_x1 / 2, model_x1) == pytest.approx(50.0)
    # unequal peaks either way round: the transistors' or the model's is the larger
    assert agreement.peak_error_pct(model_x1, 2 * model_x1) == pytest.approx(50.0)
    assert agreement.peak_error_pct(2 * model_x1, model_x1) == pytest.approx(100.0)
    # the peak is by magnitude: a sign flip of the transistors' x1 alone does not move it
    assert agreement.peak_error_pct(-model_x1, model_x1) == pytest.approx(0.0)


def test_peak_error_refuses_unequal_or_empty_records():
    with pytest.raises(wave.MeasureError):
        agreement.peak_error_pct([0.1, 0.2], [0.1, 0.2, 0.3])
    with pytest.raises(wave.MeasureError):
        agreement.peak_error_pct([], [])
    with pytest.raises(wave.MeasureError):
        agreement.peak_error_pct([0.1], [0.0])
    with pytest.raises(wave.MeasureError):
        agreement.peak_error_pct([np.nan], [0.1])


def test_lag_finds_a_shift_either_way():
    base = np.sin(2 * np.pi * np.arange(200) / 50) * np.linspace(0.5, 1, 200)
    assert agreement.lag_of_best_match(base, base) == 0
    assert agreement.lag_of_best_match(base[1:], base[:-1]) == -1
    assert agreement.lag_of_best_match(base[:-2], base[2:]) == 2
