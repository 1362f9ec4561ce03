# ==============================================================
# test_benches.py  Bench states, sources, currents and leakage checks
# ==============================================================

import itertools
import os
import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest

from uglift import cells
from uglift.benches import deck, leakage, run
from uglift.characterise.plan import plan

ROOT = Path(__file__).resolve().parent.parent


# --------------------------------------------------------------
# input tour
# --------------------------------------------------------------

@pytest.mark.parametrize("inputs", [["A"], ["A", "B"], ["A", "B", "C"]])
def test_tour_takes_every_edge_once(inputs):
    states = [tuple(state[pin] for pin in inputs) for state in deck.tour(inputs)]
    low = tuple(0 for _ in inputs)
    assert states[0] == low and states[-1] == low

    for old, new in zip(states, states[1:]):
        assert sum(a != b for a, b in zip(old, new)) == 1, f"{old} -> {new}"

    cube = list(itertools.product((0, 1), repeat=len(inputs)))
    edges = Counter(zip(states, states[1:]))
    wanted = {(old, new) for old in cube for new in cube
              if sum(a != b for a, b in zip(old, new)) == 1}
    assert set(edges) == wanted
    assert all(count == 1 for count in edges.values())


def test_tour_without_inputs_fails():
    with pytest.raises(deck.BenchError):
        deck.tour([])


# --------------------------------------------------------------
# clamped states
# --------------------------------------------------------------

def test_isolation_clamp():
    assert deck.clamps("iso_lo_x1", plan("iso_lo_x1")) == [{"ISO": 1, "A": deck.MID}]
    assert deck.MID == 0.5


def test_shifter_has_no_clamp():
    assert deck.clamps("lsup_x1", plan("lsup_x1")) == []


def test_clamp_that_leaves_the_output_free_fails(monkeypatch):
    monkeypatch.setitem(cells.TOPOLOGIES["iso_lo"], "clamp", {"ISO": 0})
    with pytest.raises(deck.BenchError, match="does not clamp"):
        deck.clamps("iso_lo_x1", plan("iso_lo_x1"))


# --------------------------------------------------------------
# releases of the clamp
# --------------------------------------------------------------

def test_isolation_slice_releases_the_clamp_soon_after_a_falls():
    hold = deck.HOLD_S
    wanted = []
    for release in (20e-9, 200e-9):
        wanted += [({"A": 1, "ISO": 0}, hold), ({"A": 1, "ISO": 1}, hold),
                   ({"A": 0, "ISO": 1}, release), ({"A": 0, "ISO": 0}, hold)]
    assert deck.RELEASE_S == (20e-9, 200e-9)
    assert deck.releases("iso_lo_x1", plan("iso_lo_x1")) == wanted


def test_shifter_has_no_release():
    assert deck.releases("lsup_x1", plan("lsup_x1")) == []


def test_clamp_at_low_is_released_high_and_ends_low(monkeypatch):
    monkeypatch.setitem(cells.TOPOLOGIES["iso_lo"], "clamp", {"ISO": 0})
    holds = deck.releases("iso_lo_x1", plan("iso_lo_x1"))
    short = [(state, seconds) for state, seconds in holds if seconds < deck.HOLD_S]
    assert short == [({"A": 0, "ISO": 0}, 20e-9), ({"A": 0, "ISO": 0}, 200e-9)]
    after = [holds[index + 1][0] for index, (_, seconds) in enumerate(holds) if seconds < deck.HOLD_S]
    assert after == [{"A": 0, "ISO": 1}] * 2
    assert holds[-1][0] == {"A": 0, "ISO": 0}
    for (old, _), (new, _) in zip(holds, holds[1:]):
        assert sum(old[pin] != new[pin] for pin in old) == 1


# --------------------------------------------------------------
# input sources
# --------------------------------------------------------------

def points(text):
    """DC level and (time, volts) pairs of a pwl() source text."""
    match = re.fullmatch(r"dc (\S+) pwl\(([^)]*)\)", text)
    assert match, text
    numbers = [float(word) for word in match.group(2).split()]
    return float(match.group(1)), list(zip(numbers[::2], numbers[1::2]))


