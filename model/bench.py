"""model: SNR and SNDR of the real-number model at -6 dBFS, with every term from block runs.

signoff runs this once for each corner and mode (command bench). It simulates the blocks at the
corner through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, each in its own folder under $SIGNOFF_DIR and
composed as signoff composes a deck bench (header, cells, the deck with its own includes inlined and
the leaf cells' includes dropped), writes the model's terms to $SIGNOFF_DIR/model.params, runs the
model for 2000 + 2^18 cycles at -6 dBFS and again with g = 0, and prints the figures. It exits
non-zero when a simulation or a measurement fails.

Blocks and what the model takes from each:
  ota1_ac     OTA1 gain and feedback factor at 100 Hz, unity-gain frequency
  ota2_ac     OTA2 gain and feedback factor at 100 Hz
  ota1_noise  OTA1 input-referred noise in band with the chopper, its white density at the unity-gain
              frequency and each device group's share (estimate from .noise, benches/post/ota1_noise.py)
  ota1_step   kick, slew rate and time constant of integrator 1
  int1_g      signed resonator coefficient g and integrator 1's charge loss a cycle, in the top
              level's loads and clocks
  summer      weights of u, x1 and x2 at the comparator and their total gain
  cmp_offset  comparator offset at the summer node, nominal sample

Three runs differ from their decks to save time, each with the reason beside it in BLOCKS.
"""
import math
import os
import re
import resource
import subprocess
import sys
import time


HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))
sys.path.insert(0, HERE)

import cmp_offset  # noqa: E402
import int1_g  # noqa: E402
import loop_margin  # noqa: E402
import measure  # noqa: E402
import model  # noqa: E402
import ota1_noise  # noqa: E402
import ota1_step  # noqa: E402
import params  # noqa: E402
import summer  # noqa: E402
import wave  # noqa: E402

LEAF_FOLDER = os.path.join(ROOT, "build", "xschem")
SEED = 1

# the AC decks' integration-phase operating point and sweeps, up to their first record
AC_CONTROL = "integration"

# cmp_offset at the nominal sample: +-2 mV up and back at 0.2 mV a strobe, 10 us against the deck's
# 54 us; its offset sits within microvolts of zero, and one outside the ramp fails the run
CMP_CONTROL = """.control
set wr_singlescale
set wr_vecnames
* ramp the input from -2 to +2 mV and back
alter @vrp[pwl] = [ 0 0.899 5u 0.901 10u 0.899 ]
alter @vrn[pwl] = [ 0 0.901 5u 0.899 10u 0.901 ]
tran 5n 10.1u
let vid = v(inp) - v(inn)
wrdata cmp_offset.dat v(phc) v(q) vid
.endc
"""

BLOCKS = {
    "ota1_ac": {"deck": "benches/ota1_ac.sp", "control": AC_CONTROL},
    "ota2_ac": {"deck": "benches/ota2_ac.sp", "control": AC_CONTROL},
    "ota1_noise": {"deck": "benches/ota1_noise.sp"},
    "ota1_step": {"deck": "benches/ota1_step.sp"},
    "int1_g": {"deck": "benches/int1_g.sp"},
    # steps capped at 1 ns with reltol 1e-4 in place of the deck's 0.1 ns at the default reltol:
    # 10 s against 23 s at tt, and the weights come out closer to a run at reltol 1e-5
    "summer": {"deck": "benches/summer.sp", "tran_step": "1n", "options": "reltol=1e-4"},
    "cmp_offset": {"deck": "benches/cmp_offset.sp", "control": CMP_CONTROL},
}

# an AC operating point whose output common mode is further than this from vcm is refused
VOCM_BOUND = 0.1
MIN_GAIN_DB = 40


class BenchError(Exception):
    pass


def environment():
    """Corner, supply, temperature, mode and the files signoff gives a command bench."""
    values = {}
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        if not os.environ.get(name):
            raise BenchError(f"{name} is not set: signoff runs this bench")
        values[name] = os.environ[name]
    for name in ("SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_RATE"):
        try:
            values[name] = float(os.environ[name])
        except (KeyError, ValueError):
            raise BenchError(f"{name} = {os.environ.get(name)!r} is not a number") from None
    if values["SIGNOFF_RATE"] not in (0.0, 1.0):
        raise BenchError(f"SIGNOFF_RATE = {values['SIGNOFF_RATE']} is neither 0 nor 1")
    values["SIGNOFF_RATE"] = int(values["SIGNOFF_RATE"])
    return values


def deck_lines(path, seen=()):
    """A deck's lines with its includes inlined, leaf cells' includes dropped (the netlist has them)."""
    path = os.path.abspath(path)
    if path in seen:
        raise BenchError(f"{path} includes itself")
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}") from None
    result = []
    for line in lines:
        match = re.match(r"^\s*\.inc(?:lude)?\s+(\S+)", line, re.IGNORECASE)
        if match is None:
            result.append(line)
            continue
        target = os.path.normpath(os.path.join(os.path.dirname(path), match.group(1).strip("\"'")))
        if os.path.dirname(target) == LEAF_FOLDER:
            continue
        result += deck_lines(target, seen + (path,))
    return result


