# ==============================================================
# test_abutment.py  Abutment check on synthetic frame pairs
# ==============================================================

import re
import subprocess
import sys

import pytest

from uglift.analysis import abutment
from uglift.analysis.abutment import AbutmentError
from uglift.layout import build
from uglift.layout.geometry import Geometry, write_gds

WIDTH, HEIGHT, RAIL = 4800, 10920, 480
PIN = (3500, 3700)


def frame(bottom="VSS", top="VDDL", top_rail=(HEIGHT - RAIL, HEIGHT), strap=True,
          nwell=(3620, 6860), pin=PIN, boundary=True):
    """One synthetic slice: rails, strap, bands and two edge pins."""
    g = Geometry("slice")
    if boundary:
        g.rect("boundary", 0, 0, WIDTH, HEIGHT)
    g.pin(bottom, "m1", 0, 0, WIDTH, RAIL)
    g.pin(top, "m1", 0, top_rail[0], WIDTH, top_rail[1])
    if strap:
        g.pin("VDDH", "m3", 0, 4900, WIDTH, 5700)
    g.rect("nwell", 0, nwell[0], WIDTH, nwell[1])
    g.rect("tgo", 0, 660, WIDTH, 6860)
    g.pin("X", "m2", pin[0], 0, pin[1], 1000)
    g.pin("A", "m2", pin[0], HEIGHT - 1000, pin[1], HEIGHT)
    return g


def array(path, *placed):
    """Write (geometry, dx, dy) placements as one flat GDS."""
    g = Geometry(path.stem)
    for part, dx, dy in placed:
        g.add(part, dx, dy)
    write_gds(g, path, "own")
    return path


def pair(tmp_path, right, left=None, name="pair"):
    return array(tmp_path / f"{name}.gds", (left or frame(), 0, 0), (right, WIDTH, 0))


def stack(tmp_path, upper, name="stack"):
    return array(tmp_path / f"{name}.gds", (frame(), 0, 0), (upper, 0, HEIGHT))


def view(pins=None, directions=None, size=(WIDTH, HEIGHT), name="slice"):
    """The LEF of a synthetic slice as lef.read gives it: X from the
    bottom edge and A from the top edge, or the PINS given."""
    pins = pins or {"X": (PIN[0], 0, PIN[1], 1000), "A": (PIN[0], HEIGHT - 1000, PIN[1], HEIGHT)}
    directions = {"X": "OUTPUT", "A": "INPUT"} if directions is None else directions
    found = {"name": name, "size": size, "directions": {}, "uses": {}, "pins": {}}
    for net, box in pins.items():
        found["pins"][net] = {"Metal2": [box]}
        found["uses"][net] = "SIGNAL"
        if directions.get(net):
            found["directions"][net] = directions[net]
    for net, box in (("VSS", (0, 0, WIDTH, RAIL)), ("VDDL", (0, HEIGHT - RAIL, WIDTH, HEIGHT))):
        found["pins"][net] = {"Metal1": [box]}
        found["directions"][net] = "INOUT"
        found["uses"][net] = "GROUND" if net == "VSS" else "POWER"
    return found


def stacked(lower=None, upper=None):
    """Slice views of a stack of two frames."""
    return {(0, 0): lower or view(), (0, HEIGHT): upper or view()}


def problems(path, slices=None):
    return abutment.check(path, "own", slices).problems


# --------------------------------------------------------------
# vertical edges
# --------------------------------------------------------------

def test_clean_pair(tmp_path):
    report = abutment.check(pair(tmp_path, frame()), "own")
    assert (len(report.frames), len(report.edges), report.problems) == (2, 1, [])


@pytest.mark.parametrize("left, right", [("VSS", "VDDL"), ("VDDL", "VSS")])
def test_rail_net_mismatch(tmp_path, left, right):
    found = problems(pair(tmp_path, frame(bottom=right), frame(bottom=left)))
    assert len(found) == 1
    assert "Metal1" in found[0] and f"{left} 0.000-0.480" in found[0] and f"{right} 0.000-0.480" in found[0]


@pytest.mark.parametrize("grow, count", [(0, 0), (5, 1)])
def test_rail_span(tmp_path, grow, count):
    found = problems(pair(tmp_path, frame(top_rail=(HEIGHT - RAIL - grow, HEIGHT))))
    assert len(found) == count
    if count:
        assert "VDDL 10.440-10.920" in found[0] and "VDDL 10.435-10.920" in found[0]


def test_strap_missing(tmp_path):
    found = problems(pair(tmp_path, frame(strap=False)))
    assert len(found) == 1
    assert "Metal3: VDDH 4.900-5.700 on (0.000, 0.000) against nothing on (4.800, 0.000)" in found[0]


