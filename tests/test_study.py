# ==============================================================
# test_study.py  Netlist edits and readers of the q dip study
# ==============================================================

import importlib.util
import struct
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "study" / "lsup_dip.py"


def load():
    spec = importlib.util.spec_from_file_location("lsup_dip", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


study = load()

# devices of the extracted lsup_x1 at k = 10
NETLIST = """\
* lsup_x1, extracted by Magic
.subckt lsup_x1 A X VDDL VDDH VSS
X0 qn A VSS VSS sg13_hv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.45u pre_layout=0
X1 X qn VSS VSS sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.6u pre_layout=0
X2 VDDH qn q VDDH sg13_hv_pmos ad=57f pd=0.68u as=0.102p ps=1.28u w=0.3u l=0.5u pre_layout=0
X3 VSS an q VSS sg13_hv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.45u pre_layout=0
X4 an A VDDL VDDL sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X5 qn q VDDH VDDH sg13_hv_pmos ad=0.102p pd=1.28u as=57f ps=0.68u w=0.3u l=0.5u pre_layout=0
X6 an A VSS VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X7 X qn VDDH VDDH sg13_hv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.5u pre_layout=0
Cw0 A VDDH 4.1352e-16
Cw24 q qn 1.228e-16
.ends lsup_x1
"""

MN1 = NETLIST.splitlines()[2]
MN2 = NETLIST.splitlines()[5]
MNI = NETLIST.splitlines()[8]

DELAY_LOG = """\
No. of Data Rows : 30020
tpd_rise            =  4.770848e-10 targ=  1.052708e-08 trig=  1.005000e-08
tpd_fall            =  4.831008e-10 targ=  2.053310e-08 trig=  2.005000e-08
RESULT iin_max 0.000217919
RESULT iin_min -0.000114722
RESULT qin_rise -1.16307E-14
RESULT qin_fall 3.17674E-14
RESULT tpd_rise 4.77085E-10
RESULT tpd_fall 4.83101E-10
RESULT x_low0 3.76637E-10
RESULT x_high 3.3
RESULT x_low1 3.76637E-10
ngspice-45 done
"""

# a fall edge that never comes, as ngspice prints it
NO_FALL = (DELAY_LOG
           .replace("RESULT tpd_fall 4.83101E-10", "RESULT tpd_fall")
           .replace("RESULT x_low1 3.76637E-10", "RESULT x_low1 2.99886")
           .replace("tpd_fall            =  4.831008e-10 targ=  2.053310e-08 trig=  2.005000e-08",
                    " meas tran tpd_fall trig v(a) val=0.45 fall=1 targ v(x) val=1.5 fall=1 "
                    "failed!")
           + "Error: measure  tpd_fall  trig(TARG) : out of interval\n"
           + "Error: &tpd_fall: no such variable.\n")


def fields(line):
    return dict(word.split("=", 1) for word in line.split() if "=" in word)


# --------------------------------------------------------------
# netlist edits
# --------------------------------------------------------------

def test_rewire_order():
    line = study.rewire(MN2, "A VDDL q VSS")
    words = line.split()
    assert words[:6] == ["X3", "A", "VDDL", "q", "VSS", "sg13_hv_nmos"]
    assert fields(line) == fields(MN2)


def test_rewire_needs_four_nets():
    with pytest.raises(study.StudyError):
        study.rewire(MN2, "A VDDL q")


def test_resize_end_columns():
    # MNI 0.5 um to 1.0 um: 0.34 um end columns both sides
    found = fields(study.resize(MNI, 1.0, 0.13))
    assert found["w"] == "1u" and found["l"] == "0.13u"
    for side in ("d", "s"):
        assert study.number(found[f"a{side}"]) == pytest.approx(0.34e-12)
        assert study.number(found[f"p{side}"]) == pytest.approx(2.68e-6)


def test_resize_shared_column():
    # MN1 2 um to 1 um: drain end column 0.34 um, source shared 0.19 um
    found = fields(study.resize(MN1, 1.0, 0.45))
    assert study.number(found["ad"]) == pytest.approx(0.34e-12)
    assert study.number(found["pd"]) == pytest.approx(2.68e-6)
    assert study.number(found["as"]) == pytest.approx(0.19e-12)
    assert study.number(found["ps"]) == pytest.approx(1.38e-6)


def test_resize_needs_width():
    line = "X9 qn A VSS VSS sg13_hv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u l=0.45u"
    with pytest.raises(study.StudyError, match="w="):
        study.resize(line, 1.0, 0.45)


def test_unknown_device():
    with pytest.raises(study.StudyError, match="MN9"):
        study.variant(NETLIST, "bad", "no such device", {"sizes": {"MN9": (1.0, 0.45)}})


def test_missing_device():
    text = NETLIST.replace(MNI + "\n", "")
    with pytest.raises(study.StudyError, match="MNI"):
        study.variant(text, "base", "as is", {})


def test_missing_netlist(tmp_path, capsys):
    assert study.main(["--netlist", str(tmp_path / "none.spice"), "--out", str(tmp_path)]) == 1
    assert "no netlist" in capsys.readouterr().err


def test_every_candidate_builds():
    for name, (change, edits) in study.CANDIDATES.items():
        text, placed, labels = study.variant(NETLIST, name, change, edits)
        assert text.splitlines()[1] == f"* {name}: {change}"
        assert placed["x3"] == "MN2"
        assert len(labels) == len(edits.get("added", ()))


def test_source_driven_pair():
    change, edits = study.CANDIDATES["e_src_can10"]
    text, placed, labels = study.variant(NETLIST, "e_src_can10", change, edits)
    lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}
    assert lines["X0"].split()[1:5] == ["qn", "VDDL", "an", "VSS"]
    assert lines["X3"].split()[1:5] == ["A", "VDDL", "q", "VSS"]
    assert study.number(fields(lines["X0"])["as"]) == pytest.approx(0.68e-12)
    assert study.number(fields(lines["X3"])["ad"]) == pytest.approx(0.68e-12)
    assert fields(lines["X6"])["w"] == "1u"
    assert lines["XCAN"].split()[1:6] == ["VSS", "an", "VSS", "VSS", "sg13_lv_nmos"]
    assert placed["x0"] == "MN1"
    assert labels == {"xcan": "XCAN"}


