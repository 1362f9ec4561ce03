# ==============================================================
# test_insets.py  Edge inset check: limits, cells and bad input
# ==============================================================

import pytest

from uglift import tech
from uglift.layout import build, frame as frames, insets, stack
from uglift.layout.geometry import Geometry
from uglift.layout.insets import InsetError

R = tech.RULES
K = 10
WIDTH = K * tech.TRACK
TIES = {"shifter": ((3940, 10380, 4530, 10680), (620, 5120, 4180, 5420)),
        "iso": ((4250, 240, 4560, 640), None)}


def bare(kind):
    """A frame-only slice at k = 10, its ties on the frame's insets."""
    vddl_tie, vddh_tie = TIES[kind]
    return frames.draw(frames.make(kind, K), "bare", vddl_tie, vddh_tie), frames.make(kind, K)


def um(nm):
    return f"{nm / 1000:.3f}"


def placed(side, distance, size):
    """x0 and x1 of a shape size wide, distance from one side edge."""
    if side == "left":
        return distance, distance + size
    return WIDTH - distance - size, WIDTH - distance


def failure(kind, line):
    return f"bare at k = 10 breaks the edge insets of the {kind} frame:\n  {line}"


# --------------------------------------------------------------
# built cells
# --------------------------------------------------------------

@pytest.mark.parametrize("k", [10, 13, 20])
@pytest.mark.parametrize("name, kind", [("lsup_x1", "shifter"), ("lsdn_x1", "shifter"),
                                        ("iso_lo_x1", "iso")])
def test_built_cells_keep_their_insets(name, kind, k):
    insets.check(build(name, k), frames.make(kind, k))


@pytest.mark.parametrize("kind", ["shifter", "iso"])
def test_bare_frame_passes(kind):
    insets.check(*bare(kind))


# --------------------------------------------------------------
# one nm inside each inset fails, on the inset passes
# --------------------------------------------------------------

