# ==============================================================
# test_connect.py  Nets of drawn conductors and antenna areas
# ==============================================================

import klayout.db as db
import pytest

from uglift import cells, tech
from uglift.layout import LayoutError, build, connect, frame, lsdn
from uglift.layout.geometry import Geometry

R = tech.RULES


def wire():
    """Two Metal1 bars joined through Metal2, with a pin on each bar."""
    g = Geometry("wire")
    g.rect("m1", 0, 0, 1000, 200)
    g.rect("m1", 3000, 0, 4000, 200)
    g.rect("m2", 500, 0, 3500, 200)
    g.rect("via1", 600, 10, 790, 200)
    g.rect("via1", 3210, 10, 3400, 200)
    return g


def test_via_joins_two_bars():
    g = wire()
    g.pin("A", "m1", 0, 0, 200, 200)
    found = [net for net in connect.nets(g) if net.name]
    assert [(net.name, len(net.pieces["m1"]), len(net.pieces["m2"])) for net in found] == [("A", 2, 1)]


def test_cut_bar_gives_two_pieces():
    g = wire()
    g.rects = [rect for rect in g.rects if not (rect[0] == "via1" and rect[1] == 3210)]
    g.pin("A", "m1", 0, 0, 200, 200)
    g.pin("A", "m1", 3800, 0, 4000, 200)
    found = [net for net in connect.nets(g) if net.name == "A"]
    assert len(found) == 2


def test_two_pins_on_one_net_is_a_short():
    g = wire()
    g.pin("A", "m1", 0, 0, 200, 200)
    g.pin("X", "m1", 3800, 0, 4000, 200)
    with pytest.raises(LayoutError, match="A and X are shorted"):
        connect.nets(g)


def test_via_over_nothing_fails():
    g = wire()
    g.rect("via2", 600, 10, 790, 200)
    with pytest.raises(LayoutError, match="via2 at .* joins nothing above it"):
        connect.nets(g)


def test_pin_off_the_metal_fails():
    g = wire()
    g.rects.append(("m1.pin", 1500, 500, 1700, 700))
    g.pins.append(("A", "m1", (1500, 500, 1700, 700)))
    with pytest.raises(LayoutError, match="lies on no drawn metal"):
        connect.nets(g)


# --------------------------------------------------------------
# antenna areas against the cell table
# --------------------------------------------------------------

def drain_strip():
    """Length of an end drain column along the channel: contact, its
    Activ enclosure and its space to the gate."""
    return R["Cnt.a"] + R["Cnt.c"] + R["Cnt.f"]


def test_lsup_gate_and_drain_areas_by_hand():
    g = build("lsup_x1", 10)
    nets = {net.name: net for net in connect.nets(g) if net.name in ("A", "X")}
    devices = cells.cell("lsup_x1")["devices"]

    gates = sum(device["w"] * device["l"] for device in devices.values() if device["g"] == "A")
    assert gates == 1000 * 130 + 1000 * 130
    assert connect.gate_area(g, nets["A"]) == gates

    # A also drives the MN2 source, an end column like a drain
    sources = sum(device["w"] * drain_strip() for device in devices.values() if device["s"] == "A")
    assert sources == 2000 * 340
    assert connect.diffusion_area(nets["A"]) == sources

    drains = sum(device["w"] * drain_strip() for device in devices.values() if device["d"] == "X")
    assert drains == (1000 + 2000) * 340
    assert connect.diffusion_area(nets["X"]) == drains
    assert connect.gate_area(g, nets["X"]) == 0


def test_lsdn_gate_and_drain_areas_by_hand():
    g = build("lsdn_x1", 10)
    nets = {net.name: net for net in connect.nets(g) if net.name in ("A", "X")}
    devices = cells.cell("lsdn_x1")["devices"]

    gates = sum(device["w"] * device["l"] for device in devices.values() if device["g"] == "A")
    assert gates == 1500 * 600
    assert connect.gate_area(g, nets["A"]) == gates

    # A also drives the outer columns of MNP, end columns like drains
    sources = sum(device["w"] * drain_strip() for device in devices.values() if device["s"] == "A")
    assert sources == 2000 * 340
    assert connect.diffusion_area(nets["A"]) == sources

    # the turned MPO ends in a drain row as deep as a column
    drains = sum(device["w"] * drain_strip() for device in devices.values() if device["d"] == "X")
    assert drains == (500 + 1000) * 340
    assert connect.diffusion_area(nets["X"]) == drains
    assert connect.gate_area(g, nets["X"]) == 0


# --------------------------------------------------------------
# lsdn_x1 input wiring
# --------------------------------------------------------------

def _metal(net, layer):
    region = db.Region()
    for polygon in net.pieces.get(layer, []):
        region.insert(polygon)
    return region.merged()


def _inner_net_on_track(found, track_x):
    return next(net for net in found if net.name is None and any(
        polygon.bbox().left < track_x < polygon.bbox().right for polygon in net.pieces.get("m2", [])))


# The coupling of A into an and b kicks the latch, so A's wiring keeps
# well clear of both.
@pytest.mark.parametrize("k", [10, 20])
def test_lsdn_input_keeps_clear_of_the_latch(k):
    found = connect.nets(build("lsdn_x1", k))
    shifter = frame.make("shifter", k)
    a = next(net for net in found if net.name == "A")
    for key in ("an", "b"):
        latch = _inner_net_on_track(found, shifter.moved_track(lsdn.TRACKS[key]))
        for layer, least in (("m1", 2 * R["M1.b"]), ("m2", 2 * tech.TRACK)):
            close = _metal(a, layer).separation_check(_metal(latch, layer), least)
            assert close.is_empty(), f"A comes within {least} nm of {key} on {layer}"

