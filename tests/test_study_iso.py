# ==============================================================
# test_study_iso.py  Netlist edits and readers of the ns kick study
# ==============================================================

import importlib.util
import struct
from pathlib import Path

import pytest

from uglift.analysis import edits, stress
from uglift.benches import deck
from uglift.characterise import compare

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "study" / "iso_kick.py"
CASES = ROOT / "tests" / "cases"


def load():
    spec = importlib.util.spec_from_file_location("iso_kick", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


study = load()

NETLIST = (CASES / "study_iso_lo_x1.spice").read_text()

DELAY_LOG = """\
No. of Data Rows : 30038
a_rise              =  1.099303e-10 targ=  5.232068e-09 trig=  5.122138e-09
a_fall              =  9.008946e-11 targ=  1.021748e-08 trig=  1.012739e-08
iso_fall            =  1.163130e-10 targ=  2.023804e-08 trig=  2.012172e-08
iso_rise            =  1.417587e-10 targ=  2.526866e-08 trig=  2.512690e-08
x_0                 =  5.370760e-08
x_1                 =  1.200000e+00
x_2                 =  5.807404e-08
x_3                 =  1.200000e+00
x_4                 =  5.370760e-08
x_5                 =  1.200000e+00
q_vddl              =  -2.74065e-14 from=  4.50000e-09 to=  1.45000e-08
RESULT a_rise 1.0993E-10
RESULT a_fall 9.00895E-11
RESULT iso_fall 1.16313E-10
RESULT iso_rise 1.41759E-10
RESULT x_0 5.37076E-08
RESULT x_1 1.2
RESULT x_2 5.8074E-08
RESULT x_3 1.2
RESULT x_4 5.37076E-08
RESULT x_5 1.2
RESULT q_vddl -2.74065E-14
ngspice-45 done
"""

# X stuck low after ISO rises, as ngspice prints a missing edge
NO_ISO_RISE = (DELAY_LOG
               .replace("iso_rise            =  1.417587e-10 targ=  2.526866e-08 "
                        "trig=  2.512690e-08",
                        " meas tran iso_rise trig v(iso) val=0.6 fall=1 td=2.45e-08 "
                        "targ v(x) val=0.6 rise=1 td=2.45e-08 failed!")
               .replace("RESULT iso_rise 1.41759E-10", "RESULT iso_rise")
               .replace("RESULT x_5 1.2", "RESULT x_5 5.37076E-08")
               + "Error: measure  iso_rise  trig(TARG) : out of interval\n"
               + "Error: &iso_rise: no such variable.\n")


def build(name):
    change, changes = study.CANDIDATES[name]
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
    assert placed == {"x0": "MPB", "x1": "MPA", "x2": "MPI", "x3": "MNB", "x4": "MNA",
                      "x5": "MNO", "x6": "MPO", "x7": "MNI"}
    assert labels == {}


def test_swapped_stack():
    text, placed, labels = build("swap")
    found = elements(text)
    assert nets(found["X4"]) == ["y", "A", "ns", "VSS"]
    assert nets(found["X3"]) == ["ns", "isob", "VSS", "VSS"]
    assert (placed["x4"], placed["x3"]) == ("MNA", "MNB")

    # MNA's y side is an end column 0.34 um long, ns stays shared
    assert edits.number(fields(found["X4"])["ad"]) == pytest.approx(0.74 * 0.34e-12)
    assert edits.number(fields(found["X4"])["pd"]) == pytest.approx((2 * 0.74 + 0.68) * 1e-6)
    assert fields(found["X4"])["as"] == fields(elements(NETLIST)["X4"])["as"]
    assert fields(found["X3"])["ad"] == fields(elements(NETLIST)["X3"])["ad"]
    for name in ("X0", "X1", "X2", "X5", "X6", "X7", "Cw6", "Cw31"):
        assert found[name] == elements(NETLIST)[name]
    assert labels == {}


@pytest.mark.parametrize("name, width", [("mnc_03", "0.3u"), ("mnc_05", "0.5u"),
                                         ("mnc_10", "1u")])
def test_nmos_capacitor(name, width):
    text, _, labels = build(name)
    found = elements(text)
    assert nets(found["XMNC"]) == ["VSS", "ns", "VSS", "VSS"]
    assert found["XMNC"].split()[5] == "sg13_lv_nmos"
    assert (fields(found["XMNC"])["w"], fields(found["XMNC"])["l"]) == (width, "0.5u")
    assert labels == {"xmnc": "MNC"}
    assert {key: line for key, line in found.items() if key != "XMNC"} == elements(NETLIST)


def test_capacitor_with_swap():
    text, placed, labels = build("mnc_05_swap")
    found = elements(text)
    assert nets(found["X4"]) == ["y", "A", "ns", "VSS"]
    assert nets(found["X3"]) == ["ns", "isob", "VSS", "VSS"]
    assert fields(found["XMNC"])["w"] == "0.5u"
    assert labels == {"xmnc": "MNC"} and placed["x4"] == "MNA"
    assert text.splitlines()[1] == ("* mnc_05_swap: MNC 0.5/0.5 from ns to VSS, "
                                    "MNA at y, MNB at VSS")


def test_wider_mnb():
    found = elements(build("mnb_15")[0])
    assert fields(found["X3"])["w"] == "1.5u" and fields(found["X3"])["l"] == "0.13u"

    # ns column shared (0.19 um), y an end column (0.34 um)
    assert edits.number(fields(found["X3"])["ad"]) == pytest.approx(1.5 * 0.19e-12)
    assert edits.number(fields(found["X3"])["pd"]) == pytest.approx((1.5 + 0.38) * 1e-6)
    assert edits.number(fields(found["X3"])["as"]) == pytest.approx(1.5 * 0.34e-12)
    assert edits.number(fields(found["X3"])["ps"]) == pytest.approx((3.0 + 0.68) * 1e-6)
    assert found["X4"] == elements(NETLIST)["X4"]


def test_pmos_capacitor():
    text, _, labels = build("mpc_05")
    found = elements(text)
    assert nets(found["XMPC"]) == ["VDDL", "ns", "VDDL", "VDDL"]
    assert found["XMPC"].split()[5] == "sg13_lv_pmos"
    assert labels == {"xmpc": "MPC"}


def test_diode_clamp():
    found = elements(build("mnd_05")[0])
    assert nets(found["XMND"]) == ["VSS", "VSS", "ns", "VSS"]
    assert (fields(found["XMND"])["w"], fields(found["XMND"])["l"]) == ("0.5u", "0.13u")


def test_longer_mna():
    found = elements(build("mna_l05")[0])
    before = fields(elements(NETLIST)["X4"])
    after = fields(found["X4"])
    assert (after["w"], after["l"]) == ("0.74u", "0.5u")
    for key in ("ad", "pd", "as", "ps"):
        assert edits.number(after[key]) == pytest.approx(edits.number(before[key]))
    assert nets(found["X4"]) == ["VSS", "A", "ns", "VSS"]


def test_every_candidate_builds():
    for name, (change, changes) in study.CANDIDATES.items():
        text, placed, labels = study.variant(NETLIST, name, change, changes)
        assert text.splitlines()[1] == f"* {name}: {change}"
        assert study.watched(text, name) == "ns"
        assert set(labels.values()) <= set(study.ADDED)


def test_candidates_asked_for():
    for name in ("base", "swap", "mnc_03", "mnc_05", "mnc_10", "mnc_05_swap", "mnb_15",
                 "mpc_05", "mnd_05", "mna_l05"):
        assert name in study.CANDIDATES


def test_combined_same_kind():
    with pytest.raises(edits.StudyError, match="added"):
        study.combined(study.gate_capacitor("MNC", 0.5), study.gate_capacitor("MPC", 0.5))


def test_unknown_device():
    with pytest.raises(edits.StudyError, match="MNX"):
        study.variant(NETLIST, "bad", "no such device", {"sizes": {"MNX": (1.0, 0.13)}})


def test_missing_device():
    text = "\n".join(line for line in NETLIST.splitlines() if not line.startswith("X3 "))
    with pytest.raises(edits.StudyError, match="MNB"):
        study.variant(text, "base", "as is", {})


def test_added_name_taken():
    text = NETLIST.replace(".ends", "XMNC VSS ns VSS VSS sg13_lv_nmos w=0.5u l=0.5u\n.ends")
    with pytest.raises(edits.StudyError, match="XMNC"):
        study.variant(text, "mnc_05", *study.CANDIDATES["mnc_05"])


def test_watched_node_missing():
    text = build("base")[0].replace(" ns ", " nx ")
    with pytest.raises(edits.StudyError, match="no transistor on ns"):
        study.watched(text, "base")


# --------------------------------------------------------------
# command line and limit
# --------------------------------------------------------------

def test_missing_netlist(tmp_path, capsys):
    assert study.main(["--netlist", str(tmp_path / "none.spice"), "--out", str(tmp_path)]) == 1
    assert "no netlist" in capsys.readouterr().err


def test_unknown_candidate(tmp_path, capsys):
    path = CASES / "study_iso_lo_x1.spice"
    assert study.main(["--netlist", str(path), "--out", str(tmp_path), "mnc_25"]) == 1
    assert "no candidate mnc_25" in capsys.readouterr().err


def test_garbled_netlist(tmp_path, capsys):
    path = tmp_path / "iso_lo_x1.spice"
    path.write_text(NETLIST.replace("X4 VSS A ns VSS", "X4 VSS A ns"))
    assert study.main(["--netlist", str(path), "--out", str(tmp_path / "out"), "base"]) == 1
    assert "iso_kick: error" in capsys.readouterr().err


def test_static_limit():
    assert study.static_limit() == pytest.approx(10e-9)


@pytest.mark.parametrize("rows", [
    "",
    '[[spec]]\nname = "static_iso_lo_x1"\nunit = "nA"\n',
    '[[spec]]\nname = "static_iso_lo_x1"\nmax = 10\nunit = "uA"\n',
    '[[spec]]\nname = "static_iso_lo_x1"\nmax = 10\nunit = "nA"\n' * 2,
])
def test_static_limit_missing(tmp_path, rows):
    path = tmp_path / "limits.toml"
    path.write_text(rows)
    with pytest.raises(edits.StudyError, match="static_iso_lo_x1"):
        study.static_limit(path)


# --------------------------------------------------------------
# delay deck and log
# --------------------------------------------------------------

DRIVER = """\
.subckt sg13g2_buf_2 X A VDD VSS
XN0 net1 A VSS VSS sg13_lv_nmos w=640.00n l=130.00n ng=1
XN1 X net1 VSS VSS sg13_lv_nmos w=1.48u l=130.00n ng=2
XP1 X net1 VDD VDD sg13_lv_pmos w=2.24u l=130.00n ng=2
XP0 net1 A VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1
.ends
"""


@pytest.fixture
def kit(tmp_path, monkeypatch):
    """A kit with the standard-cell netlist of the input driver only."""
    path = tmp_path / "pdk" / compare.KIT / compare.DRIVER_NETLIST
    path.parent.mkdir(parents=True)
    path.write_text(DRIVER)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    return path


def test_deck_uses_bench_driver(tmp_path, kit):
    path = tmp_path / "iso_lo_x1.spice"
    path.write_text(NETLIST)
    text = study.delay_deck("base", path, "* header", 1.08, 3.0)
    lines = text.splitlines()
    assert DRIVER.strip() in text
    assert f"xdrv_a a in_a drvl 0 {compare.DRIVER}" in lines
    assert f"xdrv_iso iso in_iso drvl 0 {compare.DRIVER}" in lines
    assert "vdrvl drvl 0 dc 1.08" in lines and "vvddh vddh 0 dc 3" in lines
    assert "xdut a iso x vddl vddh vss iso_lo_x1" in lines
    assert f"cload x 0 {deck.LOAD_F[1]:g}" in lines
    assert ("vin_iso in_iso 0 dc 0 pwl(0 0 2e-08 0 2.01e-08 1.08 2.5e-08 1.08 2.51e-08 0)"
            in lines)
    assert ("meas tran iso_fall trig v(iso) val=0.54 rise=1 td=1.95e-08 "
            "targ v(x) val=0.54 fall=1 td=1.95e-08") in lines


def test_deck_without_vddh(tmp_path, kit):
    path = tmp_path / "iso_lo_x1.spice"
    path.write_text(NETLIST.replace("A ISO X VDDL VDDH VSS", "A ISO X VDDL VSS"))
    lines = study.delay_deck("base", path, "* header", 1.08, 3.0).splitlines()
    assert "xdut a iso x vddl vss iso_lo_x1" in lines
    assert not any(line.startswith("vvddh") for line in lines)


def test_deck_port_missing(tmp_path, kit):
    path = tmp_path / "iso_lo_x1.spice"
    path.write_text(NETLIST.replace("A ISO X VDDL VDDH VSS", "A X VDDL VDDH VSS"))
    with pytest.raises(edits.StudyError, match="no port ISO"):
        study.delay_deck("base", path, "* header", 1.08, 3.0)


def test_deck_driver_missing(tmp_path, kit):
    kit.write_text(DRIVER.replace("sg13g2_buf_2", "sg13g2_buf_4"))
    path = tmp_path / "iso_lo_x1.spice"
    path.write_text(NETLIST)
    with pytest.raises(compare.CompareError, match="sg13g2_buf_2"):
        study.delay_deck("base", path, "* header", 1.08, 3.0)


def test_delay_figures():
    found = study.delay_figures(DELAY_LOG, 1.2)
    assert found["a_rise_ps"] == pytest.approx(109.93)
    assert found["a_fall_ps"] == pytest.approx(90.0895)
    assert found["iso_fall_ps"] == pytest.approx(116.313)
    assert found["iso_rise_ps"] == pytest.approx(141.759)
    assert found["energy_fj"] == pytest.approx(32.8878)
    assert found["follows"] is True


def test_delay_no_edge():
    found = study.delay_figures(NO_ISO_RISE, 1.2)
    assert found["iso_rise_ps"] is None
    assert found["a_rise_ps"] == pytest.approx(109.93)
    assert found["follows"] is False


# X within 10 % of VDDL, at 1.08 V: above 0.972 V high, below 0.108 V low
@pytest.mark.parametrize("key, value, follows", [
    ("x_1", "0.973", True), ("x_1", "0.971", False),
    ("x_5", "0.973", True), ("x_5", "0.971", False),
    ("x_2", "0.107", True), ("x_2", "0.109", False),
    ("x_4", "0.107", True), ("x_4", "0.109", False),
])
def test_delay_level_limits(key, value, follows):
    old = next(line for line in DELAY_LOG.splitlines() if line.startswith(f"RESULT {key} "))
    text = DELAY_LOG.replace(old, f"RESULT {key} {value}").replace(" 1.2\n", " 1.08\n")
    assert study.delay_figures(text, 1.08)["follows"] is follows


def test_delay_missing_figure():
    text = DELAY_LOG.replace("RESULT x_4 5.37076E-08\n", "")
    with pytest.raises(edits.StudyError, match="x_4"):
        study.delay_figures(text, 1.2)


def test_delay_garbled_figure():
    text = DELAY_LOG.replace("RESULT iso_fall 1.16313E-10", "RESULT iso_fall 1.1631EE-10")
    with pytest.raises(edits.StudyError, match="iso_fall"):
        study.delay_figures(text, 1.2)


def test_delay_level_measure_failed():
    text = (DELAY_LOG.replace("RESULT x_3 1.2", "RESULT x_3")
            + " meas tran x_3 find v(x) at=1.95e-08 failed!\n")
    with pytest.raises(edits.StudyError, match="x_3"):
        study.delay_figures(text, 1.2)


def test_delay_other_error():
    text = DELAY_LOG + "Error: unknown subckt: xdut a iso x vddl vddh vss iso_lo_x1\n"
    with pytest.raises(edits.StudyError, match="unknown subckt"):
        study.delay_figures(text, 1.2)


# --------------------------------------------------------------
# static bench
# --------------------------------------------------------------

def hold(state, label, currents, level):
    return {"state": state, "label": label, "current": currents, "outputs": {"X": level},
            "supplies": list(currents), "inputs": {"A": "VDDL", "ISO": "VDDL"}}


def static_rows(clamp_vddl, clamp_vss, level, other=0.2e-9):
    return [hold({"A": 0, "ISO": 0}, "!A & !ISO", {"VDDL": other, "VSS": -other}, 0.0),
            hold({"A": 1, "ISO": 0}, "A & !ISO", {"VDDL": 2 * other, "VSS": -other}, 1.08),
            hold({"ISO": 1, "A": deck.MID}, "ISO & A mid",
                 {"VDDL": clamp_vddl, "VSS": clamp_vss}, level)]


# clamped X below 0.108 V at VDDL 1.08 V, current under 10 nA
@pytest.mark.parametrize("current, level, holds", [
    (9.99e-9, 0.107, True), (10.01e-9, 0.107, False), (-10.01e-9, 0.107, False),
    (9.99e-9, 0.109, False),
])
def test_clamp_limits(current, level, holds):
    found = study.clamp_figures(static_rows(current, -1e-12, level), 1.08, 10e-9)
    assert found["holds"] is holds
    assert found["current_a"] == pytest.approx(abs(current))
    assert found["label"] == "ISO & A mid"


@pytest.mark.parametrize("vddl, vss, supply", [(3e-9, -2e-9, "VDDL"), (2e-9, -3e-9, "VSS")])
def test_clamp_largest_supply_both_orders(vddl, vss, supply):
    found = study.clamp_figures(static_rows(vddl, vss, 0.0), 1.08, 10e-9)
    assert found["supply"] == supply and found["current_a"] == pytest.approx(3e-9)


def test_clamp_and_largest_hold():
    # a logic hold draws more than the clamped one
    found = study.clamp_figures(static_rows(1e-9, -1e-9, 0.0, other=4e-9), 1.08, 10e-9)
    assert found["current_a"] == pytest.approx(1e-9)
    assert found["largest_a"] == pytest.approx(8e-9)
    assert (found["largest_hold"], found["largest_supply"]) == ("A & !ISO", "VDDL")


def test_clamp_hold_missing():
    rows = static_rows(1e-9, -1e-9, 0.0)[:2]
    with pytest.raises(edits.StudyError, match="0 clamped holds"):
        study.clamp_figures(rows, 1.08, 10e-9)


def test_clamp_level_missing():
    rows = static_rows(1e-9, -1e-9, 0.0)
    rows[2]["outputs"] = {}
    with pytest.raises(edits.StudyError, match="no X level"):
        study.clamp_figures(rows, 1.08, 10e-9)


# --------------------------------------------------------------
# stress bench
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


@pytest.mark.parametrize("wave, when", [([0.0, -0.19, -0.05, 1.08], 1e-9),
                                        ([0.0, -0.05, -0.19, 1.08], 2e-9)])
def test_ns_minimum(tmp_path, wave, when):
    raw = tmp_path / "stress.raw"
    write_raw(raw, [0.0, 1e-9, 2e-9, 3e-9], {"xdut.ns": wave})
    assert edits.node_minimum(raw, "xdut.ns") == (pytest.approx(-0.19), pytest.approx(when))


def test_ns_missing(tmp_path):
    raw = tmp_path / "stress.raw"
    write_raw(raw, [0.0, 1e-9], {"xdut.y": [0.0, 1.08]})
    with pytest.raises(stress.StressError, match="xdut.ns"):
        edits.node_minimum(raw, "xdut.ns")


STATES = [{"A": 0, "ISO": 0}, {"A": 1, "ISO": 0}, {"A": 1, "ISO": 1}, {"A": 0, "ISO": 1}]


def bench():
    return deck.Bench("iso_lo_x1", "stress", "", STATES, [], {"X": "x"}, 40e-6,
                      [index * 10e-6 for index in range(len(STATES))])


def bench_wave(levels):
    """X near the end of each 10 us hold, and a jump after each edge."""
    time_s, wave = [0.0], [0.0]
    for index, level in enumerate(levels):
        time_s += [(index + 1) * 10e-6 - 0.5e-9, (index + 1) * 10e-6 + 0.5e-6]
        wave += [level, 0.5]
    return time_s, wave


# X = A & !ISO, VDDL 1.08 V: within 0.108 V of its level
@pytest.mark.parametrize("levels, follows", [
    ((0.107, 0.973, 0.107, 0.107), True),
    ((0.109, 0.973, 0.107, 0.107), False),
    ((0.107, 0.971, 0.107, 0.107), False),
    ((0.107, 0.973, 0.109, 0.107), False),
    ((0.107, 0.973, 0.107, 0.109), False),
])
def test_bench_follows_function(tmp_path, levels, follows):
    raw = tmp_path / "stress.raw"
    time_s, wave = bench_wave(levels)
    write_raw(raw, time_s, {"x": wave})
    assert edits.bench_follows(raw, bench(), 1.08, study.LEVEL_SHARE,
                               logic=study.expected) is follows


def test_bench_follows_source_alone(tmp_path):
    # ISO clamps X low with A high, which A alone does not tell
    raw = tmp_path / "stress.raw"
    time_s, wave = bench_wave((0.0, 1.08, 0.0, 0.0))
    write_raw(raw, time_s, {"x": wave})
    assert edits.bench_follows(raw, bench(), 1.08, study.LEVEL_SHARE) is False
    assert edits.bench_follows(raw, bench(), 1.08, study.LEVEL_SHARE, logic=study.expected)


def test_stress_figures(tmp_path, monkeypatch):
    time_s, wave = bench_wave((0.0, 1.08, 0.0, 0.0))
    waves = {"x": wave, "xdut.ns": [0.0 if index != 6 else -0.19 for index in range(len(wave))]}
    (tmp_path / study.STRESS_SOURCE).mkdir()
    write_raw(tmp_path / study.STRESS_SOURCE / "stress.raw", time_s, waves)
    device = stress.Device("x3", edits.LV_NMOS, "lv", {}, {})
    worst = stress.Worst("lv", device, "ds", 1.268, 30.5e-6)
    monkeypatch.setattr(study.run, "run_stress",
                        lambda *args, **kwargs: (bench(), {"lv": worst}, [device]))
    monkeypatch.setattr(study.run, "known_names", lambda cell, found: {})
    corner = {"vdd": 1.08, "vddh": 3.0}
    found = study.stress_figures("iso_lo_x1.spice", "", corner, tmp_path,
                                 {"x3": "MNB"}, {}, "ns")
    assert found["follows"] is True
    assert found["node_min_v"] == pytest.approx(-0.19)
    assert found["node_min_s"] == pytest.approx(time_s[6])
    assert found["lv"]["device"] == "MNB" and found["lv"]["quantity"] == "ds"
    assert study.worst_text(found["lv"]) == "MNB Vds 1.268"


# --------------------------------------------------------------
# worst device
# --------------------------------------------------------------

PLACED = {"xma": "MNA"}
LABELS = {"xmb": "MNC"}


def worst_of(tmp_path, cell, waves):
    ports = stress.subcircuits((CASES / "study_worst.spice").read_text())[cell]["ports"]
    connections = {port: port.lower() for port in ports}
    raw = tmp_path / "stress.raw"
    write_raw(raw, [0.0, 1e-9, 2e-9], {**waves, "vss": [0.0, 0.0, 0.0]})
    result, found = stress.check(CASES / "study_worst.spice", raw, cell, "xdut", connections)
    return study.worst_figures(result, found, {}, PLACED, LABELS)


@pytest.mark.parametrize("thin, device", [((1.27, 1.17), "MNA"), ((1.17, 1.27), "MNC")])
def test_worst_device_both_orders(tmp_path, thin, device):
    found = worst_of(tmp_path, "study_thin", {"ga": [0.0, thin[0], 0.0],
                                              "gb": [0.0, 0.0, thin[1]]})
    assert found["device"] == device and found["quantity"] == "gs"
    assert found["value"] == pytest.approx(1.27)


def test_thick_device_refused(tmp_path):
    waves = {"ga": [0.0, 1.2, 0.0], "gb": [0.0, 0.0, 1.1], "gc": [0.0, 3.0, 0.0],
             "gd": [0.0, 0.0, 3.1]}
    with pytest.raises(edits.StudyError, match="hv"):
        worst_of(tmp_path, "study_worst", waves)


def test_thin_figure_missing(tmp_path):
    with pytest.raises(edits.StudyError, match="no lv figure"):
        worst_of(tmp_path, "study_thick", {"gc": [0.0, 3.0, 0.0], "gd": [0.0, 0.0, 3.1]})


# --------------------------------------------------------------
# table
# --------------------------------------------------------------

def entry(bench_tt, deck_tt, bench_ss, deck_ss, clamp_tt=True, clamp_ss=True):
    return {"corners": {
        "tt": {"stress": {"follows": bench_tt}, "delay": {"follows": deck_tt},
               "static": {"holds": clamp_tt}},
        "ss": {"stress": {"follows": bench_ss}, "delay": {"follows": deck_ss},
               "static": {"holds": clamp_ss}}}}


def test_follows_text():
    assert study.state_text(entry(True, True, True, True), study.follows_state) == "yes"
    assert study.state_text(entry(True, False, True, False), study.follows_state) == "bench only"
    assert study.state_text(entry(False, True, False, True), study.follows_state) == "deck only"
    assert (study.state_text(entry(True, True, True, False), study.follows_state)
            == "tt yes, ss bench only")


def test_clamp_text():
    assert study.state_text(entry(True, True, True, True), study.clamp_state) == "yes"
    assert (study.state_text(entry(True, True, True, True, clamp_ss=False), study.clamp_state)
            == "tt yes, ss no")


def test_pair_text():
    figures = {"corners": {"tt": {"static": {"current_a": 0.157e-9}},
                           "ss": {"static": {"current_a": None}}}}
    assert study.pair_text(figures, "static", "current_a", 3, 1e9) == "0.157 / -"
