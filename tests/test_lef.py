# ==============================================================
# test_lef.py  LEF abstract against the written GDS
# ==============================================================

import klayout.db as db
import pytest

from uglift import cells
from uglift.layout import LayoutError, build
from uglift.layout.geometry import write_gds
from uglift.views import lef

# kit layer: (drawing, text) in GDS numbers
METALS = {
    "Metal1": ((8, 0), (8, 25)),
    "Metal2": ((10, 0), (10, 25)),
    "Metal3": ((30, 0), (30, 25)),
    "Metal4": ((50, 0), (50, 25)),
}
BOUNDARY = (189, 4)


def _region(boxes):
    region = db.Region()
    for box in boxes:
        region.insert(db.Box(*box))
    return region


def _layer(layout, number):
    """Flat copy of a GDS layer, which outlives the layout."""
    region = db.Region()
    region.insert(layout.top_cell().begin_shapes_rec(layout.layer(*number)))
    return region


@pytest.fixture(scope="module", params=[10, 20], ids=lambda k: f"k{k}")
def views(request, tmp_path_factory):
    folder = tmp_path_factory.mktemp(f"lef_k{request.param}")
    geometry = build("lsup_x1", request.param)
    write_gds(geometry, folder / "lsup_x1.gds", "own")
    lef.write(geometry, folder / "lsup_x1.lef")

    layout = db.Layout()
    layout.read(str(folder / "lsup_x1.gds"))
    top = layout.top_cell()
    drawn, labels = {}, {}
    for layer, (drawing, text) in METALS.items():
        drawn[layer] = _layer(layout, drawing)
        for shape in top.shapes(layout.layer(*text)).each():
            if shape.is_text():
                labels.setdefault(shape.text_string, set()).add(layer)
    boundary = _layer(layout, BOUNDARY)
    return lef.read(folder / "lsup_x1.lef"), drawn, labels, boundary


def test_size_is_boundary(views):
    abstract, _, _, boundary = views
    box = boundary.bbox()

    assert boundary.count() == 1
    assert (box.left, box.bottom) == (0, 0)
    assert abstract["size"] == (box.width(), box.height())


def test_pins_on_labelled_metal(views):
    abstract, drawn, labels, _ = views
    table = cells.cell("lsup_x1")

    assert list(abstract["pins"]) == table["ports"]
    for net, layers in abstract["pins"].items():
        assert set(layers) == labels[net], net
        for layer, boxes in layers.items():
            assert (_region(boxes) - drawn[layer]).is_empty(), f"{net} pin off {layer}"


def test_directions(views):
    abstract, _, _, _ = views

    assert abstract["directions"] == {"A": "INPUT", "X": "OUTPUT", "VDDL": "INOUT",
                                      "VDDH": "INOUT", "VSS": "INOUT"}
    assert abstract["uses"] == {"A": "SIGNAL", "X": "SIGNAL", "VDDL": "POWER",
                                "VDDH": "POWER", "VSS": "GROUND"}


def test_metal_covered_exactly(views):
    abstract, drawn, _, _ = views

    assert set(abstract["obs"]) <= set(METALS)
    for layer in METALS:
        pins = _region(box for layers in abstract["pins"].values() for box in layers.get(layer, []))
        obs = _region(abstract["obs"].get(layer, []))
        assert (drawn[layer] - (pins + obs)).is_empty(), f"{layer} metal not in the abstract"
        assert (obs - drawn[layer]).is_empty(), f"{layer} obstruction off the metal"
        assert (obs & pins).is_empty(), f"{layer} obstruction over a pin"


# --------------------------------------------------------------
# refusals
# --------------------------------------------------------------

def test_port_without_pin(tmp_path):
    geometry = build("lsup_x1", 10)
    geometry.pins = [pin for pin in geometry.pins if pin[0] != "X"]

    with pytest.raises(LayoutError, match="no pin shape for port X"):
        lef.write(geometry, tmp_path / "lsup_x1.lef")


@pytest.mark.parametrize("old, new", [
    ("RECT 3.500 0.000", "RECT 3.500 0.0x0"),
    ("  END X\n", ""),
    ("END LIBRARY\n", ""),
    ("CLASS BLOCK ;", "CLASS BLOCK"),
], ids=["number", "pin end", "library end", "semicolon"])
def test_garbled_file(tmp_path, old, new):
    path = tmp_path / "lsup_x1.lef"
    lef.write(build("lsup_x1", 10), path)
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))

    with pytest.raises(lef.LefError):
        lef.read(path)
