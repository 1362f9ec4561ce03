# ==============================================================
# test_characterise.py  Plans, result lines and slot checks
# ==============================================================

import pytest

from uglift.characterise import ngspice, plan, session, tables

# --------------------------------------------------------------
# functions and arcs
# --------------------------------------------------------------


@pytest.mark.parametrize("text, values, value", [
    ("A & !ISO", {"A": 1, "ISO": 0}, 1),
    ("A & !ISO", {"A": 1, "ISO": 1}, 0),
    ("!A & B | C", {"A": 1, "B": 1, "C": 1}, 1),
    ("!A & B | C", {"A": 1, "B": 1, "C": 0}, 0),
    ("!(A & B)", {"A": 1, "B": 0}, 1),
    ("A ^ B & C", {"A": 1, "B": 1, "C": 0}, 1),
    ("A[3] & !B[3]", {"A[3]": 1, "B[3]": 0}, 1),
])
def test_evaluate(text, values, value):
    assert plan.evaluate(text, values) == value


@pytest.mark.parametrize("text", ["A &", "A & (B", "A B", "& A", "A $ B", ""])
def test_evaluate_refuses_garbled(text):
    with pytest.raises(plan.PlanError):
        plan.evaluate(text, {"A": 1, "B": 0})


def test_evaluate_refuses_missing_value():
    with pytest.raises(plan.PlanError, match="needs B"):
        plan.evaluate("A & B", {"A": 1})


def test_arcs_side_state_and_sense():
    arcs = plan.arcs_of({"X": "A & !ISO"}, {"A": "VDDL", "ISO": "VDDL"})
    assert [(arc.input, arc.sense, arc.side, arc.when) for arc in arcs] == [
        ("A", "positive_unate", {"ISO": 0}, "!ISO"),
        ("ISO", "negative_unate", {"A": 1}, "A"),
    ]


def test_arcs_refuse_binate_and_unknown_input():
    with pytest.raises(plan.PlanError, match="not unate"):
        plan.arcs_of({"X": "A ^ B"}, {"A": "VDDL", "B": "VDDL"})
    with pytest.raises(plan.PlanError, match="not an input"):
        plan.arcs_of({"X": "A & C"}, {"A": "VDDL"})


def test_schedule_sets_side_state_between_arcs():
    arcs = plan.arcs_of({"X": "A & !ISO"}, {"A": "VDDL", "ISO": "VDDL"})
    slots = plan.schedule({"A": "VDDL", "ISO": "VDDL"}, arcs)
    assert [(slot.values, slot.edge) for slot in slots] == [
        ({"A": 1, "ISO": 0}, "rise"),
        ({"A": 0, "ISO": 0}, "fall"),
        ({"A": 1, "ISO": 0}, None),
        ({"A": 1, "ISO": 1}, "rise"),
        ({"A": 1, "ISO": 0}, "fall"),
    ]


def test_chan_composes_the_internal_net():
    chan = plan.plan("chan_col8")
    assert chan.functions["X[5]"] == "A[5] & !ISO[5]"
    assert len(chan.arcs) == 16
    assert len(chan.slots) == 5 and all(len(slot.arcs) in (0, 8) for slot in chan.slots)
    assert len(chan.lone) == 10 and all(len(slot.arcs) in (0, 4) for slot in chan.lone)
    assert [arc.output for arc in chan.lone[0].arcs] == ["X[0]", "X[2]", "X[4]", "X[6]"]


def test_unknown_cell():
    with pytest.raises(plan.PlanError, match="unknown cell 'nocell'"):
        plan.plan("nocell")


# --------------------------------------------------------------
# result lines
# --------------------------------------------------------------


def test_results_read():
    text = "noise\nRESULT a.delay 1.5E-10\nRESULT b 2\n"
    assert ngspice.results(text, ["a.delay", "b"]) == {"a.delay": 1.5e-10, "b": 2.0}


@pytest.mark.parametrize("text, message", [
    ("RESULT a\n", "cannot read"),
    ("RESULT a 1.0 extra\n", "cannot read"),
    ("RESULT a nan\n", "is nan"),
    ("RESULT a 2.71828x\n", "not a number"),
    ("RESULT a 1\nRESULT a 2\n", "printed twice"),
    ("RESULT b 1\n", "missing"),
    ("RESULT a 1\nRESULT b 1\n", "not asked for"),
])
def test_results_refuse(text, message):
    with pytest.raises(ngspice.SpiceError, match=message):
        ngspice.results(text, ["a"])


@pytest.mark.parametrize("line", [
    "Error: measure  m3  trig(TARG) : out of interval",
    " meas tran m3 trig v(a) val=0.6 rise=1 targ v(b) val=1.3 rise=1 failed!",
    "doAnalyses: TRAN:  Timestep too small; time = 2e-08, timestep = 3e-22",
    "Error: &m7: no such variable.",
])
def test_error_lines_stop_a_run(line):
    with pytest.raises(ngspice.SpiceError):
        ngspice.check(f"RESULT a 1\n{line}\n", "log")


# --------------------------------------------------------------
# slot checks
# --------------------------------------------------------------

CORNER = {"name": "tt", "process": "tt", "vdd": 1.2, "vddh": 3.3, "temp": 25.0,
          "res": "typ", "cap": "typ"}


