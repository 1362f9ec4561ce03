# ==============================================================
# iso.py  Isolation slice: NAND2 of A and !ISO, then inverter
# ==============================================================
"""iso_lo: an sg13_lv ISO inverter, a NAND2 of A and its output with
thin loads on the stack node (MNC to VSS, MPC to VDDL, on one gate),
and an output inverter, all on VDDL, in the iso frame (VDDL rail at the
bottom edge, VSS at the top).

Floor plan: the PMOS row over the VDDL rail and the NMOS row under the
VSS tie row, with one level of gate contacts in the 0.62 um channel
between them.  Each row holds two Activ chains, the NAND on the west
and the inverters with MNC and MPC on the east:

    NMOS   VSS | A | ns | isob | y      isob | ISO | VSS | ns | VSS | y | X
    PMOS   y   | A | VDDL | isob | y    isob | ISO | VDDL | ns | VDDL | y | X

The y column of the NAND and the isob column of the ISO inverter cross
the channel on Metal1, and the gate contacts beside them stand off by
M1.b.  Metal2 carries the pins straight along their tracks, the y lane
and the isob lane over the PMOS row, and the output drains onto the X
track.  The stack node reaches the gate of MNC on Metal3, over a VDDL
plate and east of the A wire, because wiring beside A adds to the kick
that MNC is there to take (0.36 fF of A to ns moved the ss stress figure
from 1.19 V to 1.27 V in a first floor plan).  MNC and MPC share one gate
across the channel, with its contact in the channel, as the other
columns of gates do.
"""

from dataclasses import dataclass, field

from uglift import tech
from uglift.layout import devices, frame as frames
from uglift.layout.devices import LayoutError, contact_row
from uglift.layout.geometry import Geometry

R = tech.RULES

# --------------------------------------------------------------
# floor plan
# --------------------------------------------------------------

# Tracks at the least pitch.  A wider pitch moves them by whole tracks.
# X meets the A pin of lsup_x1 below on track 8.
TRACKS = {
    "A": 1,         # A from the top edge down to its contact
    "ISO": 5,       # ISO from the top edge down to its contact
    "X": 8,         # X from both output drains to the bottom edge
}
LEAST_K = 10

# Rows: the PMOS Activ ends at P_TOP and the NMOS Activ starts at
# N_BOTTOM, NW.c and NW.d either side of the NWell edge at 2.07 um.
P_TOP = 1760
N_BOTTOM = 2380
CONTACT_Y = 1990                # gate contacts, in the middle of the channel
CHANNEL_M1 = (1910, 2270)       # their Metal1, M1.b clear of the column strips

# Chains west to east, each PMOS chain under its NMOS chain gate for
# gate.
N_CHAINS = [["MNA", "MNB"], ["MNI", "MNC", "MNO"]]
P_CHAINS = [["MPA", "MPB"], ["MPI", "MPC", "MPO"]]
N_COLUMNS = [["VSS", "ns", "y"], ["isob", "VSS", "VSS", "X"]]
P_COLUMNS = [["y", "VDDL", "y"], ["isob", "VDDL", "VDDL", "X"]]
SHARED = [("MNA", "MPA"), ("MNB", "MPB"), ("MNI", "MPI"), ("MNC", "MPC"), ("MNO", "MPO")]

# Metal2 lanes over the PMOS row and the Metal3 lane of ns, as centre y
Y_LANE = 800
ISOB_LANE = 1260
NS_LANE = 2900
X_VIAS = (1200, 2600)           # vias on the output drains, PMOS and NMOS

# A VDDL plate on Metal3 under the ns lane, tied to the PMOS source of
# the ISO inverter.  Keep it: ns floats with ISO high and A low and
# drifts for milliseconds, and 12 aF from ns to the VDDH strap of the
# shifter below (within Magic's 8 um sidehalo) carried 0.6 pA of that
# drift into VDDH, 29 % over the leakage of chan_col8.  The lane alone,
# 1.3 um higher, still left 4 aF.
SHIELD_Y = (1300, 1700)
SHIELD_OVERHANG = 400
SHIELD_VIA_Y = 1500

