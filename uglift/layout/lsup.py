# ==============================================================
# lsup.py  Cross-coupled up-shifter slice
# ==============================================================
"""lsup: sg13_lv input inverter with a thin MOS load on its output,
sg13_hv pull-downs driven at their sources, cross-coupled sg13_hv
latch and sg13_hv output inverter, in the shifter frame.

Floor plan, from the VSS rail up: the thick-oxide NMOS row, a Metal1
channel, the VDDH NWell row (latch pair and output PMOS) with its tie
under the VDDH strap, the thin-oxide NMOS row between the two NWells,
and the input PMOS in the VDDL NWell under the VDDL rail.

The thick NMOS row holds MN2 (q | A), MN1 (qn | an) and the output
NMOS (VSS | X), each on its own Activ.  The sources of MN2 and MN1 sit
under the A and an tracks, and one poly strip above the row joins
their gates to the VDDL track.  X leaves the output NMOS drain through
a Metal1 jog under the row and runs up the pin track to the output
PMOS drain.  The thin NMOS row holds the input NMOS (VSS | an | VSS)
and the load MCA, which shares its right VSS column.  Metal2 runs only
on tracks.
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
    "VSS": 2,       # thin NMOS sources down to the rail
    "A": 3,         # input down to the MN2 source
    "an": 4,        # inverter drains, above the VDDH segment
    "VDDH": 4,      # latch source up to the VDDH tie and strap
    "VDDL": 5,      # VDDL rail down to the pull-down gates
    "an_low": 6,    # inverter output down to the MN1 source
    "pin": 8,       # A at the top edge and X at the bottom edge
}
LEAST_K = 10

NMOS_Y = 1000           # bottom of the thick NMOS Activ
PMOS_Y = 4240           # bottom of the VDDH PMOS Activ
CHANNEL_Y = 3540        # Metal1 jogs between the two rows
VDDH_TIE_Y = 5120       # VDDH tie above the latch
INPUT_N_Y = 7200        # bottom of the thin NMOS Activ
INPUT_P_Y = 8970        # bottom of the input PMOS Activ
INPUT_GATE_Y = 8280     # input poly contact between them

LATCH_X = 650           # latch pair Activ left edge
TIE_HEIGHT = 300
M1_AREA_LENGTH = 430    # a 0.21 um via pad this long meets M1.d
VIA_HALF = R["V1.a"] // 2 + R["V1.c"]

# Keep the X jog under the output NMOS at M1.b from the VSS rail.  It
# runs under 1 um, so the 0.22 um space to the wide rail (M1.e) does
# not apply.
UNDER_Y = tech.RAIL + R["M1.b"]
WIDE_RUN = 1000

# The VSS strip that joins the thin NMOS sources runs this far under
# their Activ, clear of the via pad on the an column.
VSS_STRIP_DROP = 320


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
    half = R["Cnt.a"] // 2

    # ----------------------------------------------------------
    # thick NMOS row
    # ----------------------------------------------------------

    # pull-downs: q | VDDL | A, then qn | VDDL | an
    mn2 = _stack(table, "MN2", [None])
    mn1 = _stack(table, "MN1", [None])
    x2 = track("A") - half - mn2.columns[1][0]
    x1 = x2 + mn2.width + R["Act.b"]
    g.add(mn2.geometry, x2, NMOS_Y)
    g.add(mn1.geometry, x1, NMOS_Y)
    q_col, a_col = [devices.move(c, x2, NMOS_Y) for c in mn2.columns]
    qn_col, an_col = [devices.move(c, x1, NMOS_Y) for c in mn1.columns]

    # output NMOS: VSS | qn | X
    mno = _stack(table, "MNO", ["top"])
    ox = x1 + mn1.width + R["Act.b"]
    if ox + mno.width > frame.width - frames.EDGE_ACTIV - shift:
        raise LayoutError(f"{name}: output NMOS doesn't fit the pitch")
    g.add(mno.geometry, ox, NMOS_Y)
    mno_vss, mno_x = [devices.move(c, ox, NMOS_Y) for c in mno.columns]
    mno_pad = devices.move_box(mno.pads[0], ox, NMOS_Y)

    # pull-down gates joined above the row, contacted on the VDDL track
    vddl_x = track("VDDL")
    strip_y = NMOS_Y + mn2.finger + R["Gat.c"]
    strip_x1 = max(x1 + mn1.gates[0][1], vddl_x + half + R["Cnt.d"])
    g.rect("poly", x2 + mn2.gates[0][0], strip_y, strip_x1, strip_y + R["Gat.a"])
    contact_y = strip_y + R["Cnt.d"]
    devices.poly_contact(g, vddl_x, contact_y)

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
    # thin devices
    # ----------------------------------------------------------

    # input inverter: VSS | A | an | A | VSS under VDDL | A | an
    mni = _stack(table, "MNI", [None] * table["devices"]["MNI"]["nf"])
    if len(mni.columns) != 3:
        raise LayoutError(f"{name}: input NMOS MNI is drawn as two fingers, VSS | an | VSS")
    mpi = _stack(table, "MPI", [None])
    ix = track("an") - half - mni.columns[1][0]
    g.add(mni.geometry, ix, INPUT_N_Y)
    g.add(mpi.geometry, ix, INPUT_P_Y)
    mni_cols = [devices.move(c, ix, INPUT_N_Y) for c in mni.columns]
    mni_an = mni_cols[1]
    mpi_vddl, mpi_an = [devices.move(c, ix, INPUT_P_Y) for c in mpi.columns]
    gate_x0, gate_x1 = mni.gates[0][0] + ix, mni.gates[0][1] + ix
    gate_x = (gate_x0 + gate_x1) // 2
    g.rect("poly", gate_x0, INPUT_N_Y + mni.finger, gate_x1, INPUT_P_Y)
    join_y = INPUT_N_Y + mni.finger + R["Gat.c"]
    g.rect("poly", gate_x0, join_y, mni.gates[1][1] + ix, join_y + R["Gat.a"])
    devices.poly_contact(g, gate_x, INPUT_GATE_Y)

    # load on an, sharing the right VSS column of MNI
    mca = _stack(table, "MCA", ["top"] * table["devices"]["MCA"]["nf"])
    if mca.finger != mni.finger:
        raise LayoutError(f"{name}: MCA shares a column with MNI, so their fingers need equal widths")
    cx = mni_cols[-1][0] - mca.columns[0][0]
    if cx + mca.width > frame.width - frames.EDGE_ACTIV - shift:
        raise LayoutError(f"{name}: load MCA doesn't fit the pitch")
    g.add(mca.geometry, cx, INPUT_N_Y)
    mca_cols = [devices.move(c, cx, INPUT_N_Y) for c in mca.columns]
    mca_pads = [devices.move_box(p, cx, INPUT_N_Y) for p in mca.pads]

    # VDDL tie beside the input PMOS, clear of its implant
    tie_x0 = ix + mpi.width + R["pSD.c"] + R["pSD.d"]
    tie_y1 = frame.height - R["NW.e"]
    vddl_tie = (tie_x0, tie_y1 - TIE_HEIGHT, frame.width - frames.EDGE_ACTIV, tie_y1)

    # ----------------------------------------------------------
    # wiring
    # ----------------------------------------------------------

    pin_x = track("pin")
    row_mid = NMOS_Y + mn2.finger // 2

    # VSS: output NMOS source down to the rail
    g.rect("m1", mno_vss[0], tech.RAIL - 10, mno_vss[1], mno_vss[2])

    # q: latch drain down to the MN2 drain through the channel
    g.rect("m1", lq_col[0], CHANNEL_Y, lq_col[1], lq_col[3])
    g.rect("m1", q_col[0], CHANNEL_Y, lq_col[1], CHANNEL_Y + R["Cnt.a"])
    g.rect("m1", q_col[0], q_col[3], q_col[1], CHANNEL_Y + R["Cnt.a"])

    # q: latch drain up to the gate of MP1
    g.rect("m1", lq_col[0], lq_col[3], lq_col[1], lq_pad[3])
    g.rect("m1", lq_col[0], lq_pad[1], lq_pad[2], lq_pad[3])

    # qn: gate of MP2, latch drain and gate of MPO along the bottom
    drop_x = mno_pad[0]
    g.rect("m1", lqn_pad[0], lqn_pad[1], max(mpo_pad[2], drop_x + R["Cnt.a"]), lqn_pad[3])
    g.rect("m1", lqn_col[0], lqn_pad[1], lqn_col[1], lqn_col[3])

    # qn: down to the MN1 drain and to the output NMOS gate
    g.rect("m1", qn_col[0], qn_col[3], qn_col[1], lqn_pad[3])
    g.rect("m1", drop_x, mno_pad[1], drop_x + R["Cnt.a"], lqn_pad[3])

    # X: output NMOS drain under the row to the pin track
    under_via_y = UNDER_Y + VIA_HALF
    if mno_x[1] - (pin_x - VIA_HALF) >= WIDE_RUN:
        raise LayoutError(f"{name}: the X jog under the output NMOS runs too far along the VSS rail")
    g.rect("m1", mno_x[0], UNDER_Y, mno_x[1], mno_x[2])
    g.rect("m1", pin_x - VIA_HALF, UNDER_Y, mno_x[1], UNDER_Y + R["M1.a"])
    g.add(devices.via1(pin_x, under_via_y))

    # X: pin track up to the output PMOS drain
    x_top = (mpo_x[2] + mpo_x[3]) // 2
    g.add(devices.via1(pin_x, x_top, horizontal=False))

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
    rail_mid = frame.height - tech.RAIL // 2
    g.rect("m1", mpi_vddl[0], mpi_vddl[3], mpi_vddl[1], frame.height - tech.RAIL)

    # VDDL: rail down its track to the pull-down gates
    gate_via_y = contact_y + half
    g.add(devices.via1(vddl_x, gate_via_y, horizontal=False, m1_length=M1_AREA_LENGTH))
    g.add(devices.via1(vddl_x, rail_mid, horizontal=False))
    devices.m2_wire(g, vddl_x, gate_via_y, rail_mid)

    # VSS: thin NMOS sources joined under their Activ
    vss_x = track("VSS")
    vss_y = INPUT_N_Y - VSS_STRIP_DROP
    vss_cols = [mni_cols[0], mni_cols[2]] + mca_cols[1:]
    g.rect("m1", vss_x - VIA_HALF, vss_y, vss_cols[-1][1], vss_y + R["M1.a"])
    for col in vss_cols:
        g.rect("m1", col[0], vss_y, col[1], col[2])

    # VSS: strip down its track to the rail
    strip_mid = vss_y + half
    g.add(devices.via1(vss_x, strip_mid))
    g.add(devices.via1(vss_x, tech.RAIL // 2, horizontal=False))
    devices.m2_wire(g, vss_x, tech.RAIL // 2, strip_mid)

    # an: inverter drains joined on their track
    an_x = track("an")
    mid_n = (mni_an[2] + mni_an[3]) // 2
    mid_p = (mpi_an[2] + mpi_an[3]) // 2
    g.add(devices.via1(an_x, mid_n, horizontal=False))
    g.add(devices.via1(an_x, mid_p, horizontal=False))
    devices.m2_wire(g, an_x, mid_n, mid_p)

    # an: load gates across to the inverter drain
    pad_y0, pad_y1 = mca_pads[0][1], mca_pads[0][3]
    g.rect("m1", mni_an[0], pad_y0, mca_pads[-1][2], pad_y1)
    g.rect("m1", mni_an[0], mni_an[3], mni_an[1], pad_y1)

    # an: load gates down their track to the MN1 source
    low_x = track("an_low")
    load_y = (pad_y0 + pad_y1) // 2
    g.add(devices.via1(low_x, load_y))
    g.add(devices.via1(low_x, row_mid, horizontal=False))
    devices.m2_wire(g, low_x, row_mid, load_y)

    # A: pin track across to the inverter gate and down to the MN2 source
    a_x = track("A")
    gate_mid = INPUT_GATE_Y + half
    g.rect("m1", a_x - VIA_HALF, INPUT_GATE_Y, pin_x, INPUT_GATE_Y + R["Cnt.a"])
    g.add(devices.via1(pin_x, gate_mid))
    g.add(devices.via1(a_x, gate_mid))
    g.add(devices.via1(a_x, row_mid, horizontal=False))
    devices.m2_wire(g, a_x, row_mid, gate_mid)

    # ----------------------------------------------------------
    # frame and pins
    # ----------------------------------------------------------

    cell = frames.draw(frame, name, vddl_tie, vddh_tie)
    cell.add(g)
    cell.pin("X", "m2", pin_x - R["Mn.a"] // 2, 0, pin_x + R["Mn.a"] // 2, x_top)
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
