# ==============================================================
# input_slice.py  Iso-frame slice with an input at its bottom edge
# ==============================================================
# Test case: a frame-only iso slice whose one pin, B, takes an input
# from the bottom edge on track 8, where a shifter below sends X up
# (lsdn_x1) or takes A (lsup_x1).  No cell of the library takes an input
# there yet, so this one stands in for one, with a LEF written by hand.

from uglift import tech
from uglift.layout import build, frame as frames
from uglift.layout.geometry import Geometry

K = 10
TRACK = 8
PIN_TOP = 1000
TIE = (4250, 240, 4560, 640)

LEF = """VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO input_slice
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN input_slice 0 0 ;
  SIZE {width} BY {height} ;
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT {x0} 0.000 {x1} {top} ;
    END
  END B
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 {width} 0.480 ;
    END
  END VDDL
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 {rail} {width} {height} ;
    END
  END VSS
END input_slice

END LIBRARY
"""


def slice_geometry():
    """The slice at k = 10: the iso frame and the B wire."""
    frame = frames.make("iso", K)
    g = frames.draw(frame, "input_slice", TIE)
    x = TRACK * tech.TRACK
    g.pin("B", "m2", x - tech.RULES["Mn.a"] // 2, 0, x + tech.RULES["Mn.a"] // 2, PIN_TOP)
    return g


def lef_text():
    frame = frames.make("iso", K)
    x = TRACK * tech.TRACK
    half = tech.RULES["Mn.a"] // 2

    def um(nm):
        return f"{nm / 1000:.3f}"

    return LEF.format(width=um(frame.width), height=um(frame.height), x0=um(x - half),
                      x1=um(x + half), top=um(PIN_TOP), rail=um(frame.height - tech.RAIL))


def geometry(lower):
    """The slice directly above LOWER at k = 10, and the lower slice."""
    below, above = build(lower, K), slice_geometry()
    pair = Geometry(f"input_slice_over_{lower}")
    pair.add(below)
    pair.add(above, 0, below.size[1])
    pair.size = (below.size[0], below.size[1] + above.size[1])
    return pair, below
