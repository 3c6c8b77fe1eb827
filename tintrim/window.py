"""The tracking window on C1's top plate: thresholds, comparator offset and hysteresis."""

# thresholds as fractions of vdd, taps of the filter's ladder (vdd/2 -+ 3 vdd/14)
LOW = 0.5 - 3 / 14
HIGH = 0.5 + 3 / 14

# vwin is not on transistors yet: its 3-sigma offset is the architecture's budget for this window
OFFSET_3SIGMA = 15e-3
HYSTERESIS = 5e-3


def thresholds(vdd):
    """(low, high) threshold voltages at supply vdd."""
    return LOW * vdd, HIGH * vdd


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
