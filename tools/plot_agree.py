"""Plot x1 of the model and the transistors in the agreement run, for the datasheet.

    python3 tools/plot_agree.py OUT.png RUN_NAME FOLDER

FOLDER is an agree run folder holding agree_x1.csv; RUN_NAME names the run in the figure's title.
"""
import os
import sys

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(argv):
    if len(argv) != 4:
        raise SystemExit(__doc__)
    out, run_name, folder = argv[1:]
    data = np.genfromtxt(os.path.join(folder, "agree_x1.csv"), delimiter=",", names=True)
    figure, axis = plt.subplots(figsize=(7, 3.2), dpi=100)
    axis.plot(data["cycle"], data["x1_transistors_v"] * 1e3, ".-", linewidth=0.6, markersize=2.5, label="transistors")
    axis.plot(data["cycle"], data["x1_model_v"] * 1e3, ".-", linewidth=0.6, markersize=2.5, label="model, noise off, v from dout from cycle 20")
    axis.plot(data["cycle"], data["u_v"] * 1e3, linewidth=0.6, color="grey", label="input u")
    axis.set_xlabel("cycle (sampled at each ph1e fall)")
    axis.set_ylabel("x1, differential (mV)")
    axis.legend(fontsize=7, loc="upper right")
    axis.grid(True, linewidth=0.3)
    axis.set_title(f"Integrator-1 output from zero state, u = 0.5 cos(2 pi fs/50 t) ({run_name})", fontsize=8)
    figure.tight_layout()
    figure.savefig(out)


if __name__ == "__main__":
    main(sys.argv)
