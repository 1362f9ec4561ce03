# ==============================================================
# frame.py  Slice frame with rails, straps, wells and pins
# ==============================================================
"""The slice frame.

A frame fixes, for one pitch, everything that a neighbour along x
shares: the slice height, the Metal1 rails, the well and oxide bands,
the tap rows and the VDDH strap.  Every shifter slice of a pitch uses
the same frame, so slices of different cells abut in one column.
"""

from dataclasses import dataclass

from uglift import tech
from uglift.layout import devices
from uglift.layout.geometry import Geometry

R = tech.RULES

# Inset of Activ from the left and right slice edges.  Half of it
# faces a neighbour's Activ (Act.b) and all of it a neighbour's
# ThickGateOx edge (TGO.b).
EDGE_ACTIV = R["TGO.b"]
EDGE_PACTIV_HV = R["NW.c1"]

TAP_HEIGHT = 300


@dataclass(frozen=True)
class Frame:
    """Vertical positions of one frame, in nm from the slice origin."""
    kind: str               # shifter or iso
    k: int
    height: int
    rails: tuple            # nets of the bottom and top Metal1 rails
    tgo: tuple              # ThickGateOx band (y0, y1)
    hv_nwell: tuple         # NWell band on VDDH (y0, y1)
    lv_nwell: tuple         # NWell band on VDDL (y0, y1)
    strap: tuple            # VDDH Metal3 strap (y0, y1)

    @property
    def width(self):
        return self.k * tech.TRACK

    def track(self, index):
        """Centre x of a Metal2 track."""
        if not 0 <= index < self.k:
            raise devices.LayoutError(f"track {index} is outside a pitch of k = {self.k}")
        return index * tech.TRACK + tech.TRACK // 2


# --------------------------------------------------------------
# frame table
# --------------------------------------------------------------

# Band positions of the shifter frame, equal at every pitch.  Its
# height is the least that holds the bands and may only grow.
SHIFTER = {
    "height": 26 * tech.ROW_GRID,
    "rails": ("VSS", "VDDL"),
    "tgo": (660, 6860),
    "hv_nwell": (3620, 6860),
    "strap": (4900, 5700),
    "lv_nwell_bottom": 8660,
}


def make(kind, k, height=None, rails=None):
    """The frame of a kind of slice at pitch k."""
    if kind != "shifter":
        raise devices.LayoutError(f"no {kind} frame is defined yet (defined: shifter)")
    height = SHIFTER["height"] if height is None else height
    rails = SHIFTER["rails"] if rails is None else tuple(rails)
    if height % tech.ROW_GRID or height < SHIFTER["height"]:
        raise devices.LayoutError(
            f"shifter frame height {height / 1000:.2f} um must be a multiple of "
            f"{tech.ROW_GRID / 1000:.2f} um and at least {SHIFTER['height'] / 1000:.2f} um")
    if sorted(rails) != ["VDDL", "VSS"]:
        raise devices.LayoutError(f"rail order {rails} must name VSS and VDDL once each")
    if rails != SHIFTER["rails"]:
        raise devices.LayoutError("the shifter frame keeps VSS at the bottom edge, where the drivers are")
    return Frame(kind, k, height, rails, SHIFTER["tgo"], SHIFTER["hv_nwell"],
                 (SHIFTER["lv_nwell_bottom"], height), SHIFTER["strap"])


# --------------------------------------------------------------
# drawing
# --------------------------------------------------------------

def draw(frame, name, vddl_tie, vddh_tie):
    """Rails, ties, wells, oxide band, strap and boundary of a frame.

    vddl_tie and vddh_tie are the (x0, y0, x1, y1) Activ boxes of the
    cell's NWell ties, which depend on where its devices sit."""
    g = Geometry(name)
    width, height = frame.width, frame.height
    g.size = (width, height)
    g.rect("boundary", 0, 0, width, height)

    rail_y = {frame.rails[0]: 0, frame.rails[1]: height - tech.RAIL}

    # VSS rail and substrate tie under it
    g.pin("VSS", "m1", 0, rail_y["VSS"], width, rail_y["VSS"] + tech.RAIL)
    tap_y0 = rail_y["VSS"] + (tech.RAIL - TAP_HEIGHT) // 2
    g.add(devices.ptap1(EDGE_ACTIV, tap_y0, width - EDGE_ACTIV, tap_y0 + TAP_HEIGHT, psd_margin=0))
    g.rect("psd", 0, tap_y0 - R["pSD.c1"], width, tap_y0 + TAP_HEIGHT + R["pSD.c1"])

    # VDDL rail, its NWell band and tie
    g.pin("VDDL", "m1", 0, rail_y["VDDL"], width, rail_y["VDDL"] + tech.RAIL)
    g.rect("nwell", 0, frame.lv_nwell[0], width, frame.lv_nwell[1])
    tie = devices.ntap1(*vddl_tie)
    g.add(tie)
    tie_m1 = tie.bbox("m1")
    rail_mid = rail_y["VDDL"] + tech.RAIL // 2
    g.rect("m1", tie_m1[0], min(tie_m1[1], rail_mid), tie_m1[2], max(tie_m1[3], rail_mid))

    # VDDH band, tie and strap
    g.rect("tgo", 0, frame.tgo[0], width, frame.tgo[1])
    g.rect("nwell", 0, frame.hv_nwell[0], width, frame.hv_nwell[1])
    g.add(devices.ntap1(*vddh_tie))
    g.pin("VDDH", "m3", 0, frame.strap[0], width, frame.strap[1])
    return g
