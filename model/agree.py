"""agree: integrator 1's output peak, real-number model against transistors on one bit sequence.

signoff runs this once for each corner (command bench). It runs benches/agree.sp, the whole modulator
in fast mode from zero state with u = 0.5 cos(2 pi fs/50 t) through the real source impedance, composed
with $SIGNOFF_HEADER and $SIGNOFF_NETLIST, for 20 + 200 cycles, and samples each cycle (benches/post/
agreement.py): u, x1 and x2 at the phase-1e fall, the same and the comparator input at the strobe, and
the decision dout holds. It then simulates the model's blocks at the same corner (model/bench.py) and
runs the model with noise off four ways:

  forced       on the sampled u, with v[n] from dout, from the transistors' x1 and x2 at cycle
               START_CYCLES: x1 follows the transistors' bit sequence, and int1_peak_error_pct
               compares the x1 peaks from there to the last cycle (row model_agreement)
  int2         on the sampled u, with v[n] from dout and integrator 2 driven by the transistors' x1:
               x2_peak_error_pct
  summer       the summer and comparator given the transistors' u, x1 and x2 at the strobe:
               decisions_against_dout counts the cycles in which the model's comparator input is
               more than 5 mV on the side against dout (row model_decisions)
  closed loop  on the sampled u with its own decisions, as the row compared before:
               closed_loop_peak_error_pct

and once more forced from zero state at cycle 0, which keeps the transistors' start-up
(forced_from_zero_peak_error_pct).

The forced run starts after the transistors' start-up. A forced integrator 1 has no loop around it,
so it keeps any difference from the transistors for good; in the first five to six cycles after the
supply ramp the transistors' integrator 1 does not yet hold its charge (x1 decays in phase 1), and a
forced model from zero state carried 0.45 V of it to the end (56 % at tt). The other runs start from
zero state at cycle 0.

It writes agree_x1.csv (cycle, u, x1 of both, then the other records; the forced model's x1 is empty
before START_CYCLES) for the datasheet's plot, and exits non-zero when a simulation or a measurement
fails.
"""
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))
sys.path.insert(0, HERE)

import agreement  # noqa: E402
import bench  # noqa: E402
import measure  # noqa: E402
import model  # noqa: E402
import params  # noqa: E402
import wave  # noqa: E402

DECK = {"deck": "benches/agree.sp"}
RATE = 1
# cycles the transistors get to start up before the forced model takes their state, as conv settles 20
START_CYCLES = 20
TRACE_COLUMNS = ("n", "u", "x1_v", "x2_v", "v", "w_v", "q")
CSV_COLUMNS = ("cycle", "u_v", "x1_transistors_v", "x1_model_v", "x1_closed_loop_v", "x2_transistors_v",
               "x2_model_v", "v_dout", "w_transistors_v", "w_model_v")


def run_agree():
    # take the corner from signoff; the agreement row is fast mode
    os.environ["SIGNOFF_RATE"] = str(RATE)
    env = bench.environment()

    # run the transistors and sample each cycle
    folder = bench.simulate("transistors", DECK, env)
    record = agreement.transistor_record(os.path.join(folder, "agree.dat"), env["SIGNOFF_VDD"])

    # simulate the blocks in fast mode: the row has no rate parameter, so the header gets one
    with open(env["SIGNOFF_HEADER"]) as handle:
        header = handle.read()
    block_header = os.path.join(env["SIGNOFF_DIR"], "header_fast.spice")
    with open(block_header, "w") as handle:
        handle.write(header.rstrip("\n") + f"\n.param rate={RATE}\n")
    figures, _ = bench.block_figures(dict(env, SIGNOFF_HEADER=block_header))

    # run the model four ways on the same samples and compare
    terms = params.model_terms(figures, env["SIGNOFF_TEMP"], env["SIGNOFF_VDD"], env["SIGNOFF_RATE"])
    model.write_params(os.path.join(env["SIGNOFF_DIR"], "model.params"), terms, comments=[
        f"terms of gendualmod_model.sv at {env['SIGNOFF_CORNER']}, fast mode, from model/agree.py"])
    values, columns = compare(record, terms, env["SIGNOFF_DIR"])
    write_csv(os.path.join(env["SIGNOFF_DIR"], "agree_x1.csv"), columns)
    for name, value in values.items():
        wave.emit(name, value)


