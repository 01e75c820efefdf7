"""Decimator command bench: every case and the model's bitstream against the reference, and the reset test."""
import argparse
import glob
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sinc3_reference  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
RTL = os.path.join(ROOT, "rtl", "sinc3.sv")
BENCH = os.path.join(ROOT, "rtl", "tb", "tb_sinc3.sv")
RESET_BENCH = os.path.join(ROOT, "rtl", "tb", "tb_sinc3_reset.sv")
CASES = os.path.join(ROOT, "tests", "cases", "decimator_*.txt")
MODEL = os.path.join(ROOT, "build", "model", "bitstream.txt")
# The RTL has no timescale of its own and takes the bench's, which Icarus would warn of.
IVERILOG = ["iverilog", "-g2012", "-Wall", "-Wno-timescale"]


class BenchError(Exception):
    """A bench that could not run or said nothing readable."""


def figures(text, names):
    """The named 'name = integer' lines of a log; a missing one raises BenchError."""
    found = {}
    for name in names:
        match = re.findall(rf"^{name} = (-?\d+)\s*$", text, re.MULTILINE)
        if len(match) != 1:
            raise BenchError(f"the log holds {len(match)} lines of {name}, not one")
        found[name] = int(match[0])
    return found


def case_failures(result, expected_count):
    """Failures of one input: words that differ, words missing or extra, bad lines, and no word at all."""
    if result["expected"] != expected_count:
        raise BenchError(f"the bench read {result['expected']} reference words, not {expected_count}")
    compared = min(result["seen"], expected_count)
    return (result["mismatches"] + abs(result["seen"] - expected_count) + result["bad_lines"]
            + (1 if compared == 0 else 0))


def reset_failures(result):
    """Edges with an unknown output, and a run that checked no edge or saw no word."""
    return result["unknown"] + (1 if result["edges"] == 0 else 0) + (1 if result["words"] == 0 else 0)


def run(command, log):
    """Run a tool into a log; a non-zero exit raises BenchError."""
    done = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    with open(log, "w") as handle:
        handle.write(done.stdout)
    if done.returncode != 0:
        raise BenchError(f"{' '.join(command)} exited {done.returncode}:\n{done.stdout[-2000:]}")
    return done.stdout


def check_input(path, binary, work):
    """Run one input file against its reference words; returns (failures, words compared)."""
    stem = os.path.splitext(os.path.basename(path))[0]
    expected = sinc3_reference.expected_words(sinc3_reference.read_case(path))
    expected_path = os.path.join(work, f"{stem}.expected")
    sinc3_reference.write_words(expected_path, expected)
    text = run(["vvp", "-n", binary, f"+case={path}", f"+expected={expected_path}"], os.path.join(work, f"{stem}.log"))
    result = figures(text, ["bits", "expected", "seen", "mismatches", "bad_lines"])
    return case_failures(result, len(expected)), min(result["seen"], len(expected))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cases", default=CASES, help="glob of the case files")
    parser.add_argument("--model", default=MODEL, help="the model's bitstream, one bit a line")
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build", "decimator", "bench")))
    options = parser.parse_args()
    os.makedirs(options.work, exist_ok=True)

    inputs = sorted(glob.glob(options.cases))
    if not inputs:
        print(f"error: no case file matches {options.cases}")
        return 1
    if not os.path.isfile(options.model):
        print(f"error: the model's bitstream {options.model} is missing")
        return 1
    inputs.append(options.model)

    try:
        # Compile both benches
        binary = os.path.join(options.work, "tb_sinc3.vvp")
        reset_binary = os.path.join(options.work, "tb_sinc3_reset.vvp")
        run(IVERILOG + ["-o", binary, BENCH, RTL], os.path.join(options.work, "compile.log"))
        run(IVERILOG + ["-o", reset_binary, RESET_BENCH, RTL], os.path.join(options.work, "compile_reset.log"))

        # Compare every input
        failures, compared = 0, 0
        for path in inputs:
            count, words = check_input(path, binary, options.work)
            print(f"{os.path.relpath(path, ROOT)}: {words} words compared, {count} failures")
            failures += count
            compared += words

        # Run the reset test
        reset = figures(run(["vvp", "-n", reset_binary], os.path.join(options.work, "reset.log")),
                        ["edges", "words", "unknown"])
        print(f"reset test: {reset['edges']} clock edges checked, {reset['words']} words, {reset['unknown']} unknown")
    except (BenchError, OSError, ValueError) as error:
        print(f"error: {error}")
        return 1

    print(f"words = {compared}")
    print(f"failures = {failures}")
    print(f"reset_failures = {reset_failures(reset)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
