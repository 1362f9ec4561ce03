# ==============================================================
# test_liberty.py  Liberty writer, reader and Verilog delays
# ==============================================================

import pytest

from uglift.characterise import plan
from uglift.views import liberty, verilog

CORNER = {"name": "tt", "process": "tt", "vdd": 1.2, "vddh": 3.3, "temp": 25.0,
          "res": "typ", "cap": "typ"}
SLEWS = [0.02e-9, 0.1e-9, 1e-9]
LOADS = [0.001e-12, 0.01e-12, 0.1e-12]


def grid(base):
    """A table whose entries name their place: base + 10 ps per slew, 1 ps per load."""
    return [[base + 10e-12 * i + 1e-12 * j for j in range(len(LOADS))] for i in range(len(SLEWS))]


def data(name):
    cell_plan = plan.plan(name)
    arcs = []
    for number, arc in enumerate(cell_plan.arcs):
        tables = {edge: {"delay": grid(offset + 100e-12 * number), "slew": grid(50e-12),
                         "energy": grid(1e-15)}
                  for edge, offset in (("rise", 400e-12), ("fall", 600e-12))}
        arcs.append({"input": arc.input, "output": arc.output, "sense": arc.sense,
                     "when": arc.when, "tables": tables})
    return {
        "name": name, "corner": CORNER, "levels": {"VDDL": 1.2, "VDDH": 3.3, "VSS": 0.0},
        "slews": SLEWS, "loads": LOADS, "inputs": cell_plan.inputs,
        "outputs": cell_plan.outputs, "supplies": cell_plan.supplies,
        "functions": cell_plan.functions, "buses": cell_plan.buses, "arcs": arcs,
        "capacitance": {pin: {"rise": 2e-15, "fall": 3e-15} for pin in cell_plan.inputs},
        "leakage": [{"state": state, "power": {supply: power for supply, power in
                                               (("VDDL", 1e-11 * (index + 1)), ("VDDH", 2e-12))
                                               if supply in cell_plan.supplies}}
                    for index, state in enumerate(cell_plan.states)],
    }


@pytest.fixture
def library(tmp_path):
    names = ["lsup_x1", "lsdn_x1", "iso_lo_x1", "chan_col8"]
    text = liberty.library("uglift_k10_tt", [data(name) for name in names],
                           {name: 52.416 for name in names}, "a test")
    path = tmp_path / "uglift_k10_tt.lib"
    path.write_text(text)
    return path


def test_attributes_of_shifters_and_clamps(library):
    text = library.read_text()
    lsup = text[text.index("cell (lsup_x1)"):text.index("cell (lsdn_x1)")]
    assert "level_shifter_type : LH;" in lsup
    assert "input_voltage_range (1.2, 1.2);" in lsup
    assert "output_voltage_range (3.3, 3.3);" in lsup
    lsdn = text[text.index("cell (lsdn_x1)"):text.index("cell (iso_lo_x1)")]
    assert "level_shifter_type : HL;" in lsdn
    iso = text[text.index("cell (iso_lo_x1)"):text.index("cell (chan_col8)")]
    assert "is_isolation_cell : true;" in iso
    assert iso.count("isolation_cell_enable_pin : true;") == 1
    assert 'when : "!ISO";' in iso
    chan = text[text.index("cell (chan_col8)"):]
    assert "bus (ISO) {" in chan and chan.count("level_shifter_enable_pin : true;") == 8


def test_iso_cell_has_no_vddh(library):
    text = library.read_text()
    iso = text[text.index("cell (iso_lo_x1)"):text.index("cell (chan_col8)")]
    assert iso.count("pg_pin (") == 2 and "pg_pin (VDDL)" in iso and "pg_pin (VSS)" in iso
    assert "VDDH" not in iso
    chan = text[text.index("cell (chan_col8)"):]
    assert "pg_pin (VDDH)" in chan


def test_leakage_on_a_missing_supply_is_refused():
    cell = data("iso_lo_x1")
    cell["leakage"][0]["power"]["VDDH"] = 2e-12
    with pytest.raises(liberty.LibertyError, match="iso_lo_x1: leakage on VDDH, which is no pg_pin"):
        liberty.library("uglift_k10_tt", [cell], {"iso_lo_x1": 18.144}, "a test")


def test_leakage_by_state_and_supply(library):
    text = library.read_text()
    lsup = text[text.index("cell (lsup_x1)"):text.index("cell (lsdn_x1)")]
    assert lsup.count("leakage_power ()") == 4
    assert "cell_leakage_power : 17;" in lsup        # mean of 12 and 22 pW


