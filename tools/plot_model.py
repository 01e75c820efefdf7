"""Plots of the real-number model's records: spectra at -6 dBFS and SNR and SNDR against level.

Reads a records folder written by `python3 model/records.py records` (build/model/records by
default): the bits of the model bench at tt in both modes and levels.csv. Each plot names the run it
shows. Needs matplotlib.
"""
import argparse
import csv
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import measure  # noqa: E402

MODES = (("fast", 1, 4e6), ("slow", 0, 1e6))


def pyplot():
    try:
        import matplotlib
    except ImportError:
        sys.exit("plot_model: matplotlib is not installed (python3 -m pip install matplotlib)")
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def bits_path(records, rate):
    for name in (f"tt_rate_{rate}", f"tt_rate_{float(rate)}"):
        path = os.path.join(records, "blocks", "spec", "model", name, "bits.txt")
        if os.path.isfile(path):
            return path
    sys.exit(f"plot_model: no bits of the tt run at rate {rate} under {records}")


def plot_spectra(plt, records, out):
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for mode, rate, fs in MODES:
        path = bits_path(records, rate)
        stream = measure.read_bits(path)
        values = measure.figures(stream)
        spectrum, _ = measure.spectrum(stream)
        # scale so that a full-scale tone's peak bin reads 0 dBFS: the Hann window sums to N / 2
        level = 10 * np.log10(np.abs(spectrum) ** 2 / (measure.POINTS / 4) ** 2 + 1e-30)
        frequency = np.arange(level.size) * fs / measure.POINTS
        axis.semilogx(frequency[1:], level[1:], linewidth=0.5,
                      label=f"{mode}, fs {fs / 1e6:.0f} MHz: SNR {values['snr_db']:.1f} dB")
        axis.axvline(fs / (2 * measure.OSR), color="grey", linewidth=0.5, linestyle="--")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("power per bin (dBFS)")
    axis.set_ylim(-180, 5)
    axis.grid(True, which="major", linewidth=0.3)
    axis.legend(fontsize=7, loc="lower right")
    axis.set_title(f"model at tt, -6 dBFS, Hann, 2^18 points; dashed: band edge\nrun: make model-records, folder {records}", fontsize=8)
    figure.tight_layout()
    path = os.path.join(out, "model_spectrum.png")
    figure.savefig(path)
    return path


def plot_levels(plt, records, out):
    rows = {}
    with open(os.path.join(records, "levels.csv")) as handle:
        for row in csv.DictReader(handle):
            rows.setdefault(row["mode"], []).append(row)
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for mode, _, _ in MODES:
        points = [(float(row["level_dbfs"]), float(row["snr_db"]), float(row["sndr_db"]))
                  for row in rows.get(mode, []) if row["snr_db"] and not row["error"]]
        if not points:
            sys.exit(f"plot_model: no level figures of the {mode} mode in levels.csv")
        level, snr, sndr = map(np.array, zip(*points))
        axis.plot(level, snr, marker="o", markersize=3, label=f"SNR, {mode}")
        axis.plot(level, sndr, marker="x", markersize=3, linestyle="--", label=f"SNDR, {mode}")
    axis.axhline(84, color="grey", linewidth=0.5)
    axis.set_xlabel("input level (dBFS)")
    axis.set_ylabel("dB in band (OSR 128)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    axis.set_title(f"model at tt; grey: the 84 dB SNR limit at -6 dBFS\nrun: make model-records, folder {records}", fontsize=8)
    figure.tight_layout()
    path = os.path.join(out, "model_snr_levels.png")
    figure.savefig(path)
    return path


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--records", default="build/model/records")
    parser.add_argument("--out", default="doc")
    options = parser.parse_args(arguments)
    plt = pyplot()
    for path in (plot_spectra(plt, options.records, options.out), plot_levels(plt, options.records, options.out)):
        print(f"plot_model: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
