# ==============================================================
# test_wiring.py  Magic wiring caps against klayout-pex
# ==============================================================

from pathlib import Path

import pytest

from uglift.analysis import wiring
from uglift.analysis.wiring import BAND, WiringError

ROOT = Path(__file__).resolve().parents[1]

MAGIC = """\
* inv2, extracted by Magic
.subckt inv2 A X VDDH VSS
X0 n1 A VSS VSS sg13_lv_nmos ad=0.34p pd=2.68u w=1u l=0.13u
X1 n1 A VDDH VDDH sg13_lv_pmos ad=0.34p pd=2.68u w=1u l=0.13u
X2 X n1 VSS VSS sg13_lv_nmos ad=0.34p pd=2.68u w=1u l=0.13u
X3 X n1 VDDH VDDH sg13_lv_pmos ad=0.34p pd=2.68u w=1u l=0.13u
Cw0 A VSS 1e-15
Cw1 A n1 2e-16
Cw2 VSS n1 8e-16
Cw3 X VSS 6e-16
.ends inv2
"""

# Magic totals in fF
TOTALS = {"A": 1.2, "n1": 1.0, "X": 0.6, "VSS": 2.4}


def _kpex(scale=1.0):
    return f"""\
* NGSPICE file created by KLayout-PEX
.SUBCKT inv2 X A VDDH VSS
X$1 \\$3 A VSS VSS sg13_lv_nmos w=1e-06 l=1.3e-07 as=3.4e-13 ad=3.4e-13
+ ps=2.68e-06 pd=2.68e-06
X$2 \\$3 A VDDH VDDH sg13_lv_pmos w=1e-06 l=1.3e-07 as=3.4e-13 ad=3.4e-13
+ ps=2.68e-06 pd=2.68e-06
X$3 X \\$3 VSS VSS sg13_lv_nmos w=1e-06 l=1.3e-07 as=3.4e-13 ad=3.4e-13
+ ps=2.68e-06 pd=2.68e-06
X$4 X \\$3 VDDH VDDH sg13_lv_pmos w=1e-06 l=1.3e-07 as=3.4e-13 ad=3.4e-13
+ ps=2.68e-06 pd=2.68e-06
Cext_1 A VSS {1.0 * scale}f
Cext_2 \\$3 A {0.2 * scale}f
Cext_3 \\$3 VSS {0.8 * scale}f
Cext_4 VSS X {0.6 * scale}f
.ENDS inv2
"""


def _write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def _compare(folder, magic=MAGIC, kpex=None, scale=1.0):
    kpex = _kpex(scale) if kpex is None else kpex
    return wiring.compare(wiring.read_magic(_write(folder, "magic.spice", magic)),
                          wiring.read_kpex(_write(folder, "kpex.spice", kpex)))


# --------------------------------------------------------------
# lsup_x1 at k = 10
# --------------------------------------------------------------

def test_lsup_x1_k10(tmp_path):
    gds = ROOT / "build/k10/gds/lsup_x1.gds"
    spice = ROOT / "build/k10/extracted/lsup_x1.spice"
    for path, maker in ((gds, "make build-10"),
                        (spice, "signoff extract signoff/uglift.toml -D k=10 "
                                "--to build/k10/extracted lsup_x1")):
        if not path.is_file():
            pytest.fail(f"{path} is missing, made by '{maker}'")

    report = wiring.cross_check(gds, "lsup_x1", spice, tmp_path)
    assert {"A", "X"} <= {row.net for row in report.rows}
    assert report.passed, "\n".join(report.lines())


# --------------------------------------------------------------
# readers
# --------------------------------------------------------------

def test_magic_sums(tmp_path):
    netlist = wiring.read_magic(_write(tmp_path, "magic.spice", MAGIC))
    assert netlist.caps.keys() == TOTALS.keys()
    for net, total in TOTALS.items():
        assert netlist.caps[net] == pytest.approx(total * 1e-15, rel=1e-9, abs=0)


def test_kpex_sums(tmp_path):
    netlist = wiring.read_kpex(_write(tmp_path, "kpex.spice", _kpex()))
    expected = {"$3" if net == "n1" else net: total for net, total in TOTALS.items()}
    assert netlist.caps.keys() == expected.keys()
    for net, total in expected.items():
        assert netlist.caps[net] == pytest.approx(total * 1e-15, rel=1e-9, abs=0)


