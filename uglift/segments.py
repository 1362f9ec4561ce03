# ==============================================================
# segments.py  Stage count of the stacked shifter against VDDH
# ==============================================================
"""Estimate of the worst thin-oxide voltage in lsstk_nN.

On a pull-down edge each pair NMOS drops its source to its tap less the
Vgs it needs for the input current, while its drain still sits at the
level of the high state.  Over N + 1 segments these limits add up to
VDDH plus N such Vgs, shared by the N + 1 devices in series, so the
worst device sees about (VDDH + N Vgs) / (N + 1).  With the Vgs of the
sizing in the cell table this gives 1.43 V for N = 2 at 3.3 V, against
1.45 V from the stress bench of the schematic at tt."""

from uglift import tech

# Vgs of a pair NMOS at the current of the input stage, tt
PAIR_VGS_V = 0.5

# A segment must turn the cross-coupled latch fully on: a threshold of
# the sg13_lv PMOS (about 0.45 V) and margin.
LEAST_SEGMENT_V = 0.6

RATING_V = tech.RATING_V["lv"]


class SegmentError(ValueError):
    """A stage count or VDDH that no stacked shifter can be built for."""


def estimate(vddh, pairs):
    """Estimated worst |Vds| or |Vgs| of a stacked device, in volts."""
    check(vddh, pairs)
    return (vddh + pairs * PAIR_VGS_V) / (pairs + 1)


def least_pairs(vddh):
    """The smallest stage count whose estimate holds the rating."""
    pairs = 1
    while (vddh + pairs * PAIR_VGS_V) / (pairs + 1) > RATING_V:
        pairs += 1
        if vddh / (pairs + 1) < LEAST_SEGMENT_V:
            raise SegmentError(f"no stage count holds {RATING_V} V at VDDH = {vddh:g} V "
                               f"before a segment falls under {LEAST_SEGMENT_V} V")
    return pairs


def check(vddh, pairs):
    """Refuse a stage count below 1 or a segment too small for the latch."""
    if not isinstance(pairs, int) or pairs < 1:
        raise SegmentError(f"the stage count N must be a whole number of at least 1, got {pairs}")
    if vddh <= 0:
        raise SegmentError(f"VDDH must be positive, got {vddh:g} V")
    segment = vddh / (pairs + 1)
    if segment < LEAST_SEGMENT_V:
        raise SegmentError(f"N = {pairs} at VDDH = {vddh:g} V leaves segments of {segment:.3f} V, "
                           f"under the {LEAST_SEGMENT_V} V that the latch needs to switch")


def warning(vddh, pairs):
    """A line for a stage count whose estimate exceeds the rating, or None."""
    worst = estimate(vddh, pairs)
    if worst <= RATING_V:
        return None
    return (f"N = {pairs} at VDDH = {vddh:g} V: the worst stacked device is estimated at "
            f"{worst:.2f} V, above the {RATING_V} V rating; N = {least_pairs(vddh)} is the "
            f"least that holds. The cell is built, and its stress rows judge it.")
