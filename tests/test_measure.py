# ==============================================================
# test_measure.py  Session measurements on fake cells in ngspice
# ==============================================================

import math
import shutil

import pytest

from uglift.characterise import ngspice, plan, session, tables

CORNER = {"name": "tt", "process": "tt", "vdd": 1.2, "vddh": 3.3, "temp": 25.0,
          "res": "typ", "cap": "typ"}
VDDL, VDDH = 1.2, 3.3

# Two loads, so that an array's capacitance and check points can differ
SLEW_NS = 0.1
LOADS_PF = [0.01, 0.02]
INPUT_CAP = 5e-15

# what the fake cells must give back
DELAY_ERROR = 0.5e-12
SLEW_ERROR = 0.5e-12
CAPACITANCE_SHARE = 0.01


@pytest.fixture
def grid(monkeypatch):
    """Put both grid points of the session on the fake cell's grid.

    tables keeps its own references to the points, so both modules
    are patched."""
    for module in (session, tables):
        monkeypatch.setattr(module, "CAPACITANCE_POINT", (SLEW_NS, LOADS_PF[0]))
        monkeypatch.setattr(module, "CHECK_POINT", (SLEW_NS, LOADS_PF[1]))


def fake_cell(folder, rise_ps, fall_ps, top=1.0):
    """A .subckt lsup_x1 of ideal parts whose X copies A after a delay.

    A buffer drives two ideal lines, one for each delay, and X follows
    the lower of their ends when the rise is the slower edge and the
    higher when the fall is, scaled to top x VDDH through 1 ohm. The
    ramp passes unchanged, so the output slew is the input's."""
    fast, slow = sorted((rise_ps, fall_ps))
    pick = "min" if rise_ps >= fall_ps else "max"
    path = folder / f"fake_{rise_ps}_{fall_ps}_{top:g}.spice"
    path.write_text("\n".join([
        "* fake lsup_x1 of ideal parts",
        ".subckt lsup_x1 A X VDDL VDDH VSS",
        f"cin A VSS {INPUT_CAP:g}",
        "ebuffer copy VSS A VSS 1",
        f"tfast copy VSS fast VSS z0=50 td={fast}p",
        "rfast fast VSS 50",
        f"tslow copy VSS slow VSS z0=50 td={slow}p",
        "rslow slow VSS 50",
        f"bout drive VSS v={top * VDDH / VDDL:.6g}*{pick}(v(fast), v(slow))",
        "rout drive X 1",
        ".ends lsup_x1",
        "",
    ]))
    return path


