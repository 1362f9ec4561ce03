# ==============================================================
# test_feed.py  iso_feed: wire, views, Liberty kind and probes
# ==============================================================

import pytest

from uglift import schematic, tech
from uglift.characterise import plan, session, tables
from uglift.layout import LayoutError, build, frame
from uglift.views import lef, liberty

HEIGHT = 3780
CORNER = {"name": "tt", "process": "tt", "vdd": 1.2, "vddh": 3.3, "temp": 25.0,
          "res": "typ", "cap": "typ"}


# --------------------------------------------------------------
# layout
# --------------------------------------------------------------

@pytest.mark.parametrize("k", [10, 20])
def test_one_wire_from_edge_to_edge(k):
    drawn = build("iso_feed", k)

    assert drawn.size == (k * tech.TRACK, HEIGHT)
    assert [net for net, _, _ in drawn.pins] == ["VSS", "VDDL", "A"]
    (_, metal, (x0, y0, x1, y1)), = [pin for pin in drawn.pins if pin[0] == "A"]
    centre = frame.make("iso", k).moved_track(8)
    assert (metal, x0, y0, x1, y1) == ("m2", centre - 100, 0, centre + 100, HEIGHT)
    assert drawn.shapes("m2") == [(x0, y0, x1, y1)]


@pytest.mark.parametrize("k", [10, 20])
def test_wire_meets_the_shifter_pins_and_iso_x(k):
    wire = [box for net, _, box in build("iso_feed", k).pins if net == "A"][0]
    for name, pin in (("lsdn_x1", "X"), ("iso_lo_x1", "X"), ("lsup_x1", "A")):
        box = [box for net, _, box in build(name, k).pins if net == pin][0]
        assert (box[0], box[2]) == (wire[0], wire[2]), name


@pytest.mark.parametrize("k", [10, 20])
def test_frame_without_devices(k):
    drawn = build("iso_feed", k)
    layers = {layer for layer, *_ in drawn.rects}

    assert not layers & {"poly", "tgo", "m3", "m3.pin"}
    assert "VDDH" not in {net for net, _, _ in drawn.pins}
    nwell = frame.make("iso", k).lv_nwell
    assert drawn.shapes("nwell") == [(0, nwell[0], k * tech.TRACK, nwell[1])]
    for x0, _, x1, _ in drawn.shapes("activ"):
        assert x0 >= frame.ISO_EDGE_NACTIV and k * tech.TRACK - x1 >= frame.ISO_EDGE_NACTIV


def test_pitch_below_minimum():
    with pytest.raises(LayoutError, match=r"iso_feed: pitch k = 9 is below the cell's minimum of k = 10"):
        build("iso_feed", 9)


# --------------------------------------------------------------
# views
# --------------------------------------------------------------

def test_lef_holds_one_input_across_the_slice():
    abstract = lef.parse(lef.text(build("iso_feed", 10)), "iso_feed")

    assert list(abstract["pins"]) == ["A", "VDDL", "VSS"]
    assert abstract["directions"]["A"] == "INPUT"
    assert abstract["pins"]["A"] == {"Metal2": [(3740, 0, 3940, HEIGHT)]}


def test_schematic_has_the_one_pin_and_no_device(tmp_path):
    path = schematic.netlist("iso_feed", tmp_path)
    ports, devices = schematic.read_subckt(path, "iso_feed")

    assert ports == ["A", "VDDL", "VSS"] and devices == {}
    assert schematic.compare_with_table("iso_feed", path) == []


# --------------------------------------------------------------
# Liberty kinds
# --------------------------------------------------------------

def _domains(inputs, outputs):
    return {"name": "cell", "inputs": inputs, "outputs": outputs}


@pytest.mark.parametrize("inputs, outputs, kind", [
    ({"A": "VDDL"}, {}, ("feed", None)),
    ({}, {}, ("bias", None)),
    ({"A": "VDDL", "B": "VDDH"}, {"X": "VDDH", "Y": "VDDL"}, ("level_shifter", "HL_LH")),
    ({"A": "VDDL"}, {"X": "VDDL"}, ("isolation", None)),
])
def test_kind_of(inputs, outputs, kind):
    assert liberty.kind_of(_domains(inputs, outputs)) == kind


@pytest.mark.parametrize("inputs, outputs", [
    ({"A": "VDDL", "B": "VDDH"}, {"X": "VDDL"}),
    ({"A": "VDDL"}, {"X": "VDDH", "Y": "VDDL"}),
])
def test_one_way_short_of_both_is_refused(inputs, outputs):
    with pytest.raises(liberty.LibertyError, match="cell: inputs in"):
        liberty.kind_of(_domains(inputs, outputs))


# --------------------------------------------------------------
# characterisation of a pin without arcs
# --------------------------------------------------------------

def test_plan_probes_the_wire():
    found = plan.plan("iso_feed")

    assert found.arcs == [] and found.outputs == {}
    assert [(slot.values, slot.edge, slot.probes) for slot in found.slots] == [
        ({"A": 1}, "rise", ["A"]), ({"A": 0}, "fall", ["A"])]
    assert found.states == [{"A": 0}, {"A": 1}]


def _session():
    grid = session.Session.__new__(session.Session)
    grid.corner = CORNER
    grid.slews, grid.loads = [0.1], [0.01]
    grid.plans = {"iso_feed": plan.plan("iso_feed")}
    grid.levels = {"VDDL": 1.2, "VDDH": 3.3, "VSS": 0.0}
    grid.settle_ns = session.SETTLE_NS
    return grid


def _results(rise=-4.2e-16, fall=4.8e-16):
    results = {}
    for index in range(2):
        for supply in ("VDDL", "VSS"):
            results[f"iso_feed.state{index}.i_{supply}"] = 0.0
        results[f"iso_feed.state{index}.i_in_A"] = 0.0
    results["iso_feed.slots.p0.s0.A.q_probe"] = rise
    results["iso_feed.slots.p0.s1.A.q_probe"] = fall
    return results


def test_probe_gives_the_pin_capacitance():
    data = tables.cell(_session(), _results(), "iso_feed")

    assert data["arcs"] == []
    assert data["capacitance"]["A"]["rise"] == pytest.approx(4.2e-16 / 1.2, rel=1e-9, abs=0)
    assert data["capacitance"]["A"]["fall"] == pytest.approx(4.8e-16 / 1.2, rel=1e-9, abs=0)


@pytest.mark.parametrize("edge, charges", [("rise", (4.2e-16, 4.8e-16)), ("fall", (-4.2e-16, -4.8e-16))])
def test_probe_charge_of_the_wrong_sign_fails(edge, charges):
    with pytest.raises(session.CharacterisationError, match=f"iso_feed A: {edge} capacitance"):
        tables.cell(_session(), _results(*charges), "iso_feed")


def test_missing_probe_result_fails():
    results = _results()
    del results["iso_feed.slots.p0.s1.A.q_probe"]
    with pytest.raises(KeyError):
        tables.cell(_session(), results, "iso_feed")


def test_session_measures_the_probe_charge():
    grid = session.Session(CORNER, {"iso_feed": "iso_feed.spice"}, slews=[0.1], loads=[0.01])
    lines = grid.transient("slots", 0, 0.1, 0.01)

    assert "iso_feed.slots.p0.s0.A.q_probe" in grid.expected
    assert "iso_feed.slots.p0.s1.A.q_probe" in grid.expected
    assert any("q_vi_iso_feed_A" in line for line in lines)
