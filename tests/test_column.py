# ==============================================================
# test_column.py  Column arrays: table, layout, netlist and views
# ==============================================================

import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from uglift import cells, cli, schematic
from uglift.layout import LayoutError, column
from uglift.views import lef, verilog

WIDTH, HEIGHT, ISO_HEIGHT = 4800, 10920, 3780
SUPPLIES = ["VDDL", "VDDH", "VSS"]


def bits(bus):
    return [f"{bus}[{bit}]" for bit in range(8)]


@pytest.fixture(scope="module")
def built():
    return {name: column.build(name, 10) for name in ("lsup_x1_col8", "chan_col8")}


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    folder = tmp_path_factory.mktemp("schematic")
    for name in ("lsup_x1", "iso_lo_x1"):
        schematic.netlist(name, folder)
    return {name: column.netlist(name, folder) for name in ("lsup_x1_col8", "chan_col8")}


# --------------------------------------------------------------
# array table
# --------------------------------------------------------------

def test_single_row_ports():
    assert cells.array("lsup_x1_col8")["ports"] == bits("A") + bits("X") + SUPPLIES


def test_joined_rows_ports():
    array = cells.array("chan_col8")

    assert array["ports"] == bits("A") + bits("ISO") + bits("X") + SUPPLIES
    assert array["internal"] == bits("xi")
    assert array["nets"][0][5]["A"] == array["nets"][1][5]["X"] == "xi[5]"


def test_unknown_array():
    known = ", ".join(sorted(cells.ARRAYS))
    with pytest.raises(KeyError, match=rf"unknown array 'nocol' \(known arrays: {known}\)"):
        cells.array("nocol")
    with pytest.raises(LayoutError, match="unknown array 'nocol'"):
        column.build("nocol", 10)


# --------------------------------------------------------------
# layout
# --------------------------------------------------------------

@pytest.mark.parametrize("name, heights", [("lsup_x1_col8", [HEIGHT]), ("chan_col8", [HEIGHT, ISO_HEIGHT])])
def test_size_and_boundaries(built, name, heights):
    geometry = built[name]

    assert geometry.size == (8 * WIDTH, sum(heights))
    boundaries = sorted(box for layer, *box in geometry.rects if layer == "boundary")
    bottoms = [sum(heights[:row]) for row in range(len(heights))]
    expected = sorted([bit * WIDTH, bottom, (bit + 1) * WIDTH, bottom + height]
                      for bit in range(8) for bottom, height in zip(bottoms, heights))
    assert boundaries == expected
    assert sorted(geometry.slices) == sorted((bit * WIDTH, bottom) for bit in range(8) for bottom in bottoms)


@pytest.mark.parametrize("name", ["lsup_x1_col8", "chan_col8"])
def test_pins_are_bus_bits(built, name):
    geometry = built[name]
    ports = set(cells.array(name)["ports"])

    assert {net for net, _, _ in geometry.pins} == ports
    assert {text for _, text, _, _ in geometry.labels} == ports


def test_joined_pins_removed(built):
    geometry = built["chan_col8"]

    # A[i] only on the upper row, X[i] only on the lower row
    for net, _, (_, y0, _, y1) in geometry.pins:
        if net.startswith("A["):
            assert y0 >= HEIGHT, net
        if net.startswith("X["):
            assert y1 <= HEIGHT, net
    for _, text, _, y in geometry.labels:
        if text.startswith("A["):
            assert y > HEIGHT, text
        if text.startswith("X["):
            assert y < HEIGHT, text

    # no pin shape is left on the xi tracks
    pin_boxes = {(metal + ".pin", tuple(box)) for _, metal, box in geometry.pins}
    pin_rects = {(layer, tuple(box)) for layer, *box in geometry.rects if layer.endswith(".pin")}
    assert pin_rects == pin_boxes


# --------------------------------------------------------------
# netlist
# --------------------------------------------------------------

