"""Run the real-number model of gendualmod in Icarus.

The terms come from a parameter file of '+name=value' lines (comments start with #), which
model/bench.py writes into its run folder as model.params, and any overrides. The model starts from
zero state, or from the state --initial X1 X2 gives (volts).

For the agreement run, the model runs with noise off for N cycles on a given input
and writes x1 (differential integrator-1 output in volts, sampled at the end of phase 1) and v for
each cycle:

    python3 model/model.py PARAMS --cycles 200 --noise 0 --cosine 0.5 50 --trace x1.txt
    python3 model/model.py PARAMS --cycles 200 --noise 0 --input u.txt --trace x1.txt

where u.txt holds one input value a line (volts differential, full scale +-1), and x1.txt gets a
header 'n u x1_v x2_v v w_v q' and one line a cycle (w_v is the comparator input less the offset, q
the comparator's own decision). From Python, run() does the same.

A forced run follows another loop: --decisions FILE feeds back v[n] from a file of one 1 or 0 a line
in place of the comparator's decision, and --x1-in FILE and --x2-in FILE give the summer, integrator 2
and the resonator path another loop's x1 and x2 (one value a line, volts):

    python3 model/model.py PARAMS --cycles 200 --noise 0 --input u.txt --decisions dout.txt --trace x1.txt

The bits file of a forced run holds the forced v.
"""
import argparse
import os
import shutil
import subprocess
import sys
import tempfile

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
SOURCE = os.path.join(HERE, "gendualmod_model.sv")
POINTS = 2 ** 18
SETTLE = 2000
TONE_BIN = 67


class ModelError(Exception):
    pass


def read_params(path):
    """Terms of a parameter file of '+name=value' lines."""
    terms = {}
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror}") from None
    for number, line in enumerate(lines, start=1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        name, equals, value = text.partition("=")
        if not text.startswith("+") or not equals:
            raise ModelError(f"{path}:{number}: not '+name=value': {line.strip()}")
        try:
            terms[name[1:]] = float(value)
        except ValueError:
            raise ModelError(f"{path}:{number}: {value!r} is not a number") from None
    return terms


def write_params(path, terms, comments=()):
    """Write terms as '+name=value' lines, after comment lines."""
    with open(path, "w") as handle:
        for comment in comments:
            handle.write(f"# {comment}\n")
        for name, value in terms.items():
            handle.write(f"+{name}={value:.17g}\n")


def compile_model(folder):
    """Compile the model into folder and return the compiled file."""
    compiled = os.path.join(folder, "gendualmod_model.vvp")
    result = subprocess.run(["iverilog", "-g2012", "-o", compiled, SOURCE], capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return compiled


def run(terms, cycles=SETTLE + POINTS, seed=1, noise=True, amplitude=0.5, tone_cycles=POINTS / TONE_BIN,
        input_path=None, bits=None, trace=None, folder=None, decisions=None, x1_in=None, x2_in=None,
        initial=None):
    """Run the model once; returns the bits (+1 and -1) as a numpy array.

    With input_path the input comes from that file, one value a line; otherwise it is
    amplitude cos(2 pi n / tone_cycles). bits is where to write the bits (an output), trace, when
    given, a path for the per-cycle record. decisions, x1_in and x2_in are files that force v, and
    the x1 and x2 that the summer and the integrators see, as in the module's header; initial, a pair
    (x1, x2) in volts, is the state of the first cycle in place of zero.
    """
    own_folder = folder is None
    folder = tempfile.mkdtemp(prefix="gendualmod_model_") if own_folder else folder
    try:
        compiled = compile_model(folder)
        bits_path = bits or os.path.join(folder, "bits.txt")
        arguments = [f"+{name}={value:.17g}" for name, value in terms.items()]
        arguments += [f"+cycles={int(cycles)}", f"+seed={int(seed)}", f"+noise={int(bool(noise))}",
                      f"+bits={bits_path}"]
        if input_path is not None:
            arguments.append(f"+input={input_path}")
        else:
            arguments += [f"+amplitude={amplitude:.12g}", f"+tone_cycles={tone_cycles:.15g}"]
        if trace is not None:
            arguments.append(f"+trace={trace}")
        if initial is not None:
            arguments += [f"+x1_init={float(initial[0]):.17g}", f"+x2_init={float(initial[1]):.17g}"]
        for name, path in (("decisions", decisions), ("x1_in", x1_in), ("x2_in", x2_in)):
            if path is not None:
                arguments.append(f"+{name}={path}")
        result = subprocess.run(["vvp", "-n", compiled, *arguments], capture_output=True, text=True)
        if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
            raise ModelError(f"vvp failed:\n{result.stdout}{result.stderr}")
        with open(bits_path) as handle:
            words = handle.read().split()
        if len(words) != int(cycles) or any(word not in ("0", "1") for word in words):
            raise ModelError(f"{bits_path}: expected {int(cycles)} bits of 1 or 0, read {len(words)} words")
        return np.where(np.array(words) == "1", 1.0, -1.0)
    finally:
        if own_folder:
            shutil.rmtree(folder, ignore_errors=True)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("params", help="parameter file of +name=value lines (model.params of a model bench run)")
    parser.add_argument("--cycles", type=int, default=SETTLE + POINTS)
    parser.add_argument("--noise", type=int, choices=(0, 1), default=1)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--cosine", nargs=2, type=float, metavar=("AMPLITUDE", "PERIOD"),
                        help="u = AMPLITUDE cos(2 pi n / PERIOD), PERIOD in cycles (default 0.5, 2^18 / 67)")
    parser.add_argument("--input", help="file of u, one value a line, in place of the cosine")
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE", help="override one term")
    parser.add_argument("--bits", help="write the bits here, one 1 or 0 a line")
    parser.add_argument("--trace", help="write n, u, x1, x2, v, w and q of each cycle here")
    parser.add_argument("--initial", nargs=2, type=float, metavar=("X1", "X2"), help="start from this state, volts")
    parser.add_argument("--decisions", help="feed back v from this file of one 1 or 0 a line")
    parser.add_argument("--x1-in", help="give the summer and integrator 2 this file's x1, one value a line")
    parser.add_argument("--x2-in", help="give the summer and the resonator path this file's x2, one value a line")
    options = parser.parse_args(arguments)
    try:
        terms = read_params(options.params)
        for item in options.set:
            name, equals, value = item.partition("=")
            if not equals or name not in terms:
                raise ModelError(f"--set {item}: not NAME=VALUE of a term in {options.params}")
            terms[name] = float(value)
        amplitude, period = options.cosine or (0.5, POINTS / TONE_BIN)
        bits = run(terms, cycles=options.cycles, seed=options.seed, noise=options.noise, amplitude=amplitude,
                   tone_cycles=period, input_path=options.input, bits=options.bits, trace=options.trace,
                   decisions=options.decisions, x1_in=options.x1_in, x2_in=options.x2_in, initial=options.initial)
    except (ModelError, ValueError) as error:
        print(f"model error: {error}", file=sys.stderr)
        return 1
    print(f"ones = {np.mean(bits > 0):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