def split_control(lines):
    """Netlist lines and the control section (.control to .endc) of a deck; .end is dropped."""
    netlist, control, inside = [], [], False
    for line in lines:
        word = line.strip().lower()
        if word.startswith(".control"):
            inside = True
        if inside:
            control.append(line)
        elif word != ".end":
            netlist.append(line)
        if word.startswith(".endc"):
            inside = False
    return netlist, control


def integration_control(control):
    """The control section up to its first record of the integration-phase sweep (loop.dat)."""
    for index, line in enumerate(control):
        if line.strip().lower().startswith("wrdata loop.dat"):
            return control[:index + 1] + [".endc"]
    raise BenchError("the AC deck's control section writes no loop.dat")


def compose(name, block, header, netlist_path):
    """The run deck of one block."""
    lines = deck_lines(os.path.join(ROOT, block["deck"]))
    body, control = split_control(lines[1:])
    if block.get("control") == AC_CONTROL:
        control = integration_control(control)
    elif "control" in block:
        control = block["control"].splitlines()
    if not control:
        raise BenchError(f"{block['deck']} has no control section")
    if "tran_step" in block:
        cards = [index for index, line in enumerate(body) if re.match(r"^\.tran\s", line, re.IGNORECASE)]
        if len(cards) != 1:
            raise BenchError(f"{block['deck']}: {len(cards)} .tran cards, expected one")
        words = body[cards[0]].split()
        body[cards[0]] = " ".join([words[0], block["tran_step"]] + words[2:])
    if "options" in block:
        body.append(f".option {block['options']}")
    return "\n".join([f"model bench: {name}", header.rstrip("\n"), f".include {netlist_path}"] + body
                     + control + [".end", ""])