@pytest.mark.parametrize("name", ["lsup_x1_col8", "chan_col8"])
def test_netlist_ports_and_instances(netlists, name):
    array = cells.array(name)
    ports, instances = schematic.read_subckt(netlists[name], name)

    assert ports == array["ports"]
    for row in array["grid"]:
        found = [instance for instance in instances.values() if instance["model"] == row[0]["name"]]
        assert len(found) == 8, row[0]["name"]
        assert schematic.compare_with_table(row[0]["name"], netlists[name]) == []


def test_netlist_joins_rows(netlists):
    _, instances = schematic.read_subckt(netlists["chan_col8"], "chan_col8")
    lsup_ports = cells.cell("lsup_x1")["ports"]
    iso_ports = cells.cell("iso_lo_x1")["ports"]

    for bit in range(8):
        lower = dict(zip(lsup_ports, instances[f"lsup_x1_{bit}"]["nets"]))
        upper = dict(zip(iso_ports, instances[f"iso_lo_x1_{bit}"]["nets"]))
        assert lower["A"] == upper["X"] == f"xi[{bit}]"
        assert (lower["X"], upper["A"], upper["ISO"]) == (f"X[{bit}]", f"A[{bit}]", f"ISO[{bit}]")


def test_netlist_needs_slices(tmp_path):
    with pytest.raises(LayoutError, match=r"slice netlist .*lsup_x1\.spice is missing"):
        column.netlist("chan_col8", tmp_path)


# --------------------------------------------------------------
# Verilog model
# --------------------------------------------------------------

TESTBENCH = """\
`timescale 1ns/1ps
`default_nettype none

module tb;
    reg  [7:0] A;
    reg  [7:0] ISO;
    wire [7:0] X;
    wire VDDL = 1'b1;
    wire VDDH = 1'b1;
    wire VSS  = 1'b0;

    {name} dut ({connections}, .X(X), .VDDL(VDDL), .VDDH(VDDH), .VSS(VSS));

    initial begin
{steps}
        $finish;
    end
endmodule
"""

VECTORS = [(0b1010_0110, 0b0011_0000), (0b0011_0000, 0b1010_0110), (0b1111_0000, 0b0101_0101)]


def _run(*command):
    if shutil.which(command[0]) is None:
        pytest.fail(f"{command[0]} is not on PATH")
    return subprocess.run(command, capture_output=True, text=True, timeout=60)


def simulate(tmp_path, name):
    """Display lines of an array model under VECTORS."""
    model = verilog.write(name, tmp_path / f"{name}.v")
    connections = ".A(A), .ISO(ISO)" if name == "chan_col8" else ".A(A)"
    steps = "\n".join(f"        A = 8'd{a}; ISO = 8'd{iso};\n"
                      f'        #1 $display("A=%b ISO=%b X=%b", A, ISO, X);' for a, iso in VECTORS)
    bench = tmp_path / "tb.v"
    bench.write_text(TESTBENCH.format(name=name, connections=connections, steps=steps))

    parse = _run("iverilog", "-Wall", "-o", "/dev/null", str(model))
    assert parse.returncode == 0, parse.stderr
    compiled = _run("iverilog", "-o", str(tmp_path / "tb.vvp"), str(model), str(bench))
    assert compiled.returncode == 0, compiled.stderr
    run = _run("vvp", "-n", str(tmp_path / "tb.vvp"))
    assert run.returncode == 0, run.stderr
    return [line for line in run.stdout.splitlines() if line.startswith("A=")]


def test_chan_model_isolates(tmp_path):
    lines = simulate(tmp_path, "chan_col8")
    assert lines == [f"A={a:08b} ISO={iso:08b} X={a & ~iso & 0xFF:08b}" for a, iso in VECTORS]


def test_lsup_model_follows_input(tmp_path):
    lines = simulate(tmp_path, "lsup_x1_col8")
    assert lines == [f"A={a:08b} ISO={iso:08b} X={a:08b}" for a, iso in VECTORS]