def test_unlabelled_rail(tmp_path):
    right = frame()
    right.labels = [label for label in right.labels if label[1] != "VSS"]
    found = problems(pair(tmp_path, right))

    # the label fault, then the VSS / unlabelled mismatch
    assert len(found) == 2
    assert "on (4.800, 0.000) has no label" in found[0]


def test_two_nets_on_one_piece(tmp_path):
    right = frame()
    right.labels.append(("m1.text", "VDDL", 1000, 240))
    found = problems(pair(tmp_path, right))
    assert len(found) == 2
    assert "labels of 2 nets (VDDL, VSS)" in found[0]


def test_hand_count(tmp_path):
    # Swapped rails and no strap on the right frame give one Metal1
    # problem per rail and one for Metal3, so 3 in all.
    found = problems(pair(tmp_path, frame(bottom="VDDL", top="VSS", strap=False)))
    assert len(found) == 3


@pytest.mark.parametrize("top, count", [(6860, 0), (6865, 1)])
def test_nwell_span(tmp_path, top, count):
    found = problems(pair(tmp_path, frame(nwell=(3620, top))))
    assert len(found) == count
    assert all("NWell" in problem for problem in found)


@pytest.mark.parametrize("side", ["left", "right"])
def test_metal2_at_a_side_edge(tmp_path, side):
    # a Metal2 stub that reaches the shared edge from one side only
    touched = frame()
    if side == "left":
        touched.rect("m2", WIDTH - 200, 5000, WIDTH, 5200)
        found = problems(pair(tmp_path, frame(), touched))
    else:
        touched.rect("m2", 0, 5000, 200, 5200)
        found = problems(pair(tmp_path, touched))
    assert len(found) == 1
    assert "x = 4.800, Metal2" in found[0] and "5.000-5.200" in found[0]


def test_label_fault_of_a_middle_frame_is_reported_once(tmp_path):
    middle = frame()
    middle.labels = [label for label in middle.labels if label[1] != "VSS"]
    path = array(tmp_path / "row.gds", (frame(), 0, 0), (middle, WIDTH, 0), (frame(), 2 * WIDTH, 0))
    found = problems(path)
    faults = [problem for problem in found if "has no label" in problem]
    assert len(faults) == 1 and "on (4.800, 0.000) has no label" in faults[0]

    # the VSS / unlabelled mismatch stands at both edges of the middle frame
    assert sum("unlabelled" in problem for problem in found) == 2


# --------------------------------------------------------------
# horizontal edges
# --------------------------------------------------------------

def test_horizontal_rail_mismatch(tmp_path):
    found = problems(stack(tmp_path, frame()), stacked())
    assert len(found) == 1
    assert "y = 10.920, Metal1: VDDL 0.000-4.800" in found[0] and "VSS 0.000-4.800" in found[0]


@pytest.mark.parametrize("shift, count", [(0, 0), (5, 1)])
def test_pin_offset(tmp_path, shift, count):
    upper = frame(bottom="VDDL", top="VSS", pin=(PIN[0] + shift, PIN[1] + shift))
    moved = view({"X": (PIN[0] + shift, 0, PIN[1] + shift, 1000),
                  "A": (PIN[0] + shift, HEIGHT - 1000, PIN[1] + shift, HEIGHT)})
    found = problems(stack(tmp_path, upper), stacked(upper=moved))
    assert len(found) == count
    if count:
        assert "Metal2: 3.500-3.700 on (0.000, 0.000) against 3.505-3.705 on (0.000, 10.920)" in found[0]


# --------------------------------------------------------------
# pin directions across a top or bottom edge
# --------------------------------------------------------------

def _upper():
    return frame(bottom="VDDL", top="VSS")


@pytest.mark.parametrize("lower, upper, fault", [
    ("INPUT", "OUTPUT", None),
    ("OUTPUT", "INPUT", None),
    ("INPUT", "INPUT", "two inputs"),
    ("OUTPUT", "OUTPUT", "two outputs"),
])
def test_directions_that_meet(tmp_path, lower, upper, fault):
    report = abutment.check(stack(tmp_path, _upper()), "own",
                            stacked(view(directions={"X": "OUTPUT", "A": lower}),
                                    view(directions={"X": upper, "A": "INPUT"})))
    if fault:
        assert report.problems == [
            f"(0.000, 0.000) and (0.000, 10.920), y = 10.920, pins: A of slice on (0.000, 0.000) "
            f"and X of slice on (0.000, 10.920) meet at 3.500-3.700, {fault}"]
    else:
        assert report.clean and report.pairs == 1


