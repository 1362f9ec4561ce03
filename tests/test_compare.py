# ==============================================================
# test_compare.py  Measurements of the kit comparison bench
# ==============================================================

import shutil
from pathlib import Path

import pytest

from uglift.analysis import stress
from uglift.analysis.stress import StressError
from uglift.characterise import compare
from uglift.characterise.ngspice import SpiceError
from uglift.views.liberty import LibertyError

VDDL = 1.2
VDDH = 3.3
SWINGS = {"VDDL": VDDL, "VDDH": VDDH}
EDGE = 100e-12
START = compare.ARCS["A"]["start"]


def waveform(start_level, crossings, high):
    """PWL text of a ramp of EDGE centred on each (time, level) crossing."""
    level = start_level
    points = [(0.0, level)]
    for when, value in crossings:
        points += [(when - EDGE / 2, level), (when + EDGE / 2, value)]
        level = value
    return " ".join(f"{when:.6g} {value * high:.6g}" for when, value in points)


def bench(tmp_path, sense, inverted, out_crossings, out_start=0, top=1.0):
    """Run the delay lines of one arc on ideal PWL pins; return its log and plan."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    first = START + 0.5e-9 + EDGE / 2
    second = first + compare.HOLD
    pin_levels = (0, 1) if inverted else (1, 0)
    pin = waveform(1 - pin_levels[0], [(first, pin_levels[0]), (second, pin_levels[1])], VDDL)
    out = waveform(out_start, [(when, value * top) for when, value in out_crossings], VDDH)
    lines = compare.delay_lines("d_t", "pin", inverted, "out", sense, START, VDDL, VDDH)
    plan = compare.empty_plan()
    for edge, (key, _) in lines.items():
        plan["delay"][edge] = key
    deck = "\n".join([
        "* delay lines on ideal ramps",
        f"vpin pin 0 pwl({pin})",
        f"vout out 0 pwl({out})",
        ".control",
        "tran 1p 12n",
        *[line for _, line in lines.values()],
        *[f"echo RESULT {key} $&{key}" for key, _ in lines.values()],
        ".endc",
        ".end",
        "",
    ])
    log = compare.ngspice.run(deck, tmp_path, "delay")
    return log, plan, first, second


# --------------------------------------------------------------
# threshold crossings
# --------------------------------------------------------------

def test_crossing_just_past_half_is_read(tmp_path):
    crossings = [(1.4e-9, 1), (6.5e-9, 0)]
    log, plan, first, _ = bench(tmp_path, "positive", False, crossings, top=0.51)
    delays = compare.figures(log, plan, SWINGS)["delay"]

    # The ramp reaches half of VDDH 0.5/0.51 of the way up.
    crossed = 1.4e-9 - EDGE / 2 + EDGE * 0.5 / 0.51
    assert delays["rise"] == pytest.approx(crossed - first, abs=2e-12)


def test_crossing_just_short_of_half_fails(tmp_path):
    crossings = [(1.4e-9, 1), (6.5e-9, 0)]
    with pytest.raises(SpiceError, match=r"d_t_rise.*failed"):
        bench(tmp_path, "positive", False, crossings, top=0.49)


# --------------------------------------------------------------
# rise and fall in both orders
# --------------------------------------------------------------

@pytest.mark.parametrize("inverted", [False, True])
def test_rise_first(tmp_path, inverted):
    log, plan, first, second = bench(tmp_path, "positive", inverted,
                                     [(1.25e-9, 1), (6.35e-9, 0)])
    delays = compare.figures(log, plan, SWINGS)["delay"]
    assert delays["rise"] == pytest.approx(1.25e-9 - first, abs=1e-12)
    assert delays["fall"] == pytest.approx(6.35e-9 - second, abs=1e-12)


@pytest.mark.parametrize("inverted", [False, True])
def test_fall_first(tmp_path, inverted):
    log, plan, first, second = bench(tmp_path, "negative", inverted,
                                     [(1.25e-9, 0), (6.35e-9, 1)], out_start=1)
    delays = compare.figures(log, plan, SWINGS)["delay"]
    assert delays["fall"] == pytest.approx(1.25e-9 - first, abs=1e-12)
    assert delays["rise"] == pytest.approx(6.35e-9 - second, abs=1e-12)


def test_output_ahead_of_input_fails():
    plan = compare.empty_plan()
    plan["delay"]["rise"] = "d_t_rise"
    with pytest.raises(compare.CompareError, match="crossed before"):
        compare.figures("RESULT d_t_rise -2e-12\n", plan, SWINGS)


# --------------------------------------------------------------
# settled levels
# --------------------------------------------------------------

@pytest.mark.parametrize("expected, value, passes", [
    (1, 0.91 * VDDH, True),
    (1, 0.89 * VDDH, False),
    (0, 0.09 * VDDH, True),
    (0, 0.11 * VDDH, False),
])
def test_settled_level(expected, value, passes):
    plan = compare.empty_plan()
    plan["level"]["l_t_0"] = (expected, VDDH)
    log = f"RESULT l_t_0 {value:.6g}\n"
    if passes:
        compare.figures(log, plan, SWINGS)
    else:
        with pytest.raises(compare.CompareError, match="l_t_0"):
            compare.figures(log, plan, SWINGS)


# --------------------------------------------------------------
# output that cannot be read
# --------------------------------------------------------------

def delay_plan():
    plan = compare.empty_plan()
    plan["delay"]["rise"] = "d_t_rise"
    plan["charge"][("lsup_x1", 1e-14, "A", "VDDH")] = "q_t_vddh"
    return plan


def test_missing_output_fails():
    with pytest.raises(SpiceError, match="missing"):
        compare.figures("", delay_plan(), SWINGS)


def test_missing_result_fails():
    with pytest.raises(SpiceError, match="q_t_vddh"):
        compare.figures("RESULT d_t_rise 2e-10\n", delay_plan(), SWINGS)


def test_garbled_result_fails():
    log = "RESULT d_t_rise 2e-10ps\nRESULT q_t_vddh -1e-13\n"
    with pytest.raises(SpiceError, match="not a number"):
        compare.figures(log, delay_plan(), SWINGS)


def test_energy_of_delivered_charge():
    log = "RESULT d_t_rise 2e-10\nRESULT q_t_vddh -1e-13\n"
    energy = compare.figures(log, delay_plan(), SWINGS)["energy"]
    assert energy[("lsup_x1", 1e-14, "A", "VDDH")] == pytest.approx(3.3e-13, rel=1e-9, abs=0)


def test_ports_off_the_table_fail():
    netlist = ".subckt sg13g2_and2_1 X A B VDD VSS VNW\n.ends\n"
    with pytest.raises(compare.CompareError, match="VNW"):
        compare.roles("sg13g2_and2_1", netlist)


# --------------------------------------------------------------
# driver energy and the stress bench
# --------------------------------------------------------------

@pytest.mark.parametrize("name, supply, energy_j", [("lsup_x1", "VDDL", 2.4e-14),
                                                     ("lsdn_x1", "VDDH", 6.6e-14)])
def test_driver_energy_at_the_level_of_its_domain(name, supply, energy_j):
    driver = compare.DRIVER_SUPPLIES[supply]
    plan = compare.empty_plan()
    plan["charge"][(name, 1e-14, "A", driver)] = "q_t_drv"
    swings = dict(SWINGS, **{compare.DRIVER_SUPPLIES["VDDL"]: VDDL,
                             compare.DRIVER_SUPPLIES["VDDH"]: VDDH})
    energy = compare.figures("RESULT q_t_drv -2e-14\n", plan, swings)["energy"]
    assert energy[(name, 1e-14, "A", driver)] == pytest.approx(energy_j, rel=1e-9, abs=0)


@pytest.mark.parametrize("order", [["i", "o", "vdd", "iovdd", "vss"],
                                   ["vss", "iovdd", "vdd", "o", "i"]])
def test_levelup_wrapper_follows_its_port_order(tmp_path, order):
    netlist = f".subckt sg13g2_LevelUp {' '.join(order)}\n.ends\n"
    path, placed = compare.bench_netlist("sg13g2_LevelUp", netlist, tmp_path)
    text = path.read_text()
    roles = {"i": "A", "o": "X", "vdd": "VDDL", "iovdd": "VDDH", "vss": "VSS"}
    assert placed == "levelup_bench"
    assert f".subckt levelup_bench A X VDDL VDDH VSS\n" in text
    assert f"xcell {' '.join(roles[port] for port in order)} sg13g2_LevelUp\n" in text


def test_levelup_without_its_subckt_fails(tmp_path):
    with pytest.raises(compare.CompareError, match="no .subckt sg13g2_LevelUp"):
        compare.bench_netlist("sg13g2_LevelUp", ".subckt other a b\n.ends\n", tmp_path)


def test_own_cell_is_stressed_as_is(tmp_path):
    netlist = ".subckt lsup_x1 A X VDDL VDDH VSS\n.ends\n"
    path, placed = compare.bench_netlist("lsup_x1", netlist, tmp_path)
    assert placed is None and path.read_text() == netlist


def test_stress_without_a_class_fails(tmp_path, monkeypatch):
    from uglift.benches import run

    monkeypatch.setattr(run, "run_stress", lambda *args, **kwargs: (None, {}, []))
    monkeypatch.setattr(compare.ngspice, "header", lambda corner: "")
    corner = {"name": "tt", "vdd": VDDL, "vddh": VDDH}
    netlists = {"lsup_x1": ".subckt lsup_x1 A X VDDL VDDH VSS\n.ends\n"}
    with pytest.raises(compare.CompareError, match="no lv device"):
        compare.stress_figures("lsup_x1", corner, netlists, tmp_path)


def test_leveldown_wrapper_maps_pad_and_core(tmp_path):
    netlist = ".subckt sg13g2_LevelDown vdd vss iovdd iovss pad core\n.ends\n"
    path, placed = compare.bench_netlist("sg13g2_LevelDown", netlist, tmp_path)
    text = path.read_text()
    assert placed == "leveldown_bench"
    assert ".subckt leveldown_bench A X VDDL VDDH VSS\n" in text
    assert "xcell VDDL VSS VDDH VSS A X sg13g2_LevelDown\n" in text


# --------------------------------------------------------------
# input capacitance and leakage
# --------------------------------------------------------------

@pytest.mark.parametrize("edge, charge, passes", [
    ("rise", 1e-21, True), ("rise", 0.0, False), ("rise", -1e-21, False),
    ("fall", -1e-21, True), ("fall", 0.0, False), ("fall", 1e-21, False),
])
def test_capacitance_needs_charge_the_way_of_the_edge(edge, charge, passes):
    plan = compare.empty_plan()
    plan["capacitance"][("lsdn_x1", 1e-14, "A", edge, "VDDH")] = "c_t"
    log = f"RESULT c_t {charge:g}\n"
    if passes:
        found = compare.figures(log, plan, SWINGS)["capacitance"]
        expected = pytest.approx(abs(charge) / VDDH, rel=1e-9, abs=0)
        assert found[("lsdn_x1", 1e-14, "A", edge, "VDDH")] == expected
    else:
        with pytest.raises(compare.CompareError, match="c_t"):
            compare.figures(log, plan, SWINGS)


FIVE_FEMTO = pytest.approx(5e-15, rel=1e-9, abs=0)


def test_capacitance_takes_the_swing_of_its_domain():
    plan = compare.empty_plan()
    plan["capacitance"][("lsdn_x1", 1e-14, "A", "rise", "VDDH")] = "c_h"
    plan["capacitance"][("lsup_x1", 1e-14, "A", "fall", "VDDL")] = "c_l"
    found = compare.figures("RESULT c_h 1.65e-14\nRESULT c_l -6e-15\n", plan, SWINGS)
    assert found["capacitance"][("lsdn_x1", 1e-14, "A", "rise", "VDDH")] == FIVE_FEMTO
    assert found["capacitance"][("lsup_x1", 1e-14, "A", "fall", "VDDL")] == FIVE_FEMTO


@pytest.mark.parametrize("inverted, first", [(False, "rise"), (True, "fall")])
def test_pin_charge_windows_follow_the_pin(inverted, first):
    lines = compare.pin_charge_lines("c_t", "vq_t", inverted, START)
    assert list(lines) == [first, compare.flip(first)]
    assert lines[first][1] == (f"meas tran c_t_{first} integ i(vq_t) from={START:.6g} "
                               f"to={START + compare.HOLD:.6g}")


def test_leakage_is_the_printed_power():
    plan = compare.empty_plan()
    plan["leakage"][("lsdn_x1", (1, 0), compare.INPUT_POWER)] = "p_t"
    found = compare.figures("RESULT p_t 1.5e-9\n", plan, SWINGS)["leakage"]
    assert found[("lsdn_x1", (1, 0), compare.INPUT_POWER)] == 1.5e-9


# The capacitor is the only load on the pin, so the charge over an edge
# is C times the swing of the input's supply.
CAPACITOR_F = 5e-15


@pytest.mark.parametrize("supply", ["VDDL", "VDDH"])
def test_pin_capacitance_of_a_capacitor(tmp_path, monkeypatch, supply):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    corner = compare.ngspice.corners()["tt"]
    swing = corner["vdd"] if supply == "VDDL" else corner["vddh"]
    pins = {"A": "A", "X": "X", "VDDL": "VDDL", "VDDH": "VDDH", "VSS": "VSS"}
    monkeypatch.setattr(compare, "CELLS", {"captest": {"config": "uglift", "tag": "cap",
                                                       "output": "VDDL", "pins": pins}})
    monkeypatch.setattr(compare, "PAIRS", [{"cells": ("captest",), "arcs": ("A",),
                                            "domain": supply, "function": lambda a, iso: a,
                                            "states": [(0, 0), (1, 0)]}])
    text = "\n".join([".subckt captest A X VDDL VDDH VSS",
                      f"cin A VSS {CAPACITOR_F * 1e15:g}f",
                      f"eout mid VSS A VSS {corner['vdd'] / swing:.6g}",
                      "rout mid X 10k",
                      ".ends captest", ""])
    (tmp_path / "captest.spice").write_text(text)
    result = compare.simulate(corner, {"captest": text}, tmp_path)
    for load in compare.LOADS:
        for edge in ("rise", "fall"):
            found = result["capacitance"][("captest", load, "A", edge, supply)]
            assert found == pytest.approx(CAPACITOR_F, rel=0.02, abs=0), f"{edge} at {load:g} F"


LIBERTY = """\
library (test) {
  capacitive_load_unit (1, pf);
  cell (lsdn_x1) {
    pin (A) {
      direction : input;
      rise_capacitance : 0.0055;
      fall_capacitance : 0.0056;
    }
    pin (X) {
      direction : output;
    }
  }
}
"""


@pytest.mark.parametrize("unit, scale", [("pf", 1e-12), ("ff", 1e-15)])
def test_liberty_capacitance_in_farads(tmp_path, unit, scale):
    path = tmp_path / "test.lib"
    path.write_text(LIBERTY.replace("(1, pf)", f"(1, {unit})"))
    found = compare.liberty.capacitances(path, "lsdn_x1")
    assert found == {"A": {"rise": pytest.approx(0.0055 * scale, rel=1e-9, abs=0),
                           "fall": pytest.approx(0.0056 * scale, rel=1e-9, abs=0)}}


@pytest.mark.parametrize("old, new, message", [
    ("      fall_capacitance : 0.0056;\n", "", "fall_capacitance None"),
    ("0.0056", "0.0056ff", "fall_capacitance '0.0056ff'"),
    ("(1, pf)", "(1, nf)", "capacitive_load_unit"),
    ("cell (lsdn_x1)", "cell (lsdn_x2)", "no cell lsdn_x1"),
    ("direction : input;", "direction input;", "cannot read Liberty"),
])
def test_garbled_liberty_capacitance_fails(tmp_path, old, new, message):
    path = tmp_path / "test.lib"
    path.write_text(LIBERTY.replace(old, new))
    with pytest.raises(LibertyError, match=message):
        compare.liberty.capacitances(path, "lsdn_x1")


# --------------------------------------------------------------
# sg13g2_LevelDown from the SPICE netlist
# --------------------------------------------------------------

KIT_SPICE = """\
* sg13g2_io
.subckt sg13g2_GuardRing_P576W948HFF conn

