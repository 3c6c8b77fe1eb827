#!/usr/bin/env python3
"""Linear loop at the lock voltage of N = 16 and 24, from the pump, ring and filter on transistors."""

import importlib.util
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import linear  # noqa: E402
from tintrim import fit, measure, spice  # noqa: E402

# the loop bench's code choice, from the ring runs of this bench
_spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
loop_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(loop_bench)

RATIOS = (16, 24)

# the lock-voltage rows, which the pump current's scale range must keep
BW_LOW, BW_HIGH, PM_LOW = 5e6, 20e6, 55.0
SCALES = np.round(np.arange(0.30, 2.005, 0.01), 2)


def _positive(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError("%s is not a number: %r" % (name, value)) from None
    if not (np.isfinite(value) and value > 0):
        raise ValueError("%s must be positive and finite, not %r" % (name, value))
    return value


def loop_figures(pump, filter_values, c_var, kvco_hz_v, ndiv, fref=fit.FREF):
    """Bandwidth, crossover (Hz) and phase margin (deg) of the linear loop locked at ndiv fref.

    The pump runs at the mean of its up and down currents, the varactors' load sits beside C2,
    and the sampling delay is half a reference period.
    """
    try:
        i_up, i_dn = pump["i_up"], pump["i_dn"]
        r, c1, c2 = filter_values["r"], filter_values["c1"], filter_values["c2"]
    except (KeyError, TypeError):
        raise ValueError("pump needs i_up and i_dn, the filter r, c1 and c2") from None
    values = {name: _positive(name, value) for name, value in
              (("i_up", i_up), ("i_dn", i_dn), ("r", r), ("c1", c1), ("c2", c2), ("c_var", c_var),
               ("kvco", kvco_hz_v), ("ndiv", ndiv), ("fref", fref))}
    loop = linear.Loop(icp=0.5 * (values["i_up"] + values["i_dn"]), r=values["r"], c1=values["c1"],
                       c2=values["c2"] + values["c_var"], kvco_n=values["kvco"] / values["ndiv"],
                       f_ref=values["fref"], delay=True)
    return {"bw_hz": linear.bandwidth(loop), "crossover_hz": linear.crossover(loop),
            "pm_deg": linear.phase_margin(loop)}


def _finite(ndiv, figures, name):
    try:
        value = float(figures[name])
    except (KeyError, TypeError, ValueError):
        raise ValueError("N = %s has no %s" % (ndiv, name)) from None
    if not np.isfinite(value):
        raise ValueError("N = %s has no %s" % (ndiv, name))
    return value


def extremes(table):
    """Least and greatest bandwidth and least margin over {ndiv: loop figures}, each as
    (ndiv, value)."""
    if not table:
        raise ValueError("no loop figures")
    table = {ndiv: {name: _finite(ndiv, figures, name) for name in ("bw_hz", "pm_deg")}
             for ndiv, figures in table.items()}
    least = min(table, key=lambda n: table[n]["bw_hz"])
    most = max(table, key=lambda n: table[n]["bw_hz"])
    margin = min(table, key=lambda n: table[n]["pm_deg"])
    return {"bw_min": (least, table[least]["bw_hz"]), "bw_max": (most, table[most]["bw_hz"]),
            "pm_min": (margin, table[margin]["pm_deg"])}


def rows_hold(figures):
    """True where the bandwidth and margin of every ratio meet the lock-voltage rows."""
    return all(BW_LOW <= f["bw_hz"] <= BW_HIGH and f["pm_deg"] >= PM_LOW for f in figures.values())


def scale_range(held, scales=SCALES):
    """Lowest and highest pump current scale of the run of scales around 1 at which the rows
    hold; (1, 1) where they fail at 1 itself.

    held(scale) says whether the rows hold with the pump's currents times scale. The scales must
    rise and hold 1, and the range stops at the first scale on either side that fails.
    """
    scales = np.asarray(scales, dtype=float)
    if scales.ndim != 1 or scales.size < 3 or np.any(np.diff(scales) <= 0):
        raise ValueError("scales must rise")
    centre = np.flatnonzero(np.isclose(scales, 1.0))
    if centre.size != 1:
        raise ValueError("scales must hold 1")
    centre = int(centre[0])
    if not held(1.0):
        return 1.0, 1.0
    low = high = centre
    while low > 0 and held(scales[low - 1]):
        low -= 1
    while high < scales.size - 1 and held(scales[high + 1]):
        high += 1
    return float(scales[low]), float(scales[high])


def main():
    corner = spice.Corner()
    folder = corner.dir
    phase = spice.Phases()
    cpu = phase.cpu

    # The search's fine decisions count divider edges, so they take the divider's restart latency.
    latency = fit.measure_divider_at(corner, folder, RATIOS)
    phase("divider")

    # codes and lock voltage of each ratio, one set of ring runs for both
    sweep = fit.Ring(corner, folder / "ring").sweep(corner.temp)
    codes = {ndiv: loop_bench.choose_codes(corner, ndiv, sweep, lambda ndiv=ndiv: latency[ndiv]) for ndiv in RATIOS}
    phase("ring")

    pump = fit.measure_pump(corner, folder)
    phase("pump")

    # varactor load at the band of N = 24, as the model's fit takes it
    c_var = fit.varactor_load(corner, folder, codes[RATIOS[-1]]["ftrim"],
                              sorted(set(codes[n]["kvco"] for n in RATIOS)), corner.temp)
    phase("cvar")

    filter_values = fit.filter_values(corner)
    table = {ndiv: loop_figures(pump, filter_values, c_var[codes[ndiv]["kvco"]], codes[ndiv]["kvco_hz_v"], ndiv)
             for ndiv in RATIOS}
    worst = extremes(table)

    # the range of pump current, as a share of this corner's nominal, over which the rows hold
    def held(scale):
        scaled = {"i_up": pump["i_up"] * scale, "i_dn": pump["i_dn"] * scale}
        return rows_hold({ndiv: loop_figures(scaled, filter_values, c_var[codes[ndiv]["kvco"]],
                                             codes[ndiv]["kvco_hz_v"], ndiv) for ndiv in RATIOS})
    scale_low, scale_high = scale_range(held)

    spice.figure("i_up_ua", pump["i_up"] * 1e6)
    spice.figure("i_dn_ua", pump["i_dn"] * 1e6)
    spice.figure("r_kohm", filter_values["r"] / 1e3)
    spice.figure("c1_pf", filter_values["c1"] * 1e12)
    spice.figure("c2_ff", filter_values["c2"] * 1e15)
    for kvco, value in sorted(c_var.items()):
        spice.figure("c_var_k%d_ff" % kvco, value * 1e15)
    for ndiv in RATIOS:
        prefix = "n%d_" % ndiv
        spice.figure(prefix + "ftrim", codes[ndiv]["ftrim"])
        spice.figure(prefix + "fine", codes[ndiv]["fine"])
        spice.figure(prefix + "kvco_code", codes[ndiv]["kvco"])
        spice.figure(prefix + "vlock_v", codes[ndiv]["vlock"])
        spice.figure(prefix + "kvco_per_n_mhz_v", codes[ndiv]["kvco_hz_v"] / ndiv / 1e6)
        spice.figure(prefix + "bw_mhz", table[ndiv]["bw_hz"] / 1e6)
        spice.figure(prefix + "crossover_mhz", table[ndiv]["crossover_hz"] / 1e6)
        spice.figure(prefix + "pm_deg", table[ndiv]["pm_deg"])
    spice.figure("bw_lock_min_mhz", worst["bw_min"][1] / 1e6)
    spice.figure("bw_lock_max_mhz", worst["bw_max"][1] / 1e6)
    spice.figure("pm_lock_min_deg", worst["pm_min"][1])
    spice.figure("icp_scale_low_pct", 100 * scale_low)
    spice.figure("icp_scale_high_pct", 100 * scale_high)
    for name, (ndiv, _) in worst.items():
        print("%s lies at N = %d" % (name, ndiv), flush=True)

    spice.figure("ring_points", len(sweep.known))
    spice.figure("ring_runs", sweep.runs)
    for name, value in cpu.items():
        spice.figure("cpu_%s_s" % name, value)
    spice.figure("cpu_s", spice.cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, ValueError) as error:
        print("linear bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