def simulate(name, block, env):
    """Compose and run one block's deck in its own folder; returns the folder."""
    folder = os.path.join(env["SIGNOFF_DIR"], name)
    os.makedirs(folder, exist_ok=True)
    with open(env["SIGNOFF_HEADER"]) as handle:
        header = handle.read()
    deck = os.path.join(folder, "run.sp")
    with open(deck, "w") as handle:
        handle.write(compose(name, block, header, env["SIGNOFF_NETLIST"]))
    with open(os.path.join(folder, "run.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    with open(os.path.join(folder, "run.log")) as handle:
        text = handle.read()
    # a vector that a control line cannot find is only a warning in ngspice
    errors = [line for line in text.splitlines()
              if re.match(r"^\s*(error\b|warning from checkvalid)", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        raise BenchError(f"ngspice failed on {name} (exit {result.returncode}): "
                         f"{errors[0] if errors else 'see ' + folder + '/run.log'}")
    return folder


def echoed(folder, name):
    """A 'name = value' line that the deck echoed into its log."""
    with open(os.path.join(folder, "run.log")) as handle:
        values = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", handle.read(), re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"{folder}/run.log: {len(values)} lines '{name} = ...', expected one")
    value = float(values[0])
    if not math.isfinite(value):
        raise BenchError(f"{name} = {values[0]} is not finite")
    return value


def ac_figures(folder, prefix):
    """OTA gain, feedback factor, unity-gain frequency and margin of one AC run.

    The feedback factor is the voltage-injection ratio over the OTA's gain at the first point,
    -v(fb) / v(out): the network's divider seen from the output. The OTA's own input capacitance lies
    on the other side of the break, so it reads a few percent high; it enters only the gain error
    (about 1 / (A beta), some 1e-3) and the settling loss.
    """
    path = os.path.join(folder, "loop.dat")
    frequency, loop, gain = loop_margin.read_loop(path)
    figures = loop_margin.loop_figures(frequency, loop, gain)
    waves = wave.read(path)
    voltage_ratio = complex(wave.column(waves, "tv_re")[0], wave.column(waves, "tv_im")[0])
    levels = loop_margin.read_levels(os.path.join(folder, "levels.txt"))
    if abs(levels["vocm"] - params.VCM) > VOCM_BOUND:
        raise BenchError(f"{prefix}: output common mode {levels['vocm']:.3f} V at the operating point, "
                         f"more than {VOCM_BOUND} V from vcm: a false operating point")
    if figures["gain_db"] < MIN_GAIN_DB:
        raise BenchError(f"{prefix}: OTA gain {figures['gain_db']:.1f} dB, below {MIN_GAIN_DB} dB")
    return {
        f"{prefix}_gain_db": figures["gain_db"],
        f"{prefix}_beta": abs(voltage_ratio) / 10 ** (figures["gain_db"] / 20),
        f"{prefix}_ugf_mhz": figures["ugf_mhz"],
        f"{prefix}_pm_deg": figures["pm_deg"],
    }


def block_figures(env):
    """Simulate every block and collect the figures the model takes; returns figures and CPU seconds."""
    figures, cost = {}, {}
    for name, block in BLOCKS.items():
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        folder = simulate(name, block, env)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cost[name] = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
        if name in ("ota1_ac", "ota2_ac"):
            figures.update(ac_figures(folder, name[:4]))
        elif name == "ota1_step":
            step = ota1_step.measure(wave.read(os.path.join(folder, "ota1_step.dat")))
            figures.update({key: step[key] for key in ("tau_ns", "slew_v_per_us", "kick_ratio", "settle_ns")})
        elif name == "int1_g":
            fitted = int1_g.fit(wave.read(os.path.join(folder, "int1_g.dat")))
            figures["g_ppm"] = fitted["g_ppm"]
            figures["int1_loss_ppm"] = fitted["loss_ppm"]
        elif name == "summer":
            weights = summer.measure(os.path.join(folder, "summer.dat"), env["SIGNOFF_VDD"])
            figures.update({key: weights[key] for key in ("w_u", "w_x1", "w_x2", "gain_total")})
        elif name == "cmp_offset":
            figures["offset_mv"] = cmp_offset.measure(os.path.join(folder, "cmp_offset.dat"),
                                                      env["SIGNOFF_VDD"])["offset_mv"]
    # estimate the chopped in-band noise, and take the white density where the loop's noise bandwidth
    # lies, at its unity-gain frequency
    try:
        figures.update(ota1_noise.figures_of(os.path.join(env["SIGNOFF_DIR"], "ota1_noise"),
                                             env["SIGNOFF_NETLIST"], figures["ota1_ugf_mhz"] * 1e6))
    except wave.MeasureError as error:
        raise BenchError(f"ota1_noise: {error}") from None
    return figures, cost


def spectrum_figures(terms, folder, name, overrides=None):
    """Run the model at -6 dBFS and measure its bits."""
    run_terms = dict(terms, **(overrides or {}))
    bits = model.run(run_terms, seed=SEED, noise=True, bits=os.path.join(folder, f"{name}.txt"), folder=folder)
    values = measure.figures(bits)
    measure.check_tone(values)
    return values


def noise_terms(terms):
    """In-band rms of integrator 1's noise terms, referred to the input, and the rms of Cs2's kT/C a
    cycle at x1, in microvolts."""
    scale = 1e6 / math.sqrt(params.OSR)
    return {
        "kt_cs1_band_uv": terms["sigma_kt1"] * scale,
        "ota1_band_uv": terms["sigma_ota_band"] * scale,
        "ota1_wide_band_uv": terms["sigma_ota_wide"] * scale,
        "kt_cs2_rms_uv": terms["sigma_kt2"] * 1e6,
    }


def run_bench():
    env = environment()
    started = time.time()
    figures, cost = block_figures(env)
    terms = params.model_terms(figures, env["SIGNOFF_TEMP"], env["SIGNOFF_VDD"], env["SIGNOFF_RATE"])
    model.write_params(os.path.join(env["SIGNOFF_DIR"], "model.params"), terms, comments=[
        f"terms of gendualmod_model.sv at {env['SIGNOFF_CORNER']}, {env['SIGNOFF_VDD']} V, "
        f"{env['SIGNOFF_TEMP']} C, rate {env['SIGNOFF_RATE']}, from model/bench.py",
        "block figures: " + ", ".join(f"{key} {value:.6g}" for key, value in figures.items()),
    ])

    # run the model with the simulated g and with g = 0
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    nominal = spectrum_figures(terms, env["SIGNOFF_DIR"], "bits")
    flat = spectrum_figures(terms, env["SIGNOFF_DIR"], "bits_g0", {"g": 0.0})
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cost["model"] = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime

    # print the figures, then the block figures and terms behind them
    printed = {
        "snr_db": nominal["snr_db"],
        "sndr_db": nominal["sndr_db"],
        "snr_g0_db": flat["snr_db"],
        "sndr_g0_db": flat["sndr_db"],
        "signal_dbfs": nominal["signal_dbfs"],
        "harmonic_dbc": nominal["harmonic_dbc"],
    }
    printed.update(figures)
    printed.update(noise_terms(terms))
    printed.update({
        "leak1_ppm": (1 - terms["pole1"]) * 1e6,
        "gain_error1_ppm": (1 - terms["gain1"]) * 1e6,
        "leak2_ppm": (1 - terms["pole2"]) * 1e6,
        "gain_error2_ppm": (1 - terms["gain2"]) * 1e6,
    })
    for name, value in printed.items():
        wave.emit(name, value)

    # keep the cost of each part beside the run
    with open(os.path.join(env["SIGNOFF_DIR"], "cost.txt"), "w") as handle:
        for name, seconds in cost.items():
            handle.write(f"{name}: {seconds:.1f} s CPU\n")
        handle.write(f"wall: {time.time() - started:.1f} s\n")


def main():
    try:
        run_bench()
    except (BenchError, wave.MeasureError, measure.MeasureError, params.ParameterError, model.ModelError) as error:
        print(f"model bench error: {error}", file=sys.stderr)
        print(f"model bench error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