.ends sg13g2_GuardRing_P576W948HFF

.subckt sg13g2_SecondaryProtection iovdd iovss pad core
XR pad core sub! rppd l=2.0um w=1.0um
Xguard1 iovss sg13g2_GuardRing_P576W948HFF
XDN iovss core dantenna l=3.1um w=0.64um
XDP core iovdd dpantenna l=0.64um w=4.98um
.ends sg13g2_SecondaryProtection

.subckt sg13g2_LevelDown vdd vss iovdd iovss pad core
Xn_hvinv vss padres padres_n vss sg13_hv_nmos l=0.45um w=2.65um
Xp_hvinv vdd padres padres_n vdd sg13_hv_pmos l=0.45um w=4.65um
Xn_lvinv core padres_n vss vss sg13_lv_nmos l=0.13um w=2.75um
Xp_lvinv core padres_n vdd vdd sg13_lv_pmos l=0.13um w=4.75um
Xsecondprot iovdd iovss pad padres sg13g2_SecondaryProtection
.ends sg13g2_LevelDown
"""

DIODES = """\
.MODEL darea D (tnom=27 is=2.3E-019 cj0=9.4E-016 tt=7.009E-007)
.MODEL dperim D (tnom=27 is=3.9E-021 cj=1.8E-017 tt=7.009E-007)
.MODEL dcorner D (tnom=27 is=6.5E-021 cj=0 m =0.5 vj=0.7)
.subckt dantenna 1 2
.params l=780n w=780n DEV_A=(l*w)/1p DEV_P=(l+w)/0.5u DEV_C=4
D1 1 2 darea area=DEV_A
D2 1 2 dperim area=DEV_P
D3 1 2 dcorner area=DEV_C
.ends dantenna
.subckt dpantenna 1 2
D1 1 2 dparea area=1
.ends dpantenna
"""

LEVELDOWN_PORTS = ["vdd", "vss", "iovdd", "iovss", "pad", "core"]


@pytest.fixture
def kit(tmp_path, monkeypatch):
    """A kit with the IO library's SPICE netlist and the diode models only."""
    root = tmp_path / "pdk" / compare.KIT
    spice = root / compare.KIT_SPICE
    models = root / compare.ngspice.MODELS / compare.DIODE_MODELS
    for path, text in ((spice, KIT_SPICE), (models, DIODES)):
        path.parent.mkdir(parents=True)
        path.write_text(text)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    return spice, models


