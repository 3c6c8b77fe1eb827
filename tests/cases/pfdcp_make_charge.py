#!/usr/bin/env python3
"""Writes the pfdcp_charge_* inputs of tests/test_pfdcp.py (run from anywhere)."""

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent

VDD = 0.7
PERIOD = 4e-9
RAMP = 20e-12
RELEASE = 2.3e-9
FIRST_REF = 4.3e-9
CYCLES = 6
R = 22e3
C1 = 5.2e-12
C2 = 133e-15
CURRENT = 45e-6
RESET = 40e-12
INJECTION = 0.2e-15  # charge each pulse leaves whatever the error
LEAK = 50e-12


def ramp(t, start, rising=True):
    x = np.clip((t - start) / RAMP + 0.5, 0.0, 1.0)
    return VDD * (x if rising else 1.0 - x)


def clock(t, first):
    v = np.zeros_like(t)
    for edge in first + PERIOD * np.arange(-1, CYCLES + 2):
        v = np.maximum(v, np.minimum(ramp(t, edge), ramp(t, edge + PERIOD / 2, rising=False)))
    return v


def pump(t, error, down_from):
    """Current into vctrl: an ideal tristate pump, down absent before cycle down_from."""
    i = np.full_like(t, -LEAK)
    for k in range(CYCLES + 1):
        ref = FIRST_REF + k * PERIOD
        div = ref + error
        end = max(ref, div) + RESET
        down = CURRENT if k >= down_from else 0.0
        i += np.where((t >= ref) & (t < end), CURRENT, 0.0)
        i -= np.where((t >= div) & (t < end), down, 0.0)
        i += np.where((t >= end) & (t < end + 10e-12), INJECTION / 10e-12, 0.0)
    return i


def filter_wave(t, i, v0):
    """vctrl and C1's top plate, stepped exactly for the current i[n] held from t[n] to t[n + 1]."""
    a = np.array([[-1 / (R * C2), 1 / (R * C2)], [1 / (R * C1), -1 / (R * C1)]])
    values, vectors = np.linalg.eig(a)
    values = values.real
    values[np.abs(values) < 1.0] = 0.0  # the total charge mode
    inverse = np.linalg.inv(vectors)
    state = np.array([v0, v0])
    out = np.empty((t.size, 2))
    out[0] = state
    for n in range(1, t.size):
        dt = t[n] - t[n - 1]
        step = vectors @ np.diag(np.exp(values * dt)) @ inverse
        gain = np.where(values != 0, np.expm1(values * dt) / np.where(values != 0, values, 1.0), dt)
        state = step @ state + vectors @ np.diag(gain) @ inverse @ np.array([i[n - 1] / C2, 0.0])
        out[n] = state
    return out[:, 0], out[:, 1]


def grid():
    fine = [np.arange(0.0, FIRST_REF + (CYCLES + 1) * PERIOD, 100e-12)]
    for k in range(CYCLES + 1):
        ref = FIRST_REF + k * PERIOD
        fine.append(np.arange(ref - 150e-12, ref + 300e-12, 0.5e-12))
    fine.append(np.arange(RELEASE - 50e-12, RELEASE + 50e-12, 5e-12))
    t = np.unique(np.round(np.concatenate(fine), 15))
    return t[t >= 0]


def write(name, error, down_from=0):
    t = grid()
    # 0.5 ps steps around the pulses, then a sparse copy
    middle = np.append(0.5 * (t[1:] + t[:-1]), t[-1])
    vctrl, c1_top = filter_wave(t, pump(middle, error, down_from), VDD / 2)
    ref = clock(t, FIRST_REF)
    div = clock(t, FIRST_REF + error)
    cpen = ramp(t, RELEASE)
    keep = np.zeros(t.size, dtype=bool)
    keep[::40] = True
    moving = np.zeros(t.size, dtype=bool)
    for wave in (ref, div, cpen):
        moving |= (wave > 0) & (wave < VDD)
    keep[np.flatnonzero(moving)[::4]] = True
    keep[-1] = True
    columns = []
    for wave in (ref, div, cpen, vctrl, c1_top):
        columns += [t[keep], wave[keep]]
    np.savetxt(HERE / name, np.column_stack(columns), fmt="%.9e")


def main():
    for name, error in (("m100", -100e-12), ("m030", -30e-12), ("p030", 30e-12), ("p100", 100e-12)):
        write("pfdcp_charge_%s.txt" % name, error)
    # down current missing for the first three cycles after cpen rises
    write("pfdcp_charge_late_m100.txt", -100e-12, down_from=3)
    write("pfdcp_charge_late_m030.txt", -30e-12, down_from=3)
    (HERE / "pfdcp_charge_garbled.txt").write_text(
        "1.0e-12 0.0 1.0e-12 0.0 1.0e-12 0.0 1.0e-12 0.35 1.0e-12 0.35\n"
        "2.0e-12 0.0 2.0e-12 nan 2.0e-12 0.0 2.0e-12 0.35 2.0e-12 oops\n")


if __name__ == "__main__":
    main()