# frame, y span, implant, the class as the check names it, inset
ACTIV = [
    ("shifter", (7200, 7700), "n", "N+ outside NWell", R["TGO.b"]),
    ("shifter", (7200, 7700), "p", "P+ outside NWell", R["TGO.b"]),
    ("shifter", (1000, 2000), "n", "N+ outside NWell under ThickGateOx", R["TGO.a"]),
    ("shifter", (1000, 2000), "p", "P+ outside NWell under ThickGateOx", R["TGO.a"]),
    ("shifter", (9000, 9500), "n", "N+ in an NWell", R["TGO.b"]),
    ("shifter", (9000, 9500), "p", "P+ in an NWell", R["NW.c"]),
    ("shifter", (4240, 4540), "n", "N+ in an NWell under ThickGateOx", R["NW.e1"]),
    ("shifter", (4240, 4540), "p", "P+ in an NWell under ThickGateOx", R["NW.c1"]),
    ("iso", (2380, 2880), "n", "N+ outside NWell", R["Act.b"] // 2),
    ("iso", (2380, 2880), "p", "P+ outside NWell", R["Act.b"] // 2),
    ("iso", (700, 1200), "n", "N+ in an NWell", R["NW.e"]),
    ("iso", (700, 1200), "p", "P+ in an NWell", R["NW.c"]),
]


@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("kind, span, implant, named, inset", ACTIV, ids=lambda value: str(value))
def test_activ_inset(kind, span, implant, named, inset, side):
    for distance in (inset, inset - 1):
        cell, frame = bare(kind)
        box = (placed(side, distance, 300)[0], span[0], placed(side, distance, 300)[1], span[1])
        cell.rects.append(("activ", *box))
        if implant == "p":
            cell.rects.append(("psd", *box))
        if distance == inset:
            insets.check(cell, frame)
            continue
        with pytest.raises(InsetError) as raised:
            insets.check(cell, frame)
        where = f"({um(box[0])}, {um(box[1])}; {um(box[2])}, {um(box[3])})"
        assert raised.value.args[0] == failure(kind, (
            f"Activ {where}, {named}, lies {um(distance)} um from the {side} edge, "
            f"inside the frame's inset of {um(inset)} um"))


# frame, layer, y span, width, inset
OTHER = [
    ("shifter", "tgo", (1000, 2000), 1000, R["TGO.e"] // 2),
    ("shifter", "nwell", (7200, 7700), 1000, R["NW.b1"] // 2),
    ("iso", "nwell", (2500, 3000), 1000, R["NW.b1"] // 2),
]
LAYER = {"tgo": "ThickGateOx", "nwell": "NWell"}


@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("kind, layer, span, size, inset", OTHER, ids=lambda value: str(value))
def test_oxide_and_well_inset(kind, layer, span, size, inset, side):
    for distance in (inset, inset - 1):
        cell, frame = bare(kind)
        x0, x1 = placed(side, distance, size)
        cell.rects.append((layer, x0, span[0], x1, span[1]))
        if distance == inset:
            insets.check(cell, frame)
            continue
        with pytest.raises(InsetError) as raised:
            insets.check(cell, frame)
        where = f"({um(x0)}, {um(span[0])}; {um(x1)}, {um(span[1])})"
        assert raised.value.args[0] == failure(kind, (
            f"{LAYER[layer]} {where} lies {um(distance)} um from the {side} edge, "
            f"inside the frame's inset of {um(inset)} um"))


# --------------------------------------------------------------
# ThickGateOx inside the VDDL zone
# --------------------------------------------------------------

def test_zone_itself_passes():
    cell, frame = bare("shifter")
    cell.rects.append(("tgo", *frame.lv_tgo))
    insets.check(cell, frame)


@pytest.mark.parametrize("edge, step", [(0, -1), (1, -1), (2, 1), (3, 1)])
def test_oxide_one_nm_past_the_zone_fails(edge, step):
    cell, frame = bare("shifter")
    box = list(frame.lv_tgo)
    box[edge] += step
    cell.rects.append(("tgo", *box))
    with pytest.raises(InsetError, match=r"ThickGateOx \(.*\) lies outside the frame's oxide band "
                                         r"\(0.000, 0.660; 4.800, 6.860\) and VDDL zone "
                                         r"\(1.020, 8.780; 2.740, 10.620\)$"):
        insets.check(cell, frame)


def test_oxide_in_the_iso_frame_fails():
    cell, frame = bare("iso")
    cell.rects.append(("tgo", 2000, 2500, 3000, 3000))
    with pytest.raises(InsetError, match=r"ThickGateOx \(2.000, 2.500; 3.000, 3.000\) lies in the "
                                         r"iso frame, which has no oxide$"):
        insets.check(cell, frame)


# --------------------------------------------------------------
# input the check can't judge
# --------------------------------------------------------------

@pytest.mark.parametrize("layer", ["nbulay", "pwell"])
def test_unknown_layer_fails(layer):
    cell, frame = bare("shifter")
    cell.rects.append((layer, 2000, 7200, 3000, 7700))
    with pytest.raises(InsetError, match=rf"bare at k = 10: {layer} shape \(2.000, 7.200; 3.000, 7.700\) "
                                         r"is on a layer that the edge inset check does not know"):
        insets.check(cell, frame)


@pytest.mark.parametrize("rect", [("activ", 2000, 7200, 3000), ("activ", 3000, 7200, 2000, 7700),
                                  ("activ", 2000, 7200, 3000.5, 7700), None])
def test_garbled_shape_fails(rect):
    cell, frame = bare("shifter")
    cell.rects.append(rect)
    with pytest.raises(InsetError, match=r"bare at k = 10: .*(no rectangle|empty or inverted)"):
        insets.check(cell, frame)


def test_cell_without_a_frame_fails():
    cell = Geometry("loose")
    cell.rect("activ", 1000, 1000, 2000, 2000)
    with pytest.raises(InsetError, match=r"loose at k = 10 is not drawn in the shifter frame"):
        insets.check(cell, frames.make("shifter", K))


def test_cell_in_the_other_frame_fails():
    with pytest.raises(InsetError, match=r"iso_lo_x1 at k = 10 is not drawn in the shifter frame"):
        insets.check(build("iso_lo_x1", K), frames.make("shifter", K))


@pytest.mark.parametrize("band, named", [((0, 660, 4800, 6860), "ThickGateOx band"),
                                         ((0, 3620, 4800, 6860), "VDDH NWell band"),
                                         ((0, 8660, 4800, 10920), "VDDL NWell band")])
def test_frame_without_a_band_fails(band, named):
    cell, frame = bare("shifter")
    cell.rects = [rect for rect in cell.rects if rect[1:] != band]
    with pytest.raises(InsetError, match=rf"the frame's {named} .* is missing"):
        insets.check(cell, frame)


def test_stack_frame_is_not_checked_by_the_insets():
    with pytest.raises(InsetError, match="the stack frame has no edge insets to check"):
        insets.check(build("lsstk_n2", K), stack.make(K))
