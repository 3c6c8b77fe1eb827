"""Generates plots/tuning_tt.png, the vco tuning curves at tt.

It runs its own sweep (every eighth FTRIM band at KVCO 0 and three bands at
KVCO 7, five vctrl points each) on the leaf cells in analog/, with the header
of a bench run at tt, by default the loop run that `make` leaves.

    python3 plots/tuning.py [RUN_FOLDER]
"""

import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tintrim import ring, spice  # noqa: E402

RUN = ROOT / "build/signoff/tintrim.sim.loop/spec/loop/tt_ndiv_24.0"
OUT = ROOT / "plots/tuning_tt.png"
CODES = list(range(0, 128, 8)) + [127]
WIDE_CODES = [8, 32, 64]


def main(run):
    header = (run / "header.spice").read_text()
    vdd = float(header.split(".param vdd=")[1].split()[0])
    folder = ROOT / "build/plots/tuning"
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "cells.spice"
    netlist.write_text("".join((spice.ANALOG / ("%s.sp" % cell)).read_text()
                               for cell in ("ring_inv", "capbank", "varbank", "bias")))
    corner = spice.Corner({"SIGNOFF_HEADER": str(run / "header.spice"),
                           "SIGNOFF_NETLIST": str(netlist),
                           "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(vdd),
                           "SIGNOFF_TEMP": "25", "SIGNOFF_CORNER": "tt"})
    vctrl = np.linspace(vdd / 2 - ring.WINDOW, vdd / 2 + ring.WINDOW, 5)
    sweep = ring.Sweep(corner, folder, name="tuning")
    sweep([(c, 0, vdd / 2) for c in (0, 64, 127)])

    figure, axes = plt.subplots(figsize=(5.5, 4.0), dpi=90)
    axes.axhspan(4.0, 6.0, color="0.92", zorder=0)
    for code in CODES:
        freqs = np.array(sweep([(code, 0, v) for v in vctrl])) / 1e9
        axes.plot(vctrl, freqs, color="tab:blue", lw=1)
        if code <= 64 or code in (96, 127):
            axes.annotate(str(code), (vctrl[-1], freqs[-1]), fontsize=6, xytext=(2, -2),
                          textcoords="offset points")
    for code in WIDE_CODES:
        freqs = np.array(sweep([(code, 7, v) for v in vctrl])) / 1e9
        axes.plot(vctrl, freqs, color="tab:red", lw=1, ls="--")
    axes.plot([], [], color="tab:blue", lw=1, label="KVCO 0, FTRIM as marked")
    axes.plot([], [], color="tab:red", lw=1, ls="--", label="KVCO 7, FTRIM 8, 32, 64")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("vco tuning, tt 0.70 V 25 C (schematic)", fontsize=9)
    axes.legend(fontsize=7, loc="upper left")
    axes.set_xlim(vctrl[0], vctrl[-1] + 0.03)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUT)


if __name__ == "__main__":
    main(Path(sys.argv[1]).resolve() if len(sys.argv) > 1 else RUN)