def run(folder, path, slews=(SLEW_NS,), loads=LOADS_PF):
    """The session deck of one fake cell: the session and its log."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    fake = session.Session(CORNER, {"lsup_x1": path}, slews=list(slews), loads=list(loads))
    return fake, ngspice.run(fake.deck(), folder, "session")


def characterise(folder, path):
    fake, log = run(folder, path)
    return tables.cell(fake, ngspice.results(log, fake.expected), "lsup_x1")


def figure(data, edge, quantity, load=0):
    return data["arcs"][0]["tables"][edge][quantity][0][load]


# --------------------------------------------------------------
# delay, slew and capacitance
# --------------------------------------------------------------

def test_delay_and_slew_of_a_known_cell(grid, tmp_path):
    data = characterise(tmp_path, fake_cell(tmp_path, 150, 150))
    for edge in ("rise", "fall"):
        for load in range(len(LOADS_PF)):
            assert abs(figure(data, edge, "delay", load) - 150e-12) < DELAY_ERROR
            assert abs(figure(data, edge, "slew", load) - SLEW_NS * 1e-9) < SLEW_ERROR


@pytest.mark.parametrize("rise_ps, fall_ps", [
    (100, 200),
    (200, 100),
])
def test_unequal_edges_keep_their_tables(grid, tmp_path, rise_ps, fall_ps):
    data = characterise(tmp_path, fake_cell(tmp_path, rise_ps, fall_ps))
    assert abs(figure(data, "rise", "delay") - rise_ps * 1e-12) < DELAY_ERROR
    assert abs(figure(data, "fall", "delay") - fall_ps * 1e-12) < DELAY_ERROR


@pytest.mark.parametrize("rise_ps, fall_ps", [
    (150, 150),
    (100, 200),
    (200, 100),
])
def test_pin_capacitance_of_a_known_cell(grid, tmp_path, rise_ps, fall_ps):
    data = characterise(tmp_path, fake_cell(tmp_path, rise_ps, fall_ps))
    for edge in ("rise", "fall"):
        value = data["capacitance"]["A"][edge]
        assert abs(value - INPUT_CAP) < CAPACITANCE_SHARE * INPUT_CAP, (
            f"{edge}: {value * 1e15:.3f} fF for {INPUT_CAP * 1e15:g} fF")


# --------------------------------------------------------------
# settling
# --------------------------------------------------------------

@pytest.mark.parametrize("top, settles", [(0.905, True), (0.895, False)])
def test_settle_limit(grid, tmp_path, top, settles):
    path = fake_cell(tmp_path, 150, 150, top)
    if settles:
        characterise(tmp_path, path)
    else:
        with pytest.raises(session.CharacterisationError, match="slot's end"):
            characterise(tmp_path, path)


def test_output_short_of_half_fails(grid, tmp_path):
    with pytest.raises(ngspice.SpiceError, match="failed|out of interval"):
        characterise(tmp_path, fake_cell(tmp_path, 150, 150, 0.45))


# --------------------------------------------------------------
# logs
# --------------------------------------------------------------

@pytest.fixture
def log(grid, tmp_path):
    fake, text = run(tmp_path, fake_cell(tmp_path, 150, 150))
    ngspice.results(text, fake.expected)
    return fake, text


def test_result_without_value_fails(log):
    fake, text = log
    line = next(line for line in text.splitlines() if line.startswith("RESULT"))
    key = line.split()[1]
    with pytest.raises(ngspice.SpiceError, match="cannot read"):
        ngspice.results(text.replace(line, f"RESULT {key}"), fake.expected)


def test_cut_log_fails(log):
    fake, text = log
    cut = text[:text.rindex("RESULT")]
    with pytest.raises(ngspice.SpiceError, match="missing"):
        ngspice.results(cut, fake.expected)


# A one-point grid is what a quick run of one cell asks for.  It once
# ran the alternate-bit transient twice under the same keys; a session of
# slices alone now runs no alternate-bit transient.
def test_one_point_grid(monkeypatch, tmp_path):
    for module in (session, tables):
        monkeypatch.setattr(module, "CAPACITANCE_POINT", (SLEW_NS, LOADS_PF[0]))
        monkeypatch.setattr(module, "CHECK_POINT", (SLEW_NS, LOADS_PF[0]))
    fake, text = run(tmp_path, fake_cell(tmp_path, 150, 150), loads=LOADS_PF[:1])
    tables.cell(fake, ngspice.results(text, fake.expected), "lsup_x1")


def test_array_session_refuses_one_point_for_both(monkeypatch, tmp_path):
    for module in (session, tables):
        monkeypatch.setattr(module, "CAPACITANCE_POINT", (SLEW_NS, LOADS_PF[0]))
        monkeypatch.setattr(module, "CHECK_POINT", (SLEW_NS, LOADS_PF[0]))
    netlist = tmp_path / "lsup_x1_col8.spice"
    netlist.write_text(".subckt lsup_x1_col8 A[0] X[0] VDDL VDDH VSS\n.ends\n")
    with pytest.raises(session.CharacterisationError, match="check point"):
        session.Session(CORNER, {"lsup_x1_col8": netlist}, slews=[SLEW_NS], loads=LOADS_PF[:1])


# --------------------------------------------------------------
# bits with still neighbours
# --------------------------------------------------------------

ARRAY = "lsup_x1_col8"
BASE_DELAY = 500e-12
BASE_CHARGE = -5e-14           # VDDH charge of every alternate-bit slot


def lone_session():
    fake = session.Session.__new__(session.Session)
    fake.corner = CORNER
    fake.slews, fake.loads = [0.1, 1.0], [0.01, 0.1]
    fake.plans = {ARRAY: plan.plan(ARRAY)}
    fake.levels = {"VDDL": VDDL, "VDDH": VDDH, "VSS": 0.0}
    fake.settle_ns = session.SETTLE_NS
    return fake


def lone_results(fake, point, delays=None, charges=None):
    """Results of the alternate-bit run at one point, with extra delay by output
    and extra VDDH charge by slot."""
    delays, charges = delays or {}, charges or {}
    array = fake.plans[ARRAY]
    results = {f"{ARRAY}.state{index}.i_{supply}": 0.0
               for index in range(len(array.states)) for supply in array.supplies}
    results.update({f"{ARRAY}.state{index}.i_in_{session.clean(pin)}": 0.0
                    for index in range(len(array.states)) for pin in array.inputs})
    for index, slot in enumerate(array.lone):
        key = f"{ARRAY}.lone.p{point}.s{index}"
        old, new = (0.0, VDDH) if slot.edge == "rise" else (VDDH, 0.0)
        for arc in slot.arcs:
            results.update({
                f"{key}.{arc.output}.delay": BASE_DELAY + delays.get(arc.output, 0.0),
                f"{key}.{arc.output}.slew": 100e-12,
                f"{key}.{arc.output}.before": old,
                f"{key}.{arc.output}.after": new,
                f"{key}.{arc.output}.q_in": 0.0,
            })
        results[f"{key}.q_VDDL"] = 0.0
        results[f"{key}.q_VDDH"] = BASE_CHARGE * (1 + charges.get(index, 0.0))
        results[f"{key}.q_VSS"] = 0.0
    return results


def lone(delays=None, charges=None):
    """The largest differences tables.lone finds at the check point.

    The shared run is made equal to the alternate-bit run, so the differences
    are exactly the extras put on the check point."""
    fake = lone_session()
    points = fake.points()
    here, there = (points.index(point) for point in (session.CAPACITANCE_POINT,
                                                      session.CHECK_POINT))
    grid = {}
    for point, index in ((session.CAPACITANCE_POINT, here), (session.CHECK_POINT, there)):
        base = lone_results(fake, index)
        for key, values in tables.edges(fake, base, ARRAY, "lone", index, point[1]).items():
            grid.setdefault(key, {})[tables.position(fake, point)] = dict(values)
    results = {**lone_results(fake, here), **lone_results(fake, there, delays, charges)}
    return tables.lone(fake, results, ARRAY, grid)


@pytest.mark.parametrize("first, second", [(1e-12, 3e-12), (3e-12, 1e-12)])
def test_lone_takes_the_largest_delay_difference(first, second):
    found = lone(delays={"X[0]": first, "X[2]": second})
    assert math.isclose(found["delay_s"], max(first, second), rel_tol=1e-6)
    assert found["energy_share"] == 0.0


@pytest.mark.parametrize("first, second", [(0.01, 0.03), (0.03, 0.01)])
def test_lone_takes_the_largest_energy_share(first, second):
    found = lone(charges={0: first, 2: second})
    assert math.isclose(found["energy_share"], max(first, second), rel_tol=1e-6)
    assert found["delay_s"] == 0.0
