#!/usr/bin/env python3
"""Generates plots/phase_noise_tt.png, the phase noise at 6.0 GHz by source at tt, from the CSV
that the model bench writes in its run folder.

    python3 plots/phase_noise.py [CSV] [PNG]
"""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tintrim import jitter  # noqa: E402

CSV = ROOT / "build/signoff/tintrim.sim.model/spec/model/tt/phase_noise.csv"
OUT = ROOT / "plots/phase_noise_tt.png"
STYLE = {"ring": "tab:blue", "pump": "tab:orange", "resistor": "tab:green", "reference": "tab:purple",
         "total": "black"}


def main(csv=CSV, out=OUT):
    freq, levels = jitter.read_csv(csv)
    note = Path(csv).read_text().splitlines()[0].lstrip("# ")
    figure, axes = plt.subplots(figsize=(5.5, 4.0), dpi=90)
    for name, colour in STYLE.items():
        rms = jitter.jitter_s(freq, 2 * 10 ** (levels[name] / 10)) * 1e12
        axes.semilogx(freq, levels[name], color=colour, lw=1.6 if name == "total" else 1,
                      label="%s, %.2f ps" % (name, rms))
    axes.set_xlim(freq[0], freq[-1])
    axes.set_ylim(np.floor(levels["total"].max() / 10) * 10 - 60, np.ceil(levels["total"].max() / 10) * 10 + 5)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title("6.0 GHz output at tt, N = 24 (model estimate)", fontsize=9)
    axes.text(0.01, 0.01, note.replace(", model estimate", "\nmodel estimate"), transform=axes.transAxes,
              fontsize=6, va="bottom")
    axes.legend(fontsize=7, loc="upper right")
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    # no software or date in the file, so the same data makes the same bytes
    figure.savefig(out, metadata={"Software": None})


if __name__ == "__main__":
    main(*(Path(arg).resolve() for arg in sys.argv[1:3]))
