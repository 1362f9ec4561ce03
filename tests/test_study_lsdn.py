# ==============================================================
# test_study_lsdn.py  Netlist edits and readers of the an kick study
# ==============================================================

import importlib.util
import struct
from pathlib import Path

import pytest

from uglift.analysis import edits, stress
from uglift.benches import deck

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "study" / "lsdn_kick.py"
CASES = ROOT / "tests" / "cases"


def load():
    spec = importlib.util.spec_from_file_location("lsdn_kick", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


study = load()

NETLIST = (CASES / "study_lsdn_x1.spice").read_text()

DELAY_LOG = """\
No. of Data Rows : 15020
d_rise              =  1.151857e-10 targ=  5.228334e-09 trig=  5.113149e-09
d_fall              =  5.998675e-10 targ=  1.070981e-08 trig=  1.010994e-08
x_high              =  1.200000e+00
x_low               =  6.989618e-08
q_vddl              =  -2.27574e-14 from=  4.50000e-09 to=  1.45000e-08
RESULT d_rise 1.15186E-10
RESULT d_fall 5.99868E-10
RESULT x_high 1.2
RESULT x_low 6.98962E-08
RESULT q_vddl -2.27574E-14
ngspice-45 done
"""

# no output edge, as ngspice prints it
NO_EDGE = """\
No. of Data Rows : 15020
 meas tran d_rise trig v(a) val=1.65 rise=1 td=4.500000e-09 targ v(x) val=0.6 rise=1 td=4.500000e-09 failed!
 meas tran d_fall trig v(a) val=1.65 fall=1 td=4.500000e-09 targ v(x) val=0.6 fall=1 td=4.500000e-09 failed!
x_high              =  1.793013e-03
x_low               =  6.989606e-08
q_vddl              =  -2.36551e-14 from=  4.50000e-09 to=  1.45000e-08
RESULT d_rise
RESULT d_fall
RESULT x_high 0.00179301
RESULT x_low 6.98961E-08
RESULT q_vddl -2.36551E-14
ngspice-45 done
Error: measure  d_rise  trig(TARG) : out of interval
Error: measure  d_fall  trig(TARG) : out of interval
Error: &d_rise: no such variable.
Error: &d_fall: no such variable.
"""


def build(name):
    change, changes, _ = study.CANDIDATES[name]
    return study.variant(NETLIST, name, change, changes)


def elements(text):
    """Element lines of a netlist by name."""
    return {line.split()[0]: line for line in text.splitlines()
            if line and not line.startswith(("*", "."))}


def fields(line):
    return dict(word.split("=", 1) for word in line.split() if "=" in word)


def nets(line):
    return line.split()[1:5]


# --------------------------------------------------------------
# netlist edits
# --------------------------------------------------------------

def test_base_keeps_every_line():
    text, placed, labels = build("base")
    assert elements(text) == elements(NETLIST)
    assert placed == {"x3": "MNH", "x1": "MPH", "x2": "MNO", "x0": "MPO"}
    assert labels == {}


def test_sizes():
    found = elements(build("wide_n2_p1")[0])
    assert fields(found["X3"])["w"] == "2u" and fields(found["X3"])["l"] == "0.6u"
    assert edits.number(fields(found["X3"])["ad"]) == pytest.approx(0.68e-12)
    assert edits.number(fields(found["X3"])["pd"]) == pytest.approx(4.68e-6)
    assert found["X1"] == elements(NETLIST)["X1"]


def test_models():
    found = elements(build("thickout")[0])
    assert found["X2"].split()[5] == "sg13_hv_nmos" and fields(found["X2"])["l"] == "0.6u"
    assert found["X0"].split()[5] == "sg13_hv_pmos" and fields(found["X0"])["l"] == "0.5u"
    assert nets(found["X2"]) == ["X", "an", "VSS", "VSS"]


def test_removed_and_added():
    text, placed, labels = build("lsdn_x1_latch")
    found = elements(text)
    assert "X1" not in found and "x1" not in placed
    assert fields(found["X3"])["w"] == "1.5u"
    assert nets(found["XMNP"]) == ["b", "VDDL", "A", "VSS"]
    assert found["XMNP"].split()[5] == "sg13_hv_nmos"
    assert (fields(found["XMPL"])["w"], fields(found["XMNL"])["w"]) == ("0.8u", "1u")
    assert fields(found["XMPB"])["l"] == "0.5u"
    assert found["Cb"] == "Cb b VSS 0.6f"
    assert labels == {"xmnp": "MNP", "xmpl": "MPL", "xmnl": "MNL", "xmpb": "MPB", "xmnb": "MNB"}


def test_gate_resistor_keeps_wire():
    found = elements(build("rg_10k")[0])
    assert nets(found["X3"]) == ["VSS", "g", "an", "VSS"]
    assert nets(found["X1"]) == ["VDDL", "g", "an", "VDDL"]
    assert found["Rfix"] == "Rfix A g 10k"
    assert found["Cw4"].split()[1:3] == ["A", "an"]


def test_gate_resistor_moves_wires():
    found = elements(build("rgw_10k")[0])
    assert "Cg" not in found
    for name in ("Cw0", "Cw1", "Cw2", "Cw3", "Cw4"):
        assert "g" in found[name].split()[1:3] and "A" not in found[name].split()[1:3]
    assert found["Rfix"] == "Rfix A g 10k"


def test_moved_wire():
    found = elements(build("base_nowire")[0])
    assert found["Cw4"] == "Cw4 A VSS 4.9435e-16"


def test_renamed_net():
    text, placed, _ = build("pass")
    found = elements(text)
    assert "X3" not in found and "X1" not in found
    assert nets(found["X2"])[1] == "bb" and nets(found["X0"])[1] == "bb"
    assert found["Cw4"].split()[1:3] == ["A", "b"]
    assert not any("an" in line.split()[1:5] for line in found.values())
    assert study.watched(text, "pass", "b") == "b"


def test_every_candidate_builds():
    for name, (change, changes, node) in study.CANDIDATES.items():
        text, placed, labels = study.variant(NETLIST, name, change, changes)
        assert text.splitlines()[1] == f"* {name}: {change}"
        assert study.watched(text, name, node) == node
        assert set(labels.values()) <= set(study.ADDED)


def test_families_present():
    names = set(study.CANDIDATES)
    for name in ("base", "base_nowire", "thickout", "thickout_b", "cap_10f", "cap_30f",
                 "lsdn_x1_latch"):
        assert name in names


def test_unknown_device():
    with pytest.raises(edits.StudyError, match="MNX"):
        study.variant(NETLIST, "bad", "no such device", {"sizes": {"MNX": (1.0, 0.6)}})


def test_missing_device():
    text = "\n".join(line for line in NETLIST.splitlines() if not line.startswith("X0 "))
    with pytest.raises(edits.StudyError, match="MPO"):
        study.variant(text, "base", "as is", {})


def test_net_not_on_device():
    with pytest.raises(edits.StudyError, match="X3: no terminal on net X"):
        study.variant(NETLIST, "bad", "MNH from X", {"nets": {"MNH": {"X": "g"}}})


def test_edited_and_removed():
    with pytest.raises(edits.StudyError, match="MPH"):
        study.variant(NETLIST, "bad", "both", {"removed": ["MPH"], "sizes": {"MPH": (1, 0.5)}})


def test_move_without_wire():
    with pytest.raises(edits.StudyError, match="0 extracted capacitors"):
        study.variant(NETLIST, "bad", "no wire", {"moved": [("A b", "A VSS")]})


def test_rename_without_wire():
    with pytest.raises(edits.StudyError, match="net q"):
        study.variant(NETLIST, "bad", "no net", {"renamed": {"q": "b"}})


def test_added_name_taken():
    changes = {"added": [("X3 an b VSS VSS", edits.LV_NMOS, 1.0, 0.13)]}
    with pytest.raises(edits.StudyError, match="X3"):
        study.variant(NETLIST, "bad", "twice", changes)


def test_unknown_edit():
    with pytest.raises(edits.StudyError, match="stretch"):
        study.variant(NETLIST, "bad", "no such edit", {"stretch": {}})


def test_no_ends():
    text = NETLIST.replace(".ends lsdn_x1", "")
    with pytest.raises((edits.StudyError, stress.StressError)):
        study.variant(text, "base", "as is", {})


def test_watched_node_missing():
    text = build("base")[0]
    with pytest.raises(edits.StudyError, match="no transistor on b"):
        study.watched(text, "base", "b")


# --------------------------------------------------------------
# command line
# --------------------------------------------------------------

def test_missing_netlist(tmp_path, capsys):
    assert study.main(["--netlist", str(tmp_path / "none.spice"), "--out", str(tmp_path)]) == 1
    assert "no netlist" in capsys.readouterr().err


def test_unknown_candidate(tmp_path, capsys):
    path = CASES / "study_lsdn_x1.spice"
    assert study.main(["--netlist", str(path), "--out", str(tmp_path), "latch_z"]) == 1
    assert "no candidate latch_z" in capsys.readouterr().err


def test_garbled_netlist(tmp_path, capsys):
    path = tmp_path / "lsdn_x1.spice"
    path.write_text(NETLIST.replace("X3 VSS A an VSS sg13_hv_nmos", "X3 VSS A an sg13_hv_nmos"))
    assert study.main(["--netlist", str(path), "--out", str(tmp_path / "out"), "base"]) == 1
    assert "lsdn_kick: error" in capsys.readouterr().err


# --------------------------------------------------------------
# delay deck and log
# --------------------------------------------------------------

def test_deck_uses_bench_driver(tmp_path):
    path = tmp_path / "lsdn_x1.spice"
    path.write_text(NETLIST)
    text = study.delay_deck("base", path, "* header", 1.2, 3.3)
    assert deck.HV_DRIVER_TEXT in text
    assert f"xdrv_a a in_a drvh 0 {deck.HV_DRIVER}" in text
    assert "xdut a x vddl vddh vss lsdn_x1" in text
    assert f"cload x 0 {deck.LOAD_F[1]:g}" in text
    assert "val=1.65 rise=1" in text and "val=0.6 rise=1" in text


def test_delay_figures():
    found = study.delay_figures(DELAY_LOG, 1.2)
    assert found["rise_ps"] == pytest.approx(115.186)
    assert found["fall_ps"] == pytest.approx(599.868)
    assert found["energy_fj"] == pytest.approx(27.30888)
    assert found["follows"] is True


def test_delay_no_edge():
    found = study.delay_figures(NO_EDGE, 1.2)
    assert found["rise_ps"] is None and found["fall_ps"] is None
    assert found["follows"] is False


# limits of X within 10 % of VDDL, at 1.08 V: 0.972 V high, 0.108 V low
@pytest.mark.parametrize("high, low, follows", [("0.973", "0.107", True),
                                                ("0.971", "0.107", False),
                                                ("0.973", "0.109", False)])
def test_delay_level_limits(high, low, follows):
    text = (DELAY_LOG.replace("RESULT x_high 1.2", f"RESULT x_high {high}")
            .replace("RESULT x_low 6.98962E-08", f"RESULT x_low {low}"))
    assert study.delay_figures(text, 1.08)["follows"] is follows


def test_delay_missing_figure():
    text = DELAY_LOG.replace("RESULT q_vddl -2.27574E-14\n", "")
    with pytest.raises(edits.StudyError, match="q_vddl"):
        study.delay_figures(text, 1.2)


def test_delay_garbled_figure():
    text = DELAY_LOG.replace("RESULT q_vddl -2.27574E-14", "RESULT q_vddl -2.27S74E-14")
    with pytest.raises(edits.StudyError, match="q_vddl"):
        study.delay_figures(text, 1.2)


def test_delay_energy_measure_failed():
    text = (DELAY_LOG.replace("RESULT q_vddl -2.27574E-14", "RESULT q_vddl")
            + " meas tran q_vddl integ i(vvddl) from=4.5e-09 to=1.45e-08 failed!\n")
    with pytest.raises(edits.StudyError, match="q_vddl"):
        study.delay_figures(text, 1.2)


def test_delay_other_error():
    text = DELAY_LOG + "Error: unknown subckt: xdut a x vddl vddh vss lsdn_x1\n"
    with pytest.raises(edits.StudyError, match="unknown subckt"):
        study.delay_figures(text, 1.2)


# --------------------------------------------------------------
# raw files
# --------------------------------------------------------------

def write_raw(path, time_s, waves):
    """A real binary raw file with time and one voltage per node."""
    names = list(waves)
    header = ("Title: test\nDate: now\nCommand: ngspice-45\nPlotname: Transient Analysis\n"
              f"Flags: real\nNo. Variables: {len(names) + 1}\nNo. Points: {len(time_s)}\n"
              "Variables:\n\t0\ttime\ttime\n"
              + "".join(f"\t{index}\tv({name})\tvoltage\n" for index, name in enumerate(names, 1))
              + "Binary:\n")
    data = b"".join(struct.pack(f"<{len(names) + 1}d", when,
                                *(waves[name][point] for name in names))
                    for point, when in enumerate(time_s))
    path.write_bytes(header.encode() + data)


@pytest.mark.parametrize("wave, when", [([0.0, -0.47, -0.05, 1.2], 1e-9),
                                        ([0.0, -0.05, -0.47, 1.2], 2e-9)])
def test_an_minimum(tmp_path, wave, when):
    raw = tmp_path / "stress.raw"
    write_raw(raw, [0.0, 1e-9, 2e-9, 3e-9], {"xdut.an": wave})
    assert edits.node_minimum(raw, "xdut.an") == (pytest.approx(-0.47), pytest.approx(when))


def test_an_minimum_node_missing(tmp_path):
    raw = tmp_path / "stress.raw"
    write_raw(raw, [0.0, 1e-9], {"xdut.an": [0.0, 1.2]})
    with pytest.raises(stress.StressError, match="xdut.b"):
        edits.node_minimum(raw, "xdut.b")


def bench(stop=30e-6):
    return deck.Bench("lsdn_x1", "stress", "", [{"A": 0}, {"A": 1}, {"A": 0}], [], {"X": "x"}, stop,
                      [index * stop / 3 for index in range(3)])


# X near the end of each 10 us hold, VDDL 1.08 V: within 0.108 V of its level
@pytest.mark.parametrize("levels, follows", [((0.107, 0.973, 0.107), True),
                                             ((0.109, 0.973, 0.107), False),
                                             ((0.107, 0.971, 0.107), False),
                                             ((0.107, 0.973, 0.109), False)])
def test_bench_follows_limits(tmp_path, levels, follows):
    raw = tmp_path / "stress.raw"
    time_s = [0.0, 9.9995e-6, 10.5e-6, 19.9995e-6, 20.5e-6, 29.9995e-6, 30e-6]
    wave = [0.0, levels[0], 1.08, levels[1], 0.0, levels[2], levels[2]]
    write_raw(raw, time_s, {"x": wave})
    assert edits.bench_follows(raw, bench(), 1.08, study.LEVEL_SHARE) is follows


def test_stress_figures_read_vddl(tmp_path, monkeypatch):
    # X follows A at VDDL, not at VDDH, and the watched node is read
    time_s = [0.0, 5e-6, 9.9995e-6, 10.5e-6, 19.9995e-6, 20.5e-6, 29.9995e-6, 30e-6]
    waves = {"x": [0.0, 0.0, 0.0, 1.08, 1.07, 0.0, 0.0, 0.0],
             "xdut.an": [1.08, -0.3, 1.08, 0.0, 0.0, -0.45, 1.08, 1.08]}
    (tmp_path / study.STRESS_SOURCE).mkdir()
    write_raw(tmp_path / study.STRESS_SOURCE / "stress.raw", time_s, waves)
    monkeypatch.setattr(study.run, "run_stress", lambda *args, **kwargs: (bench(), {}, []))
    monkeypatch.setattr(study.run, "known_names", lambda cell, found: {})
    corner = {"vdd": 1.08, "vddh": 3.0}
    found = study.stress_figures("lsdn_x1.spice", "", corner, tmp_path, {}, {}, "an")
    assert found["follows"] is True
    assert found["node_min_v"] == pytest.approx(-0.45)
    assert found["node_min_s"] == pytest.approx(20.5e-6)
    assert found["lv"] is None and found["hv"] is None


# --------------------------------------------------------------
# worst devices
# --------------------------------------------------------------

PLACED = {"xma": "MA", "xmb": "MB", "xmc": "MC"}
LABELS = {"xmd": "MD"}


def worst_of(tmp_path, cell, waves):
    ports = stress.subcircuits((CASES / "study_worst.spice").read_text())[cell]["ports"]
    connections = {port: port.lower() for port in ports}
    raw = tmp_path / "stress.raw"
    write_raw(raw, [0.0, 1e-9, 2e-9], {**waves, "vss": [0.0, 0.0, 0.0]})
    result, found = stress.check(CASES / "study_worst.spice", raw, cell, "xdut", connections)
    return study.worst_figures(result, found, {}, PLACED, LABELS)


@pytest.mark.parametrize("thin, thick, device, hv", [
    ((1.30, 1.25), (3.40, 3.35), "MA", "MC"),
    ((1.25, 1.30), (3.35, 3.40), "MB", "MD"),
])
def test_worst_device_both_orders(tmp_path, thin, thick, device, hv):
    waves = {"ga": [0.0, thin[0], 0.0], "gb": [0.0, 0.0, thin[1]],
             "gc": [0.0, thick[0], 0.0], "gd": [0.0, 0.0, thick[1]]}
    found = worst_of(tmp_path, "study_worst", waves)
    assert found["lv"]["device"] == device and found["lv"]["quantity"] == "gs"
    assert found["lv"]["value"] == pytest.approx(max(thin))
    assert found["hv"]["device"] == hv
    assert found["hv"]["value"] == pytest.approx(max(thick))


def test_no_thin_device(tmp_path):
    found = worst_of(tmp_path, "study_thick", {"gc": [0.0, 3.4, 0.0], "gd": [0.0, 0.0, 3.3]})
    assert found["lv"] is None
    assert study.worst_text(found["lv"]) == "none"
    assert found["hv"]["device"] == "MC"


def test_thin_figure_missing(tmp_path):
    text = (CASES / "study_worst.spice").read_text()
    connections = {port: port.lower() for port in ("GA", "GB", "GC", "GD", "VSS")}
    found = stress.devices(text, "study_worst", "xdut", connections)
    with pytest.raises(edits.StudyError, match="no lv figure"):
        study.worst_figures({}, found, {}, PLACED, LABELS)


def test_names_disagree():
    with pytest.raises(edits.StudyError, match="x3"):
        edits.device_name("x3", {"x3": "MNL"}, {"x3": "MNH"}, {})


# --------------------------------------------------------------
# table
# --------------------------------------------------------------

def entry(bench_tt, deck_tt, bench_ss, deck_ss):
    return {"corners": {"tt": {"stress": {"follows": bench_tt}, "delay": {"follows": deck_tt}},
                        "ss": {"stress": {"follows": bench_ss}, "delay": {"follows": deck_ss}}}}


def test_follows_text():
    assert study.follows_text(entry(True, True, True, True)) == "yes"
    assert study.follows_text(entry(True, False, True, False)) == "bench only"
    assert study.follows_text(entry(False, False, False, False)) == "no"
    assert study.follows_text(entry(True, True, True, False)) == "tt yes, ss bench only"
