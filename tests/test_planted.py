# ==============================================================
# test_planted.py  Planted frame faults against the abutment check
# ==============================================================

import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from uglift.analysis import abutment
from uglift.layout.geometry import write_gds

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


def _chan_col8(tmp_path, patch=None):
    """chan_col8 at k = 10 from a copy of the package, patched or not."""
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
    return abutment.check(gds, "own")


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
