# ==============================================================
# test_schematic.py  Schematic netlist against the cell table
# ==============================================================

import pytest

from uglift import cells, schematic

SLICES = ["lsup_x1", "lsdn_x1", "iso_lo_x1"]


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    folder = tmp_path_factory.mktemp("schematic")
    return {name: schematic.netlist(name, folder) for name in SLICES}


@pytest.mark.parametrize("cell_name", SLICES)
def test_devices_match_table(netlists, cell_name):
    ports, devices = schematic.read_subckt(netlists[cell_name], cell_name)
    found = {
        name: (device["model"], *device["nets"],
               schematic.nanometres(device["params"]["w"]),
               schematic.nanometres(device["params"]["l"]),
               int(device["params"]["ng"]))
        for name, device in devices.items()
    }
    table = cells.cell(cell_name)
    expected = {
        name: (device["model"], device["d"], device["g"], device["s"], device["b"],
               device["w"], device["l"], device["nf"])
        for name, device in table["devices"].items()
    }

    assert ports == table["ports"]
    assert found == expected
    assert schematic.compare_with_table(cell_name, netlists[cell_name]) == []


def test_unused_vddh_stays_a_port(netlists):
    ports, devices = schematic.read_subckt(netlists["lsdn_x1"], "lsdn_x1")

    assert "VDDH" in ports
    assert all("VDDH" not in device["nets"] for device in devices.values())


def test_iso_cell_has_no_vddh(netlists):
    ports, devices = schematic.read_subckt(netlists["iso_lo_x1"], "iso_lo_x1")

    assert ports == ["A", "ISO", "X", "VDDL", "VSS"]
    assert devices["MNC"]["nets"] == ["VSS", "ns", "VSS", "VSS"]
    assert devices["MPC"]["nets"] == ["VDDL", "ns", "VDDL", "VDDL"]


def test_unknown_cell(tmp_path):
    with pytest.raises(KeyError, match="unknown cell 'nocell'"):
        schematic.netlist("nocell", tmp_path)


def test_tampered_width(netlists, monkeypatch):
    monkeypatch.setitem(cells.CELLS["lsup_x1"]["sizes"]["MN1"], "w", 2500)

    differences = schematic.compare_with_table("lsup_x1", netlists["lsup_x1"])

    assert differences == ["MN1 w is 2000 nm, table has 2500 nm"]
