# ==============================================================
# feed.py  Feed-through slice of the iso row
# ==============================================================
"""iso_feed: the iso frame's rails, ties and NWell with one Metal2 wire
on the pin track from the bottom edge to the top edge.  It sits above
a down channel, where the wire carries the shifter's X up through the
iso row to the core."""

from uglift import tech
from uglift.layout import frame as frames
from uglift.layout.devices import LayoutError

R = tech.RULES

# Track at the least pitch, the one of lsdn_x1's pins and iso_lo_x1's X
TRACK = 8
LEAST_K = 10

# VDDL tie in the NWell band, two tracks inside either side edge, so a
# neighbour's PMOS implant keeps pSD.d from it
TIE_Y = (240, 640)
TIE_INSET = 2 * tech.TRACK


def build(name, k):
    _, frame = frames.start(name, "iso_feed", k, LEAST_K)
    x = frame.moved_track(TRACK)

    tie = (TIE_INSET, TIE_Y[0], frame.width - TIE_INSET, TIE_Y[1])
    if tie[2] - tie[0] < R["Cnt.a"] + 2 * R["Cnt.c"]:
        raise LayoutError(f"{name}: no room for the VDDL tie")
    cell = frames.draw(frame, name, tie)

    cell.pin("A", "m2", x - R["Mn.a"] // 2, 0, x + R["Mn.a"] // 2, frame.height)
    return cell
