# ==============================================================
# lsup.py  Cross-coupled up-shifter slice
# ==============================================================
"""lsup: sg13_lv input inverter, sg13_hv pull-downs, cross-coupled
sg13_hv latch and sg13_hv output inverter, in the shifter frame.

Floor plan, from the VSS rail up: the thick-oxide NMOS row (pull-down
pair and output NMOS), a Metal1 channel, the VDDH NWell row (latch pair
and output PMOS) with its tie under the VDDH strap, the thin-oxide
NMOS of the input inverter between the two NWells, and the input PMOS
in the VDDL NWell under the VDDL rail.  Metal2 runs only on tracks.
"""

from uglift import tech
from uglift.layout import devices, frame as frames
from uglift.layout.devices import LayoutError, mos
from uglift.layout.geometry import Geometry

R = tech.RULES

# --------------------------------------------------------------
# floor plan
# --------------------------------------------------------------

# Tracks at the least pitch.  A wider pitch moves them by whole tracks.
TRACKS = {
    "VSS": 2,       # input NMOS source down to the rail
    "an": 3,        # inverter output down to the pull-down gate
    "VDDH": 4,      # latch source up to the VDDH tie and strap
    "A_low": 5,     # input down to the pull-down gate
    "pin": 8,       # A at the top edge and X at the bottom edge
}
LEAST_K = 10

NMOS_Y = 1000           # bottom of the thick NMOS Activ
PMOS_Y = 4240           # bottom of the VDDH PMOS Activ
CHANNEL_Y = 3540        # Metal1 jogs between the two rows
VDDH_TIE_Y = 5120       # VDDH tie above the latch
INPUT_N_Y = 7200        # bottom of the input NMOS Activ
INPUT_P_Y = 8970        # bottom of the input PMOS Activ
INPUT_GATE_Y = 8200     # input poly contact between them

PAIR_X = 520            # pull-down pair Activ left edge
LATCH_X = 650           # latch pair Activ left edge
TIE_HEIGHT = 300
M1_AREA_LENGTH = 430    # a 0.21 um via pad this long meets M1.d
VIA_HALF = R["V1.a"] // 2 + R["V1.c"]

# Vias onto the pull-down gates sit this far above the gate pads, so
# their Metal1 clears the drain strips below by M1.b.
GATE_VIA_RISE = 140


def _stack(table, device, pads):
    # Thick stacks sit in the frame's ThickGateOx band, so they draw no
    # oxide of their own.
    size = table["devices"][device]
    return mos(device, size["model"], size["w"], size["l"], size["nf"], size["high"], pads, oxide=False)


