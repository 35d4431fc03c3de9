"""Column code law"""

KNEE_COUNT = 512
PEDESTAL = 16
OFFSET_FULL = 128
FULL_CODE = 1023


def law_value(count, knee):
    """Counts by one below the switch at K + k, by two from it: n, or 2n - K - k."""
    switch = KNEE_COUNT + knee
    return count if count < switch else 2 * count - switch


def offset_code(count):
    """Offset conversion: the trip count; None (never tripped) gives the full window."""
    return OFFSET_FULL if count is None else count


def output_code(offset_count, signal_count, knee):
    """Signal value less the offset code plus the pedestal, clamped to 0..1023.

    A count is the counter's value at the first low synchronised sample of its
    window; 0 means the comparator was already low at the first count, and None
    means it never tripped. A signal that never trips gives full scale and one
    low at the first count gives zero.
    """
    if signal_count is None:
        return FULL_CODE
    if signal_count == 0:
        return 0
    difference = law_value(signal_count, knee) - offset_code(offset_count) + PEDESTAL
    return min(max(difference, 0), FULL_CODE)
