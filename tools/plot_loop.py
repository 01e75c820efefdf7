"""Plot OTA1's loop gain and phase from ota1_ac run folders, for the datasheet.

    python3 tools/plot_loop.py OUT.png RUN_NAME LABEL=FOLDER [LABEL=FOLDER ...]

Each FOLDER is an ota1_ac run folder holding loop.dat; RUN_NAME names the run in the figure's title.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches", "post"))
import loop_margin  # noqa: E402

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(argv):
    if len(argv) < 4 or any("=" not in pair for pair in argv[3:]):
        raise SystemExit(__doc__)
    out, run_name = argv[1], argv[2]
    figure, (magnitude, phase) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5), dpi=100)
    for pair in argv[3:]:
        label, folder = pair.split("=", 1)
        frequency, loop, _ = loop_margin.read_loop(os.path.join(folder, "loop.dat"))
        figures = loop_margin.loop_figures(frequency, loop)
        magnitude.semilogx(frequency, 20 * np.log10(np.abs(loop)), label=f"{label}: PM {figures['pm_deg']:.1f} deg")
        phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(loop))), label=label)
    magnitude.axhline(0, color="grey", linewidth=0.5)
    magnitude.set_ylabel("loop gain (dB)")
    magnitude.legend(fontsize=7)
    magnitude.grid(True, which="both", linewidth=0.3)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.grid(True, which="both", linewidth=0.3)
    magnitude.set_title(f"OTA1 loop gain in int1's integration phase ({run_name})", fontsize=8)
    figure.tight_layout()
    figure.savefig(out)


if __name__ == "__main__":
    main(sys.argv)
