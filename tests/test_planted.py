# ==============================================================
# test_planted.py  Planted frame faults against the frame checks
# ==============================================================

import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from uglift import cli, layout
from uglift.analysis import abutment
from uglift.layout import column, insets
from uglift.layout.geometry import write_gds
from uglift.views import lef

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FAULTS = ROOT / "tests" / "faults"

BUILD_CHAN = """
import sys
from uglift.layout import column
from uglift.layout.geometry import write_gds
write_gds(column.build("chan_col8", 10), sys.argv[1], "own")
"""


def _case(name):
    spec = importlib.util.spec_from_file_location(name, CASES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def _views(slices):
    """LEF of each placed slice geometry, parsed."""
    return {corner: lef.parse(lef.text(piece), piece.name) for corner, piece in slices.items()}


def _chan_col8(tmp_path, patch=None):
    """chan_col8 at k = 10 from a copy of the package, patched or not.
    The slice views come from the package itself, because a fault of the
    frame leaves the pins as they are."""
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "uglift", copy / "uglift", ignore=shutil.ignore_patterns("__pycache__"))
    if patch:
        if shutil.which("git") is None:
            pytest.fail("git is not on PATH, so the fault can't be applied")
        applied = subprocess.run(["git", "apply", "-p1", str(FAULTS / patch)], cwd=copy,
                                 capture_output=True, text=True)
        assert applied.returncode == 0, applied.stderr
    gds = tmp_path / "chan_col8.gds"
    built = subprocess.run([sys.executable, "-c", BUILD_CHAN, str(gds)], cwd=copy,
                           env={"PYTHONPATH": str(copy), "PATH": "/usr/bin:/bin"},
                           capture_output=True, text=True, timeout=300)
    assert built.returncode == 0, built.stderr
    return abutment.check(gds, "own", _views(column.build("chan_col8", 10).slices))


# --------------------------------------------------------------
# a frame 0.42 um taller beside lsup_x1
# --------------------------------------------------------------

def test_tall_frame_fails(tmp_path):
    case = _case("tall_frame")
    path = tmp_path / "tall.gds"
    write_gds(case.geometry(), path, "own")
    report = abutment.check(path, "own")
    assert not report.clean
    assert any("Metal1" in problem and "VDDL" in problem for problem in report.problems)


def test_same_frame_beside_lsup_passes(tmp_path):
    case = _case("tall_frame")
    path = tmp_path / "same.gds"
    write_gds(case.geometry(growth=0), path, "own")
    assert abutment.check(path, "own").clean


# --------------------------------------------------------------
# iso_lo_x1 drawn with the shifter rail order
# --------------------------------------------------------------

def test_iso_rails_unswapped_fails(tmp_path):
    report = _chan_col8(tmp_path, "iso_rails_unswapped.patch")
    assert not report.clean
    assert any("VDDL" in problem and "VSS" in problem for problem in report.problems)


def test_chan_col8_from_a_clean_copy_passes(tmp_path):
    assert _chan_col8(tmp_path).clean


# --------------------------------------------------------------
# pins that meet across a top or bottom edge
# --------------------------------------------------------------

def _stacked(tmp_path, geometry, slices):
    path = tmp_path / f"{geometry.name}.gds"
    write_gds(geometry, path, "own")
    return path, slices


def test_iso_over_lsdn_fails(tmp_path):
    path, slices = _stacked(tmp_path, *_case("iso_over_lsdn").geometry())
    report = abutment.check(path, "own", _views(slices))
    assert report.problems == [
        "(0.000, 0.000) and (0.000, 10.920), y = 10.920, pins: X of lsdn_x1 on (0.000, 0.000) "
        "and X of iso_lo_x1 on (0.000, 10.920) meet at 3.740-3.940, two outputs"]


def test_iso_over_lsup_passes(tmp_path):
    path, slices = _stacked(tmp_path, *_case("iso_over_lsdn").geometry("lsup_x1"))
    report = abutment.check(path, "own", _views(slices))
    assert report.clean and report.pairs == 1


def _input_slice(tmp_path, lower):
    case = _case("input_slice")
    geometry, below = case.geometry(lower)
    path, _ = _stacked(tmp_path, geometry, None)
    views = {(0, 0): lef.parse(lef.text(below), lower),
             (0, below.size[1]): lef.parse(case.lef_text(), "input_slice")}
    return abutment.check(path, "own", views)