def element_lines(text):
    return [line for line in text.splitlines() if line and not line.startswith(("*", "."))]


def test_kit_cell_is_tied_and_takes_the_edited_diode(kit):
    spice, models = kit
    before = spice.read_bytes(), models.read_bytes()
    text = compare.spice_cell("sg13g2_LevelDown")
    lines = text.splitlines()
    assert compare.ports(text, "sg13g2_LevelDown") == LEVELDOWN_PORTS
    assert "XR pad core iovss rppd l=2.0um w=1.0um" in lines
    assert "XDN iovss core dantenna_tt0 l=3.1um w=0.64um" in lines
    assert "XDP core iovdd dpantenna l=0.64um w=4.98um" in lines
    assert ".subckt dantenna_tt0 1 2" in lines
    assert ["D1 1 2 darea_tt0 area=DEV_A", "D2 1 2 dperim_tt0 area=DEV_P",
            "D3 1 2 dcorner_tt0 area=DEV_C"] == [line for line in lines if line.startswith("D")]
    assert ".model darea_tt0 D (tnom=27 is=2.3E-019 cj0=9.4E-016 tt=0)" in lines
    assert ".model dperim_tt0 D (tnom=27 is=3.9E-021 cj=1.8E-017 tt=0)" in lines
    assert ".model dcorner_tt0 D (tnom=27 is=6.5E-021 cj=0 m =0.5 vj=0.7)" in lines
    assert not [line for line in element_lines(text) if "sub!" in line]
    assert (spice.read_bytes(), models.read_bytes()) == before


