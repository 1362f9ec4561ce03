# ==============================================================
# test_stress.py  Device stress checker on ngspice runs
# ==============================================================

import random
import shutil
from pathlib import Path

import pytest

from uglift.analysis import stress
from uglift.benches import deck, run
from uglift.characterise import ngspice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
DEVICES = CASES / "stress_devices.spice"
UNKNOWN = CASES / "stress_unknown.spice"
EXTRACTED = ROOT / "build" / "k10" / "extracted"

SEGMENT_S = 1e-9        # every held level
EDGE_S = 100e-12        # linear ramp between levels
STEP_S = 10e-12

# checker against the sources' own levels
EXACT_V = 1e-4

# checker against ngspice's own meas on the lsup_x1 bench
MEAS_V = 1e-3


@pytest.fixture(scope="module")
def header():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    return ngspice.header(ngspice.corners()["tt"])


def pulse(peak, rest=0.0):
    return [rest, peak, rest]


def held(value, count=3):
    return [value] * count


def source(node, levels):
    """A PWL source that holds each level for SEGMENT_S."""
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        start = index * SEGMENT_S
        points += [(start, levels[index - 1]), (start + EDGE_S, levels[index])]
    text = " ".join(f"{when:.6g} {value:.9g}" for when, value in points)
    return f"v{node} {node} 0 pwl({text})"


def simulate(folder, header, cell, levels, extra=(), free=(), saves=None, netlist=DEVICES):
    """Run CELL with its ports on ideal sources; return the raw file.

    Every port is held at 0 V unless LEVELS gives it levels or FREE
    leaves it to the EXTRA lines."""
    text = netlist.read_text()
    ports = stress.subcircuits(text)[cell]["ports"]
    connections = {port: port.lower() for port in ports}
    count = max(len(values) for values in levels.values())
    found = stress.devices(text, cell, "xdut", connections)

    body = [f"xdut {' '.join(connections[port] for port in ports)} {cell}"]
    body += [source(connections[port], levels.get(port, held(0.0, count)))
             for port in ports if port not in free]
    body += list(extra)
    body += stress.save_lines(found) if saves is None else list(saves)

    deck = "\n".join([
        f"* stress checker case {cell}",
        "",
        header,
        "",
        f".include {netlist}",
        *body,
        "",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        "option reltol=1e-4",
        f"tran {STEP_S:g} {count * SEGMENT_S:g}",
        "write case.raw",
        "quit",
        ".endc",
        ".end",
        "",
    ])
    ngspice.run(deck, folder, "case")
    return folder / "case.raw", connections


def judge(folder, header, cell, levels, **options):
    raw, connections = simulate(folder, header, cell, levels, **options)
    result, _ = stress.check(options.get("netlist", DEVICES), raw, cell, "xdut", connections)
    return result


# --------------------------------------------------------------
# 1 mV either side of each rating
# --------------------------------------------------------------

@pytest.mark.parametrize("peak", [1.201, 1.199])
def test_thin_gate_limit(tmp_path, header, peak):
    result = judge(tmp_path, header, "stress_pair",
                   {"g1": pulse(peak), "d1": held(0.02), "b1": held(0.02)})
    worst = result["lv"]
    assert (worst.device.name, worst.quantity) == ("x1", "gs")
    assert abs(worst.value - peak) < EXACT_V
    assert (worst.excess > 0) == (peak > 1.2)
    assert ("over" if peak > 1.2 else "under") in worst.line()
    assert result["hv"].value < EXACT_V


@pytest.mark.parametrize("peak", [3.301, 3.299])
def test_thick_drain_limit(tmp_path, header, peak):
    result = judge(tmp_path, header, "stress_pair", {"d2": pulse(peak), "g2": held(0.02)})
    worst = result["hv"]
    assert (worst.device.name, worst.quantity) == ("x2", "ds")
    assert abs(worst.value - peak) < EXACT_V
    assert (worst.excess > 0) == (peak > 3.3)
    assert ("over" if peak > 3.3 else "under") in worst.line()
    assert result["lv"].value < EXACT_V