STATES = [{"A": 0}, {"A": 1}, {"A": 1}, {"A": 0}]
HOLD, RAMP = deck.HOLD_S, deck.RAMP_S


@pytest.mark.parametrize("high, inverted, low_v, high_v", [
    (1.2, False, 0.0, 1.2),
    (3.3, True, 3.3, 0.0),
])
def test_pwl_levels_and_times(high, inverted, low_v, high_v):
    dc, found = points(deck.pwl(STATES, "A", high, inverted))
    wanted = [(0.0, low_v), (HOLD, low_v), (HOLD + RAMP, high_v),
              (3 * HOLD, high_v), (3 * HOLD + RAMP, low_v)]
    assert dc == low_v
    assert len(found) == len(wanted)
    for (time, value), (want_time, want_value) in zip(found, wanted):
        assert time == pytest.approx(want_time, rel=1e-9, abs=1e-18)
        assert value == pytest.approx(want_value, abs=1e-9)


def test_pwl_takes_the_start_of_each_hold():
    starts = [0.0, 10e-6, 20e-6, 20.02e-6]
    _, found = points(deck.pwl(STATES, "A", 1.2, starts=starts))
    assert [time for time, _ in found] == pytest.approx([0.0, 10e-6, 10e-6 + RAMP, 20.02e-6,
                                                         20.02e-6 + RAMP], rel=1e-9)


@pytest.mark.parametrize("starts, message", [
    ([0.0, 10e-6, 20e-6], "4 states and 3 hold starts"),
    ([0.0, 10e-6, 20e-6, 20e-6 + RAMP / 2], "hold 2 is no longer than the ramp"),
])
def test_pwl_with_bad_starts_fails(starts, message):
    with pytest.raises(deck.BenchError, match=message):
        deck.pwl(STATES, "A", 1.2, starts=starts)


@pytest.mark.parametrize("inverted", [False, True])
def test_pwl_half_supply_is_not_inverted(inverted):
    dc, found = points(deck.pwl([{"A": deck.MID}], "A", 1.2, inverted))
    assert dc == pytest.approx(0.6)
    assert found == [(0.0, pytest.approx(0.6))]


# --------------------------------------------------------------
# largest supply current
# --------------------------------------------------------------

def hold(label, **current):
    return {"label": label, "current": current, "supplies": ["VDDL", "VDDH", "VSS"]}


@pytest.mark.parametrize("first, second", [(2e-12, 3e-12), (3e-12, 2e-12)])
def test_largest_takes_the_larger_hold(first, second):
    rows = [hold("!A", VDDL=first, VDDH=1e-12, VSS=-first),
            hold("A", VDDL=second, VDDH=1e-12, VSS=-second)]
    value, where, _ = run.largest(rows)
    assert value == max(first, second)
    assert where == ("!A" if first > second else "A")


@pytest.mark.parametrize("order", [1, -1])
def test_largest_takes_a_negative_current_by_size(order):
    rows = [hold("!A", VDDL=4e-12, VDDH=1e-12, VSS=-9e-12),
            hold("A", VDDL=5e-12, VDDH=2e-12, VSS=-1e-12)][::order]
    assert run.largest(rows) == (9e-12, "!A", "VSS")


def test_largest_of_nothing_fails():
    with pytest.raises(deck.BenchError):
        run.largest([])


def test_static_report_lists_supplies_and_outputs():
    rows = [dict(hold("!A", VDDL=20e-12, VDDH=1e-12, VSS=-21e-12), outputs={"X": 0.0}),
            dict(hold("A", VDDL=30e-12, VDDH=2e-12, VSS=-40e-12), outputs={"X": 3.3})]
    lines = run.static_report(rows)
    assert lines == [
        "hold !A: VDDL 20.000 pA, VDDH 1.000 pA, VSS -21.000 pA; X 0.000 V",
        "hold A: VDDL 30.000 pA, VDDH 2.000 pA, VSS -40.000 pA; X 3.300 V",
        "largest: VSS in hold A",
        "idd_max_na = 0.04",
    ]


# --------------------------------------------------------------
# deck text
# --------------------------------------------------------------

