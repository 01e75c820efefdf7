"""agree: integrator 1's output peak, real-number model against transistors, 200 cycles at -6 dBFS.

signoff runs this once for each corner (command bench). It runs benches/agree.sp, the whole modulator
in fast mode from zero state with u = 0.5 cos(2 pi fs/50 t) through the real source impedance, composed
with $SIGNOFF_HEADER and $SIGNOFF_NETLIST; it samples x1 and u at each ph1e fall. It then simulates the
model's blocks at the same corner (model/bench.py), runs the model with noise off from zero state on the
sampled u, and prints int1_peak_error_pct. It also writes agree_x1.csv (cycle, u, x1 of both) for the
datasheet's plot. It exits non-zero when a simulation or a measurement fails.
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


def run_agree():
    # take the corner from signoff; the agreement row is fast mode
    os.environ["SIGNOFF_RATE"] = str(RATE)
    env = bench.environment()

    # run the transistors and sample u and x1 at each ph1e fall
    folder = bench.simulate("transistors", DECK, env)
    u, x1_transistors = agreement.transistor_record(os.path.join(folder, "agree.dat"), env["SIGNOFF_VDD"])

    # simulate the blocks in fast mode: the row has no rate parameter, so the header gets one
    with open(env["SIGNOFF_HEADER"]) as handle:
        header = handle.read()
    block_header = os.path.join(env["SIGNOFF_DIR"], "header_fast.spice")
    with open(block_header, "w") as handle:
        handle.write(header.rstrip("\n") + f"\n.param rate={RATE}\n")
    figures, _ = bench.block_figures(dict(env, SIGNOFF_HEADER=block_header))

    # run the model on the same input, noise off
    terms = params.model_terms(figures, env["SIGNOFF_TEMP"], env["SIGNOFF_VDD"], env["SIGNOFF_RATE"])
    model.write_params(os.path.join(env["SIGNOFF_DIR"], "model.params"), terms, comments=[
        f"terms of gendualmod_model.sv at {env['SIGNOFF_CORNER']}, fast mode, from model/agree.py"])
    input_path = os.path.join(env["SIGNOFF_DIR"], "u.txt")
    np.savetxt(input_path, u, fmt="%.9g")
    trace_path = os.path.join(env["SIGNOFF_DIR"], "model_trace.txt")
    model.run(terms, cycles=len(u), noise=False, input_path=input_path, trace=trace_path, folder=env["SIGNOFF_DIR"])
    x1_model = read_trace(trace_path, len(u))

    # compare the peaks, and check that the two records line up
    np.savetxt(os.path.join(env["SIGNOFF_DIR"], "agree_x1.csv"),
               np.column_stack([np.arange(len(u)), u, x1_transistors, x1_model]),
               fmt=["%d", "%.6g", "%.6g", "%.6g"], delimiter=",", header="cycle,u_v,x1_transistors_v,x1_model_v",
               comments="")
    wave.emit("int1_peak_error_pct", agreement.peak_error_pct(x1_transistors, x1_model))
    wave.emit("x1_peak_transistors_mv", float(np.max(np.abs(x1_transistors))) * 1e3)
    wave.emit("x1_peak_model_mv", float(np.max(np.abs(x1_model))) * 1e3)
    wave.emit("x1_rms_difference_mv", float(np.sqrt(np.mean((x1_transistors - x1_model) ** 2))) * 1e3)
    wave.emit("lag_cycles", agreement.lag_of_best_match(x1_transistors, x1_model))
    wave.emit("u_peak_v", float(np.max(np.abs(u))))


def read_trace(path, cycles):
    """x1 of every cycle from the model's trace file (header 'n u x1_v x2_v v')."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise model.ModelError(f"{path}: {error.strerror}") from None
    if "x1_v" not in header or len(rows) != cycles or any(len(row) != len(header) for row in rows):
        raise model.ModelError(f"{path}: expected {cycles} rows under a header with x1_v")
    try:
        return np.array([float(row[header.index("x1_v")]) for row in rows])
    except ValueError:
        raise model.ModelError(f"{path}: x1_v is not a number") from None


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
