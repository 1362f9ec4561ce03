# ==============================================================
# test_stacked.py  Benches, plans and views of the stacked cells
# ==============================================================

import re

import numpy as np
import pytest

from uglift import cells
from uglift.analysis import stress
from uglift.benches import deck, run
from uglift.characterise import plan, session, tables
from uglift.views import liberty

CORNER = {"name": "tt", "process": "tt", "vdd": 1.2, "vddh": 3.3, "temp": 25.0,
          "res": "typ", "cap": "typ"}


# --------------------------------------------------------------
# devices of a column placed in their slices
# --------------------------------------------------------------

def device(name, model, d, g, s, b):
    nets = {"d": d, "g": g, "s": s, "b": b}
    return stress.Device(name, model, stress.CLASSES[model], nets, nets)


def test_flat_column_devices_find_their_slice():
    array = cells.array("lsstk_n2_col8")
    found = [
        device("x0", "sg13_lv_nmos", "xlsstk_n2_3_M1A", "VN1", "xlsstk_n2_3_N1A", "VSS"),
        # the keeper of XH: every net is a port of the column
        device("x1", "sg13_lv_pmos", "XH[2]", "XH[2]", "VN2", "VDDH"),
        # a decoupling capacitor joins shared nets only, so no slice is known
        device("x2", "sg13_lv_nmos", "VSS", "VP1", "VSS", "VSS"),
        # source and drain either way round
        device("x3", "sg13_lv_pmos", "xlsstk_bias_n2_0_J1", "VSS", "VSS", "xlsstk_bias_n2_0_J1"),
    ]
    names = stress.array_names(found, array)
    assert names == {"x0": (3, "lsstk_n2", "MN1A"), "x1": (3, "lsstk_n2", "MPKB"),
                     "x3": (0, "lsstk_bias_n2", "MD1")}


def test_hierarchical_column_devices_find_their_slice():
    array = cells.array("lsstk_n2_col8")
    found = [device("xlsstk_n2_5.xmp2a", "sg13_lv_pmos", "M2A", "VP2", "XHB", "VDDH")]
    assert stress.array_names(found, array) == {"xlsstk_n2_5.xmp2a": (5, "lsstk_n2", "MP2A")}


def test_stack_group_takes_its_own_worst():
    time = np.array([0.0, 1.0])
    waves = {"a": np.array([0.0, 1.3]), "b": np.array([0.0, 1.25]), "0": np.zeros(2)}
    pair = device("inner", "sg13_lv_nmos", "b", "0", "0", "0")
    other = device("outer", "sg13_lv_nmos", "a", "0", "0", "0")
    pair.nodes.update(pair.nets)
    other.nodes.update(other.nets)
    result = stress.worst([other, pair], time, waves, {"stack": {"inner"}})
    assert result["lv"].device.name == "outer" and result["lv"].value == pytest.approx(1.3)
    assert result["stack"].device.name == "inner" and result["stack"].value == pytest.approx(1.25)
    assert result["stack"].rating == 1.2


def test_thick_device_in_the_stack_group_fails():
    thick = device("thick", "sg13_hv_nmos", "a", "0", "0", "0")
    thick.nodes.update(thick.nets)
    with pytest.raises(stress.StressError, match="takes lv devices only"):
        stress.worst([thick], np.array([0.0, 1.0]), {"a": np.ones(2), "0": np.zeros(2)},
                     {"stack": {"thick"}})


# --------------------------------------------------------------
# bench states, ramps and reports
# --------------------------------------------------------------

def test_column_moves_every_bit_at_once():
    states = deck.stress_states("lsstk_n2_col8", plan.plan("lsstk_n2_col8"))
    assert [sorted(set(state.values())) for state in states] == [[0], [1], [0]]
    assert deck.stress_states("lsstk_bias_n2", plan.plan("lsstk_bias_n2")) == [{}]


NETLIST = """\
.subckt lsstk_bias_n2 VDDL VDDH VSS VP1 VN1 VP2 VN2
XMD1 VSS VSS VP1 VP1 sg13_lv_pmos w=1u l=1u
.ends lsstk_bias_n2
.subckt lsstk_n2 A XH VDDL VDDH VSS VP1 VN1 VP2 VN2
XMN0A XH A VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends lsstk_n2
"""