# --------------------------------------------------------------
# LEF
# --------------------------------------------------------------

def test_lef_bus_pins(built, tmp_path):
    path = lef.write(built["lsup_x1_col8"], tmp_path / "lsup_x1_col8.lef")
    abstract = lef.read(path)

    assert abstract["size"] == (38400, 10920)
    assert list(abstract["pins"]) == cells.array("lsup_x1_col8")["ports"]
    for bit in range(8):
        assert abstract["directions"][f"A[{bit}]"] == "INPUT"
        assert abstract["directions"][f"X[{bit}]"] == "OUTPUT"
        assert abstract["uses"][f"A[{bit}]"] == abstract["uses"][f"X[{bit}]"] == "SIGNAL"
    assert {net: abstract["uses"][net] for net in SUPPLIES} == {
        "VDDL": "POWER", "VDDH": "POWER", "VSS": "GROUND"}


# --------------------------------------------------------------
# signed-off set
# --------------------------------------------------------------

def test_signoff_configuration_lists_the_library():
    config = tomllib.loads((Path(__file__).resolve().parent.parent / "signoff" / "uglift.toml").read_text())
    assert config["library"]["cells"] == cells.LIBRARY
    assert "lsup_x1_col8" not in cells.LIBRARY and "chan_col8" in cells.LIBRARY


def test_build_keeps_unsigned_arrays_apart(tmp_path, capsys):
    cli.build(10, ["lsup_x1", "lsup_x1_col8"], tmp_path)
    assert "abutment lsup_x1_col8: 8 frames, 7 shared edges, no problem" in capsys.readouterr().out
    assert sorted(path.name for path in (tmp_path / "k10" / "lef").iterdir()) == ["lsup_x1.lef"]
    assert sorted(path.name for path in (tmp_path / "k10" / "columns").iterdir()) == [
        "lsup_x1_col8.gds", "lsup_x1_col8.lef", "lsup_x1_col8.spice"]


def test_build_checks_the_pins_of_stacked_rows(tmp_path, capsys):
    cli.build(10, ["lsup_x1", "iso_lo_x1", "chan_col8"], tmp_path, views=("gds", "schematic"))
    assert ("abutment chan_col8: 16 frames, 22 shared edges, 8 pin pairs output to input, "
            "no problem") in capsys.readouterr().out


def test_build_of_gds_and_schematic_alone(tmp_path):
    cli.build(10, ["lsup_x1"], tmp_path, views=("gds", "schematic"))
    assert (tmp_path / "k10" / "gds" / "lsup_x1.gds").is_file()
    assert (tmp_path / "k10" / "schematic" / "lsup_x1.spice").is_file()
    assert not (tmp_path / "k10" / "lef").exists()


# An iso slice in a shifter row would drive 1.2 V into the 3.3 V drivers.
# The row is refused by its frames before its pins are named or any
# slice is drawn, in the table and in the assembler.
@pytest.mark.parametrize("row, first, second", [
    (["lsup_x1", "iso_lo_x1"], "lsup_x1 of the shifter frame", "iso_lo_x1 of the iso frame"),
    (["iso_lo_x1", "lsdn_x1"], "iso_lo_x1 of the iso frame", "lsdn_x1 of the shifter frame"),
    (["lsdn_x1", "iso_feed", "lsup_x1"], "lsdn_x1 of the shifter frame", "iso_feed of the iso frame"),
])
def test_slice_of_another_frame_in_a_row_is_refused(monkeypatch, row, first, second):
    monkeypatch.setitem(cells.ARRAYS, "mixed_row", {"rows": [row], "joins": [], "signed": False})
    message = rf"mixed_row: row 0 mixes frames \({first}, {second}\); a row holds slices of one frame"
    with pytest.raises(KeyError, match=message):
        cells.array("mixed_row")
    with pytest.raises(LayoutError, match=message):
        column.build("mixed_row", 10)
