# ==============================================================
# iso.py  Isolation slice: NAND2 of A and !ISO, then inverter
# ==============================================================
"""iso_lo: an sg13_lv ISO inverter, a NAND2 of A and its output and
an output inverter, all on VDDL, in the iso frame (VDDL rail at the
bottom edge, VSS at the top).

Floor plan: the PMOS row over the VDDL rail and the NMOS row under the
VSS rail, each split into the output inverter on the left and a
three-gate chain (isob, A, ISO) on the right, with long shared gates.
Gate contacts sit at one level each in the channel between the rows,
and Metal2 carries every net across it.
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
    "pin": 8,       # A at the top edge and X at the bottom edge
    "ISO": 9,       # ISO at the top edge
}
LEAST_K = 10

ROW_X = 320             # output inverter Activ left edge
PMOS_Y = 1020           # PMOS row, over the VDDL tie
NMOS_Y = 9440           # NMOS row, under the VSS tie
VDDL_TIE_Y = (240, 540)
X_JOG_Y = 700           # Metal2 from the X drains across to the pin track

# Gate contact levels in the channel, one per net
LEVELS = {"y": 3000, "isob": 4200, "A": 6600, "ISO": 7800}

# Nets of the chain columns, left to right: the output inverter, then
# the chain with gates isob, A and ISO.
INVERTER = {"n": ["X", "VSS"], "p": ["X", "VDDL"]}
CHAIN = {"n": ["y", "ns", "VSS", "isob"], "p": ["VDDL", "y", "VDDL", "isob"]}
CHAIN_GATES = ["MNB", "MNA", "MNI"], ["MPB", "MPA", "MPI"]

VIA_HALF = R["V1.a"] // 2 + R["V1.c"]


def _middle(column):
    return (column[2] + column[3]) // 2


def _centre(column):
    return (column[0] + column[1]) // 2


def _chain(table, name, members):
    """One stack for devices of equal model and size in a diffusion chain."""
    sizes = [table["devices"][device] for device in members]
    first = sizes[0]
    for device, size in zip(members, sizes):
        if (size["model"], size["w"], size["l"], size["nf"]) != (first["model"], first["w"], first["l"], 1):
            raise LayoutError(f"{name}: {device} differs from {members[0]} in its chain")
    high = any(size["high"] for size in sizes)
    return mos(name, first["model"], first["w"] * len(members), first["l"], len(members), high,
               [None] * len(members))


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

    x0 = ROW_X + shift
    mno = _chain(table, name + "_mno", ["MNO"])
    mpo = _chain(table, name + "_mpo", ["MPO"])
    chain_n = _chain(table, name + "_chain_n", CHAIN_GATES[0])
    chain_p = _chain(table, name + "_chain_p", CHAIN_GATES[1])
    if mno.width != mpo.width or chain_n.width != chain_p.width:
        raise LayoutError(f"{name}: the NMOS and PMOS rows need equal stack widths")
    cx = x0 + mno.width + R["Act.b"]
    if cx + chain_n.width > frame.width - frames.EDGE_ACTIV - R["NW.c"]:
        raise LayoutError(f"{name}: the device rows don't fit the pitch")

    nmos_top = NMOS_Y + max(mno.finger, chain_n.finger)
    # The NMOS gates keep pSD.j from the tie implant under the VSS rail.
    if nmos_top > rail_top + (tech.RAIL - frames.TAP_HEIGHT) // 2 - R["pSD.c1"] - R["pSD.j"]:
        raise LayoutError(f"{name}: NMOS row reaches the VSS tie implant")

    columns = {"n": [], "p": []}
    gates = []
    for stack, x, y, side in ((mno, x0, NMOS_Y, "n"), (chain_n, cx, NMOS_Y, "n"),
                              (mpo, x0, PMOS_Y, "p"), (chain_p, cx, PMOS_Y, "p")):
        g.add(stack.geometry, x, y)
        columns[side] += [devices.move(c, x, y) for c in stack.columns]
        if side == "n":
            gates += [(x + gx0, x + gx1) for gx0, gx1 in stack.gates]
    nets = {"n": INVERTER["n"] + CHAIN["n"], "p": INVERTER["p"] + CHAIN["p"]}

    # shared gates from the PMOS row up to the NMOS row
    gate_nets = ["y", "isob", "A", "ISO"]
    for index, (gx0, gx1) in enumerate(gates):
        bottom = PMOS_Y + (mpo.finger if index == 0 else chain_p.finger)
        g.rect("poly", gx0, bottom, gx1, NMOS_Y)
        devices.poly_contact(g, (gx0 + gx1) // 2, LEVELS[gate_nets[index]])

    # ----------------------------------------------------------
    # wiring
    # ----------------------------------------------------------

    half = R["Cnt.a"] // 2
    contact_x = {net: (gx0 + gx1) // 2 for net, (gx0, gx1) in zip(gate_nets, gates)}

    def column(side, net, index=0):
        found = [c for c, n in zip(columns[side], nets[side]) if n == net]
        return found[index]

    def level_wire(net, x):
        # gate contact of a net across to a via at x
        y = LEVELS[net]
        contact = contact_x[net]
        g.rect("m1", min(contact - half - R["M1.c1"], x - VIA_HALF), y,
               max(contact + half + R["M1.c1"], x + VIA_HALF), y + R["Cnt.a"])
        g.add(devices.via1(x, y + half))

    # sources to the rails
    for c in (column("n", "VSS"), column("n", "VSS", 1)):
        g.rect("m1", c[0], c[3], c[1], rail_top + 10)
    for c in (column("p", "VDDL"), column("p", "VDDL", 1), column("p", "VDDL", 2)):
        g.rect("m1", c[0], tech.RAIL - 10, c[1], c[2])

    # y: NMOS and PMOS drains to the output inverter gate
    y_top, y_bottom = column("n", "y"), column("p", "y")
    for c in (y_top, y_bottom):
        g.add(devices.via1(_centre(c), _middle(c), horizontal=False))
    devices.m2_wire(g, _centre(y_top), LEVELS["y"] + half, _middle(y_top))
    devices.m2_wire(g, _centre(y_bottom), _middle(y_bottom), LEVELS["y"] + half)
    level_wire("y", _centre(y_top))
    g.add(devices.via1(_centre(y_bottom), LEVELS["y"] + half))
    g.rect("m1", _centre(y_top), LEVELS["y"], _centre(y_bottom) + VIA_HALF, LEVELS["y"] + R["Cnt.a"])

    # isob: ISO inverter drains to the NAND gate
    n_isob, p_isob = column("n", "isob"), column("p", "isob")
    isob_x = _centre(n_isob)
    for c in (n_isob, p_isob):
        g.add(devices.via1(isob_x, _middle(c), horizontal=False))
    devices.m2_wire(g, isob_x, _middle(p_isob), _middle(n_isob))
    level_wire("isob", isob_x)

    # A and ISO: pins at the top edge down to their gates
    pins = {}
    for net, key in (("A", "pin"), ("ISO", "ISO")):
        x = track(key)
        level_wire(net, x)
        pins[net] = (x, LEVELS[net] + half - R["V1.a"] // 2 - R["Mn.c1"])

    # X: output drains down to the jog and across to the pin track
    n_x, p_x = column("n", "X"), column("p", "X")
    x_x = _centre(n_x)
    for c in (n_x, p_x):
        g.add(devices.via1(x_x, _middle(c), horizontal=False))
    pin_x = track("pin")
    devices.m2_wire(g, x_x, X_JOG_Y - R["Mn.a"] // 2, _middle(n_x))
    g.rect("m2", x_x - R["Mn.a"] // 2, X_JOG_Y - R["Mn.a"] // 2, pin_x + R["Mn.a"] // 2,
           X_JOG_Y + R["Mn.a"] // 2)

    # ----------------------------------------------------------
    # frame and pins
    # ----------------------------------------------------------

    vddl_tie = (frames.EDGE_ACTIV, VDDL_TIE_Y[0], frame.width - frames.EDGE_ACTIV, VDDL_TIE_Y[1])
    cell = frames.draw(frame, name, vddl_tie)
    cell.add(g)
    width = R["Mn.a"] // 2
    for net, (x, y0) in pins.items():
        cell.pin(net, "m2", x - width, y0, x + width, frame.height)
    cell.pin("X", "m2", pin_x - width, 0, pin_x + width, X_JOG_Y + width)
    return cell