# --------------------------------------------------------------
# worst device and quantity
# --------------------------------------------------------------

@pytest.mark.parametrize("cell, first, second", [
    ("stress_lv_twins", 1.25, 1.30),
    ("stress_lv_twins", 1.30, 1.25),
    ("stress_lv_twins_reversed", 1.25, 1.30),
    ("stress_lv_twins_reversed", 1.30, 1.25),
    ("stress_hv_twins", 1.25, 1.30),
    ("stress_hv_twins_reversed", 1.25, 1.30),
])
def test_larger_device_wins(tmp_path, header, cell, first, second):
    result = judge(tmp_path, header, cell, {"g1": pulse(first), "g2": pulse(second),
                                            "d": held(0.05), "b": held(0.02)})
    kind = "lv" if "_lv_" in cell else "hv"
    worst = result[kind]
    assert worst.device.name == ("xa" if first > second else "xb")
    assert worst.quantity == "gs"
    assert abs(worst.value - max(first, second)) < EXACT_V


# Each row makes one quantity 1.30 V and the others 1.28 V or less.
@pytest.mark.parametrize("model, levels, quantity", [
    ("lv", {"d": 1.25, "g": 1.30, "s": 0.00, "b": 0.02}, "gs"),
    ("lv", {"d": 1.30, "g": 1.25, "s": 0.00, "b": 0.02}, "ds"),
    ("lv", {"d": 0.00, "g": 1.30, "s": 0.05, "b": 0.02}, "gd"),
    ("lv", {"d": 0.05, "g": 1.30, "s": 0.05, "b": 0.00}, "gb"),
    ("hv", {"d": 1.25, "g": 1.30, "s": 0.00, "b": 0.00}, "gs"),
    ("hv", {"d": 1.30, "g": 1.25, "s": 0.00, "b": 0.00}, "ds"),
    ("hv", {"d": 0.00, "g": 1.30, "s": 0.05, "b": 0.00}, "gd"),
])
def test_larger_quantity_wins(tmp_path, header, model, levels, quantity):
    result = judge(tmp_path, header, f"stress_{model}_nmos",
                   {port: pulse(value) for port, value in levels.items()})
    worst = result[model]
    assert worst.quantity == quantity
    assert abs(worst.value - 1.30) < EXACT_V


# --------------------------------------------------------------
# subcircuits and saved nodes
# --------------------------------------------------------------

NESTED = {"top": "t", "bottom": "0", "gate": "g"}


def test_nested_subcircuit_maps_its_ports():
    found = stress.devices(DEVICES.read_text(), "stress_nested", "xdut", NESTED)
    assert [(device.name, device.nodes) for device in found] == [
        ("xu.x1", {"d": "t", "g": "g", "s": "xdut.mid", "b": "0"}),
        ("xl.x1", {"d": "xdut.mid", "g": "g", "s": "0", "b": "0"}),
    ]
    assert found[0].nets == {"d": "d", "g": "g", "s": "s", "b": "b"}


def test_save_lines_name_every_node_but_ground():
    found = stress.devices(DEVICES.read_text(), "stress_nested", "xdut", NESTED)
    assert stress.save_lines(found) == [".save v(g) v(t) v(xdut.mid)"]


# --------------------------------------------------------------
# polarity and source-drain exchange
# --------------------------------------------------------------

@pytest.mark.parametrize("cell, supply, rating", [
    ("stress_lv_nmos", 0.0, 1.2),
    ("stress_lv_pmos", 1.2, 1.2),
    ("stress_hv_nmos", 0.0, 3.3),
    ("stress_hv_pmos", 3.3, 3.3),
])
def test_both_polarities(tmp_path, header, cell, supply, rating):
    # NMOS gate 50 mV above the rating, PMOS gate 50 mV below ground, so
    # the PMOS figure comes from a negative Vgs. The body sits 20 mV
    # inside the source so that |Vgb| stays below |Vgs|.
    nmos = supply == 0.0
    gate = pulse(rating + 0.05) if nmos else pulse(-0.05, supply)
    inside = 0.02 if nmos else -0.02
    result = judge(tmp_path, header, cell, {"g": gate, "s": held(supply),
                                            "b": held(supply + inside),
                                            "d": held(rating / 2)})
    worst = result["lv" if "_lv_" in cell else "hv"]
    assert worst.quantity == "gs"
    assert abs(worst.value - (rating + 0.05)) < EXACT_V
    assert worst.excess > 0
    signed = worst.levels["g"] - worst.levels["s"]
    assert abs(signed - (rating + 0.05 if nmos else -(rating + 0.05))) < EXACT_V


