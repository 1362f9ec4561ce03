# ==============================================================
# test_generator.py  Generator refusals, kit name and layer map
# ==============================================================

import copy

import klayout.db as db
import pytest

from uglift import cells, cli, tech
from uglift.layout import LayoutError, build, frame, iso, layers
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


@pytest.mark.parametrize("name", ["lsup_x1", "lsdn_x1", "iso_lo_x1"])
def test_pitch_below_minimum(name):
    with pytest.raises(LayoutError, match=rf"{name}: pitch k = 9 is below the cell's minimum of k = 10"):
        build(name, 9)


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
# frames
# --------------------------------------------------------------

@pytest.mark.parametrize("k", [10, 20])
def test_frame_height_belongs_to_the_kind(k):
    assert frame.make("shifter", k).height == 10920
    assert frame.make("iso", k).height == 3780
    for kind in ("shifter", "iso"):
        assert frame.make(kind, k).height % tech.ROW_GRID == 0


@pytest.mark.parametrize("k", [10, 20])
def test_iso_frame_has_no_vddh(k):
    iso_frame = frame.make("iso", k)
    assert (iso_frame.tgo, iso_frame.hv_nwell, iso_frame.strap) == (None, None, None)
    assert iso_frame.lv_nwell[0] == 0 and iso_frame.lv_nwell[1] < iso_frame.height
    drawn = build("iso_lo_x1", k)
    assert drawn.size == (k * 480, 3780)
    assert not drawn.shapes("m3.pin") and not drawn.shapes("tgo")
    assert "VDDH" not in {net for net, _, _ in drawn.pins}


@pytest.mark.parametrize("k", [10, 20])
def test_iso_cell_keeps_its_frame_insets(k):
    drawn = build("iso_lo_x1", k)
    width = drawn.size[0]
    nwell = frame.make("iso", k).lv_nwell
    for x0, y0, x1, y1 in drawn.shapes("activ"):
        if y1 <= nwell[1]:
            inset = frame.ISO_EDGE_PACTIV if y0 > tech.RAIL else tech.RULES["NW.e"]
        else:
            inset = frame.ISO_EDGE_NACTIV
        assert x0 >= inset and width - x1 >= inset


def test_frame_height_is_not_an_argument():
    with pytest.raises(TypeError):
        frame.make("shifter", 10, height=11340)


def test_frame_rails():
    assert frame.make("shifter", 10).rails == ("VSS", "VDDL")
    assert frame.make("iso", 10).rails == ("VDDL", "VSS")


def test_unknown_frame_kind():
    with pytest.raises(LayoutError, match="unknown frame 'nokit_frame'"):
        frame.make("nokit_frame", 10)


@pytest.mark.parametrize("k", [10, 20])
def test_lv_oxide_zone(k):
    shifter = frame.make("shifter", k)
    x0, y0, x1, y1 = shifter.lv_tgo
    half_space = tech.RULES["TGO.e"] // 2

    # inside the VDDL band, half a TGO.e from each side edge
    assert shifter.lv_nwell[0] <= y0 < y1 <= shifter.lv_nwell[1]
    assert x0 >= half_space and shifter.width - x1 >= half_space

    # moved whole with the cell contents
    base = frame.make("shifter", 10).lv_tgo
    assert shifter.lv_tgo == (base[0] + shifter.offset, base[1], base[2] + shifter.offset, base[3])
    assert ("tgo", *shifter.lv_tgo) in build("lsdn_x1", k).rects


def test_iso_frame_has_no_lv_oxide_zone():
    iso_frame = frame.make("iso", 10)
    tie = (frame.EDGE_ACTIV, iso.VDDL_TIE_Y[0], iso_frame.width - frame.EDGE_ACTIV, iso.VDDL_TIE_Y[1])

    assert iso_frame.lv_tgo is None
    with pytest.raises(LayoutError, match="the iso frame has no VDDL ThickGateOx zone"):
        frame.draw(iso_frame, "iso", tie, lv_tgo=True)