# --------------------------------------------------------------
# delay log
# --------------------------------------------------------------

def test_delay_figures():
    found = study.delay_figures(DELAY_LOG, 3.3)
    assert found["rise_ps"] == pytest.approx(477.085)
    assert found["fall_ps"] == pytest.approx(483.101)
    assert found["switches"] == "yes"
    assert found["input_charge_fc"][1] == pytest.approx(31.7674)


def test_delay_missing_result():
    text = DELAY_LOG.replace("RESULT x_high 3.3\n", "")
    with pytest.raises(study.StudyError, match="x_high"):
        study.delay_figures(text, 3.3)


def test_delay_garbled_value():
    text = DELAY_LOG.replace("RESULT tpd_rise 4.77085E-10", "RESULT tpd_rise 4.77O85E-10")
    with pytest.raises(study.StudyError, match="tpd_rise"):
        study.delay_figures(text, 3.3)


def test_delay_no_edge():
    found = study.delay_figures(NO_FALL, 3.0)
    assert found["fall_ps"] is None
    assert found["rise_ps"] == pytest.approx(477.085)
    assert found["switches"] == "no edge"


def test_delay_empty_value_without_failed_measure():
    text = DELAY_LOG.replace("RESULT tpd_fall 4.83101E-10", "RESULT tpd_fall")
    with pytest.raises(study.StudyError, match="tpd_fall"):
        study.delay_figures(text, 3.3)


def test_delay_level_measure_failed():
    text = (DELAY_LOG.replace("RESULT x_high 3.3", "RESULT x_high")
            + " meas tran x_high find v(x) at=2e-08 failed!\n")
    with pytest.raises(study.StudyError, match="x_high"):
        study.delay_figures(text, 3.3)


def test_delay_other_error():
    text = DELAY_LOG + "Error: unknown subckt: xdut a x vddl vddh vss lsup_x1\n"
    with pytest.raises(study.StudyError, match="unknown subckt"):
        study.delay_figures(text, 3.3)


# --------------------------------------------------------------
# q minimum
# --------------------------------------------------------------

def write_raw(path, time_s, wave):
    """A real binary raw file with time and v(xdut.q)."""
    header = ("Title: test\nDate: now\nCommand: ngspice-45\nPlotname: Transient Analysis\n"
              "Flags: real\n"
              f"No. Variables: 2\nNo. Points: {len(time_s)}\nVariables:\n"
              "\t0\ttime\ttime\n\t1\tv(xdut.q)\tvoltage\nBinary:\n")
    data = b"".join(struct.pack("<2d", when, value) for when, value in zip(time_s, wave))
    path.write_bytes(header.encode() + data)


@pytest.mark.parametrize("wave, when", [([0.0, -0.4, -0.1, 3.3], 1e-9),
                                        ([0.0, -0.1, -0.4, 3.3], 2e-9)])
def test_q_minimum(tmp_path, wave, when):
    raw = tmp_path / "stress.raw"
    write_raw(raw, [0.0, 1e-9, 2e-9, 3e-9], wave)
    assert study.node_minimum(raw, "xdut.q") == (pytest.approx(-0.4), pytest.approx(when))
