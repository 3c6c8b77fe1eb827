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

# the window comparators as their bench measures them at every corner and temperature end: a
# 3-sigma offset of 7.25 mV at most (its row holds it to the 8 mV budget of a window this narrow),
# a trip up to 13.85 mV beyond the threshold (mean + 3 sigma, ff_cold and -40 C), and a
# hysteresis of up to 17.9 mV, centred on the threshold, at -40 C
OFFSET_3SIGMA = 8e-3
TRIP_BEYOND = 14e-3
HYSTERESIS = 18e-3


def thresholds(vdd):
    """(low, high) threshold voltages at supply vdd."""
    return LOW * vdd, HIGH * vdd


def taps(vdd):
    """Hold voltages by vtap code: 00 hold, 01 and 10 the gain calibration's, 11 fine."""
    return {0: HOLD * vdd, 1: CAL_LOW * vdd, 2: CAL_HIGH * vdd, 3: FINE * vdd}


def outer_trips(vdd):
    """Furthest C1 voltages at which each comparator may still not have tripped, (low, high).

    The loop can sit there for as long as the temperature drifts, so the loop's gain is judged
    there: the threshold moved outward by the furthest trip the comparators' bench measures.
    """
    low, high = thresholds(vdd)
    return low - TRIP_BEYOND, high + TRIP_BEYOND


def inner_trips(vdd):
    """Nearest C1 voltages at which each comparator may already trip, (low, high)."""
    low, high = thresholds(vdd)
    return low + OFFSET_3SIGMA, high - OFFSET_3SIGMA