def test_kit_diode_trials(kit):
    lines = compare.spice_cell("sg13g2_LevelDown", 10e-9).splitlines()
    assert "XDN iovss core dantenna_tt10n l=3.1um w=0.64um" in lines
    assert ".model darea_tt10n D (tnom=27 is=2.3E-019 cj0=9.4E-016 tt=1e-08)" in lines
    text = compare.spice_cell("sg13g2_LevelDown", None)
    assert "XDN iovss core dantenna l=3.1um w=0.64um" in text.splitlines()
    assert "dantenna_" not in text and ".model" not in text
    assert compare.antenna_diode(0.0)[2] == pytest.approx(7.009e-7, rel=1e-9, abs=0)


@pytest.mark.parametrize("old, new, message", [
    ("sg13g2_LevelDown", "sg13g2_LevelDn", "no .subckt sg13g2_leveldown"),
    ("core sub! rppd", "core iovss rppd", "no floating sub!"),
    ("core dantenna", "core dpantenna", "holds no dantenna"),
    ("XR pad core sub! rppd l=2.0um w=1.0um", "XR", "cannot read element line 'XR'"),
    (".ends sg13g2_SecondaryProtection", "", "SecondaryProtection has no .ends"),
])
def test_garbled_kit_netlist_fails(kit, old, new, message):
    spice, _ = kit
    spice.write_text(KIT_SPICE.replace(old, new))
    with pytest.raises(compare.CompareError, match=message):
        compare.spice_cell("sg13g2_LevelDown")