@pytest.mark.parametrize("side", ["lower", "upper"])
@pytest.mark.parametrize("direction, fault", [
    (None, "has no direction"),
    ("INOUT", "has direction INOUT, neither INPUT nor OUTPUT"),
    ("OUTPUTS", "has direction OUTPUTS, neither INPUT nor OUTPUT"),
])
def test_direction_missing_or_garbled(tmp_path, side, direction, fault):
    net = "A" if side == "lower" else "X"
    changed = view(directions={"X": "OUTPUT", "A": "INPUT", net: direction})
    slices = stacked(lower=changed) if side == "lower" else stacked(upper=changed)
    found = problems(stack(tmp_path, _upper()), slices)
    corner = "(0.000, 0.000)" if side == "lower" else "(0.000, 10.920)"
    assert found == [f"(0.000, 0.000) and (0.000, 10.920), y = 10.920, pins: {net} of slice on "
                     f"{corner} at 3.500-3.700 {fault}"]


@pytest.mark.parametrize("shift, meets", [(195, True), (200, False)])
def test_pins_meet_only_where_they_overlap(tmp_path, shift, meets):
    upper = frame(bottom="VDDL", top="VSS", pin=(PIN[0] + shift, PIN[1] + shift))
    moved = view({"X": (PIN[0] + shift, 0, PIN[1] + shift, 1000),
                  "A": (PIN[0] + shift, HEIGHT - 1000, PIN[1] + shift, HEIGHT)})
    report = abutment.check(stack(tmp_path, upper), "own", stacked(upper=moved))
    pins = [problem for problem in report.problems if ", pins: " in problem]
    assert report.pairs == (1 if meets else 0)
    assert len(pins) == (0 if meets else 2)
    assert all("meets no pin" in problem for problem in pins)
    # the Metal2 spans differ either way
    assert any(", Metal2: " in problem for problem in report.problems)


@pytest.mark.parametrize("side", ["lower", "upper"])
def test_metal2_at_the_edge_needs_a_pin(tmp_path, side):
    net = "A" if side == "lower" else "X"
    bare = view()
    del bare["pins"][net], bare["directions"][net], bare["uses"][net]
    slices = stacked(lower=bare) if side == "lower" else stacked(upper=bare)
    found = problems(stack(tmp_path, _upper()), slices)
    corner = "(0.000, 0.000)" if side == "lower" else "(0.000, 10.920)"
    assert f"Metal2 at 3.500-3.700 on {corner} belongs to no pin of slice" in found[0]
    assert len(found) == 2 and "meets no pin" in found[1]


def test_supply_pins_take_no_direction(tmp_path):
    lower = view()
    lower["directions"].pop("VDDL")
    assert abutment.check(stack(tmp_path, _upper()), "own", stacked(lower=lower)).clean


def _garbled(tmp_path):
    path = tmp_path / "garbled.lef"
    path.write_text("VERSION 5.8 ;\nMACRO slice\n  SIZE 4.800 BY 10.920 ;\n  PIN A\n"
                    "    DIRECTION ;\n  END A\nEND slice\nEND LIBRARY\n")
    return path


VIEW_ERRORS = {
    "no views": (lambda tmp_path: None, "no slice views give the directions"),
    "upper missing": (lambda tmp_path: {(0, 0): view()}, "no slice view gives the pins of the frame at (0.000, 10.920)"),
    "off a frame": (lambda tmp_path: {**stacked(), (480, 0): view()}, "at (0.480, 0.000), where no frame starts"),
    "wrong size": (lambda tmp_path: stacked(upper=view(size=(WIDTH, HEIGHT + 420))), "the frame at (0.000, 10.920) is"),
    "missing file": (lambda tmp_path: stacked(upper=tmp_path / "none.lef"), "can't be read"),
    "garbled file": (lambda tmp_path: stacked(upper=_garbled(tmp_path)), "can't be read"),
}


@pytest.mark.parametrize("case", VIEW_ERRORS)
def test_view_errors(tmp_path, case):
    slices, message = VIEW_ERRORS[case]
    with pytest.raises(AbutmentError, match=re.escape(message)):
        abutment.check(stack(tmp_path, _upper()), "own", slices(tmp_path))


def test_side_by_side_needs_no_views(tmp_path):
    assert abutment.check(pair(tmp_path, frame()), "own").clean


# --------------------------------------------------------------
# errors
# --------------------------------------------------------------

def _not_gds(tmp_path):
    path = tmp_path / "text.gds"
    path.write_text("VSS VDDL\n")
    return path


