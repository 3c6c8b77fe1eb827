"""Linear phase-domain model of the loop: pump, passive filter, Kvco/N, sampling delay."""

from dataclasses import dataclass, replace

import numpy as np
from scipy.optimize import brentq

import control

SEARCH = (1e3, 10e9)


@dataclass(frozen=True)
class Loop:
    icp: float = 45e-6        # A
    r: float = 22e3           # ohm
    c1: float = 5.2e-12       # F
    c2: float = 130e-15       # F, on vctrl with its wire load
    kvco_n: float = 44e6      # Hz/V, Kvco over N
    f_ref: float = 250e6      # Hz
    delay: bool = True        # half a reference period of sampling delay

    def with_(self, **changes):
        return replace(self, **changes)


TYPICAL = Loop()


def filter_impedance(loop, s):
    """vctrl over pump current: R + C1 in series, C2 across them."""
    c_total = loop.c1 + loop.c2
    tau_zero = loop.r * loop.c1
    tau_pole = loop.r * loop.c1 * loop.c2 / c_total
    return (1 + s * tau_zero) / (s * c_total * (1 + s * tau_pole))


def open_loop(loop, f):
    """Open-loop gain of the phase loop at frequency f (Hz), complex."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    # Icp/2pi A/rad, 2pi Kvco/N rad/s/V: the 2pi factors cancel
    gain = loop.icp * filter_impedance(loop, s) * loop.kvco_n / s
    if loop.delay:
        gain = gain * np.exp(-s / (2 * loop.f_ref))
    return gain


def open_loop_phase(loop, f):
    """Phase of the open-loop gain in degrees, unwrapped (-180 at low frequency)."""
    w = 2 * np.pi * np.asarray(f, dtype=float)
    c_total = loop.c1 + loop.c2
    tau_zero = loop.r * loop.c1
    tau_pole = tau_zero * loop.c2 / c_total
    phase = -np.pi + np.arctan(w * tau_zero) - np.arctan(w * tau_pole)
    if loop.delay:
        phase = phase - w / (2 * loop.f_ref)
    return np.degrees(phase)


def closed_loop(loop, f):
    """Phase transfer from reference to divider output, G / (1 + G)."""
    gain = open_loop(loop, f)
    return gain / (1 + gain)


def _check(loop):
    values = (loop.icp, loop.r, loop.c1, loop.c2, loop.kvco_n, loop.f_ref)
    if not all(np.isfinite(v) and v > 0 for v in values):
        raise ValueError("every loop value must be positive and finite: %r" % (loop,))


def crossover(loop):
    """Unity-gain frequency of the open loop, Hz."""
    _check(loop)

    def excess(log_f):
        return np.log(abs(open_loop(loop, 10 ** log_f)))

    low, high = np.log10(SEARCH)
    if excess(low) < 0 or excess(high) > 0:
        raise ValueError("no crossover between %g and %g Hz" % SEARCH)
    return 10 ** brentq(excess, low, high, xtol=1e-9)


def phase_margin(loop):
    """180 degrees plus the open-loop phase at crossover."""
    return 180.0 + float(open_loop_phase(loop, crossover(loop)))


def bandwidth(loop):
    """Closed-loop -3 dB frequency of the phase transfer, Hz (the highest crossing)."""
    _check(loop)
    grid = np.logspace(*np.log10(SEARCH), 2001)
    above = np.abs(closed_loop(loop, grid)) >= 1 / np.sqrt(2)
    if not above[0] or above[-1]:
        raise ValueError("closed loop does not fall 3 dB between %g and %g Hz" % SEARCH)
    last = np.flatnonzero(above)[-1]

    def excess(log_f):
        return abs(closed_loop(loop, 10 ** log_f)) - 1 / np.sqrt(2)

    return 10 ** brentq(excess, np.log10(grid[last]), np.log10(grid[last + 1]), xtol=1e-9)


def peaking_db(loop):
    """Largest closed-loop gain above 0 dB."""
    grid = np.logspace(*np.log10(SEARCH), 4001)
    return float(20 * np.log10(np.max(np.abs(closed_loop(loop, grid)))))


def error_transfer(loop, order=6):
    """1 / (1 + G) as a python-control system in microseconds, the delay by a Pade fit.

    Time runs in microseconds so that the polynomial coefficients stay in range.
    """
    _check(loop)
    unit = 1e-6
    c_total = loop.c1 + loop.c2
    tau_zero = loop.r * loop.c1 / unit
    tau_pole = tau_zero * loop.c2 / c_total
    k = loop.icp * loop.kvco_n * unit**2 / c_total
    gain = control.tf([k * tau_zero, k], [tau_pole, 1, 0, 0])
    if loop.delay:
        gain = gain * control.tf(*control.pade(0.5 / loop.f_ref / unit, order))
    return control.feedback(1, gain)


def phase_error_response(loop, t, lag, offset):
    """Phase error in seconds (positive when div lags) at times t after a start
    with div late by lag seconds and its frequency off by offset (a fraction)."""
    t = np.asarray(t, dtype=float)
    s = control.tf("s")
    # the free-running error lag - offset * t filtered by 1 / (1 + G)
    start = error_transfer(loop) * (lag - offset * 1e-6 / s)
    _, error = control.step_response(start, t / 1e-6)
    return np.asarray(error).ravel()


def summary(loop):
    return {
        "bw_mhz": bandwidth(loop) / 1e6,
        "crossover_mhz": crossover(loop) / 1e6,
        "pm_deg": phase_margin(loop),
        "peaking_db": peaking_db(loop),
    }


if __name__ == "__main__":
    for name, value in summary(TYPICAL).items():
        print("%s = %.4g" % (name, value))
