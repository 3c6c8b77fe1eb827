#!/usr/bin/env python3
"""Generates plots/lock_tt.png, the lock transient at tt and N = 24, from a loop-bench run folder.

Run `make lock-loop` first; the folder defaults to that run's.
"""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build/signoff/tintrim.sim.loop/spec/loop/tt_ndiv_24"


def main(folder=RUN, out=ROOT / "plots/lock_tt.png"):
    folder = Path(folder)
    phase = np.loadtxt(folder / "settle_phase.csv", delimiter=",", ndmin=2)
    wave = np.loadtxt(folder / "settle.txt", ndmin=2)
    tran = np.loadtxt(folder / "tran_phase.csv", delimiter=",", ndmin=2)

    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    top.plot(phase[:, 0] * 1e6, phase[:, 1] * 1e12, ".-", ms=3, label="settling run")
    top.plot(tran[:, 0] * 1e6 + phase[0, 0] * 1e6, tran[:, 1] * 1e12, "s", ms=3,
             label="transistor run (own time origin)")
    top.axhline(50, color="grey", lw=0.5)
    top.axhline(-50, color="grey", lw=0.5)
    top.set_ylabel("div - ref (ps)")
    top.legend(fontsize=7)
    top.set_title("Lock at tt, N = 24 (transistor detector, pump and filter)", fontsize=9)
    bottom.plot(wave[:, 0] * 1e6, wave[:, 5], lw=0.6)
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time (us)")
    fig.tight_layout()
    fig.savefig(out, dpi=90)
    print("wrote %s" % out)


if __name__ == "__main__":
    main(*sys.argv[1:])
