# ==============================================================
# test_stack.py  Stack frame, lsstk_n2 and lsstk_bias_n2
# ==============================================================

import klayout.db as db
import pytest

from uglift import tech
from uglift.layout import LayoutError, build, stack

PITCHES = [10, 11, 13, 20]
CELLS = ["lsstk_n2", "lsstk_bias_n2"]
BANDS = ["nwell", "tgo", "m1", "m3", "m4"]


@pytest.fixture(scope="module")
def built():
    return {(name, k): build(name, k) for name in CELLS for k in PITCHES}


def edge_spans(geometry, layer, x):
    """y spans of a layer's merged shapes along the inside of a side edge at x."""
    width, height = geometry.size
    region = db.Region()
    for box in geometry.shapes(layer):
        region.insert(db.Box(*box))
    inside = db.Box(x, 0, x + 5, height) if x == 0 else db.Box(x - 5, 0, x, height)
    return sorted((piece.bbox().bottom, piece.bbox().top) for piece in (region & db.Region(inside)).merged().each())


# --------------------------------------------------------------
# frame
# --------------------------------------------------------------

@pytest.mark.parametrize("k", PITCHES)
def test_frame_height_is_equal_for_both_cells(built, k):
    shifter, bias = built[("lsstk_n2", k)], built[("lsstk_bias_n2", k)]

    assert shifter.size == bias.size == (k * tech.TRACK, stack.HEIGHT)
    assert stack.make(k).height == stack.HEIGHT
    assert stack.HEIGHT % tech.ROW_GRID == 0


@pytest.mark.parametrize("k", PITCHES)
@pytest.mark.parametrize("layer", BANDS)
def test_bands_meet_at_equal_y(built, k, layer):
    # the bias slice's right edge faces the shifter's left edge, and
    # shifters face each other
    shifter, bias = built[("lsstk_n2", k)], built[("lsstk_bias_n2", k)]
    width = shifter.size[0]
    left = edge_spans(shifter, layer, 0)

    assert left, f"no {layer} at the shifter's side edge"
    assert edge_spans(bias, layer, width) == left
    assert edge_spans(shifter, layer, width) == left


@pytest.mark.parametrize("name", CELLS)
def test_straps_are_pins_at_the_frame_y(built, name):
    geometry = built[(name, 10)]
    pins = {(net, metal, box) for net, metal, box in geometry.pins}
    width = geometry.size[0]

    for net, y0, y1 in stack.TAPS:
        assert (net, "m4", (0, y0, width, y1)) in pins
    assert ("VDDH", "m3", (0, *stack.STRAP[:1], width, stack.STRAP[1])) in pins
    assert stack.STRAP[1] - stack.STRAP[0] >= tech.STRAP_MIN
    assert min(stack.STRAP[0], stack.HEIGHT - stack.STRAP[1]) >= tech.STRAP_INSET


# --------------------------------------------------------------
# pins
# --------------------------------------------------------------

@pytest.mark.parametrize("k", PITCHES)
def test_signal_pins_on_one_kit_track(built, k):
    geometry = built[("lsstk_n2", k)]
    pins = {net: box for net, metal, box in geometry.pins if metal == "m2"}
    a, xh = pins["A"], pins["XH"]

    assert (a[0] + a[2]) // 2 == (xh[0] + xh[2]) // 2 == stack.make(k).moved_track(8)
    assert (a[0] + a[2]) % (2 * tech.TRACK) == 0
    assert a[3] == stack.HEIGHT and xh[1] == 0


def test_bias_slice_has_no_signal_pins(built):
    assert {net for net, metal, box in built[("lsstk_bias_n2", 10)].pins if metal == "m2"} == set()


def test_wide_pitch_moves_contents_by_whole_tracks(built):
    dense, wide = built[("lsstk_n2", 10)], built[("lsstk_n2", 20)]
    a_dense = [box for net, _, box in dense.pins if net == "A"][0]
    a_wide = [box for net, _, box in wide.pins if net == "A"][0]

    assert a_wide[0] - a_dense[0] == stack.make(20).offset
    assert stack.make(20).offset % tech.TRACK == 0


# --------------------------------------------------------------
# refusals
# --------------------------------------------------------------

@pytest.mark.parametrize("name", CELLS)
def test_pitch_below_the_least_is_refused(name):
    with pytest.raises(LayoutError, match=rf"{name}: pitch k = 9 is below the cell's minimum of k = 10"):
        build(name, 9)
