# ==============================================================
# stack.py  Stacked thin-oxide shifter, its bias slice and frame
# ==============================================================
"""lsstk_n2: an sg13_lv input inverter, two branches of stacked sg13_lv
devices whose gates sit on the tap nets VP1, VN1, VP2 and VN2, and a
thin-oxide latch on VDDH with diode keepers to VN2.  lsstk_bias_n2: the
diode chain from VSS to VDDH that sets the taps, with a capacitor on
each segment.  Both are drawn in the stack frame.

Floor plan of lsstk_n2, from the VSS rail up: the substrate decoupling
MCP1S, MCN1S, MCP2S and MCN2S, the VDDH NWell band with MCP1H, MCN1H,
MCP2H, MCN2H, the latch, MP2A/MP2B and the keepers, 3.2 um of
substrate, the segment-1 structure (an NWell ring on VP2 over nBuLay
around an isolated PWell on VN1), the NMOS of the input side and the
VDDL band with MPI.  The hv capacitors share one ThickGateOx zone,
which reaches both side edges because two insets would face each other
closer than TGO.e.  Metal2 runs only on the kit's tracks, and the tap
straps on Metal4 run over the devices.

lsstk_bias_n2 stacks the wells of its diodes against the left edge, from
the VN2 well under the ThickGateOx zone up to the VN1 well under the
VDDL band, and meets the shifter beside it with narrow strips of the
oxide zone, the VDDH band and the ring at its right edge.  The VDDH and
VP2 wells are blocks of those strips.
"""

import dataclasses

from uglift import cells, tech
from uglift.layout import devices, frame as frames
from uglift.layout.devices import LayoutError, mos
from uglift.layout.geometry import Geometry

R = tech.RULES

# --------------------------------------------------------------
# frame
# --------------------------------------------------------------

LEAST_K = 10
HEIGHT = 179 * tech.ROW_GRID

# Bands (y0, y1), equal at every pitch and in both cells.
OXIDE = (4610, 45330)       # ThickGateOx of the hv decoupling
HV_NWELL = (24190, 56000)   # NWell on VDDH
RING = (59200, 66410)       # nBuLay and NWell ring on VP2
HOLE = (60000, 63790)       # isolated PWell on VN1 inside the ring
LV_NWELL = (73500, HEIGHT)  # NWell on VDDL
STRAP = (40000, 40800)      # VDDH on Metal3
TAPS = (("VP1", 6000, 6480), ("VN1", 7440, 7920), ("VP2", 8880, 9360), ("VN2", 10320, 10800))
RING_SIDE = 800             # ring strip at each side edge (nmosi.d, 0.62 um)

# The VDDH band overhangs both side edges, as the kit's standard cells
# do, because an hv PMOS 3.0 um long needs 4.92 um of NWell (NW.c1).
HV_OVERHANG = 240


@dataclasses.dataclass(frozen=True)
class StackFrame(frames.Frame):
    """The shifter frame with the segment-1 structure and the tap straps."""
    ring: tuple             # nBuLay (y0, y1), NWell where it is not the hole
    hole: tuple             # isolated PWell (y0, y1), RING_SIDE inside the side edges
    taps: tuple             # (net, y0, y1) of each Metal4 strap


def make(k):
    """The stack frame at pitch k."""
    if k < 1:
        raise LayoutError(f"pitch k = {k} must be at least 1")
    return StackFrame("stack", k, HEIGHT, ("VSS", "VDDL"), OXIDE, HV_NWELL, LV_NWELL, STRAP, None,
                      frames.FRAMES["shifter"]["vss_tie"], RING, HOLE, TAPS)


def start(name, topology, k):
    """A cell's table entry and frame, after checking its topology and pitch."""
    table = cells.cell(name)
    if table["topology"] != topology:
        raise LayoutError(f"{name} is not an {topology} cell")
    if k < LEAST_K:
        raise LayoutError(f"{name}: pitch k = {k} is below the cell's minimum of k = {LEAST_K} "
                          f"({LEAST_K * tech.TRACK / 1000:.2f} um)")
    return table, make(k)


def draw(frame, name, vddl_tie, vddh_tie, strips=False):
    """Rails, ties, bands, straps and boundary of a stack frame.

    The ThickGateOx zone, the VDDH band and the ring span the slice, with
    the isolated PWell inside the ring.  With strips they are narrow
    strips at the right edge only, for a slice that has to meet its
    right-hand neighbour but holds wells of its own."""
    width = frame.width
    if strips:
        g = frames.draw(dataclasses.replace(frame, tgo=None, hv_nwell=None), name, vddl_tie)
        g.rect("tgo", width - R["TGO.f"], frame.tgo[0], width, frame.tgo[1])
        g.rect("nwell", width - R["NW.a"], frame.hv_nwell[0], width + HV_OVERHANG, frame.hv_nwell[1])
        g.rect("nwell", width - R["NW.a"], frame.ring[0], width, frame.ring[1])
    else:
        g = frames.draw(frame, name, vddl_tie, vddh_tie)
        g.rect("nwell", -HV_OVERHANG, frame.hv_nwell[0], width + HV_OVERHANG, frame.hv_nwell[1])
        g.rect("nbulay", 0, frame.ring[0], width, frame.ring[1])
        (y0, y1), (h0, h1) = frame.ring, frame.hole
        g.rect("nwell", 0, y0, width, h0)
        g.rect("nwell", 0, h1, width, y1)
        g.rect("nwell", 0, h0, RING_SIDE, h1)
        g.rect("nwell", width - RING_SIDE, h0, width, h1)
    for net, y0, y1 in frame.taps:
        g.pin(net, "m4", 0, y0, width, y1)
    return g