@pytest.mark.parametrize("old, new, message", [
    (".subckt dantenna 1 2", ".subckt dantennas 1 2", "no .subckt dantenna"),
    (" tt=7.009E-007", "", "no transit time"),
    (".MODEL dperim", "* dperim", "no .model dperim"),
    ("tt=7.009E-007)", "tt=7.0.9)", "has tt"),
    ("D3 1 2 dcorner", "R3 1 2 dcorner", "not a diode"),
])
def test_garbled_diode_models_fail(kit, old, new, message):
    _, models = kit
    models.write_text(DIODES.replace(old, new))
    with pytest.raises(compare.CompareError, match=message):
        compare.spice_cell("sg13g2_LevelDown")


@pytest.mark.parametrize("missing", [0, 1])
def test_missing_kit_file_fails(kit, missing):
    kit[missing].unlink()
    with pytest.raises(compare.CompareError, match=f"no .*{kit[missing].name} in the kit"):
        compare.spice_cell("sg13g2_LevelDown")


def test_stress_copy_leaves_out_the_protection_only(kit):
    text = compare.spice_cell("sg13g2_LevelDown", None)
    checked, left = compare.checked_copy("sg13g2_LevelDown", text)
    assert [(instance, model) for instance, model, _ in left] == [
        ("XR", "rppd"), ("XDN", "dantenna"), ("XDP", "dpantenna")]
    assert (".subckt sg13g2_SecondaryProtection iovdd iovss pad core\n"
            ".ends sg13g2_SecondaryProtection") in checked
    connections = {port: port for port in LEVELDOWN_PORTS}
    found = stress.devices(checked, "sg13g2_LevelDown", "xdut", connections)
    assert sorted(device.name for device in found) == [
        "xn_hvinv", "xn_lvinv", "xp_hvinv", "xp_lvinv"]

    # The checker itself stays strict on the whole cell.
    with pytest.raises(StressError, match="cannot class XR"):
        stress.devices(text, "sg13g2_LevelDown", "xdut", connections)