def test_net_order(tmp_path):
    swapped = []
    for line in MAGIC.splitlines():
        name, *rest = line.split()
        if name.startswith("Cw"):
            line = f"{name} {rest[1]} {rest[0]} {rest[2]}"
        swapped.append(line)
    straight = wiring.read_magic(_write(tmp_path, "straight.spice", MAGIC))
    turned = wiring.read_magic(_write(tmp_path, "turned.spice", "\n".join(swapped)))
    assert turned.caps == straight.caps


def test_missing_file(tmp_path):
    with pytest.raises(WiringError, match="no such netlist"):
        wiring.read_magic(tmp_path / "absent.spice")


@pytest.mark.parametrize("line", ["Cw9 A X", "Cw9 A X 1.2q", "Cw9 A X abc",
                                  "Cw9 A X 1e-16 extra", "R0 A X 10"])
def test_garbled_line(tmp_path, line):
    with pytest.raises(WiringError, match="can't read"):
        wiring.read_magic(_write(tmp_path, "magic.spice", MAGIC + line + "\n"))


def test_garbled_kpex_value(tmp_path):
    text = _kpex().replace("0.6f", "0.6ff")
    with pytest.raises(WiringError, match="can't read"):
        wiring.read_kpex(_write(tmp_path, "kpex.spice", text))


def test_no_wiring_caps(tmp_path):
    text = "".join(line for line in MAGIC.splitlines(True) if not line.startswith("Cw"))
    with pytest.raises(WiringError, match="no Cw element"):
        wiring.read_magic(_write(tmp_path, "magic.spice", text))


# --------------------------------------------------------------
# comparison
# --------------------------------------------------------------

def test_unnamed_net_matched(tmp_path):
    report = _compare(tmp_path, scale=0.76)
    assert [(row.net, row.kpex_net) for row in report.rows] == [
        ("A", "A"), ("X", "X"), ("n1", "$3")]
    assert report.passed


@pytest.mark.parametrize("ratio, passed", [
    (BAND[0] * 1.01, True), (BAND[0] * 0.99, False),
    (BAND[1] * 0.99, True), (BAND[1] * 1.01, False)])
def test_band_edges(tmp_path, ratio, passed):
    report = _compare(tmp_path, scale=ratio)
    assert report.passed is passed
    for row in report.rows:
        assert row.ratio == pytest.approx(ratio)


@pytest.mark.parametrize("ratio", [BAND[0] * 1.01, BAND[1] * 0.99])
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_factor_of_two(tmp_path, ratio, factor):
    assert _compare(tmp_path, scale=ratio).passed
    assert not _compare(tmp_path, scale=ratio * factor).passed


def test_net_missing_from_kpex(tmp_path):
    kpex = _kpex().replace("Cext_4 VSS X", "Cext_4 VSS VDDH")
    with pytest.raises(WiringError, match="missing from kpex: X"):
        _compare(tmp_path, kpex=kpex)


def test_net_missing_from_magic(tmp_path):
    magic = MAGIC.replace("Cw3 X VSS", "Cw3 VDDH VSS")
    with pytest.raises(WiringError, match="kpex net X has no Magic counterpart"):
        _compare(tmp_path, magic=magic)


def test_unnamed_net_without_match(tmp_path):
    kpex = _kpex().replace("VDDH VDDH sg13_lv_pmos", "VDDH VDDH sg13_hv_pmos", 1)
    with pytest.raises(WiringError, match=r"kpex net \$3 has no Magic counterpart"):
        _compare(tmp_path, kpex=kpex)


def test_report_marks_the_row_outside_the_band(tmp_path):
    # X at twice the Magic figure, the other nets at 0.76 of it
    kpex = "\n".join("Cext_4 VSS X 1.2f" if line.startswith("Cext_4") else line
                     for line in _kpex(0.76).splitlines())
    report = _compare(tmp_path, kpex=kpex)
    marked = [line.split()[0] for line in report.lines()[2:] if line.endswith("outside band")]
    assert marked == ["X"]
    assert not report.passed