# --------------------------------------------------------------
# helpers
# --------------------------------------------------------------

BAR = R["Cnt.a"] + 2 * R["Cnt.d"]       # poly bar or pad one contact high
# A bar keeps this far from its Activ, so that a via on its contact
# clears the source and drain columns above it by M1.b.
BAR_GAP = 120
HALF = R["Cnt.a"] // 2
VIA_HALF = R["V1.a"] // 2 + R["V1.c1"]  # half length of a via pad along its wire
PAD = R["V1.a"] // 2 + R["V1.c"]        # half width of a via pad
M1_AREA_LENGTH = 430                    # a 0.21 um via pad this long meets M1.d
M2_AREA_LENGTH = 720                    # and this long, Mn.d
M1_AREA_STUB = 250                      # Metal1 added to a lone contact pad for M1.d
TIE_HEIGHT = 300


class _Placed:
    """A stack placed at (x, y): its columns, gates and pads in cell terms."""

    def __init__(self, g, stack, x, y):
        g.add(stack.geometry, x, y)
        self.stack = stack
        self.x0, self.y0 = x, y
        self.x1, self.y1 = x + stack.width, y + stack.finger
        self.columns = [devices.move(c, x, y) for c in stack.columns]
        self.gates = [(x + a, x + b) for a, b in stack.gates]
        self.pads = [devices.move_box(p, x, y) if p else None for p in stack.pads]


def _middle(column):
    return (column[2] + column[3]) // 2


def _pad_middle(pad):
    return (pad[1] + pad[3]) // 2


def _chain(name, left, right):
    """Two single-finger stacks of equal width sharing their middle column."""
    if left.finger != right.finger:
        raise LayoutError(f"{name}: a chain needs equal widths")
    offset = left.columns[1][0] - right.columns[0][0]
    g = Geometry(name)
    g.add(left.geometry)
    g.add(right.geometry, offset, 0)
    joined = devices.Stack(g, left.model, offset + right.width, left.finger)
    joined.columns = [left.columns[0], left.columns[1], devices.move(right.columns[1], offset, 0)]
    joined.gates = left.gates + [(a + offset, b + offset) for a, b in right.gates]
    joined.pads = left.pads + [devices.move_box(p, offset, 0) if p else None for p in right.pads]
    return joined


def _contact(g, x, y):
    """A contact centred on (x, y) with its Metal1 pad, on drawn poly."""
    g.rect("cont", x - HALF, y - HALF, x + HALF, y + HALF)
    return g.rect("m1", x - HALF - R["M1.c1"], y - HALF, x + HALF + R["M1.c1"], y + HALF)


