# ==============================================================
# test_compare.py  Measurements of the kit comparison bench
# ==============================================================

import shutil

import pytest

from uglift.characterise import compare
from uglift.characterise.ngspice import SpiceError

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

def test_driver_energy_at_vddl():
    plan = compare.empty_plan()
    plan["charge"][("lsup_x1", 1e-14, "A", compare.DRIVER_SUPPLY)] = "q_t_drv"
    swings = dict(SWINGS, **{compare.DRIVER_SUPPLY: VDDL})
    energy = compare.figures("RESULT q_t_drv -2e-14\n", plan, swings)["energy"]
    assert energy[("lsup_x1", 1e-14, "A", compare.DRIVER_SUPPLY)] == pytest.approx(2.4e-14, rel=1e-9)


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