def compare(record, terms, folder, start=START_CYCLES):
    """Figures and per-cycle columns of the model's four runs against the transistors' record."""
    cycles = len(record["u"])
    for name in ("v", "x1", "x2", "u_strobe", "x1_strobe", "x2_strobe", "w"):
        if len(record[name]) != cycles:
            raise wave.MeasureError(f"{len(record[name])} samples of {name} against {cycles} cycles")
    if not 0 <= start < cycles - 1:
        raise wave.MeasureError(f"start cycle {start} is not inside {cycles} cycles")

    # write the transistors' samples one value a line; decisions as 1 and 0
    files = {}
    for name in ("u", "x1", "u_strobe", "x1_strobe", "x2_strobe"):
        files[name] = os.path.join(folder, f"transistors_{name}.txt")
        np.savetxt(files[name], record[name], fmt="%.9g")
    bits = (np.asarray(record["v"]) > 0).astype(int)
    files["v"] = os.path.join(folder, "transistors_v.txt")
    np.savetxt(files["v"], bits, fmt="%d")
    files["u_after_start"] = os.path.join(folder, "transistors_u_after_start.txt")
    np.savetxt(files["u_after_start"], record["u"][start:], fmt="%.9g")
    files["v_after_start"] = os.path.join(folder, "transistors_v_after_start.txt")
    np.savetxt(files["v_after_start"], bits[start:], fmt="%d")

    # run the model: forced by dout, int2 from the transistors' x1, the summer on their states, closed loop
    runs = {
        "forced": dict(input_path=files["u_after_start"], decisions=files["v_after_start"],
                       initial=(record["x1"][start], record["x2"][start])),
        "forced_from_zero": dict(input_path=files["u"], decisions=files["v"]),
        "int2": dict(input_path=files["u"], decisions=files["v"], x1_in=files["x1"]),
        "summer": dict(input_path=files["u_strobe"], decisions=files["v"], x1_in=files["x1_strobe"],
                       x2_in=files["x2_strobe"]),
        "closed_loop": dict(input_path=files["u"]),
    }
    traces = {}
    for name, files_of_run in runs.items():
        length = cycles - start if name == "forced" else cycles
        trace = os.path.join(folder, f"model_{name}.txt")
        model.run(terms, cycles=length, noise=False, trace=trace, folder=folder,
                  bits=os.path.join(folder, f"model_{name}_bits.txt"), **files_of_run)
        traces[name] = read_trace(trace, length)
    for name in ("forced", "forced_from_zero", "int2", "summer"):
        if not np.array_equal(traces[name]["v"], record["v"][cycles - len(traces[name]["v"]):]):
            raise wave.MeasureError(f"the {name} run did not feed back dout's decisions")

    # compare x1 from the forced model's first cycle on
    forced, closed = traces["forced"], traces["closed_loop"]
    x1_after_start = record["x1"][start:]
    values = {
        "int1_peak_error_pct": agreement.peak_error_pct(x1_after_start, forced["x1_v"]),
        "decisions_against_dout": agreement.decisions_against(traces["summer"]["w_v"], record["v"]),
        "model_decisions_differing": int(np.count_nonzero(traces["summer"]["q"] != record["v"])),
        "comparator_input_rms_difference_mv": float(np.sqrt(np.mean(
            (traces["summer"]["w_v"] + terms["v_os"] - record["w"]) ** 2))) * 1e3,
        "forced_start_cycle": start,
        "forced_from_zero_peak_error_pct": agreement.peak_error_pct(record["x1"], traces["forced_from_zero"]["x1_v"]),
        "x1_peak_transistors_mv": float(np.max(np.abs(x1_after_start))) * 1e3,
        "x1_peak_model_mv": float(np.max(np.abs(forced["x1_v"]))) * 1e3,
        "x1_rms_difference_mv": float(np.sqrt(np.mean((x1_after_start - forced["x1_v"]) ** 2))) * 1e3,
        "lag_cycles": agreement.lag_of_best_match(x1_after_start, forced["x1_v"]),
        "x2_peak_transistors_mv": float(np.max(np.abs(record["x2"]))) * 1e3,
        "x2_peak_model_mv": float(np.max(np.abs(traces["int2"]["x2_v"]))) * 1e3,
        "x2_peak_error_pct": agreement.peak_error_pct(record["x2"], traces["int2"]["x2_v"]),
        "x1_peak_transistors_all_mv": float(np.max(np.abs(record["x1"]))) * 1e3,
        "x1_peak_closed_loop_mv": float(np.max(np.abs(closed["x1_v"]))) * 1e3,
        "closed_loop_peak_error_pct": agreement.peak_error_pct(record["x1"], closed["x1_v"]),
        "closed_loop_bits_differing": int(np.count_nonzero(closed["v"] != record["v"])),
        "transistor_decisions_against_input": agreement.decisions_against(record["w"], record["v"]),
        "u_peak_v": float(np.max(np.abs(record["u"]))),
    }
    columns = {
        "cycle": np.arange(cycles),
        "u_v": record["u"],
        "x1_transistors_v": record["x1"],
        "x1_model_v": np.concatenate([np.full(start, np.nan), forced["x1_v"]]),
        "x1_closed_loop_v": closed["x1_v"],
        "x2_transistors_v": record["x2"],
        "x2_model_v": traces["int2"]["x2_v"],
        "v_dout": record["v"],
        "w_transistors_v": record["w"],
        "w_model_v": traces["summer"]["w_v"],
    }
    return values, columns


