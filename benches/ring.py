"""Ring bench: band coverage, overlap, Kvco and temperature hold of the vco."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from tintrim import ring, spice  # noqa: E402

LOW = 4.0e9
HIGH = 6.0e9
TARGET = 6.0e9  # N = 24
KVCO_CAL = 2    # calibrated KVCO code at N = 24
COLD, HOT = -40.0, 105.0


def band_range(sweep, low, high):
    """Codes whose bands meet low..high, with one beyond each end."""
    middle = sweep.corner.vdd / 2
    lower, upper = middle - ring.WINDOW, middle + ring.WINDOW
    anchors = [0, 32, 64, 96, ring.CODES - 1]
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


def main():
    corner = spice.Corner()
    folder = corner.dir

    # bands over the window at KVCO 0
    sweep = ring.Sweep(corner, folder, name="band")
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
    fastest = sweep([(0, 0, middle + ring.WINDOW)])[0]
    slowest = sweep([(ring.CODES - 1, 0, middle - ring.WINDOW)])[0]

    # temperature hold at the N = 24 band
    cold = ring.Sweep(corner, folder, temp=COLD, name="cold")
    hot = ring.Sweep(corner, folder, temp=HOT, name="hot")
    half_cold, shift_up = hold_point(cold, hot)
    half_hot, shift_down = hold_point(hot, cold)
    margin = 1e3 * ring.WINDOW - max(half_cold, half_hot) - max(abs(shift_up), abs(shift_down))

    spice.figure("cover_lo_ghz", cover_low / 1e9)
    spice.figure("cover_hi_ghz", cover_high / 1e9)
    spice.figure("overlap_min_pct", overlap)
    spice.figure("kvco_ghz_per_v", kvco / 1e9)
    spice.figure("band_code_6ghz", code)
    spice.figure("band_step_6ghz_mhz", step / 1e6)
    spice.figure("bands", len(bands))
    spice.figure("f_code0_ghz", fastest / 1e9)
    spice.figure("f_code127_ghz", slowest / 1e9)
    spice.figure("temp_hold_margin_mv", margin)
    spice.figure("temp_shift_mv", max(abs(shift_up), abs(shift_down)))
    spice.figure("temp_half_band_mv", max(half_cold, half_hot))
    spice.figure("cpu_s", spice.cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print("ring bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