def test_transistor_in_the_protection_is_never_left_out(kit):
    spice, _ = kit
    spice.write_text(KIT_SPICE.replace(
        "XDP core", "XM1 core iovdd iovdd iovdd sg13_hv_pmos w=1u l=0.45u\nXDP core"))
    text = compare.spice_cell("sg13g2_LevelDown", None)
    with pytest.raises(compare.CompareError, match="XM1 in sg13g2_SecondaryProtection is a rated"):
        compare.checked_copy("sg13g2_LevelDown", text)


def test_stress_copy_without_the_protection_fails():
    with pytest.raises(compare.CompareError, match="no .subckt sg13g2_SecondaryProtection"):
        compare.checked_copy("sg13g2_LevelDown", ".subckt sg13g2_LevelDown a b\n.ends\n")


def test_own_cell_is_checked_as_it_runs():
    netlist = ".subckt lsdn_x1 A X VDDL VDDH VSS\n.ends\n"
    assert compare.checked_copy("lsdn_x1", netlist) == (netlist, [])


def test_kit_cell_runs_whole_and_is_checked_without_protection(kit, tmp_path, monkeypatch):
    from uglift.benches import run

    seen = {}

    def run_stress(cell, netlist, header, levels, folder, subckt=None, simulated=None):
        seen.update(cell=cell, subckt=subckt, checked=Path(netlist).read_text(),
                    simulated=Path(simulated).read_text())
        return None, {}, []

    monkeypatch.setattr(run, "run_stress", run_stress)
    monkeypatch.setattr(compare.ngspice, "header", lambda corner: "")
    corner = {"name": "tt", "vdd": VDDL, "vddh": VDDH}
    netlists = {"sg13g2_LevelDown": compare.spice_cell("sg13g2_LevelDown")}
    with pytest.raises(compare.CompareError, match="no lv device"):
        compare.stress_figures("sg13g2_LevelDown", corner, netlists, tmp_path / "run")
    assert (seen["cell"], seen["subckt"]) == ("lsdn_x1", "leveldown_bench")
    assert "XDN iovss core dantenna_tt0 l=3.1um w=0.64um" in seen["simulated"].splitlines()
    assert "XDN iovss core" not in seen["checked"]
    assert "xcell VDDL VSS VDDH VSS A X sg13g2_LevelDown" in seen["checked"].splitlines()