NETLIST = """\
.subckt lsup_x1 A X VDDL VDDH VSS
XM1 X A VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends lsup_x1
.subckt lsdn_x1 A X VDDL VDDH VSS
XM1 X A VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends lsdn_x1
.subckt iso_lo_x1 A ISO X VDDL VSS
XM1 X A VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends iso_lo_x1
"""
BENCH_LEVELS = {"VDDL": 1.08, "VDDH": 3.0}


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    return path


def test_static_windows_close_each_hold(netlist):
    bench = deck.build("static", "lsup_x1", netlist, "* header", BENCH_LEVELS)
    assert len(bench.states) == 2
    windows = re.findall(r"^meas tran i_(\d+)_(\w+) avg i\(\S+\) from=(\S+) to=(\S+)$",
                         bench.text, re.MULTILINE)
    assert len(windows) == 2 * 4          # VDDL, VDDH, VSS and A in each hold
    for index, _, start, end in windows:
        close = (int(index) + 1) * HOLD
        assert float(end) == pytest.approx(close, rel=1e-9)
        assert float(start) == pytest.approx(close - deck.AVERAGE_S, rel=1e-9)
    finds = re.findall(r"^meas tran o_(\d+)_x find v\(x\) at=(\S+)$", bench.text, re.MULTILINE)
    assert [(int(index), float(at)) for index, at in finds] == [
        (0, pytest.approx(HOLD)), (1, pytest.approx(2 * HOLD))]


def test_isolation_bench_releases_iso_20_ns_and_200_ns_after_a_falls(netlist):
    bench = deck.build("stress", "iso_lo_x1", netlist, "* header", BENCH_LEVELS, source="ramp")
    lines = bench.text.splitlines()
    waves = {}
    for pin in ("a", "iso"):
        line = [line for line in lines if line.startswith(f"vin_{pin} {pin} 0 ")]
        assert len(line) == 1
        waves[pin] = points(line[0].split(" 0 ", 1)[1])[1]
    hold = deck.HOLD_S
    tour = len(deck.tour(["A", "ISO"]))
    assert len(bench.states) == tour + 8
    assert bench.stop == pytest.approx((tour + 6) * hold + 220e-9, rel=1e-12)
    # falls of A with ISO high, and the fall of ISO after each
    falls_a = [start for (start, high), (_, low) in zip(waves["a"], waves["a"][1:]) if high > low]
    falls_iso = [start for (start, high), (_, low) in zip(waves["iso"], waves["iso"][1:]) if high > low]
    first = (tour + 2) * hold
    second = first + 20e-9 + 3 * hold
    def near(time, times):
        return any(abs(time - other) < 1e-15 for other in times)

    assert near(first, falls_a) and near(second, falls_a)
    assert near(first + 20e-9, falls_iso) and near(second + 200e-9, falls_iso)
    assert not near(first + 20e-9, falls_a) and not near(first, falls_iso)
    # each edge has its breakpoints
    comb = [line for line in lines if line.startswith("vcomb ")][0]
    for edge in (first + 20e-9, second + 200e-9):
        assert f" {edge:.12g} 0 " in comb


def test_isolation_static_bench_holds_until_ns_settles(netlist):
    bench = deck.build("static", "iso_lo_x1", netlist, "* header", BENCH_LEVELS)
    finds = re.findall(r"^meas tran o_(\d+)_x find v\(x\) at=(\S+)$", bench.text, re.MULTILINE)
    assert [float(at) for _, at in finds] == pytest.approx(
        [(index + 1) * 300e-6 for index in range(len(bench.states))], rel=1e-9)


@pytest.mark.parametrize("lsup_us, iso_us, wanted_us", [(500, 300, 500), (200, 300, 300)])
def test_static_hold_of_an_array_is_that_of_its_slowest_slice(monkeypatch, lsup_us, iso_us, wanted_us):
    monkeypatch.setitem(cells.TOPOLOGIES["lsup"], "static_hold_us", lsup_us)
    monkeypatch.setitem(cells.TOPOLOGIES["iso_lo"], "static_hold_us", iso_us)
    assert deck.static_hold_s("chan_col8") == pytest.approx(wanted_us * 1e-6)
    assert deck.static_hold_s("lsup_x1") == pytest.approx(lsup_us * 1e-6)


