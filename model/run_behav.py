#!/usr/bin/env python3
"""Behavioural loop: lock from a phase and frequency offset."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import linear  # noqa: E402
from tintrim import measure  # noqa: E402
from tintrim.spice import SimulationError, cpu_seconds, figure, read_wrdata, run  # noqa: E402

MODEL = ROOT / "model"
KVCO_N = 44e6  # calibrated Kvco/N, Hz/V
LOCK_CYCLES = 25
LOCK_LIMIT = 50e-12
PPM_LIMIT = 100e-6
VCTRL_BAND = 0.5e-3  # about 90 ppm at 1.056 GHz/V and 6 GHz
LINEAR_SKIP = 10  # cycles before the averaged linear loop applies


def set_params(deck, **values):
    """The deck with new values for names on its .param lines."""
    for name, value in values.items():
        pattern = re.compile(r"^(\.param\b.*?\b%s\s*=\s*)(\{[^}]*\}|\S+)" % re.escape(name),
                             re.MULTILINE | re.IGNORECASE)
        deck, count = pattern.subn(lambda m: m.group(1) + "%.9g" % value, deck)
        if count != 1:
            raise SimulationError("parameter %s found %d times in the deck" % (name, count))
    return deck


def build_deck(ndiv, offset, lag, tstop):
    deck = (MODEL / "pll_behav.sp").read_text()
    deck = deck.replace(".include osc_div.sp", ".include %s" % (MODEL / "osc_div.sp"))
    return set_params(deck, ndiv=ndiv, kvco=ndiv * KVCO_N, offset=offset, lag=lag, tstop=tstop)


def analyse(data, f_ref, vdd):
    t, ref_v, div_v, vctrl = data[:, 0], data[:, 1], data[:, 3], data[:, 5]
    ref = measure.edge_times(t, ref_v, vdd / 2)
    div = measure.edge_times(t, div_v, vdd / 2)
    paired, errors = measure.pair_edges(ref, div)

    middle, f_div = measure.cycle_frequency(div)
    ppm = f_div / f_ref - 1

    # vctrl mid-cycle, clear of the pump pulses
    sample_times = ref[ref + 0.5 / f_ref < t[-1]] + 0.5 / f_ref
    vctrl_samples = np.interp(sample_times, t, vctrl)
    vctrl_final = vctrl_samples[-LOCK_CYCLES:].mean()

    phase_settled = measure.settle_time(paired, errors, 0.0, LOCK_LIMIT)
    freq_settled = measure.settle_time(middle, ppm, 0.0, PPM_LIMIT)
    return {
        "lock_ps": measure.lock_error(ref, div, LOCK_CYCLES) * 1e12,
        "settle_us": max(phase_settled, freq_settled) * 1e6,
        "phase_settle_us": phase_settled * 1e6,
        "freq_settle_us": freq_settled * 1e6,
        "freq_ppm": (LOCK_CYCLES / (div[-1] - div[-1 - LOCK_CYCLES]) / f_ref - 1) * 1e6,
        "vctrl_v": vctrl_final,
        "vctrl_settle_us": measure.settle_time(sample_times, vctrl_samples, vctrl_final, VCTRL_BAND) * 1e6,
    }, (paired, errors, t, vctrl)


def plot(path, title, paired, errors, t, vctrl, figures):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8))
    top.plot(paired * 1e6, errors * 1e12, ".-", markersize=3)
    top.axhspan(-50, 50, color="0.9")
    top.set_ylabel("phase error (ps)")
    top.set_title(title)
    bottom.plot(t * 1e6, vctrl * 1e3)
    bottom.set_ylabel("vctrl (mV)")
    bottom.set_xlabel("time (us)")
    bottom.text(0.98, 0.08, "lock error %.1f ps" % figures["lock_ps"], ha="right",
                transform=bottom.transAxes)
    for axis in (top, bottom):
        axis.grid(True, alpha=0.3)
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=100)
    plt.close(fig)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=str(ROOT / "build" / "model"))
    parser.add_argument("--ndiv", type=int, default=24)
    parser.add_argument("--offset-ppm", type=float, default=-2000.0, help="start frequency error")
    parser.add_argument("--lag-ps", type=float, default=100.0, help="start phase error, div late")
    parser.add_argument("--tstop-us", type=float, default=1.0)
    parser.add_argument("--plot", action="store_true", help="write plots/lock_behav.png")
    args = parser.parse_args()

    folder = Path(args.folder)
    deck = build_deck(args.ndiv, args.offset_ppm * 1e-6, args.lag_ps * 1e-12, args.tstop_us * 1e-6)
    run(deck, folder, "pll_behav")
    data = read_wrdata(folder / "behav.dat")
    if data.shape[1] != 6:
        raise SimulationError("behav.dat holds %d columns, 6 expected" % data.shape[1])

    figures, traces = analyse(data, 250e6, 0.7)
    loop = linear.TYPICAL
    figures["bw_mhz"] = linear.bandwidth(loop) / 1e6
    figures["pm_deg"] = linear.phase_margin(loop)

    # the linear loop from the first detector edge on, the first few cycles left out
    paired, errors = traces[0], traces[1]
    since = paired - paired[0]
    predicted = linear.phase_error_response(loop, since, args.lag_ps * 1e-12, args.offset_ppm * 1e-6)
    later = slice(LINEAR_SKIP, None)
    figures["linear_dev_ps"] = np.max(np.abs(errors[later] - predicted[later])) * 1e12
    for name, value in figures.items():
        figure(name, value)
    figure("cpu_s", cpu_seconds())

    if args.plot:
        title = "Behavioural loop, N = %d: lock from %g ps and %g ppm" % (
            args.ndiv, args.lag_ps, args.offset_ppm)
        plot(ROOT / "plots" / "lock_behav.png", title, *traces, figures)
    if figures["lock_ps"] >= LOCK_LIMIT * 1e12:
        print("not locked", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