# p is the lower terminal in the first hold and n in the second. The
# body sits 20 mV above the lower one so that |Vgb| never ties.
@pytest.mark.parametrize("first, second", [(1.25, 1.20), (1.20, 1.25)])
def test_exchanged_source_and_drain(tmp_path, header, first, second):
    levels = {"p": [0.0, 0.0, 1.0, 0.0], "n": [0.0, 1.0, 0.0, 0.0],
              "g": [0.0, first, second, 0.0], "b": held(0.02, 4)}
    figures = {}
    for cell in ("stress_swap_pn", "stress_swap_np"):
        worst = judge(tmp_path / cell, header, cell, levels)["lv"]
        figures[cell] = worst.value

        # gate against whichever of p and n is lower at the peak
        lower = "p" if first > second else "n"
        drain = "p" if cell == "stress_swap_pn" else "n"
        assert worst.quantity == ("gd" if lower == drain else "gs")
        assert abs(worst.value - max(first, second)) < EXACT_V
    assert abs(figures["stress_swap_pn"] - figures["stress_swap_np"]) < EXACT_V


# --------------------------------------------------------------
# gate to body
# --------------------------------------------------------------

def test_gate_to_body_counts_for_thin_only(tmp_path, header):
    # thin device 50 mV past its rating, thick one 100 mV past its own
    result = judge(tmp_path, header, "stress_pair", {
        "d1": pulse(1.25), "g1": pulse(1.25), "s1": pulse(1.25),
        "d2": pulse(3.4), "g2": pulse(3.4), "s2": pulse(3.4),
    })
    assert result["lv"].quantity == "gb"
    assert abs(result["lv"].value - 1.25) < EXACT_V
    assert result["lv"].excess > 0
    assert result["hv"].quantity != "gb"
    assert result["hv"].value < EXACT_V


# --------------------------------------------------------------
# missing and garbled inputs
# --------------------------------------------------------------

PORTS = {"d": "d", "g": "g", "s": "s", "b": "b"}


@pytest.fixture(scope="module")
def good(header, tmp_path_factory):
    """One sound raw file of stress_lv_nmos, and one without v(b)."""
    folder = tmp_path_factory.mktemp("good")
    levels = {"g": pulse(1.0), "d": held(0.5)}
    raw, _ = simulate(folder, header, "stress_lv_nmos", levels)
    short = tmp_path_factory.mktemp("short")
    partial, _ = simulate(short, header, "stress_lv_nmos", levels,
                          saves=[".save v(d) v(g) v(s)"])
    stress.check(DEVICES, raw, "stress_lv_nmos", "xdut", PORTS)
    return raw, partial


def check(raw, cell="stress_lv_nmos", netlist=DEVICES):
    return stress.check(netlist, raw, cell, "xdut", PORTS)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(stress.StressError, match="no raw file"):
        check(tmp_path / "case.raw")


def test_random_bytes_fail(tmp_path):
    path = tmp_path / "case.raw"
    path.write_bytes(random.Random(1).randbytes(8192))
    with pytest.raises(stress.StressError):
        check(path)