def fake_session():
    grid = session.Session.__new__(session.Session)
    grid.corner = CORNER
    grid.slews, grid.loads = [0.1], [0.01]
    grid.plans = {"lsup_x1": plan.plan("lsup_x1")}
    grid.levels = {"VDDL": 1.2, "VDDH": 3.3, "VSS": 0.0}
    grid.settle_ns = session.SETTLE_NS
    return grid


def fake_results(before=0.0, after=3.3, slew=1e-10, q_vddh=-5e-14):
    results = {}
    for index in range(2):
        for supply, current in (("VDDL", -2e-11), ("VDDH", -1e-12), ("VSS", 2e-11)):
            results[f"lsup_x1.state{index}.i_{supply}"] = current
        results[f"lsup_x1.state{index}.i_in_A"] = -3e-12
    rise, fall = "lsup_x1.slots.p0.s0", "lsup_x1.slots.p0.s1"
    results.update({
        f"{rise}.X.delay": 4.3e-10, f"{rise}.X.slew": slew, f"{rise}.X.before": before,
        f"{rise}.X.after": after, f"{rise}.X.q_in": -1e-14,
        f"{rise}.q_VDDL": -1e-15, f"{rise}.q_VDDH": q_vddh, f"{rise}.q_VSS": 5e-14,
        f"{fall}.X.delay": 6.2e-10, f"{fall}.X.slew": 1.4e-10, f"{fall}.X.before": 3.3,
        f"{fall}.X.after": 0.0, f"{fall}.X.q_in": 1e-14,
        f"{fall}.q_VDDL": -1e-14, f"{fall}.q_VDDH": -5e-14, f"{fall}.q_VSS": 6e-14,
    })
    return results


def test_edges_energy_less_load_and_leakage():
    found = tables.edges(fake_session(), fake_results(), "lsup_x1", "slots", 0, 0.01)
    rise = found[("A", "X", "rise")]
    length = session.slot_ns(0.1) * 1e-9
    leakage = 2e-11 * 1.2 + 1e-12 * 3.3     # the supplies' alone, not A's 3 pA
    drawn = 1e-15 * 1.2 + 5e-14 * 3.3
    assert rise["energy"] == pytest.approx(drawn - leakage * length - 10e-15 * 3.3 ** 2,
                                           rel=1e-9, abs=0)
    fall = found[("A", "X", "fall")]
    assert fall["energy"] == pytest.approx(1e-14 * 1.2 + 5e-14 * 3.3 - leakage * length,
                                           rel=1e-9, abs=0)
    assert rise["q_in"] == pytest.approx(1e-14, rel=1e-9, abs=0)
    assert fall["q_in"] == pytest.approx(-1e-14, rel=1e-9, abs=0)


@pytest.mark.parametrize("field, value, fails", [
    ("before", 0.329, False),
    ("before", 0.331, True),
    ("after", 2.971, False),
    ("after", 2.969, True),
])
def test_settling_limit(field, value, fails):
    results = fake_results(**{field: value})
    if fails:
        with pytest.raises(session.CharacterisationError):
            tables.edges(fake_session(), results, "lsup_x1", "slots", 0, 0.01)
    else:
        tables.edges(fake_session(), results, "lsup_x1", "slots", 0, 0.01)


def test_missing_result_fails():
    results = fake_results()
    del results["lsup_x1.slots.p0.s1.X.slew"]
    with pytest.raises(KeyError):
        tables.edges(fake_session(), results, "lsup_x1", "slots", 0, 0.01)


def test_negative_slew_fails():
    with pytest.raises(session.CharacterisationError, match="slew"):
        tables.edges(fake_session(), fake_results(slew=-1e-12), "lsup_x1", "slots", 0, 0.01)


def test_leakage_counts_a_high_input_on_its_domain():
    rows = tables.leakage(fake_session(), fake_results(), "lsup_x1")
    low, high = rows
    assert low["power"]["VDDL"] == pytest.approx(2e-11 * 1.2, rel=1e-9, abs=0)
    assert high["power"]["VDDL"] == pytest.approx(2e-11 * 1.2 + 3e-12 * 1.2, rel=1e-9, abs=0)
    assert high["power"]["VDDH"] == pytest.approx(1e-12 * 3.3, rel=1e-9, abs=0)


@pytest.mark.parametrize("first, second", [(1e-11, 4e-11), (4e-11, 1e-11)])
def test_slot_leakage_takes_own_state(first, second):
    rows = [{"state": {"A": 0}, "drawn": first},
            {"state": {"A": 1}, "drawn": second}]
    assert tables.slot_leakage(rows, {"A": 0}) == first
    assert tables.slot_leakage(rows, {"A": 1}) == second
    assert tables.slot_leakage(rows, {"A": 2}) == pytest.approx((first + second) / 2,
                                                                rel=1e-9, abs=0)


def test_cell_data_keeps_inputs_and_outputs_apart():
    data = tables.cell(fake_session(), fake_results(), "lsup_x1")
    assert data["inputs"] == {"A": "VDDL"}
    assert data["outputs"] == {"X": "VDDH"}
    assert data["supplies"] == ["VDDL", "VDDH", "VSS"]
    assert [(arc["input"], arc["output"]) for arc in data["arcs"]] == [("A", "X")]
