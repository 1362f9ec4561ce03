# ==============================================================
# frame.py  Slice frame with rails, straps, wells and pins
# ==============================================================
"""The slice frame.

A frame fixes, for one pitch, everything that a neighbour along x
shares: the slice height, the Metal1 rails, the well and oxide bands,
the tap rows and the VDDH strap.  Every slice of one kind uses the same
frame at a pitch, so slices of different cells abut in one column.  The
height belongs to the kind, never to a cell.
"""

from dataclasses import dataclass

from uglift import cells, tech
from uglift.layout import devices
from uglift.layout.geometry import Geometry

R = tech.RULES

TAP_HEIGHT = 300


@dataclass(frozen=True)
class Frame:
    """Positions of one frame, in nm from the slice origin."""
    kind: str               # shifter or iso
    k: int
    height: int
    rails: tuple            # nets of the bottom and top Metal1 rails
    tgo: tuple              # ThickGateOx band (y0, y1), or None
    hv_nwell: tuple         # NWell band on VDDH (y0, y1), or None
    lv_nwell: tuple         # NWell band on VDDL (y0, y1)
    strap: tuple            # VDDH Metal3 strap (y0, y1), or None
    lv_tgo: tuple           # ThickGateOx zone in the VDDL band (x0, y0, x1, y1), or None
    vss_tie: tuple          # ptap row under the VSS rail (y0, y1)

    @property
    def width(self):
        return self.k * tech.TRACK

    @property
    def offset(self):
        """Shift of a cell's contents at this pitch, in whole tracks."""
        return _offset(self.k)

    def track(self, index):
        """Centre x of a Metal2 track of the kit, which lies on the slice's
        left edge for index 0."""
        if not 0 < index < self.k:
            raise devices.LayoutError(f"track {index} is not inside a pitch of k = {self.k}")
        return index * tech.TRACK

    def moved_track(self, index):
        """Centre x of a track given at the least pitch, moved with the contents."""
        return self.track(index + self.offset // tech.TRACK)


# --------------------------------------------------------------
# frame table
# --------------------------------------------------------------

LEAST_K = 10
STRAP = (4900, 5700)

# Band positions, equal at every pitch.  The VDDL ThickGateOx zone holds
# a thick PMOS whose source and body are on VDDL.  It stays 1.02 um
# inside the left edge, 2.06 um inside the right edge and 0.30 um under
# the top edge, past the oxide inset below.
FRAMES = {
    "shifter": {
        "height": 26 * tech.ROW_GRID,
        "rails": ("VSS", "VDDL"),
        "tgo": (660, 6860),
        "hv_nwell": (3620, 6860),
        "lv_nwell": (8660, 26 * tech.ROW_GRID),
        "lv_tgo": (1020, 8780, 2740, 10620),
        "strap": STRAP,
        "vss_tie": (90, 390),
    },
    # The kit's row height.  The ptap row sits 30 nm under the top edge,
    # so that its implant stays inside the slice and an NMOS row can
    # reach 3.12 um, pSD.j under the implant.
    "iso": {
        "height": 9 * tech.ROW_GRID,
        "rails": ("VDDL", "VSS"),
        "tgo": None,
        "hv_nwell": None,
        "lv_nwell": (0, 2070),
        "lv_tgo": None,
        "strap": None,
        "vss_tie": (3450, 3750),
    },
}


# --------------------------------------------------------------
# edge insets
# --------------------------------------------------------------

# Distances from the left and right slice edges.  A slice must be clean
# on its own, where every band ends at its side edges, and beside any
# slice of its frame that keeps the same insets.  The generator checks
# every shifter and iso cell against them (insets.py).

# Shifter Activ.  Half of it faces a neighbour's Activ (Act.b), and all
# of it the end of the oxide band over a thick device (TGO.a) or a
# neighbour's oxide edge beside a thin one (TGO.b).  In an NWell, the
# band's end needs the NWell enclosure of P+ Activ and of a tie.
EDGE_ACTIV = max(R["Act.b"] // 2, R["TGO.a"], R["TGO.b"])
EDGE_PACTIV_LV = max(EDGE_ACTIV, R["NW.c"])
EDGE_PACTIV_HV = max(EDGE_ACTIV, R["NW.c1"])
EDGE_NTIE_LV = max(EDGE_ACTIV, R["NW.e"])
EDGE_NTIE_HV = max(EDGE_ACTIV, R["NW.e1"])

# Shifter ThickGateOx outside the full-width band.  Two zones face each
# other across an edge (TGO.e), and a neighbour's thin Activ and gates
# sit EDGE_ACTIV inside their own edge (TGO.b, TGO.d).
EDGE_TGO = max(R["TGO.e"] // 2, R["TGO.b"] - EDGE_ACTIV, R["TGO.d"] - EDGE_ACTIV)

# Iso Activ.  A PMOS keeps its NWell enclosure (NW.c) inside a slice on
# its own, a tie its own (NW.e), and an NMOS half of Act.b, because no
# iso neighbour carries ThickGateOx.
ISO_EDGE_NACTIV = R["Act.b"] // 2
ISO_EDGE_PACTIV = max(ISO_EDGE_NACTIV, R["NW.c"])
ISO_EDGE_NTIE = max(ISO_EDGE_NACTIV, R["NW.e"])

# NWell outside the full-width bands, in either frame.  Two NWells of
# different nets face each other across an edge (NW.b1), and a
# neighbour's thick N+ Activ keeps NW.d1 from it.
EDGE_NWELL = max(R["NW.b1"] // 2, R["NW.d1"] - ISO_EDGE_NACTIV)

# Activ inset by frame, then by implant, whether the Activ lies in an
# NWell and whether it lies under ThickGateOx.  The iso frame has no
# oxide.
ACTIV_INSETS = {
    "shifter": {
        ("n", False, False): EDGE_ACTIV,
        ("n", False, True):  EDGE_ACTIV,
        ("p", False, False): EDGE_ACTIV,
        ("p", False, True):  EDGE_ACTIV,
        ("n", True, False):  EDGE_NTIE_LV,
        ("n", True, True):   EDGE_NTIE_HV,
        ("p", True, False):  EDGE_PACTIV_LV,
        ("p", True, True):   EDGE_PACTIV_HV,
    },
    "iso": {
        ("n", False, False): ISO_EDGE_NACTIV,
        ("p", False, False): ISO_EDGE_NACTIV,
        ("n", True, False):  ISO_EDGE_NTIE,
        ("p", True, False):  ISO_EDGE_PACTIV,
    },
}


def _offset(k):
    return ((k - LEAST_K) // 2) * tech.TRACK


def start(name, topology, k, least_k):
    """A cell's table entry and frame, after checking its topology and pitch."""
    table = cells.cell(name)
    if table["topology"] != topology:
        raise devices.LayoutError(f"{name} is not an {topology} cell")
    if k < least_k:
        raise devices.LayoutError(f"{name}: pitch k = {k} is below the cell's minimum of k = {least_k} "
                                  f"({least_k * tech.TRACK / 1000:.2f} um)")
    return table, make(table["frame"], k)


def make(kind, k):
    """The frame of a kind of slice at pitch k."""
    if kind not in FRAMES:
        raise devices.LayoutError(f"unknown frame '{kind}' (known: {', '.join(sorted(FRAMES))})")
    if k < 1:
        raise devices.LayoutError(f"pitch k = {k} must be at least 1")
    table = FRAMES[kind]
    offset = _offset(k)
    zone = table["lv_tgo"]
    if zone is not None:
        zone = (zone[0] + offset, zone[1], zone[2] + offset, zone[3])
    return Frame(kind, k, table["height"], table["rails"], table["tgo"], table["hv_nwell"],
                 table["lv_nwell"], table["strap"], zone, table["vss_tie"])


# --------------------------------------------------------------
# drawing
# --------------------------------------------------------------

def draw(frame, name, vddl_tie, vddh_tie=None, lv_tgo=False):
    """Rails, ties, wells, oxide, strap and boundary of a frame.

    vddl_tie and vddh_tie are the (x0, y0, x1, y1) Activ boxes of the
    cell's NWell ties, which depend on where its devices sit.  lv_tgo
    draws the VDDL ThickGateOx zone, for a cell that uses it."""
    g = Geometry(name)
    width, height = frame.width, frame.height
    g.size = (width, height)
    g.rect("boundary", 0, 0, width, height)

    rail_y = {frame.rails[0]: 0, frame.rails[1]: height - tech.RAIL}

    # VSS rail and substrate tie under it
    g.pin("VSS", "m1", 0, rail_y["VSS"], width, rail_y["VSS"] + tech.RAIL)
    tap_y0, tap_y1 = frame.vss_tie
    g.add(devices.ptap1(EDGE_ACTIV, tap_y0, width - EDGE_ACTIV, tap_y1, psd_margin=0))
    g.rect("psd", 0, tap_y0 - R["pSD.c1"], width, tap_y1 + R["pSD.c1"])

    # VDDL rail, its NWell band and tie
    g.pin("VDDL", "m1", 0, rail_y["VDDL"], width, rail_y["VDDL"] + tech.RAIL)
    g.rect("nwell", 0, frame.lv_nwell[0], width, frame.lv_nwell[1])
    tie = devices.ntap1(*vddl_tie)
    g.add(tie)
    tie_m1 = tie.bbox("m1")
    rail_mid = rail_y["VDDL"] + tech.RAIL // 2
    g.rect("m1", tie_m1[0], min(tie_m1[1], rail_mid), tie_m1[2], max(tie_m1[3], rail_mid))
    if lv_tgo:
        if frame.lv_tgo is None:
            raise devices.LayoutError(f"{name}: the {frame.kind} frame has no VDDL ThickGateOx zone")
        g.rect("tgo", *frame.lv_tgo)

    # VDDH band and tie, where the frame has them
    if frame.tgo is not None:
        g.rect("tgo", 0, frame.tgo[0], width, frame.tgo[1])
    if frame.hv_nwell is not None:
        if vddh_tie is None:
            raise devices.LayoutError(f"{name}: the VDDH band needs a tie")
        g.rect("nwell", 0, frame.hv_nwell[0], width, frame.hv_nwell[1])
        g.add(devices.ntap1(*vddh_tie))
    elif vddh_tie is not None:
        raise devices.LayoutError(f"{name}: the {frame.kind} frame has no VDDH band for a tie")

    # VDDH strap, carried as a labelled wire where no device uses it
    if frame.strap is not None:
        g.pin("VDDH", "m3", 0, frame.strap[0], width, frame.strap[1])
    return g