def test_reader_gives_the_written_tables(library):
    found = liberty.delays(library, "iso_lo_x1")
    assert set(found) == {("A", "X"), ("ISO", "X")}
    slews, loads = found[("A", "X")]["index"]
    assert slews == [0.02, 0.1, 1.0] and loads == [0.001, 0.01, 0.1]
    assert found[("A", "X")]["rise"][1][1] == pytest.approx(0.411)
    assert found[("ISO", "X")]["fall"][1][1] == pytest.approx(0.711)


def test_reader_reads_bus_bits(library):
    found = liberty.delays(library, "chan_col8")
    assert len(found) == 16 and ("ISO[7]", "X[7]") in found


def test_verilog_takes_the_named_entry(library, tmp_path):
    path = verilog.write("iso_lo_x1", tmp_path / "iso_lo_x1.v", library)
    text = path.read_text()
    assert "uglift_k10_tt.lib" in text
    assert "(A => X) = (0.411, 0.611);" in text
    assert "(ISO => X) = (0.511, 0.711);" in text
    assert "VDDH" not in text and "inout  VDDL;" in text


def test_verilog_refuses_a_library_without_the_entry(tmp_path):
    names = ["lsup_x1"]
    cell = data("lsup_x1")
    cell["slews"] = [0.02e-9, 0.2e-9, 1e-9]
    path = tmp_path / "shifted.lib"
    path.write_text(liberty.library("shifted", [cell], {"lsup_x1": 52.416}, "a test"))
    with pytest.raises(ValueError, match="no table entry"):
        verilog.write(names[0], tmp_path / "lsup_x1.v", path)


def test_reader_refuses_missing_cell_and_garbled_text(library, tmp_path):
    with pytest.raises(liberty.LibertyError, match="no cell nocell"):
        liberty.delays(library, "nocell")
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(library.read_text().replace("cell_rise (", "cell_rise (( ", 1))
    with pytest.raises(liberty.LibertyError):
        liberty.delays(garbled, "lsup_x1")
    cut = tmp_path / "cut.lib"
    cut.write_text(library.read_text()[:-3])
    with pytest.raises(liberty.LibertyError, match="ends inside"):
        liberty.delays(cut, "lsup_x1")


def test_writer_refuses_mixed_grids():
    first, second = data("lsup_x1"), data("lsdn_x1")
    second["loads"] = LOADS[:2]
    with pytest.raises(liberty.LibertyError, match="another grid"):
        liberty.library("mixed", [first, second], {"lsup_x1": 1, "lsdn_x1": 1}, "a test")


# --------------------------------------------------------------
# library header, tables and conditions
# --------------------------------------------------------------

def test_nominal_voltage_is_the_core_supply(library):
    text = library.read_text()
    assert "nom_voltage : 1.2;" in text
    assert "voltage_map (VDDL, 1.2);" in text and "voltage_map (VDDH, 3.3);" in text


def test_every_row_of_a_table_is_written(library):
    found = liberty.delays(library, "lsup_x1")[("A", "X")]
    for edge, base in (("rise", 400e-12), ("fall", 600e-12)):
        wanted = [[value * 1e9 for value in line] for line in grid(base)]
        assert len(found[edge]) == len(SLEWS)
        for written, expected in zip(found[edge], wanted):
            assert written == pytest.approx(expected, rel=1e-6)


def test_bus_type_of_eight_bits(library):
    text = library.read_text()
    block = text[text.index("type (bus8)"):]
    block = block[:block.index("}")]
    assert "bit_width : 8;" in block
    assert "bit_from : 7;" in block and "bit_to : 0;" in block


def test_input_transition_limit_in_ns(library):
    text = library.read_text()
    lsup = text[text.index("cell (lsup_x1)"):text.index("cell (lsdn_x1)")]
    assert "max_transition : 1;" in lsup
    assert "default_max_transition : 1;" in text


@pytest.mark.parametrize("when, condition", [
    ("!ISO", "ISO == 1'b0"),
    ("A", "A == 1'b1"),
    ("A & !EN", "A == 1'b1 && EN == 1'b0"),
])
def test_sdf_condition(when, condition):
    assert liberty.sdf(when) == condition


def test_conditional_arc_carries_its_sdf_condition(library):
    text = library.read_text()
    iso = text[text.index("cell (iso_lo_x1)"):text.index("cell (chan_col8)")]
    assert "sdf_cond : \"ISO == 1'b0\";" in iso
    assert "sdf_cond : \"A == 1'b1\";" in iso


def test_mixed_domain_cell_is_refused():
    cell = data("lsup_x1")
    cell["inputs"] = {"A": "VDDL", "B": "VDDH"}
    with pytest.raises(liberty.LibertyError, match="lsup_x1: inputs in"):
        liberty.kind_of(cell)