@pytest.mark.parametrize("hold_us, step_us", [(10, 0.1), (20, 0.2), (50, 0.5), (60, 0.5), (300, 0.5)])
def test_static_step_grows_with_the_hold_up_to_half_the_window(hold_us, step_us):
    assert deck.static_step_s(hold_us * 1e-6) == pytest.approx(step_us * 1e-6, rel=1e-12)


def test_static_step_is_never_under_the_print_step():
    assert deck.static_step_s(1e-6) == deck.STEP_S


def test_static_decks_take_the_step_of_their_hold(netlist):
    iso = deck.build("static", "iso_lo_x1", netlist, "* header", BENCH_LEVELS).text.splitlines()
    shifter = deck.build("static", "lsup_x1", netlist, "* header", BENCH_LEVELS).text.splitlines()
    assert [line for line in iso if line.startswith("tran ")] == ["tran 1e-07 0.0015 0 5e-07"]
    assert [line for line in shifter if line.startswith("tran ")] == ["tran 1e-07 2e-05 0 1e-07"]


def test_static_hold_of_a_cell_without_one():
    assert deck.static_hold_s("lsdn_x1") == 0.0
    assert deck.static_hold_s("lsdn_x1_col8") == 0.0
    assert deck.static_hold_s("sg13g2_and2_1") == 0.0


def test_stress_drivers_take_the_supply_of_the_input_domain(netlist):
    text = deck.build("stress", "lsup_x1", netlist, "* header", BENCH_LEVELS).text
    assert "vdrvl drvl 0 dc 1.08" in text.splitlines()
    assert "vdrvh drvh 0 dc 3" in text.splitlines()
    assert "xdrv_a a in_a drvl 0 sg13g2_buf_2" in text.splitlines()
    text = deck.build("stress", "lsdn_x1", netlist, "* header", BENCH_LEVELS).text
    assert f"xdrv_a a in_a drvh 0 {deck.HV_DRIVER}" in text.splitlines()


def test_chain_source_puts_two_inverters_before_the_buffer(netlist):
    lines = deck.build("stress", "lsup_x1", netlist, "* header", BENCH_LEVELS,
                       source="chain").text.splitlines()
    assert lines[0] == "* uglift stress bench of lsup_x1, chain source"
    assert [line for line in lines if line.startswith("xdrv")] == [
        "xdrv1_a in1_a in_a drvl 0 sg13g2_inv_1",
        "xdrv2_a in2_a in1_a drvl 0 sg13g2_inv_1",
        "xdrv_a a in2_a drvl 0 sg13g2_buf_2"]
    subckts = [line.split()[1] for line in lines if line.lower().startswith(".subckt")]
    assert sorted(subckts) == sorted(["sg13g2_inv_1", "sg13g2_buf_2", deck.HV_DRIVER])


def test_buffer_source_drives_the_pin_from_the_ramp(netlist):
    lines = deck.build("stress", "lsup_x1", netlist, "* header", BENCH_LEVELS).text.splitlines()
    assert [line for line in lines if line.startswith("xdrv")] == ["xdrv_a a in_a drvl 0 sg13g2_buf_2"]
    assert not any(line.lower().startswith(".subckt sg13g2_inv_1") for line in lines)


def test_unknown_source_fails(netlist):
    with pytest.raises(deck.BenchError, match="unknown input source"):
        deck.build("stress", "lsup_x1", netlist, "* header", BENCH_LEVELS, source="nosource")


