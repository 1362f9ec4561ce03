# ==============================================================
# iso_over_lsdn.py  Deliberately bad pair: iso_lo_x1 over lsdn_x1
# ==============================================================
# Deliberate test case: lsdn_x1 sends X up its pin track, where
# iso_lo_x1 directly above sends its own X down, so two outputs meet
# (design review, finding 23).  Rails, wells and Metal2 spans all match,
# and only the pin directions tell the pair from iso_lo_x1 over lsup_x1.

from uglift.layout import build
from uglift.layout.geometry import Geometry

K = 10


def geometry(lower="lsdn_x1", upper="iso_lo_x1"):
    """UPPER placed directly above LOWER at k = 10, and both slices by
    the lower left corner of their frames."""
    below, above = build(lower, K), build(upper, K)
    pair = Geometry(f"{upper}_over_{lower}")
    pair.add(below)
    pair.add(above, 0, below.size[1])
    pair.size = (below.size[0], below.size[1] + above.size[1])
    return pair, {(0, 0): below, (0, below.size[1]): above}
