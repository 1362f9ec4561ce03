# ==============================================================
# devices.py  MOS stacks, substrate and well taps, vias
# ==============================================================
"""Device stacks for sg13_lv and sg13_hv MOS, ntap1 and ptap1, and via
stacks.  A stack is drawn with its Activ lower left corner at the
origin, gates vertical and fingers along x."""

from dataclasses import dataclass, field

from uglift import tech
from uglift.layout.geometry import Geometry

R = tech.RULES


class LayoutError(ValueError):
    """A request the generator refuses."""


def snap_down(value):
    return (int(value) // tech.GRID) * tech.GRID


def snap_up(value):
    return -((-int(value)) // tech.GRID) * tech.GRID


# --------------------------------------------------------------
# length rules
# --------------------------------------------------------------

def check_length(name, model, l, high):
    """Refuse a channel length below the device class rule."""
    if model not in tech.DEVICES:
        raise LayoutError(f"{name}: unknown device model '{model}'")
    spec = tech.DEVICES[model]
    if high and spec["l_high"] is None:
        raise LayoutError(f"{name}: {model} is thin oxide and its gate can't see more than 1.2 V")
    least = spec["l_high"] if high else spec["l_low"]
    if l < least:
        swing = "more than 1.2 V" if high else "at most 1.2 V"
        raise LayoutError(
            f"{name}: {model} with a gate that sees {swing} needs L >= {least / 1000:.2f} um, "
            f"got {l / 1000:.3f} um")


# --------------------------------------------------------------
# MOS stack
# --------------------------------------------------------------

@dataclass
class Stack:
    """One drawn MOS stack and the places its terminals can be reached."""
    geometry: Geometry
    model: str
    width: int                      # Activ extent along x
    finger: int                     # Activ extent along y (one finger's W)
    columns: list = field(default_factory=list)   # (x0, x1, y0, y1) of each S/D Metal1 strip
    gates: list = field(default_factory=list)     # (x0, x1) of each gate
    pads: list = field(default_factory=list)      # (x0, y0, x1, y1) of each gate Metal1 pad

    @property
    def thick(self):
        return tech.DEVICES[self.model]["cls"] == "hv"

    @property
    def ptype(self):
        return tech.DEVICES[self.model]["type"] == "p"


def contact_row(start, length, size=None, space=None):
    """Positions of contacts along one axis, centred in [start, start+length]."""
    size = size or R["Cnt.a"]
    space = space or R["Cnt.b"]
    count = max(1, (length - size) // (size + space) + 1)
    span = count * size + (count - 1) * space
    first = start + snap_down((length - span) // 2)
    return [first + i * (size + space) for i in range(count)]


def pitch_of(l):
    """Centre distance of two S/D columns across one gate."""
    return R["Cnt.a"] + 2 * R["Cnt.f"] + l


def stack_width(l, nf):
    return 2 * R["Cnt.c"] + R["Cnt.a"] + nf * pitch_of(l)


def mos(name, model, w, l, nf=1, high=False, pads=None, oxide=True):
    """A MOS stack.  pads lists, for each gate, 'top', 'bottom' or None.

    A thick-oxide stack draws its own ThickGateOx unless oxide is false,
    for a stack placed in a band that a frame covers."""
    check_length(name, model, l, high)
    if nf < 1:
        raise LayoutError(f"{name}: finger count must be at least 1, got {nf}")
    if w % nf:
        raise LayoutError(f"{name}: W = {w} nm doesn't split into {nf} equal fingers")
    finger = w // nf
    if finger % tech.GRID:
        raise LayoutError(f"{name}: finger width {finger} nm is off the grid")
    if finger < R["Cnt.a"] + 2 * R["Cnt.c"]:
        raise LayoutError(f"{name}: finger width {finger} nm is too narrow for a contact")
    pads = pads or ["top"] * nf
    if len(pads) != nf:
        raise LayoutError(f"{name}: {nf} fingers but {len(pads)} pad places")

    g = Geometry(name)
    width = stack_width(l, nf)
    stack = Stack(g, model, width, finger)
    g.rect("activ", 0, 0, width, finger)

    # source and drain columns
    rows = contact_row(R["Cnt.c"], finger - 2 * R["Cnt.c"])
    for i in range(nf + 1):
        x0 = R["Cnt.c"] + i * pitch_of(l)
        for y in rows:
            g.rect("cont", x0, y, x0 + R["Cnt.a"], y + R["Cnt.a"])
        y0 = rows[0] - R["M1.c1"]
        y1 = rows[-1] + R["Cnt.a"] + R["M1.c1"]
        g.rect("m1", x0, y0, x0 + R["Cnt.a"], y1)
        stack.columns.append((x0, x0 + R["Cnt.a"], y0, y1))

    # gates and their contact pads
    for i in range(nf):
        x0 = R["Cnt.c"] + R["Cnt.a"] + R["Cnt.f"] + i * pitch_of(l)
        x1 = x0 + l
        stack.gates.append((x0, x1))
        bottom, top = -R["Gat.c"], finger + R["Gat.c"]
        centre = (x0 + x1) // 2
        half = max(l, R["Cnt.a"] + 2 * R["Cnt.d"]) // 2
        if pads[i] == "top":
            c0 = finger + PAD_GAP
            g.rect("poly", centre - half, c0 - R["Cnt.d"], centre + half, c0 + R["Cnt.a"] + R["Cnt.d"])
            top = c0
        elif pads[i] == "bottom":
            c0 = -PAD_GAP - R["Cnt.a"]
            g.rect("poly", centre - half, c0 - R["Cnt.d"], centre + half, c0 + R["Cnt.a"] + R["Cnt.d"])
            bottom = c0
        g.rect("poly", x0, bottom, x1, top)
        if pads[i] in ("top", "bottom"):
            half_cont = R["Cnt.a"] // 2
            g.rect("cont", centre - half_cont, c0, centre + half_cont, c0 + R["Cnt.a"])
            pad = g.rect("m1", centre - half_cont - R["M1.c1"], c0, centre + half_cont + R["M1.c1"], c0 + R["Cnt.a"])
            stack.pads.append(pad)
        else:
            stack.pads.append(None)

    # implant and oxide
    if stack.ptype:
        along = R["pSD.i1"] if stack.thick else R["pSD.i"]
        g.rect("psd", -R["pSD.c"], -along, width + R["pSD.c"], finger + along)
    if stack.thick and oxide:
        g.rect("tgo", -R["TGO.a"], -R["TGO.c"], width + R["TGO.a"], finger + R["TGO.c"])
    return stack


# Gate contact distance above the Activ edge.  The pad's Metal1 must
# clear the S/D strips, which stop 20 nm short of the Activ edge.
PAD_GAP = R["M1.b"] - (R["Cnt.c"] - R["M1.c1"])
assert PAD_GAP >= R["Cnt.e"]


# --------------------------------------------------------------
# taps
# --------------------------------------------------------------

def _tap(name, x0, y0, x1, y1):
    g = Geometry(name)
    g.rect("activ", x0, y0, x1, y1)
    xs = contact_row(x0 + R["Cnt.c"], x1 - x0 - 2 * R["Cnt.c"])
    ys = contact_row(y0 + R["Cnt.c"], y1 - y0 - 2 * R["Cnt.c"])
    for x in xs:
        for y in ys:
            g.rect("cont", x, y, x + R["Cnt.a"], y + R["Cnt.a"])
    g.rect("m1", xs[0] - R["M1.c1"], ys[0], xs[-1] + R["Cnt.a"] + R["M1.c1"], ys[-1] + R["Cnt.a"])
    return g


def ptap1(x0, y0, x1, y1, psd_margin=R["pSD.c"]):
    """Substrate tie: P+ Activ with its pSD."""
    g = _tap("ptap1", x0, y0, x1, y1)
    g.rect("psd", x0 - psd_margin, y0 - psd_margin, x1 + psd_margin, y1 + psd_margin)
    return g


def ntap1(x0, y0, x1, y1):
    """NWell tie: N+ Activ, to be placed inside its NWell."""
    return _tap("ntap1", x0, y0, x1, y1)


# --------------------------------------------------------------
# vias
# --------------------------------------------------------------

def via1(x, y, horizontal=True, m1_length=None, m2_length=None):
    """Via1 centred at (x, y) with its Metal1 and Metal2 pads.

    The pads run along x when horizontal is true.  A length stretches a
    pad along that axis, to meet the least metal area where the pad is
    not part of a longer wire."""
    g = Geometry("via1")
    a = R["V1.a"]
    x0, y0 = snap_down(x - a // 2), snap_down(y - a // 2)
    g.rect("via1", x0, y0, x0 + a, y0 + a)
    _pad(g, "m1", x0, y0, a, R["V1.c"], R["V1.c1"], horizontal, R["M1.a"], m1_length)
    _pad(g, "m2", x0, y0, a, R["Vn.c"], R["Mn.c1"], horizontal, R["Mn.a"], m2_length)
    return g


def via2(x, y, horizontal=True, m2_length=None, m3_length=None):
    g = Geometry("via2")
    a = R["Vn.a"]
    x0, y0 = snap_down(x - a // 2), snap_down(y - a // 2)
    g.rect("via2", x0, y0, x0 + a, y0 + a)
    _pad(g, "m2", x0, y0, a, R["Vn.c"], R["Mn.c1"], horizontal, R["Mn.a"], m2_length)
    _pad(g, "m3", x0, y0, a, R["Vn.c"], R["Mn.c1"], horizontal, R["Mn.a"], m3_length)
    return g


def via3(x, y, horizontal=True, m3_length=None, m4_length=None):
    g = Geometry("via3")
    a = R["Vn.a"]
    x0, y0 = snap_down(x - a // 2), snap_down(y - a // 2)
    g.rect("via3", x0, y0, x0 + a, y0 + a)
    _pad(g, "m3", x0, y0, a, R["Vn.c"], R["Mn.c1"], horizontal, R["Mn.a"], m3_length)
    _pad(g, "m4", x0, y0, a, R["Vn.c"], R["Mn.c1"], horizontal, R["Mn.a"], m4_length)
    return g


def _pad(g, layer, x0, y0, a, side, end, horizontal, least, length):
    side = max(side, snap_up((least - a) / 2))
    end = max(end, snap_up(((length or 0) - a) / 2))
    if horizontal:
        g.rect(layer, x0 - end, y0 - side, x0 + a + end, y0 + a + side)
    else:
        g.rect(layer, x0 - side, y0 - end, x0 + a + side, y0 + a + end)


# --------------------------------------------------------------
# placement helpers
# --------------------------------------------------------------

def move(column, dx, dy):
    """A stack column (x0, x1, y0, y1) moved by (dx, dy)."""
    x0, x1, y0, y1 = column
    return (x0 + dx, x1 + dx, y0 + dy, y1 + dy)


def move_box(box, dx, dy):
    """A box (x0, y0, x1, y1) moved by (dx, dy)."""
    x0, y0, x1, y1 = box
    return (x0 + dx, y0 + dy, x1 + dx, y1 + dy)


def m2_wire(g, x, y0, y1):
    """A vertical Metal2 wire of least width centred on x."""
    g.rect("m2", x - R["Mn.a"] // 2, y0, x + R["Mn.a"] // 2, y1)


def poly_contact(g, x, y):
    """A gate contact centred on x, its lower edge at y, with its poly pad."""
    half = R["Cnt.a"] // 2
    g.rect("cont", x - half, y, x + half, y + R["Cnt.a"])
    g.rect("poly", x - half - R["Cnt.d"], y - R["Cnt.d"], x + half + R["Cnt.d"], y + R["Cnt.a"] + R["Cnt.d"])
