# ==============================================================
# connect.py  Nets of drawn conductors, from the generator's geometry
# ==============================================================
"""Connectivity of a built cell.

Conductors are GatPoly, diffusion (Activ less the gates), and Metal1 to
Metal4.  Cont joins GatPoly or diffusion to Metal1, and Via1 to Via3
join the metals above.  A cut joins the pieces that hold its centre.
The pin shapes name the nets."""

from dataclasses import dataclass, field

import klayout.db as db

from uglift.layout.devices import LayoutError

CONDUCTORS = ("poly", "sd", "m1", "m2", "m3", "m4")
METALS = ("m1", "m2", "m3", "m4")

# cut layer: the conductors below and above it
CUTS = {
    "cont": (("poly", "sd"), ("m1",)),
    "via1": (("m1",), ("m2",)),
    "via2": (("m2",), ("m3",)),
    "via3": (("m3",), ("m4",)),
}


@dataclass
class Net:
    name: str                                   # pin net, or None for an inner net
    pieces: dict = field(default_factory=dict)  # layer -> [db.Polygon]

    def boxes(self, layer):
        """The net's pieces on a layer, cut into boxes (x0, y0, x1, y1)."""
        region = db.Region()
        for polygon in self.pieces.get(layer, []):
            region.insert(polygon)
        boxes = []
        for polygon in region.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
            if not polygon.is_box():
                raise LayoutError(f"{layer} piece {polygon} of {self.name} is not made of boxes")
            box = polygon.bbox()
            boxes.append((box.left, box.bottom, box.right, box.top))
        return sorted(boxes)


def _region(geometry, layer):
    region = db.Region()
    for box in geometry.shapes(layer):
        region.insert(db.Box(*box))
    return region


# width of the columns of the piece index, in nm
COLUMN = 2000


def _centre(polygon):
    box = polygon.bbox()
    return db.Point((box.left + box.right) // 2, (box.bottom + box.top) // 2)


def nets(geometry):
    """Every connected group of conductors as a Net, named by the pin
    shapes it holds.  A group holding two pin nets is a short and raises
    LayoutError."""
    activ = _region(geometry, "activ")
    poly = _region(geometry, "poly").merged()
    layers = {"poly": poly, "sd": (activ - poly).merged()}
    for metal in METALS:
        layers[metal] = _region(geometry, metal).merged()
    pieces = {layer: list(layers[layer].each()) for layer in CONDUCTORS}

    # union-find over (layer, index)
    parent = {(layer, index): (layer, index)
              for layer in CONDUCTORS for index in range(len(pieces[layer]))}

    def root(node):
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    # pieces by columns of x, so a long column looks up only its neighbours
    boxes = {layer: [polygon.bbox() for polygon in pieces[layer]] for layer in CONDUCTORS}
    columns = {layer: {} for layer in CONDUCTORS}
    for layer in CONDUCTORS:
        for index, box in enumerate(boxes[layer]):
            for column in range(box.left // COLUMN, box.right // COLUMN + 1):
                columns[layer].setdefault(column, []).append(index)

    def holding(layer, point):
        return [(layer, index) for index in columns[layer].get(point.x // COLUMN, [])
                if boxes[layer][index].contains(point) and pieces[layer][index].inside(point)]

    # cuts
    for cut, (below, above) in CUTS.items():
        for polygon in _region(geometry, cut).merged().each():
            point = _centre(polygon)
            lower = [node for layer in below for node in holding(layer, point)]
            upper = [node for layer in above for node in holding(layer, point)]
            if not lower or not upper:
                raise LayoutError(f"{geometry.name}: {cut} at ({point.x}, {point.y}) "
                                  f"joins nothing {'below' if not lower else 'above'} it")
            first = root(lower[0])
            for node in lower[1:] + upper:
                parent[root(node)] = first

    # names from the pin shapes
    names = {}
    for net, metal, (x0, y0, x1, y1) in geometry.pins:
        point = db.Point((x0 + x1) // 2, (y0 + y1) // 2)
        found = holding(metal, point)
        if not found:
            raise LayoutError(f"{geometry.name}: pin shape of {net} on {metal} lies on no drawn metal")
        group = root(found[0])
        if names.setdefault(group, net) != net:
            raise LayoutError(f"{geometry.name}: {names[group]} and {net} are shorted")

    result = {}
    for node in parent:
        group = root(node)
        entry = result.setdefault(group, Net(names.get(group)))
        layer, index = node
        entry.pieces.setdefault(layer, []).append(pieces[layer][index])
    return list(result.values())


# --------------------------------------------------------------
# antenna areas
# --------------------------------------------------------------

def gate_area(geometry, net):
    """GatPoly over Activ on a net, in nm2."""
    activ = _region(geometry, "activ")
    return sum(_area(db.Region(polygon) & activ) for polygon in net.pieces.get("poly", []))


def diffusion_area(net):
    """Diffusion on a net, in nm2."""
    return sum(polygon.area() for polygon in net.pieces.get("sd", []))


def _area(region):
    return sum(polygon.area() for polygon in region.merged().each())