def _bar(g, gates, y0, x):
    """A poly bar one contact high from y0, joining gates, with a contact at x."""
    x0 = min([gate[0] for gate in gates] + [x - BAR // 2])
    x1 = max([gate[1] for gate in gates] + [x + BAR // 2])
    g.rect("poly", x0, y0, x1, y0 + BAR)
    return _contact(g, x, y0 + BAR // 2)


def _via(g, x, y, horizontal=False, m1_length=None):
    g.add(devices.via1(x, y, horizontal, m1_length))


def _jog(g, x0, x1, y, half=HALF):
    """Metal1 one contact high from x0 to x1 at y, or one via pad high
    for half PAD."""
    g.rect("m1", min(x0, x1), y - half, max(x0, x1), y + half)


def _strap_via(g, x, y):
    """Via2 and Via3 from a Metal2 wire at (x, y) up to a Metal4 strap."""
    g.add(devices.via2(x, y, m3_length=M2_AREA_LENGTH))
    g.add(devices.via3(x, y, m3_length=M2_AREA_LENGTH))


def _m3_jog(g, x0, x1, y):
    """Metal3 from one track to another at y, with its vias down."""
    for x in (x0, x1):
        g.add(devices.via2(x, y, horizontal=False))
    g.rect("m3", min(x0, x1) - VIA_HALF, y - R["Mn.a"] // 2, max(x0, x1) + VIA_HALF, y + R["Mn.a"] // 2)


def _tie_row(g, kind, x0, y0, x1, spines, drawn=True):
    """A tap row, its Metal1 stretched over the spines (x0, x1) at each
    side.  With drawn false only the Metal1 is added, for a tie that the
    frame draws."""
    tap = devices.ptap1(x0, y0, x1, y0 + TIE_HEIGHT, psd_margin=R["pSD.c1"]) if kind == "p" \
        else devices.ntap1(x0, y0, x1, y0 + TIE_HEIGHT)
    if drawn:
        g.add(tap)
    m1 = tap.bbox("m1")
    g.rect("m1", spines[0][0], m1[1], spines[1][1], m1[3])
    return (x0, y0, x1, y0 + TIE_HEIGHT)


def _stack(table, device, pads):
    # Thick stacks sit in the frame's ThickGateOx zone, so they draw no
    # oxide of their own.
    size = table["devices"][device]
    return mos(device, size["model"], size["w"], size["l"], size["nf"], size["high"], pads, oxide=False)


# --------------------------------------------------------------
# lsstk_n2 floor plan
# --------------------------------------------------------------

# Tracks at the least pitch.  A wider pitch moves them by whole tracks.
# Most tracks carry two nets, one below and one above the VDDH band.
TRACKS = {
    "VDDH": 1, "M2A": 1,
    "XHB": 2, "VP1_up": 2,
    "VP1": 3,
    "VN1": 4,
    "VSS": 5,
    "VP2": 6, "VDDL": 6,
    "VN2": 7, "AN": 7,
    "pin": 8, "VP2_up": 8,
    "M2B": 9, "N1B": 9,
}

# decoupling: Activ left edge and (device, gate net, Activ bottom)
CAP_X = 560
SUBSTRATE_CAPS = (("MCP1S", "VP1", 720), ("MCN1S", "VN1", 4950),
                  ("MCP2S", "VP2", 15640), ("MCN2S", "VN2", 20900))
VDDH_CAPS = (("MCP1H", "VP1", 24810), ("MCN1H", "VN1", 28230),
             ("MCP2H", "VP2", 35220), ("MCN2H", "VN2", 45740))
SUBSTRATE_TIE_Y = 14910     # keeps the upper capacitors within LU.b of a tie
VDDH_TIE_Y = (34340, 49110)

# latch rows MPLC, MPLA, MPLD, MPLB, then MP2A/MP2B and the keepers
LATCH_X = 560
LATCH_Y = (49890, 50400, 51450, 51960)
XH_JOG_Y = 52420
MP2_Y = 53140
MP2_X = (330, 3690)
KEEPER_Y = 55390
KEEPER_X = (840, 3180)

# tap nets change track in the substrate above the VDDH band
VP1_JOG_Y = 57100
VP2_JOG_Y = 58100

# segment-1 structure: branch A and B stacks share their x
PAIR_X = (1300, 2690)
HOLE_TIE_Y = 60500
MN2_Y = 61290
MP1_Y = 64100
VP2_TIE = (3860, 64700, 4530, 65000)

# input side
MN1_Y = 67410
N_JOG_Y = 69570
CHAIN_Y = (69950, 71000)
CHAIN_X = (300, 1300)
INPUT_N_Y = 72190
INPUT_GATE_Y = 73040
INPUT_P_Y = 73810
MCAN_X = 330
SUBSTRATE_TIE_X = 2220
INPUT_X = 2730
VDDL_TIE_X = (560, 2370)
INPUT_TIE_HEIGHT = 700          # a tie this tall meets Act.d and pSD.k
PIN_LENGTH = 1000               # XH pin shape at the bottom edge

VDDL_LINK_X = 2800              # poly joining the VDDL gates of MNRA and MNRB


def build_shifter(name, k):
    table, frame = start(name, "lsstk_n2", k)
    shift = frame.offset

    def track(key):
        return frame.moved_track(TRACKS[key])

    def stack(device, pads):
        return _stack(table, device, pads)

    g = Geometry(name)
    m2 = {}                 # track key: [y0, y1] of its Metal2

    def wire(key, *ys):
        span = m2.setdefault(key, [min(ys), max(ys)])
        span[0], span[1] = min(span[0], *ys), max(span[1], *ys)

    def land(key, y, horizontal=True, m1_length=None):
        _via(g, track(key), y, horizontal, m1_length)
        wire(key, y)

    # ----------------------------------------------------------
    # decoupling
    # ----------------------------------------------------------

    # Each capacitor's source and drain columns line up with the next,
    # so two Metal1 spines carry VSS up from the rail, or VDDH through
    # the band.  The gate pads sit in the middle and run across to the
    # tap tracks.
    cx = CAP_X + shift
    caps, spines = {}, {}
    for group, supply in ((SUBSTRATE_CAPS, "VSS"), (VDDH_CAPS, "VDDH")):
        placed = []
        for device, net, y in group:
            cap = caps[device] = _Placed(g, stack(device, ["top"]), cx, y)
            placed.append(cap)
            pad = cap.pads[0]
            _jog(g, pad[0], track(net), _pad_middle(pad))
            land(net, _pad_middle(pad))
        spines[supply] = [c[:2] for c in placed[0].columns]
        bottom = tech.RAIL - 10 if supply == "VSS" else placed[0].columns[0][2]
        for x0, x1 in spines[supply]:
            g.rect("m1", x0, bottom, x1, placed[-1].columns[0][3])
    if frame.hv_nwell[0] - caps["MCN2S"].y1 < R["NW.d1"]:
        raise LayoutError(f"{name}: MCN2S is too close to the VDDH band")

    # One pSD over MCP2H and MCN2H, whose implants lie closer than pSD.b.
    low, high = caps["MCP2H"], caps["MCN2H"]
    g.rect("psd", cx - R["pSD.c"], low.y1 + R["pSD.i1"] - 10, high.x1 + R["pSD.c"], high.y0 - R["pSD.i"] + 10)

    # ties among the capacitors
    tie_x1 = high.x1
    _tie_row(g, "p", cx, SUBSTRATE_TIE_Y, tie_x1, spines["VSS"])
    vddh_tie = _tie_row(g, "n", cx, VDDH_TIE_Y[0], tie_x1, spines["VDDH"], drawn=False)
    _tie_row(g, "n", cx, VDDH_TIE_Y[1], tie_x1, spines["VDDH"])

    # The left VDDH spine runs on into the latch, whose lowest row has
    # its VDDH column there, and both spines reach the strap.
    left, right = spines["VDDH"]
    g.rect("m1", left[0], VDDH_CAPS[-1][2], left[1], LATCH_Y[0] + 40)
    g.rect("m1", right[0], VDDH_CAPS[-1][2], right[1], VDDH_TIE_Y[1] + TIE_HEIGHT - 70)
    strap_y = (frame.strap[0] + frame.strap[1]) // 2
    for key, column in (("VDDH", left), ("M2B", right)):
        x = track(key)
        _jog(g, min(x - VIA_HALF, column[0]), max(x + VIA_HALF, column[1]), strap_y, PAD)
        _via(g, x, strap_y, horizontal=True)
        g.add(devices.via2(x, strap_y, horizontal=False, m2_length=M2_AREA_LENGTH))
    wire("VDDH", strap_y)

    # ----------------------------------------------------------
    # latch, MP2A/MP2B and keepers
    # ----------------------------------------------------------

    # MPLC and MPLA share the gate XH, MPLD and MPLB the gate XHB; the
    # left columns carry VDDH, XHB, VDDH and XH from the bottom row up,
    # the right columns LA and LB.
    lx = LATCH_X + shift
    rows = []
    for device, y, pads in zip(("MPLC", "MPLA", "MPLD", "MPLB"), LATCH_Y,
                               (["bottom"], [None], ["bottom"], [None])):
        rows.append(_Placed(g, stack(device, pads), lx, y))
    mplc, mpla, mpld, mplb = rows
    for lower, upper in ((mplc, mpla), (mpld, mplb)):
        low, high = lower.columns[1], upper.columns[1]
        g.rect("m1", low[0], low[3], low[1], high[2])

    # XH: gate pad of MPLC/MPLA across to the pin track
    pin_x = track("pin")
    pad = mplc.pads[0]
    _jog(g, pad[0], pin_x + VIA_HALF, _pad_middle(pad))
    land("pin", _pad_middle(pad))

    # XHB: MPLA drain up to the gate pad of MPLD/MPLB, its via just under
    # the pad row, clear of the MPLD column above
    pad, column = mpld.pads[0], mpla.columns[0]
    y = pad[1] - PAD - 20
    g.rect("m1", column[0], column[3], column[1], pad[3])
    g.rect("m1", column[0], y - PAD, track("XHB") + VIA_HALF, pad[3])
    g.rect("m1", column[0], pad[1], pad[2], pad[3])
    land("XHB", y)

    # VDDH: MPLD source across to its track
    column = mpld.columns[0]
    _jog(g, track("VDDH") - VIA_HALF, column[1], _middle(column), PAD)
    land("VDDH", _middle(column))

    # XH: MPLB drain up over the LB column and across to the pin track
    column = mplb.columns[0]
    y = XH_JOG_Y + HALF
    g.rect("m1", column[0], column[3], column[1], y + HALF)
    _jog(g, column[0], pin_x + VIA_HALF, y)
    land("pin", y)

    # MP2A: M2A | VP2 | XHB, MP2B: XH | VP2 | M2B, gates joined by a bar
    mp2a = _Placed(g, stack("MP2A", [None]), MP2_X[0] + shift, MP2_Y)
    mp2b = _Placed(g, stack("MP2B", [None]), MP2_X[1] + shift, MP2_Y)
    m1 = _bar(g, mp2a.gates + mp2b.gates, MP2_Y - BAR_GAP - BAR, track("VP2"))
    land("VP2", _pad_middle(m1), m1_length=M1_AREA_LENGTH)

    # the MP2 columns stand on their tracks
    y = _middle(mp2a.columns[0])
    for key, column in (("M2A", mp2a.columns[0]), ("XHB", mp2a.columns[1]),
                        ("pin", mp2b.columns[0]), ("M2B", mp2b.columns[1])):
        if not column[0] <= track(key) <= column[1]:
            raise LayoutError(f"{name}: an MP2 column is off the {key} track")
        land(key, y, horizontal=False)

    # keepers: XHB | XHB | VN2 and VN2 | XH | XH, each drain joined to
    # its gate pad and to the MP2 column below
    mpka = _Placed(g, stack("MPKA", ["top"]), KEEPER_X[0] + shift, KEEPER_Y)
    mpkb = _Placed(g, stack("MPKB", ["top"]), KEEPER_X[1] + shift, KEEPER_Y)
    for keeper, drain, below in ((mpka, mpka.columns[0], mp2a.columns[1]),
                                 (mpkb, mpkb.columns[1], mp2b.columns[0])):
        pad = keeper.pads[0]
        g.rect("m1", drain[0], below[3], drain[1], pad[3])
        g.rect("m1", min(drain[0], pad[0]), pad[1], max(drain[1], pad[2]), pad[3])
    source_a, source_b = mpka.columns[1], mpkb.columns[0]
    _jog(g, source_a[0], source_b[1], _middle(source_a))
    land("VN2", _middle(source_a))

    # One pSD over the latch, MP2A/MP2B and the keepers, across the slice
    # so that it merges with the neighbours' (pSD.b).
    g.rect("psd", 0, mplc.y0 - R["pSD.i"], frame.width, mpka.y1 + R["pSD.i"])

    # ----------------------------------------------------------
    # tap tracks change place above the band
    # ----------------------------------------------------------

    for low, high, y in (("VP1", "VP1_up", VP1_JOG_Y), ("VP2", "VP2_up", VP2_JOG_Y)):
        _m3_jog(g, track(low), track(high), y)
        wire(low, y)
        wire(high, y)

    # ----------------------------------------------------------
    # segment-1 structure
    # ----------------------------------------------------------

    ax, bx = (x + shift for x in PAIR_X)

    # VN1 tie of the isolated PWell, below the MN2 gate bar
    tie = (ax, HOLE_TIE_Y, bx + stack("MN2B", [None]).width, HOLE_TIE_Y + TIE_HEIGHT)
    if min(tie[0], frame.width - tie[2]) < max(R["nmosi.b"], RING_SIDE + R["nmosi.c"]):
        raise LayoutError(f"{name}: the isolated PWell devices don't fit the hole")
    g.add(devices.ptap1(*tie, psd_margin=R["pSD.c1"]))
    land("VN1", tie[1] + TIE_HEIGHT // 2)

    # MN2A: M2A | VN2 | N2A, MN2B: N2B | VN2 | M2B, gates joined below
    mn2a = _Placed(g, stack("MN2A", [None]), ax, MN2_Y)
    mn2b = _Placed(g, stack("MN2B", [None]), bx, MN2_Y)
    m1 = _bar(g, mn2a.gates + mn2b.gates, MN2_Y - BAR_GAP - BAR, track("VN2"))
    land("VN2", _pad_middle(m1), m1_length=M1_AREA_LENGTH)

    # M2A and M2B across to their tracks
    y = _middle(mn2a.columns[0])
    _jog(g, track("M2A") - VIA_HALF, mn2a.columns[0][1], y)
    _jog(g, mn2b.columns[1][0], track("M2B") + VIA_HALF, y)
    land("M2A", y)
    land("M2B", y)

    # MP1A: M1A | VP1 | N2A, MP1B: N2B | VP1 | M1B over the MN2 pair
    mp1a = _Placed(g, stack("MP1A", [None]), ax, MP1_Y)
    mp1b = _Placed(g, stack("MP1B", [None]), bx, MP1_Y)
    for low, high in ((mn2a.columns[1], mp1a.columns[1]), (mn2b.columns[0], mp1b.columns[0])):
        g.rect("m1", low[0], low[3], low[1], high[2])
    m1 = _bar(g, mp1a.gates + mp1b.gates, mp1a.y1 + BAR_GAP, track("VP1_up"))
    land("VP1_up", _pad_middle(m1), m1_length=M1_AREA_LENGTH)
    g.rect("psd", mp1a.x0 - R["pSD.c"], mp1a.y0 - R["pSD.i"], mp1b.x1 + R["pSD.c"], mp1a.y1 + R["pSD.i"])

    # VP2 tie in the NWell part of the ring
    vp2_tie = devices.move_box(VP2_TIE, shift, 0)
    g.add(devices.ntap1(*vp2_tie))
    land("VP2_up", (vp2_tie[1] + vp2_tie[3]) // 2)

    # ----------------------------------------------------------
    # input side
    # ----------------------------------------------------------

    # MN1A: M1A | VN1 | N1A, MN1B: N1B | VN1 | M1B over the MP1 pair
    mn1a = _Placed(g, stack("MN1A", [None]), ax, MN1_Y)
    mn1b = _Placed(g, stack("MN1B", [None]), bx, MN1_Y)
    for low, high in ((mp1a.columns[0], mn1a.columns[0]), (mp1b.columns[1], mn1b.columns[1])):
        g.rect("m1", low[0], low[3], low[1], high[2])
    m1 = _bar(g, mn1a.gates + mn1b.gates, MN1_Y - BAR_GAP - BAR, track("VN1"))
    g.rect("m1", m1[0], m1[1], m1[2] + M1_AREA_STUB, m1[3])
    land("VN1", _pad_middle(m1))

    # branch chains: N1A | A | RA | VDDL | VSS and VSS | VDDL | RB | AN | N1B
    chain_a = _Placed(g, _chain(name + "_a", stack("MN0A", ["top"]), stack("MNRA", [None])),
                     CHAIN_X[0] + shift, CHAIN_Y[0])
    chain_b = _Placed(g, _chain(name + "_b", stack("MNRB", [None]), stack("MN0B", ["top"])),
                     CHAIN_X[1] + shift, CHAIN_Y[1])

    # The shared RA and RB columns are widened over the long gates to
    # meet M1.d.
    column = chain_a.columns[1]
    g.rect("m1", column[0], column[2], column[1] + M1_AREA_STUB, column[3])
    column = chain_b.columns[1]
    g.rect("m1", column[0] - M1_AREA_STUB, column[2], column[1], column[3])

    # N1A: MN1A source up and left to the chain
    low, high = mn1a.columns[1], chain_a.columns[0]
    y = N_JOG_Y + PAD
    g.rect("m1", low[0], low[3], low[1], y)
    _jog(g, high[0], low[1], y)
    g.rect("m1", high[0], y, high[1], high[2])

    # N1B: MN1B drain up and right to its track, up to the chain's end
    low, high = mn1b.columns[0], chain_b.columns[2]
    g.rect("m1", low[0], low[3], low[1], y)
    _jog(g, low[0], track("N1B") + VIA_HALF, y)
    land("N1B", y)
    land("N1B", _middle(high), m1_length=M1_AREA_LENGTH)

    # VSS: chain ends across to their track
    vss_x = track("VSS")
    for column in (chain_a.columns[2], chain_b.columns[0]):
        y = _middle(column)
        _jog(g, min(vss_x - VIA_HALF, column[0]), max(vss_x + VIA_HALF, column[1]), y)
        land("VSS", y)

    # VDDL: the two long gates joined in poly, a contact above chain B
    gate_a, gate_b = chain_a.gates[1], chain_b.gates[0]
    link_x = VDDL_LINK_X + shift
    if not (max(gate_a[0], gate_b[0]) <= link_x and link_x + BAR <= min(gate_a[1], gate_b[1])):
        raise LayoutError(f"{name}: the VDDL gates don't overlap at the link")
    g.rect("poly", link_x, chain_a.y1, link_x + BAR, chain_b.y0)
    vddl_x = track("VDDL")
    y = chain_b.y1 + devices.PAD_GAP + HALF
    g.rect("poly", vddl_x - BAR // 2, chain_b.y1, vddl_x + BAR // 2, y + HALF + R["Cnt.d"])
    m1 = _contact(g, vddl_x, y)
    g.rect("m1", m1[0] - M1_AREA_STUB, m1[1], m1[2], m1[3])
    land("VDDL", y, horizontal=False)

    # A: gate pad of MN0A across to the pin track
    pad = chain_a.pads[0]
    _jog(g, pad[0], pin_x + VIA_HALF, _pad_middle(pad))
    _via(g, pin_x, _pad_middle(pad), horizontal=True)
    a_low = _pad_middle(pad)

    # MCAN: VSS | AN | VSS, the substrate tie and MNI: VSS | A | AN in one
    # row, MPI over MNI
    mcan = _Placed(g, stack("MCAN", ["bottom"]), MCAN_X + shift, INPUT_N_Y)
    mni = _Placed(g, stack("MNI", [None]), INPUT_X + shift, INPUT_N_Y)
    mpi = _Placed(g, stack("MPI", [None]), INPUT_X + shift, INPUT_P_Y)
    tie_x = SUBSTRATE_TIE_X + shift
    g.add(devices.ptap1(tie_x, INPUT_N_Y, tie_x + TIE_HEIGHT, INPUT_N_Y + INPUT_TIE_HEIGHT,
                        psd_margin=R["pSD.c1"]))
    y = _middle(mni.columns[0])
    _jog(g, mcan.columns[0][0], mni.columns[0][1], y)
    land("VSS", y)

    # AN: MN0B gate pad, MCAN gate pad and MNI drain on one Metal1 run,
    # then up its track to MPI
    an_x = track("AN")
    pad_b, pad_c = chain_b.pads[1], mcan.pads[0]
    g.rect("m1", an_x - PAD, pad_b[1], pad_b[2], pad_b[3])
    g.rect("m1", pad_c[0], pad_c[1], an_x + PAD, pad_c[3])
    g.rect("m1", an_x - PAD, pad_b[1], an_x + PAD, _middle(mni.columns[1]))
    g.rect("m1", an_x - PAD, _middle(mni.columns[1]) - 80, mni.columns[1][1], _middle(mni.columns[1]) + 80)
    land("AN", (pad_b[3] + pad_c[1]) // 2, horizontal=False)

    # input inverter: one gate from MNI up to MPI, its contact on the pin track
    gate = mni.gates[0]
    g.rect("poly", gate[0], mni.y1, gate[1], mpi.y0)
    gate_x = (gate[0] + gate[1]) // 2
    devices.poly_contact(g, gate_x, INPUT_GATE_Y)
    a_y = INPUT_GATE_Y + HALF
    _jog(g, gate_x - HALF - R["M1.c1"], pin_x + VIA_HALF, a_y)
    _via(g, pin_x, a_y, horizontal=True)

    # AN and VDDL up their tracks to MPI, VDDL up to the rail
    land("AN", _middle(mpi.columns[1]), horizontal=False, m1_length=M1_AREA_LENGTH)
    land("VDDL", _middle(mpi.columns[0]), horizontal=False)
    column = mpi.columns[0]
    g.rect("m1", column[0], column[3], column[1], frame.height - tech.RAIL + 10)

    # ----------------------------------------------------------
    # Metal2 and the tap straps
    # ----------------------------------------------------------

    # VSS starts at the rail
    land("VSS", tech.RAIL // 2)
    for net, y0, y1 in frame.taps:
        y = (y0 + y1) // 2
        _strap_via(g, track(net), y)
        wire(net, y)
    for key, (y0, y1) in m2.items():
        if key == "pin":
            y0 = 0
        devices.m2_wire(g, track(key), y0 - R["Mn.a"] // 2, y1 + R["Mn.a"] // 2)

    # ----------------------------------------------------------
    # frame and pins
    # ----------------------------------------------------------

    vddl_tie = (VDDL_TIE_X[0] + shift, frame.height - R["NW.e"] - TIE_HEIGHT,
                VDDL_TIE_X[1] + shift, frame.height - R["NW.e"])
    cell = draw(frame, name, vddl_tie, vddh_tie)
    cell.add(g)
    width = R["Mn.a"] // 2
    cell.pin("XH", "m2", pin_x - width, 0, pin_x + width, PIN_LENGTH)
    cell.pin("A", "m2", pin_x - width, a_low, pin_x + width, frame.height)
    return cell


# --------------------------------------------------------------
# lsstk_bias_n2 floor plan
# --------------------------------------------------------------

# Each diode sits over or under its well tie, with its pad towards the
# neighbour in the chain, so that the links are short runs on one
# track.  Wells are stacked NW.b1 apart from the VN2 well up to the VDDH
# block, and from the VP2 block, which meets the ring, up to MC2.
BIAS_TRACKS = {"VDDH": 1, "link": 3, "VSS": 5, "VP1": 6, "VN1": 7, "VP2": 8, "VN2": 9}
WELL_X = 0
VN2_WELL_Y = 630
MC2_Y = 68870               # NBL.d from the shifter's nBuLay across the edge
TIE_GAP = R["pSD.i"] + R["pSD.d1"] + 10     # diode Activ to its tie
NARROW = 2300                               # well of one diode 1.0 um long
VN2_TIE_WIDTH = 3360                        # kept TGO.b from the oxide strip


class _Diode:
    """A diode's well, the Metal1 of its tie and its gate pad."""

    def __init__(self, well, tie, tie_top, pad):
        self.well, self.tie, self.tie_top, self.pad = well, tie, tie_top, pad
        self.tie_y = (tie[1] + tie[3]) // 2
        self.pad_y = _pad_middle(pad)


def build_bias(name, k):
    table, frame = start(name, "lsstk_bias_n2", k)
    shift = frame.offset
    x0 = WELL_X + shift
    g = Geometry(name)
    wells = []
    nodes = {key: [] for key in BIAS_TRACKS if key not in ("link", "VDDH")}
    links = []

    def track(key):
        return frame.moved_track(BIAS_TRACKS[key])

    def stack(device, pads):
        return _stack(table, device, pads)

    def to_track(key, x, y):
        """Metal1 from x across to a via on a track at y."""
        x1 = track(key)
        _jog(g, x, x1 + (VIA_HALF if x1 > x else -VIA_HALF), y)
        _via(g, x1, y, horizontal=True)
        if key in nodes:
            nodes[key].append(y)
        return y

    def tie(x1, y):
        """A well tie from the devices' left edge to x1, its bottom at y."""
        tap = devices.ntap1(x0 + R["NW.c"], y, x1, y + TIE_HEIGHT)
        g.add(tap)
        return tap.bbox("m1")

    def diode(device, y0, flip=False):
        """A diode in its own well from y0, its tie below and its pad
        above, or the reverse when flipped."""
        size = stack(device, ["bottom" if flip else "top"])
        if flip:
            dy = y0 + R["NW.c"]
            tie_y = dy + size.finger + TIE_GAP
            top = tie_y + TIE_HEIGHT + R["NW.e"]
        else:
            tie_y = y0 + R["NW.e"]
            dy = tie_y + TIE_HEIGHT + TIE_GAP
            top = dy + size.finger + R["NW.c"]
        placed = _Placed(g, size, x0 + R["NW.c"], dy)
        m1 = tie(placed.x1, tie_y)
        source, drain = placed.columns
        pad = placed.pads[0]
        if flip:
            g.rect("m1", source[0], source[3], source[1], m1[1] + 10)
            g.rect("m1", drain[0], pad[1], drain[1], drain[2])
        else:
            g.rect("m1", source[0], m1[3] - 10, source[1], source[2])
            g.rect("m1", drain[0], drain[3], drain[1], pad[3])
        g.rect("m1", pad[0], pad[1], drain[1], pad[3])
        well = (x0, y0, x0 + NARROW, top)
        wells.append(well)
        return _Diode(well, m1, tie_y + TIE_HEIGHT, pad)

    def height(device):
        """Well height of a diode."""
        return table["devices"][device]["w"] // table["devices"][device]["nf"] + R["NW.c"] \
            + TIE_GAP + TIE_HEIGHT + R["NW.e"]

    def capacitor(device, y, pads):
        return _Placed(g, stack(device, pads), x0 + R["NW.c"], y)

    def tie_to(m1, cap):
        """The tie's Metal1 stretched over a capacitor's right column."""
        right = cap.columns[1]
        g.rect("m1", m1[2] - 10, m1[1], right[1], m1[3])
        if right[2] > m1[3]:
            g.rect("m1", right[0], m1[1], right[1], right[2])
        else:
            g.rect("m1", right[0], right[3], right[1], m1[3])

    def column_to(m1, column):
        """A column joined to the tie's Metal1 above or below it."""
        if column[2] > m1[3]:
            g.rect("m1", column[0], m1[3] - 10, column[1], column[2])
        else:
            g.rect("m1", column[0], column[3], column[1], m1[1] + 10)

    # ----------------------------------------------------------
    # VN2: MC4, the VN2 tie and MD7 in one well
    # ----------------------------------------------------------

    # MC4 is 3.68 um long and 3.33 um wide, so its well can't stay within
    # 3 um in either direction and nBuLay is generated under it.  The well
    # sits below the ThickGateOx zone and keeps NBL.c and NBL.d to the
    # other wells and to the shifter beside the slice.
    y0 = VN2_WELL_Y
    mc4 = capacitor("MC4", y0 + R["NW.c"], ["top"])

    # MC4's pSD joins the rail tie's, which ends closer than pSD.b
    rail_psd = (tech.RAIL + frames.TAP_HEIGHT) // 2 + R["pSD.c1"]
    g.rect("psd", mc4.x0 - R["pSD.c"], rail_psd - 10, mc4.x1 + R["pSD.c"], mc4.y0 - R["pSD.i"] + 10)
    tie_y = mc4.pads[0][3] + R["M1.b"] + 30
    m1 = tie(x0 + R["NW.c"] + VN2_TIE_WIDTH, tie_y)
    md7 = _Placed(g, stack("MD7", ["top", "top"]), x0 + R["NW.c"], tie_y + TIE_HEIGHT + TIE_GAP)
    wells.append((x0, y0, mc4.x1 + R["NW.c"], md7.y1 + R["NW.c"]))
    column_to(m1, mc4.columns[0])
    for column in (md7.columns[0], md7.columns[2]):
        column_to(m1, column)
    to_track("VN2", m1[2], (m1[1] + m1[3]) // 2)
    to_track("VN2", mc4.columns[1][1], _middle(mc4.columns[1]))

    # VP2: MC4's gate, and MD7's gates and drain
    pad = mc4.pads[0]
    to_track("VP2", pad[0], _pad_middle(pad))
    first, second = md7.pads
    column = md7.columns[1]
    g.rect("m1", column[0], column[3], column[1], first[3])
    g.rect("m1", first[0], first[1], second[2], first[3])
    to_track("VP2", second[2], _pad_middle(first))

    # ----------------------------------------------------------
    # VP1: MC1 under the VP1 tie and MD3
    # ----------------------------------------------------------

    y0 = wells[-1][3] + R["NW.b1"]
    mc1 = capacitor("MC1", y0 + R["NW.c"], ["bottom"])
    md3 = diode("MD3", mc1.y1 + TIE_GAP - R["NW.e"])
    wells.append((x0, y0, mc1.x1 + R["NW.c"], mc1.y1 + R["NW.c"]))
    wells.append((x0, y0, x0 + NARROW, md3.well[3]))
    column_to(md3.tie, mc1.columns[0])
    tie_to(md3.tie, mc1)
    _via(g, track("VP1"), md3.tie_y, horizontal=True)
    nodes["VP1"].append(md3.tie_y)
    to_track("VSS", mc1.pads[0][0], _pad_middle(mc1.pads[0]))

    # ----------------------------------------------------------
    # the chain from VSS: MD1 and MD2 under MD3, MD8 and MD9 over VN2
    # ----------------------------------------------------------

    md2 = diode("MD2", md3.well[3] + R["NW.b1"])
    md1 = diode("MD1", md2.well[3] + R["NW.b1"])
    links += [(md3, md2), (md2, md1)]
    to_track("VSS", md1.pad[2], md1.pad_y)

    md8 = diode("MD8", md1.well[3] + R["NW.b1"], flip=True)
    md9 = diode("MD9", md8.well[3] + R["NW.b1"], flip=True)
    to_track("VN2", md8.pad[2], md8.pad_y)
    links.append((md9, md8))

    # ----------------------------------------------------------
    # VDDH: MD10 under the VDDH tie and MC5, merged with the strip
    # ----------------------------------------------------------

    y0 = md9.well[3] + R["NW.b1"]
    md10 = diode("MD10", y0, flip=True)
    links.append((md10, md9))
    mc5 = capacitor("MC5", md10.tie_top + TIE_GAP, ["top"])
    wells.append((x0, y0, frame.width, mc5.y1 + R["NW.c"]))
    column_to(md10.tie, mc5.columns[0])
    tie_to(md10.tie, mc5)
    to_track("VN2", mc5.pads[0][0], _pad_middle(mc5.pads[0]))
    vddh_x = track("VDDH")
    _via(g, vddh_x, md10.tie_y, horizontal=True)
    strap_y = (frame.strap[0] + frame.strap[1]) // 2
    g.add(devices.via2(vddh_x, strap_y, horizontal=False))
    vddh = (strap_y, md10.tie_y)

    # ----------------------------------------------------------
    # J5 and VP2: MD5, then MD6 under the VP2 tie and MC3
    # ----------------------------------------------------------

    y0 = frame.ring[0]
    md5 = diode("MD5", y0 - R["NW.b1"] - height("MD5"), flip=True)
    to_track("VN1", md5.pad[2], md5.pad_y)
    md6 = diode("MD6", y0, flip=True)
    links.append((md6, md5))
    mc3 = capacitor("MC3", md6.tie_top + TIE_GAP, ["top"])
    wells.append((x0, y0, frame.width, mc3.y1 + R["NW.c"]))

    # The block is wide enough for nBuLay to be generated under it, but
    # the hole in the shifter beside it stops that short of the edge.
    # Drawn nBuLay closes the gap to the ring's (NBL.b).  It keeps NBL.d
    # from the wells above and below, and stays over 2.28 um high,
    # because Magic takes P+ Activ over a smaller island for a pnpMPA.
    top = mc3.y1 + R["NW.c"]
    inset = R["NBL.d"] - R["NW.b1"] + 50
    g.rect("nbulay", x0 + R["NBL.a"], y0 + inset, frame.width, top - inset)
    column_to(md6.tie, mc3.columns[0])
    tie_to(md6.tie, mc3)
    to_track("VP2", mc3.columns[1][1], md6.tie_y)
    to_track("VN1", mc3.pads[0][0], _pad_middle(mc3.pads[0]))

    # ----------------------------------------------------------
    # VN1: MD4 under MC2, whose wide part stays 2.62 um high
    # ----------------------------------------------------------

    md4 = diode("MD4", wells[-1][3] + R["NW.b1"])
    to_track("VP1", md4.pad[2], md4.pad_y)
    to_track("VN1", md4.tie[2], md4.tie_y)
    mc2 = capacitor("MC2", MC2_Y, ["top"])
    wells.append((x0, md4.well[3] - 10, x0 + NARROW, mc2.y0))
    wells.append((x0, mc2.y0 - R["NW.c"], mc2.x1 + R["NW.c"], mc2.y1 + R["NW.c"]))
    g.rect("m1", mc2.columns[0][0], md4.tie[1], mc2.columns[0][1], mc2.columns[0][2])
    to_track("VN1", mc2.columns[1][0], _middle(mc2.columns[1]))
    to_track("VP1", mc2.pads[0][0], _pad_middle(mc2.pads[0]))

    # ----------------------------------------------------------
    # wells, Metal2 and the tap straps
    # ----------------------------------------------------------

    for box in wells:
        g.rect("nwell", *box)
    _via(g, track("VSS"), tech.RAIL // 2, horizontal=True)
    nodes["VSS"].append(tech.RAIL // 2)
    for net, y0, y1 in frame.taps:
        y = (y0 + y1) // 2
        _strap_via(g, track(net), y)
        nodes[net].append(y)
    # A link runs from the pad of one diode to the tie of the next in
    # the chain; the via stands upright on a pad row, clear of the
    # drain column.
    runs = [(key, min(ys), max(ys)) for key, ys in nodes.items()] + [("VDDH", *vddh)]
    for gated, tied in links:
        _via(g, track("link"), gated.pad_y)
        _via(g, track("link"), tied.tie_y, horizontal=True)
        runs.append(("link", *sorted((gated.pad_y, tied.tie_y))))
    for key, y0, y1 in runs:
        devices.m2_wire(g, track(key), y0 - R["Mn.a"] // 2, y1 + R["Mn.a"] // 2)

    # ----------------------------------------------------------
    # frame
    # ----------------------------------------------------------

    vddl_tie = (VDDL_TIE_X[0] + shift, frame.height - R["NW.e"] - TIE_HEIGHT,
                frame.width - VDDL_TIE_X[0], frame.height - R["NW.e"])
    cell = draw(frame, name, vddl_tie, None, strips=True)
    cell.add(g)
    return cell
