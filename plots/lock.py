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
RUN = ROOT / "build/signoff/tintrim.sim.loop/spec/loop/tt_ndiv_24.0"


def main(folder=RUN, out=ROOT / "plots/lock_tt.png", ndiv=24):
    folder = Path(folder)
    phase = np.loadtxt(folder / "settle_phase.csv", delimiter=",", ndmin=2)
    wave = np.loadtxt(folder / "settle.txt", ndmin=2)
    tran = np.loadtxt(folder / "tran_phase.csv", delimiter=",", ndmin=2)
    shares = np.loadtxt(folder / "agree.csv", delimiter=",", ndmin=2)

    fig, (top, middle, step, bottom) = plt.subplots(4, 1, figsize=(6, 8))
    top.plot(phase[:, 0] * 1e6, phase[:, 1] * 1e12, ".-", ms=3)
    top.set_ylabel("div - ref (ps)")
    top.set_title("Settling run at tt, N = %s: transistor detector, pump, bias and filter,\n"
                  "fitted oscillator and dividers; pump on at 30 ns, reference 100 ps later at 0.43 us"
                  % ndiv, fontsize=8)
    middle.plot(wave[:, 0] * 1e6, wave[:, 5], lw=0.6)
    middle.set_ylabel("vctrl (V)")
    middle.set_xlabel("time (us)")

    step.plot(shares[:, 0], shares[:, 1], ".-", ms=3, label="settling run")
    step.plot(shares[:, 0], shares[:, 2], ".-", ms=3, label="model")
    step.set_ylabel("error / step")
    step.set_xlabel("reference cycle after the step")
    step.set_title("Response to the reference step, each from its own pre-step phase", fontsize=8)
    step.legend(fontsize=7)

    bottom.plot(np.arange(len(tran)), tran[:, 1] * 1e12, "s-", ms=3)
    bottom.set_ylabel("div - ref (ps)")
    bottom.set_xlabel("reference cycle")
    bottom.set_title("Transistor run of the whole loop, ten cycles from near lock", fontsize=8)
    fig.tight_layout()
    fig.savefig(out, dpi=80)
    print("wrote %s" % out)


if __name__ == "__main__":
    main(*sys.argv[1:])
