# ==============================================================
# tall_frame.py  Deliberately bad pair: lsup_x1 beside a taller frame
# ==============================================================
# Deliberate test case: the right-hand slice is a shifter frame drawn
# 0.42 um taller than the frame allows, so its VDDL rail sits at 10.86
# to 11.34 um against lsup_x1's 10.44 to 10.92 um.  Both rails carry
# VDDL, and the abutment check must still fail the pair.

import dataclasses

from uglift import tech
from uglift.layout import build, frame as frames
from uglift.layout.geometry import Geometry

GROWTH = tech.ROW_GRID


def geometry(growth=GROWTH):
    """lsup_x1 at k = 10 with a frame-only slice, growth taller, on its right."""
    left = build("lsup_x1", 10)
    normal = frames.make("shifter", 10)
    height = normal.height + growth
    tall = dataclasses.replace(normal, height=height, lv_nwell=(normal.lv_nwell[0], height))
    right = frames.draw(tall, "tall", (3940, height - 540, 4530, height - 240), (620, 5120, 4180, 5420))

    pair = Geometry("tall_frame")
    pair.add(left)
    pair.add(right, left.size[0], 0)
    pair.size = (left.size[0] + right.size[0], height)
    return pair
