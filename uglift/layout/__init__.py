# ==============================================================
# __init__.py  Generator entry: build a cell at a pitch
# ==============================================================

from uglift import cells
from uglift.layout import feed, iso, lsdn, lsup, stack
from uglift.layout.devices import LayoutError

BUILDERS = {"lsup": lsup.build, "lsdn": lsdn.build, "iso_lo": iso.build, "iso_feed": feed.build,
            "lsstk_n2": stack.build_shifter, "lsstk_bias_n2": stack.build_bias}


def build(name, k):
    """Return the Geometry of a cell at pitch k."""
    try:
        table = cells.cell(name)
    except KeyError as error:
        raise LayoutError(error.args[0]) from None
    return BUILDERS[table["topology"]](name, k)