def _l_shaped(tmp_path):
    """A pair whose right frame has an L-shaped prBoundary."""
    import klayout.db as db

    from uglift.layout import layers

    path = pair(tmp_path, frame(boundary=False))
    layout = db.Layout()
    layout.read(str(path))
    _, numbers = layers.layer_map("own")
    index = layout.layer(*layers.number("boundary", numbers))
    points = [db.Point(*point) for point in ((WIDTH, 0), (2 * WIDTH, 0), (2 * WIDTH, HEIGHT // 2),
                                              (WIDTH + 480, HEIGHT // 2), (WIDTH + 480, HEIGHT),
                                              (WIDTH, HEIGHT))]
    layout.top_cell().shapes(index).insert(db.Polygon(points))
    layout.write(str(path))
    return path


ERRORS = {
    "missing": lambda tmp_path: tmp_path / "missing.gds",
    "not gds": _not_gds,
    "no boundary": lambda tmp_path: pair(tmp_path, frame(boundary=False), frame(boundary=False)),
    "overlap": lambda tmp_path: array(tmp_path / "overlap.gds", (frame(), 0, 0), (frame(), WIDTH - 480, 0)),
    "one frame": lambda tmp_path: array(tmp_path / "one.gds", (frame(), 0, 0)),
    "no edge": lambda tmp_path: array(tmp_path / "gap.gds", (frame(), 0, 0), (frame(), WIDTH + 480, 0)),
    "two groups": lambda tmp_path: array(tmp_path / "groups.gds", (frame(), 0, 0), (frame(), WIDTH, 0),
                                         (frame(), 3 * WIDTH, 0), (frame(), 4 * WIDTH, 0)),
    "l-shape": _l_shaped,
}

MESSAGES = {
    "two groups": "2 groups that share no edge",
    "l-shape": "is not a rectangle",
}


@pytest.mark.parametrize("case", ERRORS)
def test_error(tmp_path, case):
    with pytest.raises(AbutmentError, match=MESSAGES.get(case)):
        abutment.check(ERRORS[case](tmp_path), "own")


def test_real_slice_pair(tmp_path):
    slice_ = build("lsup_x1", 10)
    path = array(tmp_path / "lsup.gds", (slice_, 0, 0), (slice_, slice_.size[0], 0))
    assert problems(path) == []


# --------------------------------------------------------------
# command line
# --------------------------------------------------------------

def test_exit_codes(tmp_path, capsys):
    clean = pair(tmp_path, frame(), name="clean")
    broken = pair(tmp_path, frame(strap=False), name="broken")
    assert abutment.main([str(clean), "--layers", "own"]) == 0
    assert capsys.readouterr().out == "abutment clean: 2 frames, 1 shared edge, no problem\n"
    assert abutment.main([str(clean), str(broken), "--layers", "own"]) == 1
    assert abutment.main([str(broken), str(tmp_path / "missing.gds"), "--layers", "own"]) == 2
    assert "abutment missing: not checked" in capsys.readouterr().out


def test_slice_option(tmp_path, capsys):
    path = stack(tmp_path, _upper())
    lower, upper = tmp_path / "lower.lef", tmp_path / "upper.lef"
    lower.write_text(LEF.format(name="lower", x="OUTPUT", a="INPUT"))
    upper.write_text(LEF.format(name="upper", x="OUTPUT", a="INPUT"))
    options = ["--layers", "own", "--slice", f"0,0,{lower}", "--slice", f"0,10.92,{upper}"]
    assert abutment.main([str(path), *options]) == 0
    assert "1 pin pair output to input, no problem" in capsys.readouterr().out
    upper.write_text(LEF.format(name="upper", x="INPUT", a="INPUT"))
    assert abutment.main([str(path), *options]) == 1
    assert "two inputs" in capsys.readouterr().out
    assert abutment.main([str(path), "--layers", "own"]) == 2
    with pytest.raises(SystemExit):
        abutment.main([str(path), "--slice", "0,0"])


LEF = """VERSION 5.8 ;
MACRO {name}
  SIZE 4.800 BY 10.920 ;
  PIN X
    DIRECTION {x} ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.500 0.000 3.700 1.000 ;
    END
  END X
  PIN A
    DIRECTION {a} ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.500 9.920 3.700 10.920 ;
    END
  END A
END {name}
END LIBRARY
"""


def test_module_entry(tmp_path):
    run = subprocess.run([sys.executable, "-m", "uglift.analysis.abutment", "--layers", "own",
                          str(pair(tmp_path, frame(bottom="VDDL")))], capture_output=True, text=True)
    assert run.returncode == 1
    assert run.stdout.startswith("abutment pair: (0.000, 0.000) and (4.800, 0.000), x = 4.800, Metal1")
