# ==============================================================
# lsdn.py  Down-shifter slice: thin latch set and reset from A
# ==============================================================
"""lsdn: an sg13_hv NMOS sets a thin cross-coupled latch on VDDL from
A, an sg13_hv pass NMOS with its gates on VDDL resets it by pulling b
down to A, and an sg13_lv inverter drives X from an.

Floor plan, from the VSS rail up: the thick row in the frame's
ThickGateOx band (MNH, then MNP as two fingers A | b | A), the VDDH
band with its tie under the strap, the thin NMOS row (MNB, MNL as two
fingers, MNO) between the two NWells, and in the VDDL band MPB left of
the frame's VDDL ThickGateOx zone and MPL under MPO right of it.  The
PMOS are turned so their gates run along x, because the zone leaves
too little width for them side by side.  MPL and MPO share their VDDL
row.

A stays in the thick row: it enters on its pin track at the bottom
edge and runs under the row to the MNH gate and the MNP sources.  an
and b leave the row on their own tracks, clear of A and with VSS
tracks between.  X leaves on the pin track at the top edge.  Metal2
runs only on tracks.
"""

from uglift import tech
from uglift.layout import devices, frame as frames
from uglift.layout.devices import PAD_GAP, LayoutError, mos
from uglift.layout.geometry import Geometry

R = tech.RULES

# --------------------------------------------------------------
# floor plan
# --------------------------------------------------------------

# Tracks at the least pitch.  A wider pitch moves them by whole tracks.
TRACKS = {
    "an": 1,        # MNH drain up to the latch
    "VSS_MNB": 2,   # MNB source down to the rail
    "VSS_MNH": 3,   # MNH source down to the rail
    "VDDH": 4,      # VDDH tie up to the strap
    "VSS_MNL": 5,   # MNL source down to the rail
    "b": 6,         # MNP drain up to the latch
    "VDDL": 7,      # rail down to the PMOS row and the MNP gates
    "pin": 8,       # A at the bottom edge and X at the top edge
    "VSS_MNO": 9,   # MNO source down to the rail
}
LEAST_K = 10

THICK_Y = 1300          # bottom of the thick NMOS Activ
A_Y = 810               # centre of the A wire under the thick row
THIN_N_Y = 7850         # bottom of the thin NMOS Activ
THIN_P_Y = 8970         # bottom of the thin PMOS Activ
PMOS_X = 3140           # left edge of the turned MPL and MPO
VDDH_TIE = (860, 5120, 4180, 5420)
TIE_HEIGHT = 300
VIA_HALF = R["V1.a"] // 2 + R["V1.c"]
M1_AREA_LENGTH = 430    # a lone via pad this long meets M1.d
M2_AREA_LENGTH = 720    # and this long, M2.d

# Pull the gate pad of a turned stack this far out from its Activ.
PAD_REACH = PAD_GAP + R["Cnt.a"] + R["Cnt.d"]
ACT_EXTENSION = 230     # Act.c, drain and source past the gate


def _stack(table, device, pads, oxide=True):
    size = table["devices"][device]
    return mos(device, size["model"], size["w"], size["l"], size["nf"], size["high"], pads, oxide)


def _middle(column):
    return (column[2] + column[3]) // 2


