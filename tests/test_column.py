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


MIXED = ["A[0]", "A[1]", "A[2]", "ISO[0]", "ISO[1]", "ISO[2]", "X[0]", "X[1]", "X[2]",
         "A_DN[0]", "A_DN[1]", "X_DN[0]", "X_DN[1]"] + SUPPLIES


@pytest.fixture(scope="module")
def built():
    return {name: column.build(name, 10) for name in ("lsup_x1_col8", "chan_col8", "mixed_col")}


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    folder = tmp_path_factory.mktemp("schematic")
    for name in ("lsup_x1", "iso_lo_x1", "lsdn_x1", "iso_feed"):
        schematic.netlist(name, folder)
    return {name: column.netlist(name, folder) for name in ("lsup_x1_col8", "chan_col8", "mixed_col")}


@pytest.fixture
def arrays(monkeypatch):
    """A private copy of the array table that a test may add to."""
    monkeypatch.setattr(cells, "ARRAYS", dict(cells.ARRAYS))
    return cells.ARRAYS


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


def test_mixed_ports_by_direction():
    array = cells.array("mixed_col")

    assert array["ports"] == MIXED
    assert array["inputs"] == {"A": "VDDL", "ISO": "VDDL", "A_DN": "VDDH"}
    assert array["outputs"] == {"X": "VDDH", "X_DN": "VDDL"}
    assert array["internal"] == ["xi[0]", "xi[1]", "xi[2]"]


def test_mixed_bits_count_their_own_channels():
    nets = cells.array("mixed_col")["nets"]

    assert [nets[0][position].get("X") for position in range(5)] == [
        "X[0]", "X[1]", "X_DN[0]", "X_DN[1]", "X[2]"]
    assert [nets[0][position]["A"] for position in range(5)] == [
        "xi[0]", "xi[1]", "A_DN[0]", "A_DN[1]", "xi[2]"]
    assert [nets[1][position]["A"] for position in range(5)] == [
        "A[0]", "A[1]", "X_DN[0]", "X_DN[1]", "A[2]"]


def test_feed_carries_the_down_output():
    array = cells.array("mixed_col")

    assert array["feeds"] == [(1, 2, "A"), (1, 3, "A")]
    assert array["covered"] == [(0, 2, "X"), (0, 3, "X")]


def test_uniform_column_keeps_channel_index():
    nets = cells.array("lsdn_x1_col8")["nets"][0]
    assert [found["X"] for found in nets] == bits("X")
    assert [found["A"] for found in nets] == bits("A")


@pytest.mark.parametrize("rows, message", [
    ([], "an array needs at least one row of slices"),
    ([[]], "row 0 holds no slice"),
    ([["lsup_x1"] * 3, []], "row 1 holds no slice"),
    ([["lsup_x1"] * 3, ["iso_lo_x1"] * 2], r"its rows hold \[3, 2\] slices, and every row must hold as many"),
    ([["lsup_x1"] * 2, ["iso_lo_x1"] * 3], r"its rows hold \[2, 3\] slices, and every row must hold as many"),
])
def test_rows_that_are_no_array_are_refused(arrays, rows, message):
    arrays["bad_col"] = {"rows": rows, "joins": [], "signed": False}
    with pytest.raises(KeyError, match=f"bad_col: {message}"):
        cells.array("bad_col")
    with pytest.raises(LayoutError, match=f"bad_col: {message}"):
        column.build("bad_col", 10)


@pytest.mark.parametrize("rows, message", [
    ([["lsdn_x1", "lsdn_x1"], ["iso_lo_x1", "iso_lo_x1"]],
     "iso_lo_x1 X over lsdn_x1 X at position 0 of row 1, two outputs meet"),
    ([["lsup_x1", "lsdn_x1"], ["iso_lo_x1", "iso_lo_x1"]],
     "iso_lo_x1 X over lsdn_x1 X at position 1 of row 1, two outputs meet"),
    ([["lsup_x1"], ["iso_feed"]], "iso_feed A over lsup_x1 A at position 0 of row 1, two inputs meet"),
])
def test_pins_of_one_direction_meeting_are_refused_by_the_assembler(arrays, rows, message):
    arrays["bad_col"] = {"rows": rows, "joins": [], "signed": False}
    with pytest.raises(LayoutError, match=f"bad_col: {message}"):
        column.build("bad_col", 10)


def test_feed_over_another_cell_is_refused(arrays):
    arrays["bad_col"] = {"rows": [["lsup_x1", "lsdn_x1"], ["iso_feed", "iso_feed"]],
                         "joins": [(("lsdn_x1", "X"), ("iso_feed", "A"), None)], "signed": False}
    with pytest.raises(KeyError, match="bad_col: iso_feed at position 0 of row 1 feeds lsdn_x1 X "
                                       "through, and lsup_x1 lies under it"):
        cells.array("bad_col")


def test_bus_in_two_domains_is_refused(arrays):
    entry = cells.column_entry("UD", iso=True)
    arrays["bad_col"] = dict(entry, names={})
    with pytest.raises(KeyError, match="bad_col: bus A is in two domains"):
        cells.array("bad_col")