# VDDL tie east of the output PMOS, its implant pSD.d1 away, 0.4 um high
# for Act.d at the least pitch
VDDL_TIE_Y = (240, 640)

HALF = R["Cnt.a"] // 2
VIA_HALF = R["V1.a"] // 2 + R["V1.c"]
WIRE_HALF = R["Mn.a"] // 2
M1_AREA = 90000
M2_AREA_LENGTH = 720            # a 0.2 um Metal2 wire this long meets Mn.d


@dataclass
class Chain:
    """One Activ chain, in slice coordinates."""
    columns: list = field(default_factory=list)     # (x0, x1, y0, y1) of each Metal1 strip
    gates: list = field(default_factory=list)       # (x0, x1, y0, y1) of each channel
    east: int = 0                                   # east edge of the Activ


def _size(table, name, device):
    size = table["devices"][device]
    devices.check_length(f"{name} {device}", size["model"], size["l"], size["high"])
    if size["nf"] != 1:
        raise LayoutError(f"{name}: {device} must have one finger")
    return size


def chain(g, table, name, members, west, ptype, bottom=None, top=None):
    """Draw a chain of single-finger devices of one type that share the
    columns between them.  Each device's Activ is its own W, from bottom
    up or from top down, and reaches Act.c beyond its gate.  A column is
    contacted over the y range that both its devices share, so a short
    device beside a tall one keeps its poly end clear of the tall one's
    Activ."""
    sizes = [_size(table, name, device) for device in members]
    found = Chain()

    x = west + R["Cnt.c"]
    strips = [x]
    for size in sizes:
        x += R["Cnt.a"] + 2 * R["Cnt.f"] + size["l"]
        strips.append(x)
    found.east = strips[-1] + R["Cnt.a"] + R["Cnt.c"]

    # channels
    ranges = [(bottom, bottom + size["w"]) if top is None else (top - size["w"], top) for size in sizes]
    for strip, size, (y0, y1) in zip(strips, sizes, ranges):
        x0 = strip + R["Cnt.a"] + R["Cnt.f"]
        x1 = x0 + size["l"]
        g.rect("activ", x0 - R["Act.c"], y0, x1 + R["Act.c"], y1)
        found.gates.append((x0, x1, y0, y1))

    # columns
    for index, x0 in enumerate(strips):
        near = ranges[max(index - 1, 0):index + 1]
        y0, y1 = max(r[0] for r in near), min(r[1] for r in near)
        g.rect("activ", x0 - R["Cnt.c"], y0, x0 + R["Cnt.a"] + R["Cnt.c"], y1)
        rows = contact_row(y0 + R["Cnt.c"], y1 - y0 - 2 * R["Cnt.c"])
        for y in rows:
            g.rect("cont", x0, y, x0 + R["Cnt.a"], y + R["Cnt.a"])
        column = (x0, x0 + R["Cnt.a"], rows[0] - R["M1.c1"], rows[-1] + R["Cnt.a"] + R["M1.c1"])
        g.rect("m1", column[0], column[2], column[1], column[3])
        found.columns.append(column)

    if ptype:
        g.rect("psd", west - R["pSD.c"], min(r[0] for r in ranges) - R["pSD.i"],
               found.east + R["pSD.c"], max(r[1] for r in ranges) + R["pSD.i"])
    return found


def _centre(box):
    return (box[0] + box[1]) // 2


def _gate_contact(g, x, gate):
    """A gate contact in the channel centred on x, its poly pad reaching
    the gate's own poly."""
    g.rect("cont", x - HALF, CONTACT_Y, x + HALF, CONTACT_Y + R["Cnt.a"])
    x0 = min(x - HALF - R["Cnt.d"], gate[0])
    x1 = max(x + HALF + R["Cnt.d"], gate[1])
    g.rect("poly", x0, CONTACT_Y - R["Cnt.d"], x1, CONTACT_Y + R["Cnt.a"] + R["Cnt.d"])
    return x0, x1


