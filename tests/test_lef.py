# ==============================================================
# test_lef.py  LEF abstract against the written GDS
# ==============================================================

import klayout.db as db
import pytest

from uglift import cells, tech
from uglift.layout import LayoutError, build, column, connect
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
        assert labels[net] <= set(layers), net
        for layer, boxes in layers.items():
            assert (_region(boxes) - drawn[layer]).is_empty(), f"{net} pin off {layer}"


def test_supply_metal_is_pin_metal(views):
    abstract, _, _, _ = views

    # An obstruction that touches supply pin metal would be supply metal
    # left out of the pin.
    for layer in METALS:
        obs = _region(abstract["obs"].get(layer, []))
        for net in ("VDDL", "VDDH", "VSS"):
            pins = _region(abstract["pins"][net].get(layer, []))
            assert obs.interacting(pins.sized(1)).is_empty(), f"{net} metal on {layer} in OBS"
    assert set(abstract["pins"]["VDDH"]) == {"Metal1", "Metal2", "Metal3"}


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
    ("RECT 3.740 0.000", "RECT 3.740 0.0x0"),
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


# --------------------------------------------------------------
# tracks, joined supplies and antenna areas
# --------------------------------------------------------------

@pytest.mark.parametrize("k", [10, 13, 20])
def test_pin_centres_on_the_kit_tracks(tmp_path, k):
    names = cells.LIBRARY if k in (10, 20) else list(cells.CELLS)
    for name in names:
        geometry = column.build(name, k) if name in cells.ARRAYS else build(name, k)
        abstract = lef.read(lef.write(geometry, tmp_path / f"{name}.lef"))
        for net, layers in abstract["pins"].items():
            if abstract["uses"][net] != "SIGNAL":
                continue
            for x0, _, x1, _ in layers["Metal2"]:
                assert (x0 + x1) % (2 * tech.TRACK) == 0, f"{name} k={k} {net} at {(x0 + x1) / 2} nm"


# signoff's lef check takes a MUSTJOIN pin for a port of its own name, so
# this test stands in for it on such pins (signoff/pending).
@pytest.mark.parametrize("name", ["chan_col8", "mixed_col"])
@pytest.mark.parametrize("k", [10, 20])
def test_pieces_kept_apart_are_joined_pins(tmp_path, k, name):
    geometry = column.build(name, k)
    abstract = lef.read(lef.write(geometry, tmp_path / f"{name}.lef"))
    assert abstract["mustjoin"] == {"VSS.2": "VSS"}
    height = abstract["size"][1]
    assert min(box[1] for box in abstract["pins"]["VSS"]["Metal1"]) == 0
    assert max(box[3] for box in abstract["pins"]["VSS.2"]["Metal1"]) == height

    # each pin is exactly the metal of one piece of its supply
    pieces = {}
    for net in connect.nets(geometry):
        if net.name in ("VSS", "VDDH"):
            metal = {layer: _region(net.boxes(short)) for short, layer in
                     (("m1", "Metal1"), ("m2", "Metal2"), ("m3", "Metal3"), ("m4", "Metal4"))}
            pieces.setdefault(net.name, []).append(metal)
    for pin, supply in (("VSS", "VSS"), ("VSS.2", "VSS"), ("VDDH", "VDDH")):
        assert supply in cells.array(name)["ports"]
        shapes = {layer: _region(boxes) for layer, boxes in abstract["pins"][pin].items()}
        matches = [piece for piece in pieces[supply]
                   if all((piece[layer] ^ shapes.get(layer, db.Region())).is_empty() for layer in piece)]
        assert len(matches) == 1, pin
    assert len(pieces["VSS"]) == 2 and len(pieces["VDDH"]) == 1


def test_antenna_areas_read_back(views):
    abstract, _, _, _ = views
    assert abstract["antenna"] == {
        "A": {"ANTENNAGATEAREA": (pytest.approx(0.26), "Metal2"),
              "ANTENNADIFFAREA": (pytest.approx(0.68), "Metal2")},
        "X": {"ANTENNADIFFAREA": (pytest.approx(1.02), "Metal2")}}


def test_antenna_area_without_layer_fails(tmp_path):
    path = tmp_path / "lsup_x1.lef"
    lef.write(build("lsup_x1", 10), path)
    path.write_text(path.read_text().replace("0.2600 LAYER Metal2", "0.2600 DIFF Metal2"))
    with pytest.raises(lef.LefError, match="names no LAYER"):
        lef.read(path)


def test_antenna_area_given_twice_fails(tmp_path):
    path = tmp_path / "lsup_x1.lef"
    lef.write(build("lsup_x1", 10), path)
    text = path.read_text()
    line = next(line for line in text.splitlines() if "ANTENNADIFFAREA 0.6800" in line)
    path.write_text(text.replace(line, f"{line}\n{line}", 1))
    with pytest.raises(lef.LefError, match="ANTENNADIFFAREA of A given twice"):
        lef.read(path)
