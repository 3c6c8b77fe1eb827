"""Writes the divider test records: python3 tests/cases/div_make_cases.py"""

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
VDD = 0.7
PERIOD = 100e-12
RAMP = 10e-12


def pulses(t, period, first, width):
    """Trapezoid pulses of RAMP edges, `width` long from each start."""
    v = np.zeros_like(t)
    for start in np.arange(first, t[-1] + period, period):
        v = np.maximum(v, np.clip(np.minimum((t - start) / RAMP, (start + width - t) / RAMP), 0, 1))
    return VDD * v


def main():
    # 10 GHz input, hold released at 330 ps, so the next input edge crosses
    # vdd/2 at 405 ps; the output rises 24 input edges later plus 35 ps
    t = np.arange(0, 60 * PERIOD, 2.5e-12)
    clk = pulses(t, PERIOD, 0.0, PERIOD / 2)
    rstb = VDD * np.clip((t - 320e-12) / 20e-12, 0, 1)
    out = VDD - pulses(t, 24 * PERIOD, 400e-12 + 23 * PERIOD + 45e-12, PERIOD)
    np.savetxt(HERE / "div_ratio24.txt", np.column_stack([t, clk, t, out, t, rstb]), fmt="%.6e")
    (HERE / "div_garbled.txt").write_text("1.0e-12 0.1 1.0e-12 0.7\n2.0e-12 nan 2.0e-12 oops\n")


if __name__ == "__main__":
    main()