def write_csv(path, columns):
    """agree_x1.csv: the datasheet plot's four columns first, then the other records."""
    data = np.column_stack([columns[name] for name in CSV_COLUMNS])
    formats = ["%d"] + ["%.6g"] * (len(CSV_COLUMNS) - 1)
    np.savetxt(path, data, fmt=formats, delimiter=",", header=",".join(CSV_COLUMNS), comments="")


def read_trace(path, cycles):
    """Every column of the model's trace file (header 'n u x1_v x2_v v w_v q'), cycles rows of numbers."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise model.ModelError(f"{path}: {error.strerror}") from None
    if tuple(header) != TRACE_COLUMNS:
        raise model.ModelError(f"{path}: header {' '.join(header)!r} is not {' '.join(TRACE_COLUMNS)!r}")
    if len(rows) != cycles or any(len(row) != len(header) for row in rows):
        raise model.ModelError(f"{path}: expected {cycles} rows of {len(header)} values")
    try:
        data = np.array([[float(word) for word in row] for row in rows])
    except ValueError:
        raise model.ModelError(f"{path}: a value is not a number") from None
    if not np.all(np.isfinite(data)):
        raise model.ModelError(f"{path}: a value is not finite")
    if not np.array_equal(data[:, 0], np.arange(cycles)):
        raise model.ModelError(f"{path}: cycles are not numbered 0 to {cycles - 1}")
    trace = {name: data[:, index] for index, name in enumerate(header)}
    for name in ("v", "q"):
        if not np.all(np.isin(trace[name], (-1.0, 1.0))):
            raise model.ModelError(f"{path}: {name} is not +1 or -1 in every row")
    return trace


def main():
    try:
        run_agree()
    except (bench.BenchError, wave.MeasureError, measure.MeasureError, params.ParameterError, model.ModelError) as error:
        print(f"agree bench error: {error}", file=sys.stderr)
        print(f"agree bench error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