# --------------------------------------------------------------
# transit-time trials
# --------------------------------------------------------------

STOP_LINE = ('doAnalyses: TRAN:  Timestep too small; time = 1.14804e-09, timestep = 1.25e-24: '
             'trouble with node "vdrvh#branch"')


def test_stopped_run_gives_its_time(tmp_path):
    log = tmp_path / "run.log"

    def job():
        log.write_text(f"RESULT d_t_rise 1e-10\n{STOP_LINE}\n\ntran simulation(s) aborted\n")
        raise SpiceError("tran simulation(s) aborted")

    assert compare.attempt(job, [log]) == (None, pytest.approx(1.14804e-9, rel=1e-9, abs=0))


def test_stop_in_the_log_of_a_later_source_is_read(tmp_path):
    # the stress bench of a shifter runs one folder for each input source
    logs = [tmp_path / source / "run.log" for source in ("buffer", "chain", "ramp")]

    def job():
        for log in logs[:2]:
            log.parent.mkdir()
            log.write_text("RESULT done\n")
        logs[1].write_text(f"{STOP_LINE}\n\ntran simulation(s) aborted\n")
        raise SpiceError("tran simulation(s) aborted")

    assert compare.attempt(job, logs) == (None, pytest.approx(1.14804e-9, rel=1e-9, abs=0))


@pytest.mark.parametrize("name, sources", [("sg13g2_LevelUp", ["buffer", "chain", "ramp"]),
                                           ("sg13g2_LevelDown", ["buffer"])])
def test_trial_reads_the_log_of_every_stress_run(tmp_path, monkeypatch, name, sources):
    seen = {}
    monkeypatch.setattr(compare, "spice_cell", lambda cell, transit: "* cell")
    monkeypatch.setattr(compare, "attempt", lambda job, logs: seen.setdefault(len(seen), logs))
    compare.trial(name, 10e-9, {"name": "ss"}, {}, tmp_path)
    bench = compare.STRESSED[name][0]
    folder = tmp_path / "transit_10ns_ss" / f"stress_{compare.CELLS[name]['tag']}_ss"
    assert seen[0] == [tmp_path / "transit_10ns_ss" / "compare_ss.log"]
    assert seen[1] == [folder / source / f"stress_{bench}.log" for source in sources]


def test_completed_run_gives_its_figures(tmp_path):
    assert compare.attempt(lambda: {"delay": 1}, [tmp_path / "run.log"]) == ({"delay": 1}, None)


def test_other_failure_of_a_trial_fails(tmp_path):
    log = tmp_path / "run.log"

    def job():
        log.write_text("Error: no such vector d_t_rise\n")
        raise SpiceError("no such vector")

    with pytest.raises(SpiceError, match="no such vector"):
        compare.attempt(job, [log])


