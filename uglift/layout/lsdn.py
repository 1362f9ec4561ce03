# ==============================================================
# lsdn.py  Down-shifter slice: thick input, thin output inverter
# ==============================================================
"""lsdn: an sg13_hv inverter on VDDL takes the VDDH-domain input, and
an sg13_lv inverter on VDDL restores the edge.

Floor plan, from the VSS rail up: the thick input NMOS in the frame's
ThickGateOx band, the VDDH band with its tie under the strap, the thin
output NMOS between the two NWells, and in the VDDL band the thick
input PMOS inside the frame's VDDL ThickGateOx zone beside the thin
output PMOS.  A enters on its pin track at the bottom edge and X leaves
on the same track at the top edge.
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
    "an": 3,        # input inverter output up to the output gates
    "VDDH": 4,      # VDDH tie up to the strap
    "A_high": 5,    # input up to the thick PMOS gate
    "VSS": 6,       # output NMOS source down to the rail
    "pin": 8,       # A at the bottom edge and X at the top edge
}
LEAST_K = 10

INPUT_N_X = 1290        # thick NMOS Activ left edge
INPUT_N_Y = 1000
VDDH_TIE = (860, 5120, 4180, 5420)
OUTPUT_X = 3010         # thin output pair Activ left edge
OUTPUT_N_Y = 7200
OUTPUT_P_Y = 8970
OUTPUT_GATE_Y = 8200
INPUT_P_X = 1290        # thick PMOS Activ left edge, in the VDDL zone
INPUT_P_Y = 9280
VDDL_TIE = (4180, 10260, 4530, 10680)
A_HIGH_VIA_Y = 8900     # under the thick PMOS gate pad, clear of its source
VIA_HALF = R["V1.a"] // 2 + R["V1.c"]
M1_AREA_LENGTH = 430    # a lone via pad this long meets M1.d
M2_AREA_LENGTH = 720    # and this long, M2.d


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

    # ----------------------------------------------------------
    # devices
    # ----------------------------------------------------------

    # thick input NMOS in the ThickGateOx band: an | A | VSS
    mnh = _stack(table, "MNH", ["top"], oxide=False)
    nx = INPUT_N_X + shift
    g.add(mnh.geometry, nx, INPUT_N_Y)
    mnh_an, mnh_vss = [devices.move(c, nx, INPUT_N_Y) for c in mnh.columns]
    mnh_pad = devices.move_box(mnh.pads[0], nx, INPUT_N_Y)

    # thick input PMOS in the VDDL zone: an | A | VDDL
    mph = _stack(table, "MPH", ["bottom"], oxide=False)
    px = INPUT_P_X + shift
    g.add(mph.geometry, px, INPUT_P_Y)
    mph_an, mph_vddl = [devices.move(c, px, INPUT_P_Y) for c in mph.columns]
    mph_pad = devices.move_box(mph.pads[0], px, INPUT_P_Y)
    zone = frame.lv_tgo
    active = (px - R["TGO.a"], INPUT_P_Y - R["TGO.c"], px + mph.width + R["TGO.a"],
              INPUT_P_Y + mph.finger + R["TGO.c"])
    if active[0] < zone[0] or active[1] < zone[1] or active[2] > zone[2] or active[3] > zone[3]:
        raise LayoutError(f"{name}: input PMOS MPH doesn't fit the frame's VDDL ThickGateOx zone")

    # thin output pair: VSS or VDDL | an | X
    mno = _stack(table, "MNO", [None])
    mpo = _stack(table, "MPO", [None])
    ox = OUTPUT_X + shift
    if ox - zone[2] < R["TGO.b"]:
        raise LayoutError(f"{name}: output PMOS is too close to the VDDL ThickGateOx zone")
    g.add(mno.geometry, ox, OUTPUT_N_Y)
    g.add(mpo.geometry, ox, OUTPUT_P_Y)
    mno_vss, mno_x = [devices.move(c, ox, OUTPUT_N_Y) for c in mno.columns]
    mpo_vddl, mpo_x = [devices.move(c, ox, OUTPUT_P_Y) for c in mpo.columns]
    gate_x0, gate_x1 = mno.gates[0][0] + ox, mno.gates[0][1] + ox
    gate_x = (gate_x0 + gate_x1) // 2
    g.rect("poly", gate_x0, OUTPUT_N_Y + mno.finger, gate_x1, OUTPUT_P_Y)
    devices.poly_contact(g, gate_x, OUTPUT_GATE_Y)

    # One pSD over both PMOS, because their implants lie closer than pSD.b.
    psd_top = OUTPUT_P_Y + mpo.finger + R["pSD.i"]
    g.rect("psd", px + mph.width + R["pSD.c"] - 10, INPUT_P_Y - R["pSD.i1"],
           ox - R["pSD.c"] + 10, psd_top)

    # ----------------------------------------------------------
    # wiring
    # ----------------------------------------------------------

    half = R["Cnt.a"] // 2
    pin_x = track("pin")

    # VSS: input NMOS source down to the rail
    g.rect("m1", mnh_vss[0], tech.RAIL - 10, mnh_vss[1], mnh_vss[3])

    # A: pin track and thick NMOS gate, then up its own track to the PMOS gate
    a_y = (mnh_pad[1] + mnh_pad[3]) // 2
    a_x = track("A_high")
    g.rect("m1", mnh_pad[0], mnh_pad[1], pin_x + VIA_HALF, mnh_pad[3])
    g.add(devices.via1(pin_x, a_y, horizontal=False))
    g.add(devices.via1(a_x, a_y))
    top_a = A_HIGH_VIA_Y
    g.add(devices.via1(a_x, top_a))
    devices.m2_wire(g, a_x, a_y, top_a)
    g.rect("m1", mph_pad[0], mph_pad[1], a_x + R["V1.a"] // 2 + R["V1.c1"], mph_pad[3])

    # an: input drains up their track to the output gates
    an_x = track("an")
    low, mid, high = _middle(mnh_an), OUTPUT_GATE_Y + half, _middle(mph_an)
    g.add(devices.via1(an_x, low, horizontal=False, m1_length=M1_AREA_LENGTH))
    for y in (mid, high):
        g.add(devices.via1(an_x, y, horizontal=False))
    devices.m2_wire(g, an_x, low, high)
    g.rect("m1", an_x - VIA_HALF, OUTPUT_GATE_Y, gate_x + half + R["M1.c1"], OUTPUT_GATE_Y + R["Cnt.a"])

    # VSS: output NMOS source along its track to the rail
    vss_x = track("VSS")
    g.add(devices.via1(vss_x, _middle(mno_vss), horizontal=False))
    g.add(devices.via1(vss_x, tech.RAIL // 2, horizontal=False))
    devices.m2_wire(g, vss_x, tech.RAIL // 2, _middle(mno_vss))
    pad = R["V1.a"] // 2 + R["V1.c1"]
    g.rect("m1", vss_x - VIA_HALF, _middle(mno_vss) - pad, mno_vss[1], _middle(mno_vss) + pad)

    # X: output drains across to the pin track
    for column in (mno_x, mpo_x):
        y = _middle(column)
        g.add(devices.via1(pin_x, y, horizontal=False))
        g.rect("m1", column[0], y - half, pin_x + VIA_HALF, y + half)

    # VDDL: PMOS sources up to the rail
    rail = frame.height - tech.RAIL
    g.rect("m1", mph_vddl[0], mph_vddl[3], mph_vddl[1], rail + 10)
    g.rect("m1", mpo_vddl[0], mpo_vddl[3], mpo_vddl[1], rail + 10)

    # VDDH: tie up to the strap
    vddh_tie = devices.move_box(VDDH_TIE, shift, 0)
    vx = track("VDDH")
    tie_y = (vddh_tie[1] + vddh_tie[3]) // 2
    g.add(devices.via1(vx, tie_y, horizontal=False, m2_length=M2_AREA_LENGTH))
    g.add(devices.via2(vx, tie_y, horizontal=False))

    # ----------------------------------------------------------
    # frame and pins
    # ----------------------------------------------------------

    vddl_tie = devices.move_box(VDDL_TIE, shift, 0)
    cell = frames.draw(frame, name, vddl_tie, vddh_tie, lv_tgo=True)
    cell.add(g)
    a_top = a_y + R["V1.a"] // 2 + R["Mn.c1"]
    cell.pin("A", "m2", pin_x - R["Mn.a"] // 2, 0, pin_x + R["Mn.a"] // 2, a_top)
    x_bottom = _middle(mno_x) - R["V1.a"] // 2 - R["Mn.c1"]
    cell.pin("X", "m2", pin_x - R["Mn.a"] // 2, x_bottom, pin_x + R["Mn.a"] // 2, frame.height)
    return cell