def test_input_over_lsdn_output_passes(tmp_path):
    report = _input_slice(tmp_path, "lsdn_x1")
    assert report.clean and report.pairs == 1


def test_input_over_lsup_input_fails(tmp_path):
    report = _input_slice(tmp_path, "lsup_x1")
    assert report.problems == [
        "(0.000, 0.000) and (0.000, 10.920), y = 10.920, pins: A of lsup_x1 on (0.000, 0.000) "
        "and B of input_slice on (0.000, 10.920) meet at 3.740-3.940, two inputs"]


@pytest.mark.parametrize("cell, pin", [("iso_lo_x1", "X"), ("lsup_x1", "A")])
@pytest.mark.parametrize("edit, fault", [
    ("", "has no direction"),
    ("    DIRECTION OUTPUT TRISTATE ;\n", "has direction OUTPUT TRISTATE, neither INPUT nor OUTPUT"),
])
def test_iso_over_lsup_with_a_bad_direction_fails(tmp_path, cell, pin, edit, fault):
    path, slices = _stacked(tmp_path, *_case("iso_over_lsdn").geometry("lsup_x1"))
    views = {}
    for corner, piece in slices.items():
        text = lef.text(piece)
        if piece.name == cell:
            start = text.index(f"  PIN {pin}\n")
            line = text.index("    DIRECTION", start)
            text = text[:line] + edit + text[text.index("\n", line) + 1:]
        views[corner] = lef.parse(text, piece.name)
    found = abutment.check(path, "own", views).problems
    corner = "(0.000, 10.920)" if cell == "iso_lo_x1" else "(0.000, 0.000)"
    assert found == [f"(0.000, 0.000) and (0.000, 10.920), y = 10.920, pins: {pin} of {cell} on "
                     f"{corner} at 3.740-3.940 {fault}"]


def test_iso_over_lsup_without_views_is_not_checked(tmp_path):
    path, _ = _stacked(tmp_path, *_case("iso_over_lsdn").geometry("lsup_x1"))
    with pytest.raises(abutment.AbutmentError, match="no slice views give the directions"):
        abutment.check(path, "own")


# --------------------------------------------------------------
# an Activ moved inside its edge inset
# --------------------------------------------------------------

MPO_MOVED = ("lsup_x1 at k = 10 breaks the edge insets of the shifter frame:\n"
             "  Activ (3.020, 4.240; 4.200, 6.240), P+ in an NWell under ThickGateOx, lies 0.600 um "
             "from the right edge, inside the frame's inset of 0.620 um")


def test_activ_inside_inset_fails():
    with pytest.raises(insets.InsetError) as raised:
        insets.check(*_case("activ_inside_inset").geometry())
    assert raised.value.args[0] == MPO_MOVED


def test_activ_on_inset_passes():
    insets.check(*_case("activ_inside_inset").geometry(distance=620))


def test_activ_inside_inset_stops_the_build(tmp_path, monkeypatch, capsys):
    moved, _ = _case("activ_inside_inset").geometry()
    monkeypatch.setitem(layout.BUILDERS, "lsup", lambda name, k: moved)
    status = cli.main(["build", "--k", "10", "--cells", "lsup_x1", "--out", str(tmp_path)])
    assert status == 2
    assert capsys.readouterr().err == f"uglift: error: {MPO_MOVED}\n"
    assert not list(tmp_path.rglob("*.gds"))


# --------------------------------------------------------------
# the feed-through over each core shifter
# --------------------------------------------------------------

def test_feed_over_lsdn_passes(tmp_path):
    path, slices = _stacked(tmp_path, *_case("iso_over_lsdn").geometry("lsdn_x1", "iso_feed"))
    report = abutment.check(path, "own", _views(slices))
    assert report.clean and report.pairs == 1


def test_feed_over_lsup_fails(tmp_path):
    path, slices = _stacked(tmp_path, *_case("iso_over_lsdn").geometry("lsup_x1", "iso_feed"))
    report = abutment.check(path, "own", _views(slices))
    assert report.problems == [
        "(0.000, 0.000) and (0.000, 10.920), y = 10.920, pins: A of lsup_x1 on (0.000, 0.000) "
        "and A of iso_feed on (0.000, 10.920) meet at 3.740-3.940, two inputs"]