def test_raw_cut_in_half_fails(tmp_path, good):
    data = good[0].read_bytes()
    path = tmp_path / "case.raw"
    path.write_bytes(data[:len(data) // 2])
    with pytest.raises(stress.StressError):
        check(path)


def test_raw_with_trailing_bytes_fails(tmp_path, good):
    path = tmp_path / "case.raw"
    path.write_bytes(good[0].read_bytes() + b"\0" * 8)
    with pytest.raises(stress.StressError, match="bytes of data"):
        check(path)


def test_raw_without_a_node_fails(good):
    with pytest.raises(stress.StressError, match="node b is not in the raw file"):
        check(good[1])


# ngspice writes no transient of fewer than 2 points (a stop of 1e-18 s
# still gives 59), so the short runs are the sound file cut to its first
# points, with the point count of its header set to match.
@pytest.mark.parametrize("points", [0, 1])
def test_empty_run_fails(tmp_path, good, points):
    head, data = good[0].read_bytes().split(b"Binary:\n", 1)
    lines = head.decode().splitlines()
    variables = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
    lines = [f"No. Points: {points}" if line.startswith("No. Points:") else line for line in lines]
    path = tmp_path / "case.raw"
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + data[:points * variables * 8])
    with pytest.raises(stress.StressError):
        check(path)


@pytest.mark.parametrize("cell", ["stress_xx_nmos", "stress_diode"])
def test_unknown_element_fails(good, cell):
    with pytest.raises(stress.StressError, match="cannot class"):
        check(good[0], cell, UNKNOWN)


# --------------------------------------------------------------
# coupled node against a hand figure
# --------------------------------------------------------------

HOLD_V = 1.2
STEP_V = 1.2
COUPLE_F = 10e-15
LOAD_F = 30e-15
HOLD_OHM = 10e6         # 400 ns against a 10 ps edge

# The hand figure leaves out the device's own drain capacitance, which
# lowers the peak by about 1 mV (some 0.1 fF at w = 0.15 um against
# 40 fF). 3 % covers that with a wide margin.
COUPLED_SHARE = 0.03


def test_coupled_node_against_hand_figure(tmp_path, header):
    extra = [
        f"rhold d hold {HOLD_OHM:g}",
        f"vhold hold 0 dc {HOLD_V:g}",
        f"vstep step 0 pwl(0 0 1n 0 1.01n {STEP_V:g})",
        f"ccouple step d {COUPLE_F:g}",
        f"cload d 0 {LOAD_F:g}",
    ]
    result = judge(tmp_path, header, "stress_small_nmos", {"g": held(0.0)},
                   extra=extra, free=("d",))
    worst = result["lv"]
    hand = HOLD_V + STEP_V * COUPLE_F / (COUPLE_F + LOAD_F)
    assert worst.quantity in ("ds", "gd")
    assert abs(worst.value - hand) < COUPLED_SHARE * hand, (
        f"checker {worst.value:.4f} V, hand {hand:.4f} V")
    assert worst.time > 1e-9


# --------------------------------------------------------------
# lsup_x1 bench against ngspice's own meas
# --------------------------------------------------------------

def test_lsup_hv_figure_against_meas(tmp_path):
    netlist = EXTRACTED / "lsup_x1.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing; CI extracts the cells before pytest "
                    f"(signoff extract at k = 10)")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    corner = ngspice.corners()["tt"]
    levels = {"VDDL": corner["vdd"], "VDDH": corner["vddh"]}
    _, result, _ = run.run_stress("lsup_x1", netlist, ngspice.header(corner), levels,
                                  tmp_path / "bench")
    worst = result["hv"]

    # the deck of the worst's source again, with ngspice taking the peak itself
    source = worst.run.removesuffix(" source")
    assert source in deck.SOURCES, worst.run
    bench = deck.build("stress", "lsup_x1", netlist, ngspice.header(corner), levels, source=source)
    nodes = [worst.device.nodes[terminal] for terminal in worst.quantity]
    across = " - ".join(f"v({node})" for node in nodes if node != stress.GROUND)
    lines = [f"let across = abs({across})", "meas tran peak max across",
             ngspice.echo("peak", "peak")]
    text = bench.text.replace("\nquit\n", "\n" + "\n".join(lines) + "\nquit\n")
    assert text != bench.text
    log = ngspice.run(text, tmp_path / "meas", "meas")
    peak = ngspice.results(log, ["peak"])["peak"]
    assert abs(worst.value - peak) < MEAS_V, (
        f"checker {worst.value:.5f} V on {worst.device.name} V{worst.quantity}, meas {peak:.5f} V")
