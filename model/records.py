"""Long records of the real-number model, and its bitstream for the decimator's bench.

Each corner and mode's terms come from one run of the model command bench (signoff sim CONFIG model),
whose model.params this script then reuses for its sweeps:

  records    SNR and SNDR against input level from -100 to 0 dBFS in 5 dB steps, both modes at tt;
             SNR at every corner and mode with the comparator offset at +3 and -3 sigma; the
             figures go to a markdown page, failures included, and to CSV files beside the runs.
  bitstream  the model's bits at tt, fast mode, -6 dBFS, one 1 or 0 a line.
"""
import argparse
import csv
import math
import os
import shutil
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

import measure  # noqa: E402
import model  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")
RATES = (1, 0)
LEVELS_DBFS = tuple(range(-100, 1, 5))
# comparator offset, 3 sigma of the 30-sample cmp_offset row at tt (signoff run of gendualmod.toml)
OFFSET_3SIGMA_V = 9.03e-3
SEED = 1
MODE = {1: "fast", 0: "slow"}


class RecordError(Exception):
    pass


def bench_runs(config, out, corners, rates):
    """Run the model bench at each corner and mode; returns {(corner, rate): run folder} of those that
    wrote their terms, and the failures as {(corner, rate): reason}."""
    command = ["signoff", "sim", config, "model", "--corner", ",".join(corners),
               "--at", "rate=" + ",".join(str(rate) for rate in rates), "--samples", "0", "-j", "2",
               "--out", out]
    result = subprocess.run(command, capture_output=True, text=True)
    with open(os.path.join(out, "signoff.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    runs, failures = {}, {}
    for corner in corners:
        for rate in rates:
            names = (f"{corner}_rate_{rate}", f"{corner}_rate_{float(rate)}")
            matches = [os.path.join(out, "spec", "model", name) for name in names]
            folder = next((path for path in matches if os.path.isdir(path)), None)
            if folder and os.path.isfile(os.path.join(folder, "model.params")) and bench_figure(folder, "snr_db"):
                runs[(corner, rate)] = folder
            else:
                log = os.path.join(folder, "command.log") if folder else None
                failures[(corner, rate)] = last_error(log) or "the bench wrote no terms"
    return runs, failures


def bench_figure(folder, name):
    """A figure that the bench printed into its command.log, or None."""
    path = os.path.join(folder, "command.log")
    if not os.path.isfile(path):
        return None
    with open(path) as handle:
        for line in handle:
            key, equals, value = line.partition(" = ")
            if equals and key.strip() == name:
                return float(value)
    return None


def last_error(path):
    if not path or not os.path.isfile(path):
        return None
    with open(path) as handle:
        errors = [line.strip() for line in handle if "error" in line.lower()]
    return errors[-1] if errors else None


def model_figures(terms, folder, name, amplitude, overrides=None, check=True):
    """SNR and SNDR of one model run at a tone amplitude; raises on a failed run."""
    run_terms = dict(terms, **(overrides or {}))
    bits = model.run(run_terms, seed=SEED, amplitude=amplitude, bits=os.path.join(folder, f"{name}.txt"),
                     folder=folder)
    values = measure.figures(bits)
    if check:
        measure.check_tone(values)
    return values


def level_sweep(runs, out):
    """SNR and SNDR against input level at tt in both modes."""
    rows = []
    for rate in RATES:
        if ("tt", rate) not in runs:
            rows += [{"mode": MODE[rate], "level_dbfs": level, "error": "no terms at tt"} for level in LEVELS_DBFS]
            continue
        terms = model.read_params(os.path.join(runs[("tt", rate)], "model.params"))
        folder = os.path.join(out, f"levels_{MODE[rate]}")
        os.makedirs(folder, exist_ok=True)
        for level in LEVELS_DBFS:
            row = {"mode": MODE[rate], "level_dbfs": level}
            try:
                # the tone cannot be told from the noise far below full scale: no tone check there
                values = model_figures(terms, folder, f"bits_{-level}", 10 ** (level / 20), check=False)
                row.update(snr_db=values["snr_db"], sndr_db=values["sndr_db"], signal_dbfs=values["signal_dbfs"])
            except (model.ModelError, measure.MeasureError) as error:
                row["error"] = str(error)
            rows.append(row)
    return rows


def offset_sweep(runs, failures, out):
    """SNR at every corner and mode with the comparator offset at 0 and +-3 sigma."""
    rows = []
    for corner in CORNERS:
        for rate in RATES:
            row = {"corner": corner, "mode": MODE[rate]}
            if (corner, rate) not in runs:
                row["error"] = failures.get((corner, rate), "no run")
                rows.append(row)
                continue
            terms = model.read_params(os.path.join(runs[(corner, rate)], "model.params"))
            folder = os.path.join(out, f"offset_{corner}_{MODE[rate]}")
            os.makedirs(folder, exist_ok=True)
            row["snr_db"] = bench_figure(runs[(corner, rate)], "snr_db")
            row["snr_g0_db"] = bench_figure(runs[(corner, rate)], "snr_g0_db")
            try:
                for sign, key in ((1, "snr_plus_db"), (-1, "snr_minus_db")):
                    values = model_figures(terms, folder, key, 0.5, {"v_os": sign * OFFSET_3SIGMA_V})
                    row[key] = values["snr_db"]
            except (model.ModelError, measure.MeasureError) as error:
                row["error"] = str(error)
            rows.append(row)
    return rows


def write_csv(path, rows, names):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=names + ["error"], extrasaction="ignore")
        writer.writeheader()
        for row in rows:
            writer.writerow(row)


def cell(row, key):
    value = row.get(key)
    return "failed" if value is None or (isinstance(value, float) and not math.isfinite(value)) else f"{value:.1f}"


def write_page(path, command, levels, offsets):
    """The records page: both tables and every failure."""
    lines = [
        "# Model records",
        "",
        "Every figure below comes from one run of",
        "",
        f"    {command}",
        "",
        "which runs the model command bench at each corner and mode and then the real-number model",
        "(model/gendualmod_model.sv) on each bench's terms, with seed 1 and 2000 + 2^18 cycles. A cell reads",
        "\"failed\" where its run gave no figure; the reasons are listed under the tables.",
        "",
        "## SNR and SNDR against input level, tt",
        "",
        "| level (dBFS) | SNR fast (dB) | SNDR fast (dB) | SNR slow (dB) | SNDR slow (dB) |",
        "|---|---|---|---|---|",
    ]
    by_mode = {(row["mode"], row["level_dbfs"]): row for row in levels}
    for level in LEVELS_DBFS:
        fast, slow = by_mode.get(("fast", level), {}), by_mode.get(("slow", level), {})
        lines.append(f"| {level} | {cell(fast, 'snr_db')} | {cell(fast, 'sndr_db')} | {cell(slow, 'snr_db')} "
                     f"| {cell(slow, 'sndr_db')} |")
    lines += [
        "",
        f"## SNR at -6 dBFS with the comparator offset at +-3 sigma ({OFFSET_3SIGMA_V * 1e3:.2f} mV)",
        "",
        "The offset is the 3 sigma of the 30-sample cmp_offset row at tt; \"nominal\" is the bench's own",
        "figure with the offset of the nominal sample, and g = 0 is the bench's figure without the resonator.",
        "",
        "| corner | mode | nominal (dB) | +3 sigma (dB) | -3 sigma (dB) | g = 0 (dB) |",
        "|---|---|---|---|---|---|",
    ]
    for row in offsets:
        lines.append(f"| {row['corner']} | {row['mode']} | {cell(row, 'snr_db')} | {cell(row, 'snr_plus_db')} "
                     f"| {cell(row, 'snr_minus_db')} | {cell(row, 'snr_g0_db')} |")
    failures = [row for row in levels + offsets if row.get("error")]
    lines += ["", "## Failures", ""]
    if failures:
        for row in failures:
            where = row.get("corner", "tt") + ", " + row["mode"]
            if "level_dbfs" in row:
                where += f", {row['level_dbfs']} dBFS"
            lines.append(f"- {where}: {row['error']}")
    else:
        lines.append("None: every run gave its figures.")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def records(options):
    blocks = os.path.join(options.out, "blocks")
    os.makedirs(blocks, exist_ok=True)
    runs, failures = bench_runs(options.config, blocks, CORNERS, RATES)
    levels = level_sweep(runs, options.out)
    offsets = offset_sweep(runs, failures, options.out)
    write_csv(os.path.join(options.out, "levels.csv"), levels, ["mode", "level_dbfs", "snr_db", "sndr_db", "signal_dbfs"])
    write_csv(os.path.join(options.out, "offsets.csv"), offsets,
              ["corner", "mode", "snr_db", "snr_plus_db", "snr_minus_db", "snr_g0_db"])
    command = f"python3 model/records.py records --config {options.config} --out {options.out} --page {options.page}"
    write_page(options.page, command, levels, offsets)
    bad = [row for row in levels + offsets if row.get("error")]
    print(f"records: {len(levels)} levels and {len(offsets)} corner runs, {len(bad)} failed; page {options.page}")
    return 1 if bad else 0


def bitstream(options):
    blocks = os.path.join(options.out, "bitstream")
    os.makedirs(blocks, exist_ok=True)
    runs, failures = bench_runs(options.config, blocks, ("tt",), (1,))
    if ("tt", 1) not in runs:
        raise RecordError(f"the model bench at tt, fast mode failed: {failures.get(('tt', 1))}")
    bits = os.path.join(runs[("tt", 1)], "bits.txt")
    values = measure.figures(measure.read_bits(bits))
    measure.check_tone(values)
    os.makedirs(os.path.dirname(os.path.abspath(options.bitstream)), exist_ok=True)
    shutil.copyfile(bits, options.bitstream)
    print(f"bitstream: {options.bitstream}, {len(measure.read_bits(bits))} bits at tt, fast, -6 dBFS; "
          f"SNR {values['snr_db']:.1f} dB from {runs[('tt', 1)]}")
    return 0


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("what", choices=("records", "bitstream"))
    parser.add_argument("--config", default="signoff/gendualmod.toml", help="signoff configuration with the model bench")
    parser.add_argument("--out", default="build/model/records", help="folder for the runs")
    parser.add_argument("--page", default="doc/model-records.md", help="records page to write")
    parser.add_argument("--bitstream", default="build/model/bitstream.txt", help="bitstream file to write")
    options = parser.parse_args(arguments)
    try:
        return records(options) if options.what == "records" else bitstream(options)
    except (RecordError, model.ModelError, measure.MeasureError) as error:
        print(f"records error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
