# ==============================================================
# activ_inside_inset.py  Deliberately bad slice: lsup_x1, MPO moved
# ==============================================================
# Deliberate test case: a copy of lsup_x1 at k = 10 whose output PMOS
# Activ sits 0.60 um from the right edge instead of 0.70 um.  P+ Activ
# in the VDDH band keeps 0.62 um (NW.c1), so the edge inset check must
# fail the slice, although the Activ stays well outside the 0.27 um that
# other Activ keeps.

import copy

from uglift.layout import build, frame as frames

K = 10
DISTANCE = 600


def geometry(distance=DISTANCE):
    """The copy of lsup_x1 with its output PMOS Activ moved to distance
    from the right edge, and the shifter frame at k = 10."""
    frame = frames.make("shifter", K)
    cell = copy.deepcopy(build("lsup_x1", K))

    # MPO is the Activ of the VDDH band that reaches furthest right
    band = frame.hv_nwell
    rows = [index for index, (layer, _, y0, _, y1) in enumerate(cell.rects)
            if layer == "activ" and band[0] <= y0 and y1 <= band[1]]
    index = max(rows, key=lambda row: cell.rects[row][3])
    layer, x0, y0, x1, y1 = cell.rects[index]
    move = frame.width - distance - x1
    cell.rects[index] = (layer, x0 + move, y0, x1 + move, y1)
    return cell, frame
