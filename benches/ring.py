"""Ring bench: band coverage, overlap, Kvco and temperature hold of the vco."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from tintrim import ring, spice, window  # noqa: E402
from tintrim.fit import KVCO_TARGET_PER_N  # noqa: E402

LOW = 4.0e9
HIGH = 6.0e9
TARGET = 6.0e9  # N = 24
KVCO_CAL = 2    # calibrated KVCO code at N = 24
COLD, HOT = -40.0, 105.0
FREF = 250e6
RATIOS = (16, 18, 20, 22, 24)
TUNE_RATIOS = (24,)
STEP_RATIOS = (24, 16)
INNER_ANCHORS = (32, 64, 96)
# Overshoot of vctrl after a frequency step in the typical linear loop (step response of the
# closed loop G / (1 + G), half a reference period of delay): 13.8 % at 86 ns.
UNDERSHOOT = 0.138
TUNE_STEP = 0.02
# The band ends are judged to 0.05 % and their overlaps as a share of a 1.5 % step, so the band
# runs measure two periods, as do the tuning curves, whose rows take slopes over 20 to 100 mV.
# After a code step a band run waits one cycle more than the ring's default, so each code's
# first point ends where its three periods ended and the window's top follows the step as late as
# before. The fine steps, judged to 0.01 of a third of a band step, keep three periods and wait
# one cycle less, which moved no fine step of the last whole run's waveforms by more than 0.008.
BAND_CYCLES = 2
BAND_SETTLE = ring.SETTLE_CYCLES + 1
TUNE_CYCLES = 2
FINE_SETTLE = 1


def band_range(sweep, low, high):
    """Codes whose bands meet low..high, with one beyond each end."""
    middle = sweep.corner.vdd / 2
    lower, upper = middle - ring.WINDOW, middle + ring.WINDOW
    # The anchors keep their short runs, because 64 can lie among the bands found and its points
    # run early after the operating point (design failure notes: anchor inside the bands).
    anchors = list(INNER_ANCHORS)
    slow = sweep([(c, 0, lower) for c in anchors])
    fast = sweep([(c, 0, upper) for c in anchors])

    # Codes 0 and 127 run only when low..high may reach past the inner anchors, because the
    # first guess between them does not use the ends. Their slow ends are guessed as if nothing
    # were known, because the line through the inner anchors put code 0 too fast and its run
    # short of edges twice.
    ends = end_anchors(anchors, slow, fast, low, high)
    if ends:
        anchors = sorted(anchors + ends)
        sweep([(c, 0, lower) for c in ends], first=True)
        slow = sweep([(c, 0, lower) for c in anchors])
        fast = sweep([(c, 0, upper) for c in anchors])

    # first guess from 1/f against code between the anchors
    codes = np.arange(ring.CODES)
    slow_all = 1 / np.interp(codes, anchors, 1 / np.array(slow))
    fast_all = 1 / np.interp(codes, anchors, 1 / np.array(fast))
    above = codes[slow_all > high]
    below = codes[fast_all < low]
    first = int(above.max()) if above.size else 0
    last = int(below.min()) if below.size else ring.CODES - 1
    # The guess from 1/f falls a code short about half the time, which costs a run of two codes.
    first, last = max(0, first - 1), min(ring.CODES - 1, last + 1)

    # widen until the end bands lie wholly outside low..high
    while True:
        sweep([(c, 0, v) for c in range(first, last + 1) for v in (lower, upper)])
        grown = False
        if sweep([(first, 0, lower)])[0] <= high and first > 0:
            first = max(0, first - 2)
            grown = True
        if sweep([(last, 0, upper)])[0] >= low and last < ring.CODES - 1:
            last = min(ring.CODES - 1, last + 2)
            grown = True
        if not grown:
            break

    # trim to one band beyond each end
    bands = [(c, sweep([(c, 0, lower)])[0], sweep([(c, 0, upper)])[0]) for c in range(first, last + 1)]
    while len(bands) > 2 and bands[1][1] > high:
        bands.pop(0)
    while len(bands) > 2 and bands[-2][2] < low:
        bands.pop()
    return bands


def end_anchors(inner, slow, fast, low, high):
    """End codes (0, 127) that the first guess of band_range needs besides the inner anchors.

    Code 0 is needed unless the band of the first inner anchor lies wholly above high, and
    code 127 unless the band of the last lies wholly below low. `slow` and `fast` are the
    band ends at the codes in `inner`, in the same order.
    """
    if len(inner) < 2 or len(slow) != len(inner) or len(fast) != len(inner):
        raise ValueError("anchors need two or more codes with both band ends")
    order = np.argsort(inner)
    first, last = order[0], order[-1]
    ends = []
    if not slow[first] > high:
        ends.append(0)
    if not fast[last] < low:
        ends.append(ring.CODES - 1)
    return ends


def hold_point(found, other):
    """Half a band and the vctrl drift, both in mV, of the N = 24 band.

    The band search and the lock voltage are found in `found`; the codes are
    then held and vctrl for TARGET is found again in `other`.
    """
    code = ring.find_code(found, TARGET, KVCO_CAL)
    fit = ring.tuning_fit(found, code, KVCO_CAL)
    vctrl = ring.vctrl_for(fit, TARGET)
    middle = found.corner.vdd / 2
    neighbour = code + 1 if code < ring.CODES - 1 else code - 1
    step = abs(found([(code, KVCO_CAL, middle)])[0] - found([(neighbour, KVCO_CAL, middle)])[0])
    half_band = 0.5 * step / ring.gain(fit, vctrl)
    moved = ring.vctrl_for(ring.tuning_fit(other, code, KVCO_CAL), TARGET)
    return 1e3 * half_band, 1e3 * (moved - vctrl)


def fine_rows(sweep, bands, calibrate=()):
    """Fine steps and carries at KVCO 0 and vdd/2 over the codes in use for every ratio.

    For each N in `calibrate` the same runs also take the calibration's likely points
    (calibration_guess), which would otherwise need short runs of their own.
    """
    middle = sweep.corner.vdd / 2
    codes = ring.codes_in_use(bands, [n * FREF for n in RATIOS])
    pairs = ring.fine_points(codes)
    points = [(c, 0, middle, fine) for c, fine in pairs]
    freqs = dict(zip(pairs, sweep(points + calibration_guess(sweep.corner, bands, calibrate))))
    return ring.fine_steps(freqs, codes), freqs


def calibration_guess(corner, bands, ratios):
    """The points calibrated() will most likely ask for: for each N, KVCO 3 at vdd/2 from the
    band whose window centre is nearest N fref, k, to k + 2 and at k - 1, and KVCO 7 at
    vdd/2 -+ vdd/14 at k and k + 1.

    The curve bends over towards the window's top, so at vdd/2 the band is faster than its
    centre and the calibration's band is k or the next slower one, k + 1.
    """
    middle, step = corner.vdd / 2, corner.vdd / 14
    points = []
    for ndiv in ratios:
        code = int(min(bands, key=lambda row: abs((row[1] + row[2]) / 2 - ndiv * FREF))[0])
        points += [(c, 3, middle) for c in range(code - 1, code + 3) if 0 <= c < ring.CODES]
        points += [(c, 7, middle + sign * step) for c in (code, code + 1) if c < ring.CODES for sign in (1, -1)]
    return points


def calibrated(sweep, ratios, middle_freqs):
    """Codes the search and gain calibration choose for each N: the band nearest N fref at vdd/2
    and KVCO 3, then the KVCO code whose share (3 + k)/10 of the KVCO 7 chord over vdd/2 -+ vdd/14,
    over N, is nearest the target loop gain.

    `middle_freqs` ({ftrim: Hz} at KVCO 0 and vdd/2) gives the three nearest codes, because at
    vctrl = vfix the band hardly moves with KVCO; they are run again at KVCO 3. Every N shares one
    sweep call a step.
    """
    middle, step = sweep.corner.vdd / 2, sweep.corner.vdd / 14
    candidates = {}
    for ndiv in ratios:
        nearest = min(middle_freqs, key=lambda c: abs(middle_freqs[c] - ndiv * FREF))
        candidates[ndiv] = [c for c in (nearest - 1, nearest, nearest + 1) if 0 <= c < ring.CODES]
    points = sorted(set((c, 3, middle) for ndiv in ratios for c in candidates[ndiv]))
    at_kvco3 = dict(zip(points, sweep(points)))
    ftrim = {ndiv: min(candidates[ndiv], key=lambda c: abs(at_kvco3[(c, 3, middle)] - ndiv * FREF))
             for ndiv in ratios}
    points = [(ftrim[ndiv], 7, middle + sign * step) for ndiv in ratios for sign in (1, -1)]
    chords = dict(zip(points, sweep(points)))
    codes = {}
    for ndiv in ratios:
        slope = abs(chords[(ftrim[ndiv], 7, middle + step)] - chords[(ftrim[ndiv], 7, middle - step)]) / (2 * step)
        scaled = [slope * (3 + k) / 10 / ndiv for k in range(ring.KVCO_CODES)]
        codes[ndiv] = ftrim[ndiv], int(np.argmin([abs(s - KVCO_TARGET_PER_N) for s in scaled]))
    return codes


def tuning_rows(sweep, ratios, middle_freqs):
    """Tuning curve at the calibrated codes for each N, sampled every TUNE_STEP either side of
    vdd/2 from 0 V to vdd: segment rows, chord slope, tuning bottom and top, and a fine step in
    mV at vdd/2."""
    vdd = sweep.corner.vdd
    middle, step = vdd / 2, vdd / 14
    codes = calibrated(sweep, ratios, middle_freqs)
    # The curve rises all the way down to 0 V at every corner and often runs on flat past
    # vdd/2 + 0.24 V, so one run samples it over the whole supply rather than growing it in
    # short runs of its own.
    above = int(np.floor((vdd - middle) / TUNE_STEP + 1e-9))
    below = int(np.floor(middle / TUNE_STEP + 1e-9))
    grid = sorted(set([round(middle + TUNE_STEP * i, 6) for i in range(-below, above + 1)] + [0.0, round(vdd, 6)]))
    extra = [round(middle + step, 6), round(middle - step, 6)]
    points = [codes[n] + (v,) for n in ratios for v in grid + extra]
    points += [(codes[n][0] + 1, codes[n][1], middle) for n in ratios]
    freqs = dict(zip([ring.Sweep.key(p) for p in points], sweep(points)))
    curves = {n: {v: freqs[codes[n] + (v,)] for v in grid} for n in ratios}
    rows = {}
    for ndiv in ratios:
        ftrim, kvco = codes[ndiv]
        volts = np.array(sorted(curves[ndiv]))
        values = np.array([curves[ndiv][v] for v in volts])
        bottom, top = ring.tuning_span(volts, values, middle)
        chord = (freqs[(ftrim, kvco, extra[0])] - freqs[(ftrim, kvco, extra[1])]) / (2 * step)
        index = int(np.argmin(abs(volts - middle)))
        local = (values[index + 1] - values[index - 1]) / (volts[index + 1] - volts[index - 1])
        fine_mv = 1e3 * (values[index] - freqs[(ftrim + 1, kvco, round(middle, 6))]) / ring.FINE_USED / local
        segments = [(ndiv, ftrim, kvco, v0, v1, f0, f1, slope / chord)
                    for v0, v1, f0, f1, (_, slope) in zip(volts[:-1], volts[1:], values[:-1], values[1:],
                                                          ring.segment_slopes(volts, values))]
        rows[ndiv] = {"ftrim": ftrim, "kvco": kvco, "chord": chord, "bottom": bottom, "top": top,
                      "fine_mv": fine_mv, "segments": segments}
    return rows


def drift_rows(corner, folder):
    """Temperature hold at the N = 24 band, from -40 to 105 C at fixed codes."""
    cold = ring.Sweep(corner, folder, temp=COLD, name="cold")
    hot = ring.Sweep(corner, folder, temp=HOT, name="hot")
    half_cold, shift_up = hold_point(cold, hot)
    half_hot, shift_down = hold_point(hot, cold)
    margin = 1e3 * ring.WINDOW - max(half_cold, half_hot) - max(abs(shift_up), abs(shift_down))
    spice.figure("temp_hold_margin_mv", margin)
    spice.figure("temp_shift_mv", max(abs(shift_up), abs(shift_down)))
    spice.figure("temp_half_band_mv", max(half_cold, half_hot))


def tracking_steps_mv(sweep, steps, codes):
    """Every fine step and carry from the calibrated code and from the code below it, in mV of
    vctrl at the local slope at vdd/2 (KVCO code as calibrated), for each N in `codes`."""
    middle = sweep.corner.vdd / 2
    result = []
    for ndiv, (ftrim, kvco) in codes.items():
        above, below = sweep([(ftrim, kvco, middle + TUNE_STEP), (ftrim, kvco, middle - TUNE_STEP)])
        slope = (above - below) / (2 * TUNE_STEP)
        for start_code, _, _, _, share in steps:
            if start_code in (ftrim - 1, ftrim):
                nominal = step_nominal(sweep, start_code)
                result.append(1e3 * share * nominal / slope)
    return result


def step_nominal(sweep, code):
    """Nominal fine step at FTRIM code, Hz: a third of f(k, 0) - f(k + 1, 0) at KVCO 0 and vdd/2."""
    middle = sweep.corner.vdd / 2
    here, after = sweep([(code, 0, middle), (code + 1, 0, middle)])
    return (here - after) / ring.FINE_USED


def main():
    corner = spice.Corner()
    folder = corner.dir

    # The drift row has no conditions, so it alone is measured at the corner's own point, and
    # only there.
    if ring.drift_point(corner):
        drift_rows(corner, folder)
        spice.figure("cpu_s", spice.cpu_seconds())
        return

    # bands over the window at KVCO 0
    sweep = ring.Sweep(corner, folder, name="band", cycles=BAND_CYCLES, settle=BAND_SETTLE)
    bands = band_range(sweep, LOW, HIGH)
    with open(folder / "bands.csv", "w") as table:
        table.write("code,f_low_hz,f_high_hz\n")
        for row in bands:
            table.write("%d,%.6e,%.6e\n" % row)
    cover_low, cover_high = ring.coverage(bands, LOW, HIGH)
    _, overlap = ring.least_overlap(bands, LOW, HIGH)
    centres = [(abs((lo + hi) / 2 - TARGET), i) for i, (_, lo, hi) in enumerate(bands)]
    index = min(centres)[1]
    code, low_end, high_end = bands[index]
    kvco = (high_end - low_end) / (2 * ring.WINDOW)
    neighbour = index + 1 if index + 1 < len(bands) else index - 1
    _, low_next, high_next = bands[neighbour]
    step = abs(low_end + high_end - low_next - high_next) / 2
    middle = corner.vdd / 2

    # fine steps and carries over the codes in use, in runs that start settled
    settled = ring.Sweep(corner, folder, name="fine", start_time=ring.SETTLED_START, settle=FINE_SETTLE,
                         close_guess=True)
    settled.known.update(sweep.known)
    # At wire load x2 the calibration's likely points run after the fine steps, in runs of their
    # own, so that the fine steps keep the runs they had before the window's room was measured there.
    doubled = corner.wscale != 1.0
    steps, fine_freqs = fine_rows(settled, bands, () if doubled else STEP_RATIOS)
    if doubled:
        settled(calibration_guess(corner, bands, STEP_RATIOS))
    with open(folder / "fine_steps.csv", "w") as table:
        table.write("kvco,vctrl_v,ftrim,fine,next_ftrim,next_fine,f_hz,next_f_hz,fine_steps\n")
        for start_code, start_fine, stop_code, stop_fine, share in steps:
            table.write("0,%.4f,%d,%d,%d,%d,%.6e,%.6e,%.4f\n"
                        % (middle, start_code, start_fine, stop_code, stop_fine,
                           fine_freqs[(start_code, start_fine)], fine_freqs[(stop_code, stop_fine)], share))

    spice.figure("cover_lo_ghz", cover_low / 1e9)
    spice.figure("cover_hi_ghz", cover_high / 1e9)
    spice.figure("overlap_min_pct", overlap)
    spice.figure("kvco_ghz_per_v", kvco / 1e9)
    spice.figure("band_code_6ghz", code)
    spice.figure("band_step_6ghz_mhz", step / 1e6)
    spice.figure("bands", len(bands))
    spice.figure("fine_step_min", min(row[4] for row in steps))
    spice.figure("fine_step_max", max(row[4] for row in steps))
    spice.figure("fine_steps", len(steps))
    # tuning curves at the calibrated codes, and the window's room at N = 24
    middle_freqs = {code: value for (code, fine), value in fine_freqs.items() if fine == 0}
    curves = ring.Sweep(corner, folder, name="tune", start_time=ring.SETTLED_START, cycles=TUNE_CYCLES,
                        settle=FINE_SETTLE, close_guess=True)
    curves.known = settled.known
    tuning = tuning_rows(curves, TUNE_RATIOS, middle_freqs)
    with open(folder / "tuning.csv", "w") as table:
        table.write("ndiv,ftrim,kvco,vctrl_v,next_vctrl_v,f_hz,next_f_hz,slope_over_chord\n")
        for ndiv in TUNE_RATIOS:
            for row in tuning[ndiv]["segments"]:
                table.write("%d,%d,%d,%.4f,%.4f,%.6e,%.6e,%.4f\n" % row)
    trip_low, trip_high = window.outer_trips(corner.vdd)

    spice.figure("window_top_room_mv", 1e3 * (tuning[24]["top"] - trip_high))
    spice.figure("window_bottom_room_mv", 1e3 * (trip_low - tuning[24]["bottom"]))
    for ndiv in TUNE_RATIOS:
        result = tuning[ndiv]
        spice.figure("tune%d_ftrim" % ndiv, result["ftrim"])
        spice.figure("tune%d_kvco" % ndiv, result["kvco"])
        spice.figure("tune%d_chord_mhz_v" % ndiv, result["chord"] / 1e6)
        spice.figure("tune%d_top_v" % ndiv, result["top"])
        spice.figure("tune%d_bottom_v" % ndiv, result["bottom"])
        spice.figure("tune%d_fine_step_mv" % ndiv, result["fine_mv"])

    # tracking steps against the window, at the calibrated N = 24 and N = 16 codes
    codes = {ndiv: (tuning[ndiv]["ftrim"], tuning[ndiv]["kvco"]) for ndiv in TUNE_RATIOS}
    codes.update(calibrated(curves, [n for n in STEP_RATIOS if n not in codes], middle_freqs))
    tracking = tracking_steps_mv(curves, steps, codes)
    inner_low, inner_high = window.inner_trips(corner.vdd)
    room = ring.step_room(1e3 * inner_low, 1e3 * inner_high, 1e3 * window.HYSTERESIS, tracking, UNDERSHOOT)
    spice.figure("window_step_room_mv", room)
    spice.figure("tracking_step_max_mv", max(abs(v) for v in tracking))
    for ndiv in STEP_RATIOS:
        spice.figure("step%d_ftrim" % ndiv, codes[ndiv][0])
        spice.figure("step%d_kvco" % ndiv, codes[ndiv][1])

    spice.figure("cpu_s", spice.cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print("ring bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
