# ==============================================================
# geometry.py  Flat shape store and GDS writers
# ==============================================================
"""Rectangles and labels in integer nanometres, written to GDS by
gdsfactory with ihp-gdsfactory's layers, or by klayout.db with the own
layer map when ihp-gdsfactory is missing."""

from pathlib import Path

from uglift import tech
from uglift.layout import layers


class Geometry:
    """A flat cell: rectangles, labels and pin shapes."""

    def __init__(self, name):
        self.name = name
        self.rects = []
        self.labels = []
        self.pins = []
        self.size = None
        self.slices = {}        # an array's slice geometry by frame corner

    def rect(self, layer, x0, y0, x1, y1):
        if layer not in layers.SHORT:
            raise ValueError(f"unknown layer '{layer}'")
        x0, x1 = sorted((int(x0), int(x1)))
        y0, y1 = sorted((int(y0), int(y1)))
        for value in (x0, y0, x1, y1):
            if value % tech.GRID:
                raise ValueError(f"{self.name}: {layer} edge {value} nm is off the {tech.GRID} nm grid")
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"{self.name}: empty {layer} rectangle ({x0}, {y0}; {x1}, {y1})")
        self.rects.append((layer, x0, y0, x1, y1))
        return (x0, y0, x1, y1)

    def pin(self, net, metal, x0, y0, x1, y1):
        """Drawn metal, pin shape and text label of one port."""
        box = self.rect(metal, x0, y0, x1, y1)
        self.rect(metal + ".pin", *box)
        self.labels.append((metal + ".text", net, (box[0] + box[2]) // 2, (box[1] + box[3]) // 2))
        self.pins.append((net, metal, box))
        return box

    def add(self, other, dx=0, dy=0):
        for layer, x0, y0, x1, y1 in other.rects:
            self.rects.append((layer, x0 + dx, y0 + dy, x1 + dx, y1 + dy))
        for layer, text, x, y in other.labels:
            self.labels.append((layer, text, x + dx, y + dy))
        for net, metal, (x0, y0, x1, y1) in other.pins:
            self.pins.append((net, metal, (x0 + dx, y0 + dy, x1 + dx, y1 + dy)))

    def shapes(self, layer):
        return [r[1:] for r in self.rects if r[0] == layer]

    def bbox(self, layer=None):
        boxes = [r[1:] for r in self.rects if layer is None or r[0] == layer]
        if not boxes:
            return None
        return (min(b[0] for b in boxes), min(b[1] for b in boxes),
                max(b[2] for b in boxes), max(b[3] for b in boxes))


# --------------------------------------------------------------
# writers
# --------------------------------------------------------------

def write_gds(geometry, path, source="auto"):
    """Write one flat cell; returns the layer source used (kit or own)."""
    used, numbers = layers.layer_map(source)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    if used == "kit":
        _write_gdsfactory(geometry, path, numbers)
    else:
        _write_klayout(geometry, path, numbers)
    return used


def _write_gdsfactory(geometry, path, numbers):
    import gdsfactory as gf
    from ihp import PDK

    PDK.activate()
    component = gf.Component(name=geometry.name)
    for layer, x0, y0, x1, y1 in geometry.rects:
        points = [(x0 / 1000, y0 / 1000), (x1 / 1000, y0 / 1000),
                  (x1 / 1000, y1 / 1000), (x0 / 1000, y1 / 1000)]
        component.add_polygon(points, layer=layers.number(layer, numbers))
    for layer, text, x, y in geometry.labels:
        component.add_label(text, position=(x / 1000, y / 1000), layer=layers.number(layer, numbers))
    component.write_gds(str(path), with_metadata=False)
    component.delete()


def _write_klayout(geometry, path, numbers):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = tech.DBU_UM
    top = layout.create_cell(geometry.name)
    indexes = {}
    for layer, x0, y0, x1, y1 in geometry.rects:
        if layer not in indexes:
            indexes[layer] = layout.layer(*layers.number(layer, numbers))
        top.shapes(indexes[layer]).insert(db.Box(x0, y0, x1, y1))
    for layer, text, x, y in geometry.labels:
        if layer not in indexes:
            indexes[layer] = layout.layer(*layers.number(layer, numbers))
        top.shapes(indexes[layer]).insert(db.Text(text, db.Trans(x, y)))
    layout.write(str(path))