def test_unknown_array():
    known = ", ".join(sorted(cells.ARRAYS))
    with pytest.raises(KeyError, match=rf"unknown array 'nocol' \(known arrays: {known}\)"):
        cells.array("nocol")
    with pytest.raises(LayoutError, match="unknown array 'nocol'"):
        column.build("nocol", 10)


# --------------------------------------------------------------
# layout
# --------------------------------------------------------------

@pytest.mark.parametrize("name, count, heights", [("lsup_x1_col8", 8, [HEIGHT]),
                                                  ("chan_col8", 8, [HEIGHT, ISO_HEIGHT]),
                                                  ("mixed_col", 5, [HEIGHT, ISO_HEIGHT])])
def test_size_and_boundaries(built, name, count, heights):
    geometry = built[name]

    assert geometry.size == (count * WIDTH, sum(heights))
    boundaries = sorted(box for layer, *box in geometry.rects if layer == "boundary")
    bottoms = [sum(heights[:row]) for row in range(len(heights))]
    expected = sorted([bit * WIDTH, bottom, (bit + 1) * WIDTH, bottom + height]
                      for bit in range(count) for bottom, height in zip(bottoms, heights))
    assert boundaries == expected
    assert sorted(geometry.slices) == sorted((bit * WIDTH, bottom) for bit in range(count) for bottom in bottoms)


@pytest.mark.parametrize("name", ["lsup_x1_col8", "chan_col8", "mixed_col"])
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


def test_down_outputs_leave_at_the_top_edge(built):
    geometry = built["mixed_col"]
    top = HEIGHT + ISO_HEIGHT

    found = {net: box for net, _, box in geometry.pins if net.startswith("X_DN")}
    assert found == {"X_DN[0]": (13340, HEIGHT, 13540, top), "X_DN[1]": (18140, HEIGHT, 18340, top)}
    for net in ("A_DN[0]", "A_DN[1]", "X[0]", "X[1]", "X[2]"):
        assert [box[3] for name, _, box in geometry.pins if name == net] <= [HEIGHT], net
    pin_boxes = {(metal + ".pin", tuple(box)) for _, metal, box in geometry.pins}
    pin_rects = {(layer, tuple(box)) for layer, *box in geometry.rects if layer.endswith(".pin")}
    assert pin_rects == pin_boxes
    labels = [(text, y) for _, text, _, y in geometry.labels if text.startswith("X_DN")]
    assert sorted(text for text, _ in labels) == ["X_DN[0]", "X_DN[1]"]
    assert all(y > HEIGHT for _, y in labels)


# --------------------------------------------------------------
# netlist
# --------------------------------------------------------------

@pytest.mark.parametrize("name", ["lsup_x1_col8", "chan_col8", "mixed_col"])
def test_netlist_ports_and_instances(netlists, name):
    array = cells.array(name)
    ports, instances = schematic.read_subckt(netlists[name], name)

    assert ports == array["ports"]
    slices = [table["name"] for row in array["grid"] for table in row]
    for slice_name in set(slices):
        found = [instance for instance in instances.values() if instance["model"] == slice_name]
        assert len(found) == slices.count(slice_name), slice_name
        assert schematic.compare_with_table(slice_name, netlists[name]) == []


def test_netlist_feeds_the_down_channels(netlists):
    _, instances = schematic.read_subckt(netlists["mixed_col"], "mixed_col")

    for position, bit in ((2, 0), (3, 1)):
        assert instances[f"lsdn_x1_{position}"]["nets"] == [f"A_DN[{bit}]", f"X_DN[{bit}]", "VDDL", "VDDH", "VSS"]
        assert instances[f"iso_feed_{position}"]["nets"] == [f"X_DN[{bit}]", "VDDL", "VSS"]
    assert instances["lsup_x1_4"]["nets"][:2] == ["xi[2]", "X[2]"]
    assert instances["iso_lo_x1_4"]["nets"][:3] == ["A[2]", "ISO[2]", "xi[2]"]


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


MIXED_BENCH = """\
`timescale 1ns/1ps
`default_nettype none

module tb;
    reg  [2:0] A;
    reg  [2:0] ISO;
    reg  [1:0] A_DN;
    wire [2:0] X;
    wire [1:0] X_DN;
    wire VDDL = 1'b1;
    wire VDDH = 1'b1;
    wire VSS  = 1'b0;

    mixed_col dut (.A(A), .ISO(ISO), .X(X), .A_DN(A_DN), .X_DN(X_DN),
                   .VDDL(VDDL), .VDDH(VDDH), .VSS(VSS));

    integer vector;
    initial begin
        for (vector = 0; vector < 256; vector = vector + 1) begin
            {A, ISO, A_DN} = vector;
            #1 $display("%b %b %b %b %b", A, ISO, A_DN, X, X_DN);
        end
        $finish;
    end
endmodule
"""


