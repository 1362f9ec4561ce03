# ==============================================================
# __init__.py  Generator entry: build a cell at a pitch
# ==============================================================

from uglift import cells
from uglift.layout import feed, frame, insets, iso, lsdn, lsup, stack
from uglift.layout.devices import LayoutError

BUILDERS = {"lsup": lsup.build, "lsdn": lsdn.build, "iso_lo": iso.build, "iso_feed": feed.build,
            "lsstk_n2": stack.build_shifter, "lsstk_bias_n2": stack.build_bias}


def build(name, k):
    """Return the Geometry of a cell at pitch k, once its side edges keep
    the insets of its frame."""
    try:
        table = cells.cell(name)
    except KeyError as error:
        raise LayoutError(error.args[0]) from None
    geometry = BUILDERS[table["topology"]](name, k)

    # The stack frame has no edge insets.  Its oxide zone and VDDH band
    # run past both side edges, and a stack column places its bias slice
    # and shifters in one fixed order, never beside other slices.
    if table["frame"] != "stack":
        insets.check(geometry, frame.make(table["frame"], k))
    return geometry