def test_ramped_bench_raises_vddh_from_zero(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    text = deck.build("stress", "lsstk_bias_n2", netlist, "* header", {"VDDL": 1.2, "VDDH": 3.3},
                      ramp_s=1e-7).text
    assert "vvddh vddh 0 pwl(0 0 1e-07 3.3)" in text.splitlines()
    assert not any(line.startswith("vvp1 ") for line in text.splitlines())


def test_slice_bench_holds_its_taps(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    text = deck.build("static", "lsstk_n2", netlist, "* header", {"VDDL": 1.08, "VDDH": 3.0}).text
    lines = text.splitlines()
    assert "vvddh vddh 0 dc 3" in lines
    for tap, share in cells.cell("lsstk_n2")["taps"].items():
        assert f"v{tap.lower()} {tap.lower()} 0 dc {share * 3.0:g}" in lines
    assert re.search(r"^meas tran i_0_vn2 avg i\(vvn2\)", text, re.MULTILINE)


def row(label, state, xh, vddh=1e-9):
    return {"label": label, "state": state, "outputs": {"XH": xh},
            "current": {"VDDH": vddh}, "supplies": ["VDDH"]}


@pytest.mark.parametrize("first, second", [(2.2, 2.25), (2.25, 2.2)])
def test_swing_takes_the_least_share(first, second):
    rows = [row("!A", {"A": 0}, first), row("A", {"A": 1}, 3.3), row("!A", {"A": 0}, second)]
    lines = run.swing_report("lsstk_n2", rows, {"VDDL": 1.2, "VDDH": 3.3})
    # 3.3 V less 2.25 V over a segment of 1.1 V
    assert lines[-1] == f"swing_frac = {(3.3 - 2.25) / 1.1:.5f}"


def test_swing_of_a_cell_without_segments_fails():
    with pytest.raises(deck.BenchError, match="not a stacked shifter"):
        run.swing_report("lsup_x1", [row("!A", {"A": 0}, 0.0)], {"VDDL": 1.2, "VDDH": 3.3})


@pytest.mark.parametrize("first, second", [(108e-9, 126e-9), (126e-9, 108e-9)])
def test_bias_takes_the_larger_current(first, second):
    rows = [row("", {}, 0.0, -first), row("", {}, 0.0, -second)]
    assert run.bias_report(rows)[-1] == "idd_na = 126"


def test_bias_without_vddh_fails():
    with pytest.raises(deck.BenchError, match="no VDDH current"):
        run.bias_report([{"label": "", "current": {"VDDL": 1e-9}}])


# --------------------------------------------------------------
# plan, slot checks and Liberty of a reduced swing
# --------------------------------------------------------------

def test_plans_of_the_stacked_cells():
    slice_plan = plan.plan("lsstk_n2")
    assert slice_plan.biases == cells.cell("lsstk_n2")["taps"]
    assert slice_plan.lows == {"XH": ("VN2", 0.714)} and slice_plan.floors == {"XH": 0.626}
    assert plan.plan("lsstk_bias_n2").biases == {}
    column = plan.plan("lsstk_n2_col8")
    assert column.biases == {} and column.lows["XH[7]"] == ("VN2", 0.714)
    assert column.settle_ns == slice_plan.settle_ns


def stack_session():
    grid = session.Session.__new__(session.Session)
    grid.corner = CORNER
    grid.slews, grid.loads = [0.1], [0.01]
    grid.plans = {"lsstk_n2": plan.plan("lsstk_n2")}
    grid.levels = {"VDDL": 1.2, "VDDH": 3.3, "VSS": 0.0}
    grid.settle_ns = 2000
    return grid


def stack_results(low):
    results = {}
    for index in range(2):
        for supply in ("VDDL", "VDDH", "VSS"):
            results[f"lsstk_n2.state{index}.i_{supply}"] = -1e-12
        results[f"lsstk_n2.state{index}.i_in_A"] = 0.0
    rise, fall = "lsstk_n2.slots.p0.s0", "lsstk_n2.slots.p0.s1"
    for key, before, after in ((rise, low, 3.3), (fall, 3.3, low)):
        results.update({f"{key}.XH.delay": 5e-8, f"{key}.XH.slew": 1e-8, f"{key}.XH.before": before,
                        f"{key}.XH.after": after, f"{key}.XH.q_in": 0.0,
                        f"{key}.q_VDDL": 0.0, f"{key}.q_VDDH": -1e-14, f"{key}.q_VSS": 0.0})
    return results


# The low rail is VN2 (2.3562 V) and the floor VP2 (2.0658 V); 10 % of the
# swing from VN2 to VDDH is 94.4 mV either side of that band.
@pytest.mark.parametrize("low, fails", [(1.975, False), (2.45, False), (1.968, True), (2.455, True)])
def test_low_output_between_floor_and_rail(low, fails):
    if fails:
        with pytest.raises(session.CharacterisationError):
            tables.edges(stack_session(), stack_results(low), "lsstk_n2", "slots", 0, 0.01)
    else:
        tables.edges(stack_session(), stack_results(low), "lsstk_n2", "slots", 0, 0.01)


def test_load_energy_counts_the_reduced_swing():
    found = tables.edges(stack_session(), stack_results(2.3), "lsstk_n2", "slots", 0, 0.01)
    rise, fall = found[("A", "XH", "rise")], found[("A", "XH", "fall")]
    # a rise charges 10 fF from VN2 to VDDH out of VDDH
    assert fall["energy"] - rise["energy"] == pytest.approx(10e-15 * (3.3 - 0.714 * 3.3) * 3.3,
                                                             rel=1e-9)


def test_liberty_gives_taps_and_the_low_rail():
    cell_plan = plan.plan("lsstk_n2")
    grid = [[1e-9]]
    data = {"name": "lsstk_n2", "corner": CORNER, "levels": {"VDDL": 1.2, "VDDH": 3.3, "VSS": 0.0},
            "slews": [0.1e-9], "loads": [0.01e-12], "inputs": cell_plan.inputs,
            "outputs": cell_plan.outputs, "supplies": cell_plan.supplies,
            "functions": cell_plan.functions, "buses": {},
            "arcs": [{"input": "A", "output": "XH", "sense": "positive_unate", "when": "",
                      "tables": {edge: {"delay": grid, "slew": grid, "energy": grid}
                                 for edge in ("rise", "fall")}}],
            "capacitance": {"A": {"rise": 2e-15, "fall": 2e-15}},
            "leakage": [{"state": {"A": 0}, "power": {"VDDL": 1e-12, "VDDH": 1e-12}}],
            "taps": cells.cell("lsstk_n2")["taps"], "lows": {"XH": "VN2"}}
    text = liberty.library("lib", [data], {"lsstk_n2": 1.0}, "a test")
    assert "voltage_map (VN2, 2.3562);" in text
    assert "pg_type : internal_ground;" in text and text.count("pg_type : internal_power;") == 3
    assert "related_ground_pin : VN2;" in text
    other = dict(data, name="other", taps={"VN2": 0.7})
    with pytest.raises(liberty.LibertyError, match="two shares"):
        liberty.library("lib", [data, other], {"lsstk_n2": 1.0, "other": 1.0}, "a test")


def test_extracted_inner_nets_match_without_case():
    table = cells.cell("lsstk_n2")["devices"]
    found = [device("x25", "sg13_lv_nmos", "n1a", "VN1", "m1a", "VSS"),
             device("x26", "sg13_lv_nmos", "n1a", "VN2", "m1a", "VSS")]
    assert stress.schematic_names(found, table) == {"x25": "MN1A"}


# --------------------------------------------------------------
# tap kick
# --------------------------------------------------------------

def kick_waves(first, second):
    time = np.array([0.0, 0.9, 1.0, 1.1, 1.5, 2.9, 3.0, 3.1, 3.5])
    vp1 = np.full(time.shape, 0.95)
    vn1 = np.full(time.shape, 1.32)
    vp1[3] -= first        # after the edge at 1.0
    vn1[7] -= second       # after the edge at 3.0
    vn1[0] += 0.5          # before every edge, so never counted
    return time, {"vp1": vp1, "vn1": vn1}


@pytest.mark.parametrize("first, second", [(0.020, 0.030), (0.030, 0.020)])
def test_kick_takes_the_largest_move(first, second):
    time, waves = kick_waves(first, second)
    volts, node, edge = stress.kick(time, waves, ["vp1", "vn1"], [1.0, 3.0], 1.0)
    assert volts == pytest.approx(max(first, second))
    assert (node, edge) == (("vp1", 1.0) if first > second else ("vn1", 3.0))


def test_kick_outside_the_window_is_not_counted():
    time, waves = kick_waves(0.020, 0.030)
    volts, _, _ = stress.kick(time, waves, ["vp1", "vn1"], [1.0, 3.0], 0.05)
    assert volts == 0.0


@pytest.mark.parametrize("nodes, edges, message", [
    (["vp2"], [1.0], "node vp2 is not in the raw file"),
    (["vp1"], [9.0], "no point before or after"),
    (["vp1"], [], "no edge"),
])
def test_kick_without_its_input_fails(nodes, edges, message):
    time, waves = kick_waves(0.02, 0.03)
    with pytest.raises(stress.StressError, match=message):
        stress.kick(time, waves, nodes, edges, 1.0)


@pytest.mark.parametrize("first, second", [(0.020, 0.030), (0.030, 0.020)])
def test_tap_kick_takes_the_largest_source(monkeypatch, tmp_path, first, second):
    # the slowest ramp of each source is read, the faster ramps are not
    moves = {"buffer": first, "chain": second, "ramp": 0.0}
    read = []

    def fake_read(raw, nodes):
        read.append(raw.relative_to(tmp_path).parts[:2])
        return raw.relative_to(tmp_path).parts[0], {}

    monkeypatch.setattr(run.stress, "read", fake_read)
    monkeypatch.setattr(run.stress, "kick", lambda source, waves, nodes, edges, window:
                        (moves[source], nodes[-1], edges[0]))
    bench = deck.Bench("lsstk_n2_col8", "stress", "", [{}, {}], [], {"VN1": "vn1", "VN2": "vn2",
                       "VP1": "vp1", "VP2": "vp2"}, 0.0, [0.0, 10e-6])
    monkeypatch.setattr(run.deck, "sources", lambda cell: list(deck.SOURCES))
    volts, _, _, source = run.tap_kick("lsstk_n2_col8", bench, tmp_path)
    assert volts == max(first, second)
    assert source == ("buffer" if first > second else "chain")
    assert read == [("buffer", "ramp_1000ns"), ("chain", "ramp_1000ns"), ("ramp", "ramp_1000ns")]


def test_tap_kick_takes_the_edges_at_the_starts_of_the_holds(monkeypatch, tmp_path):
    taken = []
    monkeypatch.setattr(run.stress, "read", lambda raw, nodes: ([], {}))

    def fake_kick(time, waves, nodes, edges, window):
        taken.append(list(edges))
        return 0.01, nodes[0], edges[0]

    monkeypatch.setattr(run.stress, "kick", fake_kick)
    monkeypatch.setattr(run.deck, "sources", lambda cell: ["buffer"])
    bench = deck.Bench("lsstk_n2_col8", "stress", "", [{}, {}, {}], [], {"VN1": "vn1", "VN2": "vn2",
                       "VP1": "vp1", "VP2": "vp2"}, 20.02e-6, [0.0, 10e-6, 10.02e-6])
    run.tap_kick("lsstk_n2_col8", bench, tmp_path)
    assert taken == [[10e-6, 10.02e-6]]


def test_static_hold_of_a_slowly_settling_cell(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    levels = {"VDDL": 1.2, "VDDH": 3.3}
    static = deck.build("static", "lsstk_n2", netlist, "* header", levels).text
    assert "meas tran o_1_xh find v(xh) at=0.0002" in static.splitlines()
    swing = deck.build("static", "lsstk_n2", netlist, "* header", levels, edges=True).text
    assert "meas tran o_1_xh find v(xh) at=2e-05" in swing.splitlines()