def test_mixed_model_shifts_both_ways(tmp_path):
    model = verilog.write("mixed_col", tmp_path / "mixed_col.v")
    bench = tmp_path / "tb.v"
    bench.write_text(MIXED_BENCH)
    compiled = _run("iverilog", "-Wall", "-o", str(tmp_path / "tb.vvp"), str(model), str(bench))
    assert compiled.returncode == 0, compiled.stderr
    run = _run("vvp", "-n", str(tmp_path / "tb.vvp"))
    assert run.returncode == 0, run.stderr

    lines = [line for line in run.stdout.splitlines() if line[:1] in "01"]
    assert len(lines) == 256
    for line in lines:
        a, iso, a_dn, x, x_dn = line.split()
        assert x == f"{int(a, 2) & ~int(iso, 2) & 0b111:03b}" and x_dn == a_dn, line


def test_mixed_model_lists_the_channels():
    text = verilog.array_model("mixed_col")
    assert ("// Channels from the left edge and the bus bits each one carries\n"
            "//     0  A[0] ISO[0] X[0]\n"
            "//     1  A[1] ISO[1] X[1]\n"
            "//     2  A_DN[0] X_DN[0]\n"
            "//     3  A_DN[1] X_DN[1]\n"
            "//     4  A[2] ISO[2] X[2]\n") in text
    assert "Channels" not in verilog.array_model("chan_col8")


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
    assert "lsdn_x1_col8" not in cells.LIBRARY and "mixed_col" in cells.LIBRARY
    assert "iso_feed" in cells.LIBRARY


def test_mixed_col_is_the_channel_map_uuddu():
    assert cells.ARRAYS["mixed_col"]["rows"] == cells.column_entry("UUDDU", iso=True)["rows"]
    rows = cells.ARRAYS["mixed_col"]["rows"]
    pairs = {(left, right) for left, right in zip(rows[0], rows[0][1:])}
    assert pairs == {("lsup_x1", "lsup_x1"), ("lsup_x1", "lsdn_x1"),
                     ("lsdn_x1", "lsdn_x1"), ("lsdn_x1", "lsup_x1")}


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


def test_build_checks_the_mixed_column(tmp_path, capsys):
    cli.build(10, ["lsup_x1", "lsdn_x1", "iso_lo_x1", "iso_feed", "mixed_col"], tmp_path,
              views=("gds", "schematic"))
    assert ("abutment mixed_col: 10 frames, 13 shared edges, 5 pin pairs output to input, "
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


# --------------------------------------------------------------
# columns from a channel map
# --------------------------------------------------------------

@pytest.mark.parametrize("channels, message", [
    ("", "the channel map is empty"),
    ("UXD", "channel map 'UXD' holds 'X', where only U and D are known"),
    ("uudd", "channel map 'uudd' holds 'd', 'u', where only U and D are known"),
])
def test_channel_map_refusals(channels, message):
    with pytest.raises(KeyError, match=message):
        cells.column_entry(channels, iso=True)


def test_channel_map_of_one_kind_keeps_the_cell_names():
    entry = cells.column_entry("DDD", iso=True)
    assert entry["names"] == {} and entry["rows"] == [["lsdn_x1"] * 3, ["iso_feed"] * 3]
    assert entry["joins"] == [(("lsdn_x1", "X"), ("iso_feed", "A"), None)]
    assert cells.column_entry("UU")["rows"] == [["lsup_x1"] * 2]


def test_column_command_writes_the_views(arrays, tmp_path, capsys):
    status = cli.main(["column", "--map", "DUUD", "--iso", "--k", "20", "--to", str(tmp_path)])
    out = capsys.readouterr().out

    assert status == 0
    name = "col_DUUD_iso"
    assert sorted(path.name for path in tmp_path.glob(f"{name}.*")) == [
        f"{name}.gds", f"{name}.lef", f"{name}.spice", f"{name}.v"]
    assert f"{name}: 4 channels, k=20, 38.40 x 14.70 um, 564.48 um2" in out
    assert f"abutment {name}: 8 frames, 10 shared edges, 4 pin pairs output to input, no problem" in out
    ports, _ = schematic.read_subckt(tmp_path / f"{name}.spice", name)
    assert ports == ["A[0]", "A[1]", "ISO[0]", "ISO[1]", "A_DN[0]", "A_DN[1]",
                     "X_DN[0]", "X_DN[1]", "X[0]", "X[1]"] + SUPPLIES
    assert list(lef.read(tmp_path / f"{name}.lef")["pins"])[:10] == ports[:10]


@pytest.mark.parametrize("arguments, message", [
    (["--map", ""], "the channel map is empty"),
    (["--map", "UUQ"], "channel map 'UUQ' holds 'Q'"),
    (["--map", "UD", "--name", "chan_col8"], "'chan_col8' is already a cell or array of the library"),
    (["--map", "U"], "abutment of col_U not checked: one frame only"),
])
def test_column_command_refusals(arrays, tmp_path, capsys, arguments, message):
    assert cli.main(["column", *arguments, "--k", "10", "--to", str(tmp_path)]) == 2
    assert message in capsys.readouterr().err
