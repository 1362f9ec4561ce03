# ==============================================================
# test_devices.py  Device stacks, ties and vias
# ==============================================================

import pytest

from uglift import tech
from uglift.layout import devices
from uglift.layout.devices import LayoutError, mos

R = tech.RULES


@pytest.mark.parametrize("model, l, high", [
    ("sg13_lv_nmos", 130, False),
    ("sg13_lv_pmos", 130, False),
    ("sg13_hv_nmos", 600, True),
    ("sg13_hv_pmos", 500, True),
])
def test_stack_size_and_layers(model, l, high):
    stack = mos("M", model, 2000, l, nf=2, high=high)
    g = stack.geometry
    assert g.bbox("activ") == (0, 0, stack.width, 1000)
    assert len(g.shapes("poly")) >= 2 and len(stack.gates) == 2
    assert [x1 - x0 for x0, x1 in stack.gates] == [l, l]
    assert len(stack.columns) == 3
    assert (g.bbox("psd") is not None) == model.endswith("pmos")
    tgo = g.bbox("tgo")
    if model.startswith("sg13_hv"):
        assert tgo[0] <= -R["TGO.a"] and tgo[1] <= -R["TGO.c"]
        assert tgo[2] >= stack.width + R["TGO.a"] and tgo[3] >= 1000 + R["TGO.c"]
    else:
        assert tgo is None


def test_stack_in_a_band_draws_no_oxide():
    stack = mos("M", "sg13_hv_nmos", 1000, 450, oxide=False)
    assert stack.geometry.bbox("tgo") is None


def test_contacts_fill_the_finger():
    stack = mos("M", "sg13_hv_nmos", 2000, 450)
    per_column = len(stack.geometry.shapes("cont")) - len(stack.pads)
    # (2.0 - 2 x 0.07 - 0.16) / 0.34 + 1 = 6 contacts in each of 2 columns
    assert per_column == 2 * 6


def test_uneven_fingers_refused():
    with pytest.raises(LayoutError, match="doesn't split into 3 equal fingers"):
        mos("M", "sg13_lv_nmos", 1000, 130, nf=3)


def test_finger_too_narrow_for_a_contact():
    with pytest.raises(LayoutError, match="too narrow for a contact"):
        mos("M", "sg13_lv_nmos", 295, 130)


def test_unknown_model():
    with pytest.raises(LayoutError, match="unknown device model 'nokit_nmos'"):
        mos("M", "nokit_nmos", 1000, 130)


def test_ties_and_vias():
    tie = devices.ntap1(0, 0, 2000, 300)
    assert tie.bbox("psd") is None and len(tie.shapes("cont")) == 6
    tap = devices.ptap1(0, 0, 2000, 300)
    assert tap.bbox("psd") == (-R["pSD.c"], -R["pSD.c"], 2000 + R["pSD.c"], 300 + R["pSD.c"])
    via = devices.via1(1000, 1000, horizontal=False, m1_length=430)
    x0, y0, x1, y1 = via.bbox("m1")
    assert (x1 - x0) * (y1 - y0) >= R["M1.d"]
