# ==============================================================
# test_schematic.py  Schematic netlist against the cell table
# ==============================================================

import pytest

from uglift import cells, schematic


@pytest.fixture(scope="module")
def lsup_x1(tmp_path_factory):
    return schematic.netlist("lsup_x1", tmp_path_factory.mktemp("schematic"))


def test_devices_match_table(lsup_x1):
    ports, devices = schematic.read_subckt(lsup_x1, "lsup_x1")
    found = {
        name: (device["model"], *device["nets"],
               schematic.nanometres(device["params"]["w"]),
               schematic.nanometres(device["params"]["l"]),
               int(device["params"]["ng"]))
        for name, device in devices.items()
    }
    table = cells.cell("lsup_x1")
    expected = {
        name: (device["model"], device["d"], device["g"], device["s"], device["b"],
               device["w"], device["l"], device["nf"])
        for name, device in table["devices"].items()
    }

    assert ports == table["ports"]
    assert found == expected
    assert schematic.compare_with_table("lsup_x1", lsup_x1) == []


def test_unknown_cell(tmp_path):
    with pytest.raises(KeyError, match="unknown cell 'nocell'"):
        schematic.netlist("nocell", tmp_path)


def test_tampered_width(lsup_x1, monkeypatch):
    monkeypatch.setitem(cells.CELLS["lsup_x1"]["sizes"]["MN1"], "w", 2500)

    differences = schematic.compare_with_table("lsup_x1", lsup_x1)

    assert differences == ["MN1 w is 2000 nm, table has 2500 nm"]
