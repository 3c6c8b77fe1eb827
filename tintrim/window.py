"""The tracking window on C1's top plate and the hold taps: thresholds, taps, offset and hysteresis."""

# fractions of vdd, taps of the filter's ladder
# thresholds about the calibration chord, where the ring's slope stays within about 2:1
LOW = 0.5 - 1 / 14
HIGH = 0.5 + 1 / 14
# the window's frequency centre lies below its middle, because the ring tunes faster low down
HOLD = 0.5 - 1 / 56
# about half a fine step of vctrl above the hold, so the fine decisions pick the nearest position
FINE = 0.5
# the gain calibration's two taps, as before
CAL_LOW = 0.5 - 1 / 14
CAL_HIGH = 0.5 + 1 / 14

# vwin is not on transistors yet: its 3-sigma offset is the budget of a window this narrow
OFFSET_3SIGMA = 8e-3
HYSTERESIS = 5e-3


def thresholds(vdd):
    """(low, high) threshold voltages at supply vdd."""
    return LOW * vdd, HIGH * vdd


def taps(vdd):
    """Hold voltages by vtap code: 00 hold, 01 and 10 the gain calibration's, 11 fine."""
    return {0: HOLD * vdd, 1: CAL_LOW * vdd, 2: CAL_HIGH * vdd, 3: FINE * vdd}


def outer_trips(vdd):
    """Furthest C1 voltages at which each comparator may still not have tripped, (low, high).

    The loop can sit there for as long as the temperature drifts, so the loop's gain is judged
    there: the threshold moved outward by the 3-sigma offset and the hysteresis.
    """
    low, high = thresholds(vdd)
    return low - OFFSET_3SIGMA - HYSTERESIS, high + OFFSET_3SIGMA + HYSTERESIS


def inner_trips(vdd):
    """Nearest C1 voltages at which each comparator may already trip, (low, high)."""
    low, high = thresholds(vdd)
    return low + OFFSET_3SIGMA, high - OFFSET_3SIGMA