def build(name, k):
    table, frame = frames.start(name, "lsup", k, LEAST_K)
    shift = frame.offset

    def track(key):
        return frame.moved_track(TRACKS[key])

    g = Geometry(name)

    # ----------------------------------------------------------
    # thick NMOS row
    # ----------------------------------------------------------

    # pull-down pair, shared source: q | an | VSS | A | qn
    pair = _pair(name + "_pair", _stack(table, "MN2", ["top"]), _stack(table, "MN1", ["top"]))
    px = PAIR_X + shift
    g.add(pair.geometry, px, NMOS_Y)
    q_col, vss_col, qn_col = [devices.move(c, px, NMOS_Y) for c in pair.columns]
    an_pad, a_pad = [devices.move_box(p, px, NMOS_Y) for p in pair.pads]

    # output NMOS: VSS | qn | X, drain on the pin track
    mno = _stack(table, "MNO", ["top"])
    pin_x = track("pin")
    ox = pin_x - R["Cnt.a"] // 2 - mno.columns[1][0]
    if ox < px + pair.width + R["Act.b"]:
        raise LayoutError(f"{name}: output NMOS overlaps the pull-down pair")
    g.add(mno.geometry, ox, NMOS_Y)
    mno_vss, mno_x = [devices.move(c, ox, NMOS_Y) for c in mno.columns]
    mno_pad = devices.move_box(mno.pads[0], ox, NMOS_Y)

    # ----------------------------------------------------------
    # VDDH PMOS row
    # ----------------------------------------------------------

    # latch pair, shared source: q | qn gate | VDDH | q gate | qn
    latch = _pair(name + "_latch", _stack(table, "MP2", ["bottom"]), _stack(table, "MP1", ["top"]))
    lx = LATCH_X + shift
    g.add(latch.geometry, lx, PMOS_Y)
    lq_col, lvddh_col, lqn_col = [devices.move(c, lx, PMOS_Y) for c in latch.columns]
    lqn_pad, lq_pad = [devices.move_box(p, lx, PMOS_Y) for p in latch.pads]

    # output PMOS: VDDH | qn | X
    mpo = _stack(table, "MPO", ["bottom"])
    mx = lx + latch.width + R["Act.b"]
    if mx + mpo.width > frame.width - frames.EDGE_PACTIV_HV - shift:
        raise LayoutError(f"{name}: output PMOS doesn't fit the pitch")
    g.add(mpo.geometry, mx, PMOS_Y)
    mpo_vddh, mpo_x = [devices.move(c, mx, PMOS_Y) for c in mpo.columns]
    mpo_pad = devices.move_box(mpo.pads[0], mx, PMOS_Y)

    # VDDH tie above the latch, clear of the output PMOS implant
    vddh_tie = (lx, VDDH_TIE_Y,
                mx - R["pSD.c"] - R["pSD.d"], VDDH_TIE_Y + TIE_HEIGHT)

    # ----------------------------------------------------------
    # input inverter
    # ----------------------------------------------------------

    mni = _stack(table, "MNI", [None])
    mpi = _stack(table, "MPI", [None])
    ix = track("VSS") - R["Cnt.a"] // 2 - mni.columns[0][0]
    g.add(mni.geometry, ix, INPUT_N_Y)
    g.add(mpi.geometry, ix, INPUT_P_Y)
    mni_vss, mni_an = [devices.move(c, ix, INPUT_N_Y) for c in mni.columns]
    mpi_vddl, mpi_an = [devices.move(c, ix, INPUT_P_Y) for c in mpi.columns]
    gate_x0, gate_x1 = mni.gates[0][0] + ix, mni.gates[0][1] + ix
    gate_x = (gate_x0 + gate_x1) // 2
    g.rect("poly", gate_x0, INPUT_N_Y + mni.finger, gate_x1, INPUT_P_Y)
    devices.poly_contact(g, gate_x, INPUT_GATE_Y)

    # VDDL tie beside the input PMOS, clear of its implant
    tie_x0 = ix + mpi.width + R["pSD.c"] + R["pSD.d"]
    tie_y1 = frame.height - R["NW.e"]
    vddl_tie = (tie_x0, tie_y1 - TIE_HEIGHT, frame.width - frames.EDGE_ACTIV, tie_y1)

    # ----------------------------------------------------------
    # wiring
    # ----------------------------------------------------------

    half = R["Cnt.a"] // 2

    # VSS: pull-down source and output NMOS source down to the rail
    for col in (vss_col, mno_vss):
        g.rect("m1", col[0], tech.RAIL - 10, col[1], col[2])

    # q: latch drain down to the pull-down drain through the channel
    g.rect("m1", lq_col[0], CHANNEL_Y, lq_col[1], lq_col[3])
    g.rect("m1", q_col[0], CHANNEL_Y, lq_col[1], CHANNEL_Y + R["Cnt.a"])
    g.rect("m1", q_col[0], q_col[3], q_col[1], CHANNEL_Y + R["Cnt.a"])

    # q: latch drain up to the gate of MP1
    g.rect("m1", lq_col[0], lq_col[3], lq_col[1], lq_pad[3])
    g.rect("m1", lq_col[0], lq_pad[1], lq_pad[2], lq_pad[3])

    # qn: gate of MP2, latch drain and gate of MPO along the bottom
    g.rect("m1", lqn_pad[0], lqn_pad[1], mpo_pad[2], lqn_pad[3])
    g.rect("m1", lqn_col[0], lqn_pad[1], lqn_col[1], lqn_col[3])

    # qn: down to the output NMOS gate and across to the pull-down drain
    drop_x = mno_pad[0]
    g.rect("m1", drop_x, mno_pad[1], drop_x + R["Cnt.a"], lqn_pad[3])
    g.rect("m1", qn_col[0], mno_pad[1], mno_pad[2], mno_pad[3])

    # X: output drains joined through the channel
    g.rect("m1", mno_x[0], mno_x[3], mno_x[1], CHANNEL_Y + R["Cnt.a"])
    g.rect("m1", mpo_x[0], CHANNEL_Y, mpo_x[1], mpo_x[2])
    g.rect("m1", mno_x[0], CHANNEL_Y, mpo_x[1], CHANNEL_Y + R["Cnt.a"])

    # VDDH: latch source up its track to the tie, tie up to the strap
    vx = track("VDDH")
    source_y = (lvddh_col[2] + lvddh_col[3]) // 2
    tie_y = VDDH_TIE_Y + TIE_HEIGHT // 2
    g.rect("m1", lvddh_col[0] - 200, lvddh_col[2], lvddh_col[1] + 200, lvddh_col[3])
    g.add(devices.via1(vx, source_y))
    g.add(devices.via1(vx, tie_y))
    g.add(devices.via2(vx, tie_y))
    devices.m2_wire(g, vx, source_y, tie_y)

    # VDDH: output PMOS source across to the tie
    g.rect("m1", (vddh_tie[0] + vddh_tie[2]) // 2, tie_y - half, mpo_vddh[1], tie_y + half)

    # VDDL: input PMOS source up to the rail
    g.rect("m1", mpi_vddl[0], mpi_vddl[3], mpi_vddl[1], frame.height - tech.RAIL)

    # input inverter: VSS on its track down to the rail
    vss_x = track("VSS")
    mid_n = (mni_vss[2] + mni_vss[3]) // 2
    g.add(devices.via1(vss_x, mid_n, horizontal=False, m1_length=M1_AREA_LENGTH))
    g.add(devices.via1(vss_x, tech.RAIL // 2, horizontal=False))
    devices.m2_wire(g, vss_x, tech.RAIL // 2, mid_n)

    # an: inverter drains down to the MN2 gate
    an_x = track("an")
    mid_p = (mpi_an[2] + mpi_an[3]) // 2
    low_y = a_pad[3] + GATE_VIA_RISE
    g.add(devices.via1(an_x, mid_n, horizontal=False, m1_length=M1_AREA_LENGTH))
    g.add(devices.via1(an_x, mid_p, horizontal=False))
    g.add(devices.via1(an_x, low_y, horizontal=False))
    devices.m2_wire(g, an_x, low_y, mid_p)
    g.rect("m1", an_pad[0], an_pad[1], an_x + VIA_HALF, an_pad[3])
    g.rect("m1", an_x - VIA_HALF, an_pad[1], an_x + VIA_HALF, low_y)

    # A: pin track down to the inverter gate, then to the MN1 gate
    a_x = track("A_low")
    gate_mid = INPUT_GATE_Y + half
    g.rect("m1", gate_x - half - R["M1.c1"], INPUT_GATE_Y, pin_x, INPUT_GATE_Y + R["Cnt.a"])
    g.add(devices.via1(pin_x, gate_mid))
    g.add(devices.via1(a_x, gate_mid))
    g.add(devices.via1(a_x, low_y, horizontal=False))
    devices.m2_wire(g, a_x, low_y, gate_mid)
    g.rect("m1", a_pad[0], a_pad[1], a_x, a_pad[3])
    g.rect("m1", a_x - VIA_HALF, a_pad[1], a_x + VIA_HALF, low_y)

    # ----------------------------------------------------------
    # frame and pins
    # ----------------------------------------------------------

    cell = frames.draw(frame, name, vddl_tie, vddh_tie)
    cell.add(g)
    x_via_y = (mno_x[2] + mno_x[3]) // 2
    cell.add(devices.via1(pin_x, x_via_y, horizontal=False))
    cell.pin("X", "m2", pin_x - R["Mn.a"] // 2, 0, pin_x + R["Mn.a"] // 2, x_via_y)
    cell.pin("A", "m2", pin_x - R["Mn.a"] // 2, gate_mid, pin_x + R["Mn.a"] // 2, frame.height)
    return cell


# --------------------------------------------------------------
# helpers
# --------------------------------------------------------------

class _Pair:
    def __init__(self, geometry, width, columns, pads):
        self.geometry, self.width, self.columns, self.pads = geometry, width, columns, pads


def _pair(name, left, right):
    """Two single-finger stacks of one model sharing their middle column."""
    if left.finger != right.finger:
        raise LayoutError(f"{name}: a shared-source pair needs equal widths")
    offset = left.columns[1][0] - right.columns[0][0]
    g = Geometry(name)
    g.add(left.geometry)
    g.add(right.geometry, offset, 0)
    columns = [left.columns[0], left.columns[1], devices.move(right.columns[1], offset, 0)]
    pads = [left.pads[0], devices.move_box(right.pads[0], offset, 0) if right.pads[0] else None]
    return _Pair(g, offset + right.width, columns, pads)