def build(name, k):
    table, frame = frames.start(name, "iso_lo", k, LEAST_K)
    shift = frame.offset

    def track(key):
        return frame.moved_track(TRACKS[key])

    g = Geometry(name)
    rail_top = frame.height - tech.RAIL

    # ----------------------------------------------------------
    # devices
    # ----------------------------------------------------------

    west = frames.ISO_EDGE_PACTIV + shift
    n_chains, p_chains = [], []
    for n_members, p_members in zip(N_CHAINS, P_CHAINS):
        n_chain = chain(g, table, name, n_members, west, False, bottom=N_BOTTOM)

        p_chain = chain(g, table, name, p_members, n_chain.columns[0][0] - R["Cnt.c"], True,
                        top=P_TOP)
        if [gate[:2] for gate in p_chain.gates] != [gate[:2] for gate in n_chain.gates]:
            raise LayoutError(f"{name}: {', '.join(p_members)} are not under their NMOS gates")
        n_chains.append(n_chain)
        p_chains.append(p_chain)
        west = n_chain.east + R["Act.b"]

    if n_chains[-1].east > frame.width - frames.ISO_EDGE_PACTIV:
        raise LayoutError(f"{name}: the device rows don't fit the pitch")
    n_top = max(gate[3] for chain_ in n_chains for gate in chain_.gates)
    if n_top + R["pSD.j"] > frame.vss_tie[0] - R["pSD.c1"]:
        raise LayoutError(f"{name}: NMOS row reaches the VSS tie implant")

    # One implant over the PMOS row, so the gap between the two chains
    # leaves no pSD.b space.
    implants = [rect[1:] for rect in g.rects if rect[0] == "psd"]
    g.rects = [rect for rect in g.rects if rect[0] != "psd"]
    g.rect("psd", min(b[0] for b in implants), min(b[1] for b in implants),
           max(b[2] for b in implants), max(b[3] for b in implants))

    # columns and gates by net and device
    columns = {"n": [], "p": []}
    gates, p_bottom = {}, {}
    for n_chain, p_chain, n_nets, p_nets, n_members, p_members in zip(
            n_chains, p_chains, N_COLUMNS, P_COLUMNS, N_CHAINS, P_CHAINS):
        columns["n"] += list(zip(n_nets, n_chain.columns))
        columns["p"] += list(zip(p_nets, p_chain.columns))
        gates.update(zip(n_members, n_chain.gates))
        p_bottom.update(zip(p_members, [gate[2] for gate in p_chain.gates]))

    def column(side, net, index=0):
        return [c for n, c in columns[side] if n == net][index]

    # gates, shared from the PMOS row to the NMOS row
    for n_device, p_device in SHARED:
        x0, x1, _, y1 = gates[n_device]
        g.rect("poly", x0, p_bottom[p_device] - R["Gat.c"], x1, y1 + R["Gat.c"])

    # ----------------------------------------------------------
    # gate contacts and their vias in the channel
    # ----------------------------------------------------------

    # Beside a crossing column a contact stands M1.b off its strip, and A
    # keeps Gat.b from the isob pad.
    y_cross, isob_cross = column("n", "y"), column("n", "isob")
    x_x = track("X")
    contacts = {
        "isob": y_cross[0] - R["M1.b"] - HALF,
        "ISO": isob_cross[1] + R["M1.b"] + HALF,
        "ns": _centre(gates["MNC"]),
        "y": _centre(gates["MNO"]),
    }
    contacts["A"] = contacts["isob"] - 2 * (HALF + R["Cnt.d"]) - R["Gat.b"]
    vias = {
        "A": track("A"),
        "isob": y_cross[0] - R["M1.b"] - VIA_HALF,
        "ISO": track("ISO"),
        "ns": contacts["ns"],
        "y": x_x - 2 * WIRE_HALF - R["Mn.b"],
    }
    order = ["A", "isob", "ISO", "ns", "y"]
    device = {"A": "MNA", "isob": "MNB", "ISO": "MNI", "ns": "MNC", "y": "MNO"}
    poly = {net: _gate_contact(g, contacts[net], gates[device[net]]) for net in order if net != "ns"}
    g.rect("cont", contacts["ns"] - HALF, CONTACT_Y, contacts["ns"] + HALF, CONTACT_Y + R["Cnt.a"])
    for first, second in zip(["A", "isob"], ["isob", "ISO"]):
        if poly[second][0] - poly[first][1] < R["Gat.b"]:
            raise LayoutError(f"{name}: the {first} and {second} contacts are too close")

    # Metal1 of each contact with its via, grown to M1.d away from the
    # crossing columns
    need = -(-M1_AREA // (CHANNEL_M1[1] - CHANNEL_M1[0]))
    pads = {}
    for net, grow in zip(order, (1, -1, 1, 0, -1)):
        x0 = min(contacts[net] - HALF, vias[net] - VIA_HALF)
        x1 = max(contacts[net] + HALF, vias[net] + VIA_HALF)
        extra = devices.snap_up(max(0, need - (x1 - x0)))
        if grow > 0:
            x1 += extra
        elif grow < 0:
            x0 -= extra
        else:
            x0, x1 = x0 - devices.snap_up(extra / 2), x1 + devices.snap_up(extra / 2)
        pads[net] = (x0, x1)
    for first, second in zip(order, order[1:]):
        if pads[second][0] - pads[first][1] < R["M1.b"]:
            raise LayoutError(f"{name}: channel Metal1 of {first} and {second} are too close")
    if pads["ISO"][0] - isob_cross[1] < R["M1.b"] or y_cross[0] - pads["isob"][1] < R["M1.b"]:
        raise LayoutError(f"{name}: channel Metal1 too close to a crossing column")
    via_y = sum(CHANNEL_M1) // 2
    for net in order:
        g.rect("m1", pads[net][0], CHANNEL_M1[0], pads[net][1], CHANNEL_M1[1])
        g.add(devices.via1(vias[net], via_y, horizontal=False))

    # ----------------------------------------------------------
    # wiring
    # ----------------------------------------------------------

    # sources to the rails
    for net, c in columns["n"]:
        if net == "VSS":
            g.rect("m1", c[0], c[3], c[1], rail_top + 10)
    for net, c in columns["p"]:
        if net == "VDDL":
            g.rect("m1", c[0], tech.RAIL - 10, c[1], c[2])

    # isob and y cross the channel on Metal1
    for net in ("isob", "y"):
        top, bottom = column("n", net), column("p", net, -1)
        g.rect("m1", top[0], bottom[2], top[1], top[3])

    # y: both PMOS drains of the NAND along the lane, then up to the via
    # of the output gate beside the X track
    for c in (column("p", "y", 0), column("p", "y", 1)):
        g.add(devices.via1(_centre(c), Y_LANE))
    g.rect("m2", _centre(column("p", "y", 0)) - VIA_HALF - R["V1.c1"], Y_LANE - WIRE_HALF,
           vias["y"] + WIRE_HALF, Y_LANE + WIRE_HALF)
    devices.m2_wire(g, vias["y"], Y_LANE - WIRE_HALF, via_y)

    # isob: PMOS drain of the ISO inverter along its lane to the NAND gate
    isob_x = _centre(column("p", "isob"))
    g.add(devices.via1(isob_x, ISOB_LANE, horizontal=False))
    g.rect("m2", vias["isob"] - WIRE_HALF, ISOB_LANE - WIRE_HALF, isob_x + WIRE_HALF, ISOB_LANE + WIRE_HALF)
    devices.m2_wire(g, vias["isob"], ISOB_LANE - WIRE_HALF, via_y)

    # ns: the stack node column up onto Metal3, along the lane and down
    # to MNC, each via2 on a Metal2 stub long enough for Mn.d
    ns_column = column("n", "ns")
    ns_x = _centre(ns_column)
    turn_x = ns_x + M2_AREA_LENGTH - 2 * WIRE_HALF
    via = min(NS_LANE, ns_column[3] - VIA_HALF - R["V1.c1"] + R["V1.c"])
    g.add(devices.via1(ns_x, via, horizontal=False))
    if via < NS_LANE:
        devices.m2_wire(g, ns_x, via, NS_LANE)
    g.rect("m2", ns_x - WIRE_HALF, NS_LANE - WIRE_HALF, turn_x + WIRE_HALF, NS_LANE + WIRE_HALF)
    mnc_x = vias["ns"]
    devices.m2_wire(g, mnc_x, via_y, NS_LANE)
    for x in (turn_x, mnc_x):
        g.add(devices.via2(x, NS_LANE, horizontal=False))
    end = R["Vn.a"] // 2 + R["Vn.c1"]
    g.rect("m3", turn_x - end, NS_LANE - WIRE_HALF, mnc_x + end, NS_LANE + WIRE_HALF)

    # VDDL plate under the ns lane, from the ISO inverter's PMOS source
    source_x = _centre(column("p", "VDDL", 1))
    plate_x = source_x + M2_AREA_LENGTH - 2 * WIRE_HALF
    g.add(devices.via1(source_x, SHIELD_VIA_Y, horizontal=False))
    g.rect("m2", source_x - WIRE_HALF, SHIELD_VIA_Y - WIRE_HALF, plate_x + WIRE_HALF, SHIELD_VIA_Y + WIRE_HALF)
    g.add(devices.via2(plate_x, SHIELD_VIA_Y, horizontal=False))
    g.rect("m3", turn_x - end - SHIELD_OVERHANG, SHIELD_Y[0], mnc_x + end + SHIELD_OVERHANG, SHIELD_Y[1])
    if not turn_x - end - SHIELD_OVERHANG <= plate_x <= mnc_x + end + SHIELD_OVERHANG:
        raise LayoutError(f"{name}: the VDDL plate misses its via")

    # X: both output drains onto the pin track
    for c, y in zip((column("p", "X"), column("n", "X")), X_VIAS):
        if not c[0] - VIA_HALF < x_x < c[1] + VIA_HALF:
            raise LayoutError(f"{name}: the X drains miss track {TRACKS['X']}")
        g.add(devices.via1(x_x, y, horizontal=False))

    # ----------------------------------------------------------
    # frame and pins
    # ----------------------------------------------------------

    pmos_east = max(p_chain.east for p_chain in p_chains)
    tie_x0 = pmos_east + R["pSD.c"] + R["pSD.d1"]
    tie_x1 = frame.width - R["NW.e"]
    if tie_x1 - tie_x0 < R["Cnt.a"] + 2 * R["Cnt.c"]:
        raise LayoutError(f"{name}: no room for the VDDL tie")
    cell = frames.draw(frame, name, (tie_x0, VDDL_TIE_Y[0], tie_x1, VDDL_TIE_Y[1]))
    cell.add(g)
    via_bottom = via_y - VIA_HALF - R["V1.c1"] + R["V1.c"]
    for net in ("A", "ISO"):
        cell.pin(net, "m2", vias[net] - WIRE_HALF, via_bottom, vias[net] + WIRE_HALF, frame.height)
    cell.pin("X", "m2", x_x - WIRE_HALF, 0, x_x + WIRE_HALF, X_VIAS[1] + VIA_HALF + R["V1.c1"] - R["V1.c"])
    return cell