def test_stop_in_an_old_log_is_not_read(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(STOP_LINE + "\n")

    def job():
        raise SpiceError("ngspice is not on PATH")

    with pytest.raises(SpiceError, match="not on PATH"):
        compare.attempt(job, [log])


def test_garbled_stop_time_fails():
    with pytest.raises(compare.CompareError, match="stop time"):
        compare.stop_time(STOP_LINE.replace("1.14804e-09", "1.14.804e-09"))


def figure_set(values):
    """Testbench figures of every kind, each of the given values by index."""
    return {kind: dict(values) for kind in ("delay", "energy", "capacitance", "leakage")}


@pytest.mark.parametrize("order", [[0, 1], [1, 0]])
def test_change_takes_the_largest_of_the_cell(order):
    indices = [("sg13g2_LevelDown", 1), ("sg13g2_LevelDown", 2)]
    main = figure_set([(indices[number], 1.0) for number in order]
                      + [(("lsdn_x1", 1), 1.0)])
    moved = {indices[0]: 1.1, indices[1]: 0.7, ("lsdn_x1", 1): 9.0}
    other = figure_set(moved.items())
    found = compare.changes("sg13g2_LevelDown", main, other)
    assert found == {kind: pytest.approx(0.3, rel=1e-9, abs=0) for kind in found}
    assert set(found) == {"delay", "energy", "capacitance", "leakage"}


def test_change_without_a_figure_of_the_trial_fails():
    main = figure_set([(("sg13g2_LevelDown", 1), 1.0), (("sg13g2_LevelDown", 2), 1.0)])
    other = figure_set([(("sg13g2_LevelDown", 1), 1.0)])
    with pytest.raises(compare.CompareError, match="no delay figure"):
        compare.changes("sg13g2_LevelDown", main, other)


def test_change_of_a_cell_without_figures_fails():
    main = figure_set([(("lsdn_x1", 1), 1.0)])
    with pytest.raises(compare.CompareError, match="no delay figure of sg13g2_LevelDown"):
        compare.changes("sg13g2_LevelDown", main, main)


@pytest.mark.parametrize("lv, hv, largest", [(1.21, 3.302, 0.01), (1.202, 3.31, 0.01)])
def test_stress_change_takes_the_larger_class(lv, hv, largest):
    main = {"lv": ("x", "gs", 1.2, 1.2), "hv": ("y", "gd", 3.3, 3.3)}
    other = {"lv": ("x", "gs", lv, 1.2), "hv": ("y", "gd", hv, 3.3)}
    assert compare.stress_change(main, other) == pytest.approx(largest, rel=1e-9, abs=0)


def test_stress_change_without_a_class_fails():
    main = {"lv": ("x", "gs", 1.2, 1.2), "hv": ("y", "gd", 3.3, 3.3)}
    with pytest.raises(compare.CompareError, match="no hv figure"):
        compare.stress_change(main, {"lv": main["lv"]})


STRESS_FIGURES = {"lv": ("x", "gs", 1.2, 1.2), "hv": ("y", "gd", 3.3, 3.3)}
CORNERS = ("tt", "ss")


def trial_set(stopping):
    """Trials at tt and ss, each completing both benches unless STOPPING
    maps its (transit, corner) to the bench that stops."""
    figures = figure_set([(("sg13g2_LevelDown", 1), 1.0)])
    trials = {}
    for transit in compare.TRIALS_S:
        for corner in CORNERS:
            stopped = stopping.get((transit, corner))
            trials[(transit, corner)] = {
                "testbench": (None, 1.196e-9) if stopped == "testbench" else (figures, None),
                "stress": (None, 1.00001e-5) if stopped == "stress" else (STRESS_FIGURES, None)}
    return {"left": [], "transit": 7.009e-7, "trials": trials}


def transit_rows(stopping):
    results = {corner: figure_set([(("sg13g2_LevelDown", 1), 1.0)]) for corner in CORNERS}
    stresses = {("sg13g2_LevelDown", corner): STRESS_FIGURES for corner in CORNERS}
    return compare.transit_rows(trial_set(stopping), results, stresses, CORNERS)


def test_kit_diode_that_stops_nowhere_fails():
    with pytest.raises(compare.CompareError, match="no longer needed"):
        transit_rows({})


def test_trials_at_each_corner():
    stopping = {(None, "tt"): "testbench", (None, "ss"): "stress",
                (1e-9, "ss"): "stress", (10e-9, "ss"): "testbench"}
    rows, stops, unmeasured = transit_rows(stopping)
    assert stops == ["tt", "ss"]
    assert unmeasured == ["ss"]
    assert rows[0] == ["tt", "0 ns", "completes", "0.00", "0.000", "0.000", "0.00",
                       "completes", "0.00"]
    assert rows[3][:3] == ["tt", "0.7 us (kit)", "stops at 1.196 ns"]
    assert rows[7][-2:] == ["stops at 10.00010 us", "-"]


def test_trial_at_the_used_transit_time_measures_nothing():
    stopping = {(None, "tt"): "testbench", (1e-9, "tt"): "stress", (10e-9, "tt"): "stress"}
    assert transit_rows(stopping)[2] == ["tt"]
