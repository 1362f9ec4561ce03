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
    return {"lsup_x1": [{"label": label, "logic": True, "power": {"VDDH": picowatts * 1e-12}}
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
