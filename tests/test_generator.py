# ==============================================================
# test_generator.py  Generator refusals, kit name and layer map
# ==============================================================

import copy

import klayout.db as db
import pytest

from uglift import cells, cli
from uglift.layout import LayoutError, build, layers
from uglift.layout.geometry import write_gds


@pytest.fixture
def table(monkeypatch):
    """A private copy of the cell table that a test may change."""
    monkeypatch.setattr(cells, "CELLS", copy.deepcopy(cells.CELLS))
    return cells.CELLS


# --------------------------------------------------------------
# refusals
# --------------------------------------------------------------

def test_latch_length_below_rule(table):
    table["lsup_x1"]["sizes"]["MP1"]["l"] = 450
    with pytest.raises(LayoutError, match=r"MP1: sg13_hv_pmos .* needs L >= 0.50 um, got 0.450 um"):
        build("lsup_x1", 10)


def test_pull_down_length_just_below_rule(table):
    table["lsup_x1"]["sizes"]["MN1"]["l"] = 445
    with pytest.raises(LayoutError, match=r"MN1: sg13_hv_nmos .* needs L >= 0.45 um"):
        build("lsup_x1", 10)


def test_thin_oxide_with_high_gate(table):
    table["lsup_x1"]["sizes"]["MNI"]["high"] = True
    with pytest.raises(LayoutError, match="thin oxide"):
        build("lsup_x1", 10)


def test_lengths_at_the_rule_are_built():
    geometry = build("lsup_x1", 10)
    assert geometry.size == (4800, 10920)


def test_pitch_below_minimum():
    with pytest.raises(LayoutError, match=r"k = 9 is below the cell's minimum of k = 10"):
        build("lsup_x1", 9)


def test_unknown_cell():
    with pytest.raises(LayoutError, match=r"unknown cell 'lsup_x9'"):
        build("lsup_x9", 10)


def test_wide_pitch_moves_tracks_whole():
    dense, wide = build("lsup_x1", 10), build("lsup_x1", 20)
    assert wide.size == (9600, dense.size[1])
    a_dense = [box for net, _, box in dense.pins if net == "A"][0]
    a_wide = [box for net, _, box in wide.pins if net == "A"][0]
    assert (a_wide[0] - a_dense[0]) % 480 == 0


# --------------------------------------------------------------
# kit name
# --------------------------------------------------------------

def test_unknown_kit_fails_cleanly(tmp_path, capsys):
    status = cli.main(["build", "--k", "10", "--kit", "nokit", "--out", str(tmp_path)])
    assert status == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())


# --------------------------------------------------------------
# layer map fallback
# --------------------------------------------------------------

def test_own_map_equals_kit_map():
    numbers = layers.kit_map()
    assert numbers is not None, "ihp-gdsfactory can't be imported"
    assert numbers == layers.OWN


def _shapes(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    result = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        region = db.Region(top.begin_shapes_rec(index))
        texts = sorted((t.string, t.x, t.y) for t in db.Texts(top.begin_shapes_rec(index)).each())
        if not region.is_empty() or texts:
            result[(info.layer, info.datatype)] = (region, texts)
    return top.name, result


def test_fallback_draws_the_kit_shapes(tmp_path):
    geometry = build("lsup_x1", 10)
    assert write_gds(geometry, tmp_path / "kit.gds", "kit") == "kit"
    assert write_gds(geometry, tmp_path / "own.gds", "own") == "own"
    kit_name, kit = _shapes(tmp_path / "kit.gds")
    own_name, own = _shapes(tmp_path / "own.gds")
    assert kit_name == own_name == "lsup_x1"
    assert sorted(kit) == sorted(own)
    for key in kit:
        assert (kit[key][0] ^ own[key][0]).is_empty(), f"layer {key} differs"
        assert kit[key][1] == own[key][1], f"labels on {key} differ"


def test_unknown_layer_source():
    with pytest.raises(ValueError, match="unknown layer source"):
        layers.layer_map("nokit")


# --------------------------------------------------------------
# frame parameters
# --------------------------------------------------------------

def test_frame_height_and_rails():
    from uglift.layout import frame

    tall = frame.make("shifter", 12, height=27 * 420)
    assert (tall.width, tall.height, tall.lv_nwell[1]) == (5760, 11340, 11340)
    drawn = frame.draw(tall, "tall", (1800, 10800, 5400, 11100), (700, 5120, 2500, 5420))
    rails = {net: box for net, metal, box in drawn.pins if metal == "m1"}
    assert rails == {"VSS": (0, 0, 5760, 480), "VDDL": (0, 10860, 5760, 11340)}
    with pytest.raises(LayoutError, match="multiple of 0.42 um and at least 10.92 um"):
        frame.make("shifter", 10, height=10920 + 100)
    with pytest.raises(LayoutError, match="keeps VSS at the bottom edge"):
        frame.make("shifter", 10, rails=("VDDL", "VSS"))
    with pytest.raises(LayoutError, match="must name VSS and VDDL once each"):
        frame.make("shifter", 10, rails=("VSS", "VSS"))
    with pytest.raises(LayoutError, match="no iso frame is defined yet"):
        frame.make("iso", 10)