def build(name, k):
    table, frame = frames.start(name, "lsdn", k, LEAST_K)
    shift = frame.offset

    def track(key):
        return frame.moved_track(TRACKS[key])

    g = Geometry(name)
    half = R["Cnt.a"] // 2
    pin_x = track("pin")
    right_edge = frame.width - frames.EDGE_ACTIV - shift
    zone = frame.lv_tgo

    # ----------------------------------------------------------
    # thick row
    # ----------------------------------------------------------

    # set device: an | A | VSS, gate pad under the row
    mnh = _stack(table, "MNH", ["bottom"], oxide=False)
    hx = frames.EDGE_ACTIV + shift
    g.add(mnh.geometry, hx, THICK_Y)
    mnh_an, mnh_vss = [devices.move(c, hx, THICK_Y) for c in mnh.columns]
    mnh_pad = devices.move_box(mnh.pads[0], hx, THICK_Y)

    # pass device: A | VDDL | b | VDDL | A, gate pads over the row
    mnp = _stack(table, "MNP", ["top"] * table["devices"]["MNP"]["nf"], oxide=False)
    if len(mnp.columns) != 3:
        raise LayoutError(f"{name}: pass device MNP is drawn as two fingers, A | b | A")
    px = hx + mnh.width + R["Act.b"]
    if px + mnp.width > right_edge:
        raise LayoutError(f"{name}: pass device MNP doesn't fit the pitch")
    g.add(mnp.geometry, px, THICK_Y)
    mnp_a_left, mnp_b, mnp_a_right = [devices.move(c, px, THICK_Y) for c in mnp.columns]
    mnp_pads = [devices.move_box(p, px, THICK_Y) for p in mnp.pads]

    # ----------------------------------------------------------
    # thin NMOS row
    # ----------------------------------------------------------

    # MNB: b | an | VSS, gate pad under the row
    mnb = _stack(table, "MNB", ["bottom"])
    bx = frames.EDGE_ACTIV + shift
    g.add(mnb.geometry, bx, THIN_N_Y)
    mnb_b, mnb_vss = [devices.move(c, bx, THIN_N_Y) for c in mnb.columns]
    mnb_pad = devices.move_box(mnb.pads[0], bx, THIN_N_Y)

    # MNL: an | b | VSS | b | an, its source on the VSS_MNL track
    mnl = _stack(table, "MNL", ["top"] * table["devices"]["MNL"]["nf"])
    if len(mnl.columns) != 3:
        raise LayoutError(f"{name}: latch NMOS MNL is drawn as two fingers, an | VSS | an")
    lx = track("VSS_MNL") - half - mnl.columns[1][0]
    g.add(mnl.geometry, lx, THIN_N_Y)
    mnl_an_left, mnl_vss, mnl_an_right = [devices.move(c, lx, THIN_N_Y) for c in mnl.columns]
    mnl_pads = [devices.move_box(p, lx, THIN_N_Y) for p in mnl.pads]

    # MNO: X | an | VSS, its drain on the pin track
    mno = _stack(table, "MNO", ["bottom"])
    ox = pin_x - half - mno.columns[0][0]
    if ox + mno.width > right_edge:
        raise LayoutError(f"{name}: output NMOS doesn't fit the pitch")
    if lx < bx + mnb.width + R["Act.b"] or ox < lx + mnl.width + R["Act.b"]:
        raise LayoutError(f"{name}: the thin NMOS overlap at this pitch")
    g.add(mno.geometry, ox, THIN_N_Y)
    mno_x, mno_vss = [devices.move(c, ox, THIN_N_Y) for c in mno.columns]
    mno_pad = devices.move_box(mno.pads[0], ox, THIN_N_Y)

    # ----------------------------------------------------------
    # thin PMOS
    # ----------------------------------------------------------

    # MPB left of the zone, turned: b row, an gate, VDDL row.  Its pSD
    # reaches the slice edge, where it meets the MPO pSD of a neighbour.
    mpb = _stack(table, "MPB", ["top"])
    bpx = frames.EDGE_PACTIV_LV + shift
    if bpx + mpb.finger + PAD_REACH > zone[0] or bpx + mpb.finger + R["TGO.d"] > zone[0]:
        raise LayoutError(f"{name}: MPB doesn't fit left of the VDDL ThickGateOx zone")
    g.add(_turn(mpb.geometry), bpx, THIN_P_Y)
    g.rect("psd", shift, THIN_P_Y - R["pSD.c"], bpx, THIN_P_Y + mpb.width + R["pSD.c"])
    mpb_b, mpb_vddl = [devices.move_box(_turn_column(c), bpx, THIN_P_Y) for c in mpb.columns]
    mpb_pad = devices.move_box(_turn_box(mpb.pads[0]), bpx, THIN_P_Y)

    # MPL under MPO right of the zone, turned: an row, b gate, VDDL row,
    # an gate, X row
    pair = _latch_pair(name, _stack(table, "MPL", [None]), _stack(table, "MPO", ["bottom"]))
    if PMOS_X + shift - PAD_REACH < zone[2] or PMOS_X + shift - R["TGO.d"] < zone[2]:
        raise LayoutError(f"{name}: MPO is too close to the VDDL ThickGateOx zone")
    if PMOS_X + shift + pair.width > right_edge:
        raise LayoutError(f"{name}: MPO doesn't fit the pitch")
    g.add(pair.geometry, PMOS_X + shift, THIN_P_Y)
    row_an, row_vddl, row_x = [devices.move_box(r, PMOS_X + shift, THIN_P_Y) for r in pair.rows]
    pad_b, pad_an = [devices.move_box(p, PMOS_X + shift, THIN_P_Y) for p in pair.pads]
    g.rect("psd", PMOS_X + shift - R["pSD.i"], THIN_P_Y - R["pSD.c"],
           frame.width - shift, THIN_P_Y + pair.height + R["pSD.c"])

    # VDDL tie left of the zone, over MPB
    tie_y1 = frame.height - R["NW.e"]
    vddl_tie = (frames.EDGE_ACTIV + shift, tie_y1 - TIE_HEIGHT, zone[0] - R["TGO.b"], tie_y1)
    if THIN_P_Y + mpb.width + R["pSD.c"] + R["pSD.d1"] > vddl_tie[1]:
        raise LayoutError(f"{name}: the VDDL tie meets the MPB implant")

    # ----------------------------------------------------------
    # wiring: thick row
    # ----------------------------------------------------------

    a_low = A_Y - R["M1.a"] // 2

    # A: pin track under the row to the MNH gate and both MNP sources
    g.rect("m1", mnh_pad[0], a_low, mnp_a_right[1], a_low + R["M1.a"])
    g.rect("m1", mnh_pad[0], a_low, mnh_pad[2], mnh_pad[3])
    for column in (mnp_a_left, mnp_a_right):
        g.rect("m1", column[0], a_low, column[1], column[2])
    g.add(devices.via1(pin_x, A_Y))

    # VDDL: MNP gate pads joined, down their track from the rail
    vddl_x = track("VDDL")
    rail_mid = frame.height - tech.RAIL // 2
    gate_y = (mnp_pads[0][1] + mnp_pads[0][3]) // 2
    g.rect("m1", mnp_pads[0][0], mnp_pads[0][1], mnp_pads[-1][2], mnp_pads[-1][3])
    g.add(devices.via1(vddl_x, gate_y))
    g.add(devices.via1(vddl_x, rail_mid, horizontal=False))
    devices.m2_wire(g, vddl_x, gate_y, rail_mid)

    # an and b: drains up their tracks
    an_x, b_x = track("an"), track("b")
    g.add(devices.via1(an_x, _middle(mnh_an), horizontal=False))
    g.add(devices.via1(b_x, _middle(mnp_b), horizontal=False))

    # VSS: every NMOS source down its track to the rail
    low_vss = [("VSS_MNH", _middle(mnh_vss)), ("VSS_MNB", _middle(mnb_vss)),
               ("VSS_MNL", _middle(mnl_vss)), ("VSS_MNO", _middle(mno_vss))]
    for key, y in low_vss:
        x = track(key)
        g.add(devices.via1(x, y, horizontal=False, m1_length=M1_AREA_LENGTH))
        g.add(devices.via1(x, tech.RAIL // 2, horizontal=False))
        devices.m2_wire(g, x, tech.RAIL // 2, y)

    # ----------------------------------------------------------
    # wiring: latch
    # ----------------------------------------------------------

    # an: gate pads of MNB and MNO and the MNL drains along the bottom
    an_low_y = (mnb_pad[1] + mnb_pad[3]) // 2
    g.rect("m1", an_x, mnb_pad[1], mno_pad[2], mnb_pad[3])
    for column in (mnl_an_left, mnl_an_right):
        g.rect("m1", column[0], mnb_pad[1], column[1], column[2])
    g.add(devices.via1(an_x, an_low_y))

    # an: MPB gate across the zone to the MPO gate and the MPL drain
    an_high_y = (mpb_pad[1] + mpb_pad[3]) // 2
    g.rect("m1", an_x - VIA_HALF, mpb_pad[1], pad_an[2], mpb_pad[3])
    g.rect("m1", pad_an[0], row_an[1], pad_an[2], pad_an[3])
    g.rect("m1", pad_an[0], row_an[1], row_an[0], row_an[3])
    g.add(devices.via1(an_x, an_high_y))
    devices.m2_wire(g, an_x, _middle(mnh_an), an_high_y)

    # b: MNB drain up to the MPB drain
    g.rect("m1", mnb_b[0], mnb_b[3], mnb_b[1], mpb_b[3])

    # b: MNL gate pads, across from the MNB drain to the MPL gate
    b_low, b_high = mnl_pads[0][1], mnl_pads[0][3]
    g.rect("m1", mnb_b[0], b_low, pad_b[2], b_high)
    g.rect("m1", pad_b[0], b_low, pad_b[2], pad_b[3])
    b_y = (b_low + b_high) // 2
    g.add(devices.via1(b_x, b_y))
    devices.m2_wire(g, b_x, _middle(mnp_b), b_y)

    # VDDL: PMOS sources up to the rail
    rail = frame.height - tech.RAIL
    g.rect("m1", mpb_vddl[0], mpb_vddl[1], mpb_vddl[2], rail + 10)
    g.add(devices.via1(vddl_x, (row_vddl[1] + row_vddl[3]) // 2))

    # X: output drains on the pin track
    x_low = _middle(mno_x)
    x_high = (row_x[1] + row_x[3]) // 2
    g.add(devices.via1(pin_x, x_low, horizontal=False, m1_length=M1_AREA_LENGTH))
    g.add(devices.via1(pin_x, x_high))

    # VDDH: tie up to the strap
    vddh_tie = devices.move_box(VDDH_TIE, shift, 0)
    vx = track("VDDH")
    tie_y = (vddh_tie[1] + vddh_tie[3]) // 2
    g.add(devices.via1(vx, tie_y, horizontal=False, m2_length=M2_AREA_LENGTH))
    g.add(devices.via2(vx, tie_y, horizontal=False))

    # ----------------------------------------------------------
    # frame and pins
    # ----------------------------------------------------------

    cell = frames.draw(frame, name, vddl_tie, vddh_tie, lv_tgo=True)
    cell.add(g)
    a_top = A_Y + R["V1.a"] // 2 + R["Mn.c1"]
    cell.pin("A", "m2", pin_x - R["Mn.a"] // 2, 0, pin_x + R["Mn.a"] // 2, a_top)
    x_bottom = x_low - R["V1.a"] // 2 - R["Mn.c1"]
    cell.pin("X", "m2", pin_x - R["Mn.a"] // 2, x_bottom, pin_x + R["Mn.a"] // 2, frame.height)
    return cell


# --------------------------------------------------------------
# turned stacks
# --------------------------------------------------------------

def _turn(geometry):
    """A geometry mirrored about its diagonal, so the gates run along x."""
    turned = Geometry(geometry.name)
    for layer, x0, y0, x1, y1 in geometry.rects:
        turned.rect(layer, y0, x0, y1, x1)
    return turned


def _turn_column(column):
    """A stack column (x0, x1, y0, y1) as the box of its turned row."""
    x0, x1, y0, y1 = column
    return (y0, x0, y1, x1)


def _turn_box(box):
    x0, y0, x1, y1 = box
    return (y0, x0, y1, x1)


class _Pair:
    def __init__(self, geometry, width, height, rows, pads):
        self.geometry, self.width, self.height = geometry, width, height
        self.rows, self.pads = rows, pads


def _latch_pair(name, lower, upper):
    """MPL and MPO sharing their middle column, drawn with gates along y
    and then turned.  Its rows run an, VDDL, X from the bottom, the MPL
    gate pad lies right of the pair and the MPO gate pad left of it.

    The shared column keeps the MPL contacts, which lie within both
    Activ.  MPL is drawn without a pad.  Its gate runs on past the wider
    MPO Activ to a contact placed here, and the MPO Activ steps back from
    that gate by Gat.d."""
    if lower.finger > upper.finger:
        raise LayoutError(f"{name}: MPL must be no wider than MPO, which it shares a row with")
    offset = lower.columns[1][0] - upper.columns[0][0]
    shared = upper.columns[0]
    g = Geometry(name + "_pmos")
    for layer, x0, y0, x1, y1 in lower.geometry.rects:
        if layer != "psd":
            g.rect(layer, x0, y0, x1, y1)
    for layer, x0, y0, x1, y1 in upper.geometry.rects:
        if layer in ("psd", "activ"):
            continue
        if layer in ("cont", "m1") and x0 >= shared[0] and x1 <= shared[1]:
            continue
        g.rect(layer, x0 + offset, y0, x1 + offset, y1)

    # upper Activ, stepped back from the lower gate
    length = offset + upper.width
    gate_x0, gate_x1 = lower.gates[0]
    step_x = gate_x1 + R["Gat.d"]
    if offset + upper.gates[0][0] - step_x < ACT_EXTENSION:
        raise LayoutError(f"{name}: the MPO Activ steps back too far for its source")
    g.rect("activ", offset, 0, length, lower.finger)
    g.rect("activ", step_x, 0, length, upper.finger)

    # lower gate pad, past the upper Activ
    centre = (gate_x0 + gate_x1) // 2
    half = R["Cnt.a"] // 2
    contact_y = upper.finger + R["Gat.d"] + R["Cnt.d"]
    g.rect("poly", gate_x0, lower.finger, gate_x1, contact_y)
    devices.poly_contact(g, centre, contact_y)
    pad = g.rect("m1", centre - half - R["M1.c1"], contact_y,
                 centre + half + R["M1.c1"], contact_y + R["Cnt.a"])

    rows = [lower.columns[0], lower.columns[1], devices.move(upper.columns[1], offset, 0)]
    pads = [pad, devices.move_box(upper.pads[0], offset, 0)]
    return _Pair(_turn(g), upper.finger, length, [_turn_column(r) for r in rows],
                 [_turn_box(p) for p in pads])