def test_source_gate_missing_from_the_kit_fails(tmp_path, monkeypatch, netlist):
    from uglift.characterise import compare

    kit = tmp_path / "pdk" / compare.KIT / compare.DRIVER_NETLIST
    kit.parent.mkdir(parents=True)
    kit.write_text(".subckt sg13g2_buf_2 X A VDD VSS\n.ends\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    deck.build("stress", "lsup_x1", netlist, "* header", BENCH_LEVELS)
    with pytest.raises(compare.CompareError, match="no .subckt sg13g2_inv_1"):
        deck.build("stress", "lsup_x1", netlist, "* header", BENCH_LEVELS, source="chain")
    kit.write_text(kit.read_text() + ".subckt sg13g2_inv_1 A Y VDD VSS\n.ends\n")
    with pytest.raises(compare.CompareError, match="expected Y A VDD VSS"):
        deck.build("stress", "lsup_x1", netlist, "* header", BENCH_LEVELS, source="chain")


def test_ramp_source_drives_the_pin_at_the_fastest_transition(netlist):
    lines = deck.build("stress", "lsup_x1", netlist, "* header", BENCH_LEVELS,
                       source="ramp").text.splitlines()
    assert not [line for line in lines if line.startswith("xdrv")]
    source = [line for line in lines if line.startswith("vin_a ")]
    assert len(source) == 1 and source[0].startswith("vin_a a 0 ")
    _, found = points(source[0].split(" 0 ", 1)[1])
    # 0.02 ns from 20 % to 80 % is 0.0333 ns from 0 % to 100 %
    assert found[2][0] - found[1][0] == pytest.approx(0.02e-9 / 0.6, rel=1e-6)
    assert deck.FAST_RAMP_S < deck.RAMP_S


def test_cells_with_a_core_input_run_every_source():
    assert deck.sources("lsup_x1") == ["buffer", "chain", "ramp"]
    assert deck.sources("iso_lo_x1") == ["buffer", "chain", "ramp"]
    assert deck.sources("lsdn_x1") == ["buffer"]
    assert deck.sources("lsstk_n2") == ["buffer", "chain", "ramp"]
    assert deck.sources("chan_col8") == ["buffer"]
    assert deck.sources("lsstk_n2_col8") == ["buffer"]


def fake_runs(monkeypatch, values):
    """run_stress with ngspice left out and the checker giving VALUES,
    one {kind: volts} per run in order."""
    from uglift.analysis import stress

    nets = {terminal: terminal for terminal in stress.TERMINALS}
    device = stress.Device("xm1", "sg13_lv_nmos", "lv", nets, nets)
    given = iter(values)
    monkeypatch.setattr(run.ngspice, "run", lambda *args, **kwargs: "")
    monkeypatch.setattr(run.stress, "check", lambda *args: (
        {kind: stress.Worst(kind, device, "ds", volts, 1e-6) for kind, volts in next(given).items()},
        [device]))


@pytest.mark.parametrize("first, second", [(1.10, 1.25), (1.25, 1.10)])
def test_worst_of_the_sources_is_kept_in_either_order(monkeypatch, tmp_path, netlist, first, second):
    fake_runs(monkeypatch, [{"lv": first}, {"lv": second}, {"lv": 1.0}])
    _, result, _ = run.run_stress("lsup_x1", netlist, "* header", BENCH_LEVELS, tmp_path)
    assert result["lv"].value == max(first, second)
    source = "buffer source" if first > second else "chain source"
    assert result["lv"].run == source
    assert result["lv"].line().endswith(f", {source}")


def test_each_source_runs_in_a_folder_of_its_own(monkeypatch, tmp_path, netlist):
    folders = []
    fake_runs(monkeypatch, [{"lv": 1.0}] * 3)
    monkeypatch.setattr(run.ngspice, "run", lambda text, folder, *args, **kwargs:
                        folders.append((Path(folder).name, text.splitlines()[0])) or "")
    run.run_stress("lsup_x1", netlist, "* header", BENCH_LEVELS, tmp_path)
    assert folders == [("buffer", "* uglift stress bench of lsup_x1, buffer source"),
                       ("chain", "* uglift stress bench of lsup_x1, chain source"),
                       ("ramp", "* uglift stress bench of lsup_x1, ramp source")]


def test_stand_in_is_placed_on_the_cells_bench(tmp_path):
    path = tmp_path / "wrapped.spice"
    path.write_text(NETLIST + ".subckt other A X VDDL VDDH VSS\nXM1 X A VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    text = deck.build("stress", "lsup_x1", path, "* header", BENCH_LEVELS, subckt="other").text
    assert "xdut a x vddl vddh vss other" in text.splitlines()
    assert "xdrv_a a in_a drvl 0 sg13g2_buf_2" in text.splitlines()


def test_stand_in_with_other_ports_fails(tmp_path):
    path = tmp_path / "wrapped.spice"
    path.write_text(".subckt other i o vdd iovdd vss\n.ends\n")
    with pytest.raises(deck.BenchError, match="differ from the cell table"):
        deck.build("stress", "lsup_x1", path, "* header", BENCH_LEVELS, subckt="other")


def test_simulated_netlist_is_included_in_place_of_the_checked_one(tmp_path, netlist):
    simulated = tmp_path / "simulated.spice"
    simulated.write_text(NETLIST.replace(".ends lsdn_x1", "D1 VSS A dantenna\n.ends lsdn_x1"))
    lines = deck.build("stress", "lsdn_x1", netlist, "* header", BENCH_LEVELS,
                       simulated=simulated).text.splitlines()
    assert f".include {simulated.resolve()}" in lines
    assert f".include {netlist.resolve()}" not in lines


def test_simulated_netlist_with_other_ports_fails(tmp_path, netlist):
    simulated = tmp_path / "simulated.spice"
    simulated.write_text(NETLIST.replace(".subckt lsdn_x1 A X", ".subckt lsdn_x1 X A"))
    with pytest.raises(deck.BenchError, match="ports of lsdn_x1 differ"):
        deck.build("stress", "lsdn_x1", netlist, "* header", BENCH_LEVELS, simulated=simulated)



# --------------------------------------------------------------
# leakage power of a hold
# --------------------------------------------------------------

LEVELS = {"VDDL": 1.2, "VDDH": 3.3}


@pytest.mark.parametrize("value, vddl_w", [
    # 1.2 V x 20 pA, plus the driver's 1.2 V x 5 pA into A
    (1, 30e-12),
    (0, 24e-12),
])
def test_powers_of_a_hold(value, vddl_w):
    row = {"state": {"A": value}, "supplies": ["VDDL", "VDDH", "VSS"],
           "inputs": {"A": "VDDL"},
           "current": {"VDDL": 20e-12, "VDDH": 4e-12, "VSS": -29e-12, "A": 5e-12}}
    found = leakage.powers(row, LEVELS)
    assert set(found) == {"VDDL", "VDDH"}
    assert found["VDDL"] == pytest.approx(vddl_w, rel=1e-12)
    assert found["VDDH"] == pytest.approx(13.2e-12, rel=1e-12)


# --------------------------------------------------------------
# Liberty against the table
# --------------------------------------------------------------

def group(when, supply, value):
    return (f'    leakage_power () {{\n      when : "{when}";\n'
            f"      related_pg_pin : {supply};\n      value : {value};\n    }}\n")


def liberty(*groups):
    return "library (uglift) {\n  cell (lsup_x1) {\n" + "".join(groups) + "  }\n}\n"


def table(*rows):
    return {"lsup_x1": [{"label": label, "state": {"A": int(label == "A")}, "logic": True,
                         "power": {"VDDH": picowatts * 1e-12}}
                        for label, picowatts in rows]}


@pytest.mark.parametrize("value, passes", [
    (101.9, True),
    (102.1, False),
    (98.1, True),
    (97.9, False),
])
def test_liberty_tolerance(value, passes):
    problems = leakage.check_liberty(liberty(group("!A", "VDDH", value)), table(("!A", 100.0)))
    assert (problems == []) == passes, problems


def test_liberty_without_a_group_is_reported():
    problems = leakage.check_liberty(liberty(group("!A", "VDDH", 100.0)),
                                     table(("!A", 100.0), ("A", 50.0)))
    assert len(problems) == 1 and "no leakage_power for A on VDDH" in problems[0]


def test_liberty_state_not_in_the_table_is_reported():
    problems = leakage.check_liberty(
        liberty(group("!A", "VDDH", 100.0), group("A", "VDDH", 50.0)), table(("!A", 100.0)))
    assert len(problems) == 1 and "A on VDDH is not in the table" in problems[0]


def test_mid_rows_need_no_group():
    rows = table(("!A", 100.0))
    rows["lsup_x1"].append({"label": "A mid", "logic": False, "power": {"VDDH": 7e-12}})
    assert leakage.check_liberty(liberty(group("!A", "VDDH", 100.0)), rows) == []


@pytest.mark.parametrize("text", [
    liberty('    leakage_power () {\n      when : "!A";\n      related_pg_pin : VDDH;\n    }\n'),
    liberty(group("!A", "VDDH", "")),
    liberty(group("!A", "VDDH", "many")),
    liberty(group("!A", "VDDH", 100.0), group("!A", "VDDH", 100.0)),
    "library (uglift) {\n}\n",
])
def test_liberty_that_cannot_be_read_fails(text):
    with pytest.raises(leakage.LeakageError):
        leakage.check_liberty(text, table(("!A", 100.0)))


# --------------------------------------------------------------
# committed table against a fresh one
# --------------------------------------------------------------

DOCUMENT = """\
==============  ===========  ======  ========  =========
Cell            State        Supply  k10 25 C  k10 125 C
==============  ===========  ======  ========  =========
lsup_x1         !A           VDDL    27.71     836.8
lsup_x1         A            VDDH    1.08      381.7
==============  ===========  ======  ========  =========
"""


def test_equal_documents_pass():
    assert leakage.check_document(DOCUMENT, DOCUMENT) == []


@pytest.mark.parametrize("fresh, passes", [
    ("836.8", True),
    ("840.1", True),       # 0.4 %
    ("849.4", False),      # 1.5 %
    ("824.3", False),      # 1.5 % low
])
def test_document_number_drift(fresh, passes):
    problems = leakage.check_document(DOCUMENT, DOCUMENT.replace("836.8", fresh))
    assert (problems == []) == passes, problems


def test_document_with_a_changed_word_fails():
    assert leakage.check_document(DOCUMENT, DOCUMENT.replace("!A", "!B", 1))


def test_document_with_another_line_count_fails():
    lines = DOCUMENT.splitlines()
    fresh = "\n".join(lines[:4] + lines[5:]) + "\n"
    assert leakage.check_document(DOCUMENT, fresh)
    assert leakage.check_document(fresh, DOCUMENT)


# --------------------------------------------------------------
# leakage document and largest difference
# --------------------------------------------------------------

def hold_rows(low, high):
    """Holds of lsup_x1 with VDDL powers LOW (A low) and HIGH (A high), in pW."""
    return [{"label": "!A", "state": {"A": 0}, "logic": True,
             "power": {"VDDL": low * 1e-12, "VDDH": 1.5e-12}},
            {"label": "A", "state": {"A": 1}, "logic": True,
             "power": {"VDDL": high * 1e-12, "VDDH": 1.1e-12}}]


def document_rows(text):
    """(cell, state, supply) -> figures of each table row of a document."""
    rows = {}
    for line in text.splitlines():
        words = re.split(r"\s{2,}", line.strip())
        if len(words) >= 4 and words[0] == "lsup_x1":
            rows[tuple(words[:3])] = words[3:]
    return rows


def test_document_puts_each_state_on_its_own_row():
    result = {10: {"lsup_x1": {25: hold_rows(27.71, 63.97), 125: hold_rows(836.8, 3155)}}}
    rows = document_rows(leakage.document(result, [10], ["lsup_x1"]))
    assert rows[("lsup_x1", "!A", "VDDL")] == ["27.71", "836.8"]
    assert rows[("lsup_x1", "A", "VDDL")] == ["63.97", "3155"]
    assert rows[("lsup_x1", "A", "VDDH")] == ["1.1", "1.1"]


def test_document_names_the_longer_holds():
    rows = hold_rows(27.71, 63.97)
    plain = " ".join(leakage.document({10: {"lsup_x1": {25: rows, 125: rows}}}, [10], ["lsup_x1"]).split())
    assert "the last microsecond of a hold of 10 us. As in" in plain
    both = {"lsup_x1": {25: rows, 125: rows}, "iso_lo_x1": {25: rows, 125: rows}}
    text = " ".join(leakage.document({10: both}, [10], ["lsup_x1", "iso_lo_x1"]).split())
    assert "of 10 us, or longer where the cell or one of the array's slices settles slowly " \
           "(iso_lo_x1 300 us)." in text


@pytest.mark.parametrize("first, second", [(101.0, 103.0), (103.0, 101.0)])
def test_largest_difference_takes_the_larger_share(first, second):
    text = liberty(group("!A", "VDDH", first), group("A", "VDDH", second))
    share, name, state, supply = leakage.largest_difference(text, table(("!A", 100.0), ("A", 100.0)))
    assert share == pytest.approx(0.03, rel=1e-9)
    assert (name, state, supply) == ("lsup_x1", "!A" if first > second else "A", "VDDH")


def test_largest_difference_skips_figures_under_the_floor():
    text = liberty(group("!A", "VDDH", 0.002), group("A", "VDDH", 101.0))
    found = leakage.largest_difference(text, table(("!A", 0.001), ("A", 100.0)))
    assert found[0] == pytest.approx(0.01, rel=1e-9) and found[2] == "A"


def liberty_of(rows, labels=("!A", "A")):
    """Liberty groups of two holds, each under the label given."""
    return liberty(*[group(label, supply, round(row["power"][supply] * 1e12, 3))
                     for label, row in zip(labels, rows) for supply in ("VDDL", "VDDH")])


def test_check_command_compares_liberty_and_document(monkeypatch, tmp_path, capsys):
    rows = hold_rows(27.71, 63.97)
    result = {10: {"lsup_x1": {25: rows, 125: hold_rows(836.8, 3155)}}}
    monkeypatch.setattr(leakage, "table", lambda pitches, names, out, jobs: result)
    monkeypatch.chdir(tmp_path)
    lib = tmp_path / "build" / "k10" / "lib" / "uglift_k10_tt.lib"
    lib.parent.mkdir(parents=True)
    (tmp_path / "doc").mkdir()
    document = tmp_path / "doc" / "leakage.rst"
    command = ["--k", "10", "--cells", "lsup_x1", "--check"]

    lib.write_text(liberty_of(rows))
    assert leakage.main(command + ["--doc", str(document)]) == 0
    assert leakage.main(command) == 0

    # the document a figure off, then missing
    document.write_text(document.read_text().replace("63.97", "66.12"))
    assert leakage.main(command) == 1
    assert "doc/leakage.rst: line" in capsys.readouterr().err
    document.unlink()
    assert leakage.main(command) == 1
    assert "doc/leakage.rst is missing" in capsys.readouterr().err

    # Liberty with the figures of the two states exchanged
    assert leakage.main(command + ["--doc", str(document)]) == 0
    lib.write_text(liberty_of(rows, labels=("A", "!A")))
    assert leakage.main(command) == 1
    assert "A on VDDL: Liberty 27.71 pW, table 63.97 pW" in capsys.readouterr().err


# The table's rows against the Liberty of the same build: a second
# simulation (bench hold against operating point) that also fails when
# the rows of A low and A high are exchanged.
def test_measured_rows_agree_with_the_built_liberty(tmp_path):
    build = ROOT / "build" / "k10"
    needed = [build / "extracted" / "lsup_x1.spice", build / "lib" / "uglift_k10_tt.lib"]
    for path in needed:
        if not path.is_file():
            pytest.fail(f"{path} is missing; CI extracts and characterises before pytest")
    (tmp_path / "k10").mkdir()
    (tmp_path / "k10" / "extracted").symlink_to(build / "extracted")
    rows = leakage.measure(10, "lsup_x1", 25, tmp_path)
    text = needed[1].read_text()
    assert leakage.check_liberty(text, {"lsup_x1": rows}) == []

    exchanged = [dict(rows[0], power=rows[1]["power"]), dict(rows[1], power=rows[0]["power"])]
    exchanged += rows[2:]
    assert leakage.check_liberty(text, {"lsup_x1": exchanged})


# --------------------------------------------------------------
# command line
# --------------------------------------------------------------

def test_command_without_settings_fails():
    environment = {name: value for name, value in os.environ.items()
                   if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "uglift.benches", "stress", "lsup_x1"],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)
    assert done.returncode != 0
    assert "SIGNOFF_" in done.stderr and "is not set" in done.stderr, done.stderr
    assert "Traceback" not in done.stderr
