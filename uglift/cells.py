# ==============================================================
# cells.py  Cell table: topology, pins and device sizes
# ==============================================================
"""The cell table.

Sizes are integer nanometres.  ``w`` is the total width of a device
and ``nf`` its finger count, as in the kit's models.  ``high`` marks a
gate that can see more than 1.2 V, which sets the least length of a
thick-oxide device.  Net names in lower case are internal.
"""

# --------------------------------------------------------------
# topologies
# --------------------------------------------------------------

# Terminal order is drain, gate, source, bulk, as in the kit's symbols.
TOPOLOGIES = {
    "lsup": {
        "ports": ["A", "X", "VDDL", "VDDH", "VSS"],
        "inputs": {"A": "VDDL"},
        "outputs": {"X": "VDDH"},
        "function": {"X": "A"},
        "frame": "shifter",
        "devices": {
            # input inverter
            "MNI": ("sg13_lv_nmos", "an", "A", "VSS", "VSS"),
            "MPI": ("sg13_lv_pmos", "an", "A", "VDDL", "VDDL"),
            # latch pull-downs
            "MN1": ("sg13_hv_nmos", "qn", "A", "VSS", "VSS"),
            "MN2": ("sg13_hv_nmos", "q", "an", "VSS", "VSS"),
            # cross-coupled latch
            "MP1": ("sg13_hv_pmos", "qn", "q", "VDDH", "VDDH"),
            "MP2": ("sg13_hv_pmos", "q", "qn", "VDDH", "VDDH"),
            # output inverter
            "MNO": ("sg13_hv_nmos", "X", "qn", "VSS", "VSS"),
            "MPO": ("sg13_hv_pmos", "X", "qn", "VDDH", "VDDH"),
        },
    },
    "lsdn": {
        "ports": ["A", "X", "VDDL", "VDDH", "VSS"],
        "inputs": {"A": "VDDH"},
        "outputs": {"X": "VDDL"},
        "function": {"X": "A"},
        "frame": "shifter",
        "devices": {
            # thick input inverter on VDDL, its PMOS body on VDDL
            "MNH": ("sg13_hv_nmos", "an", "A", "VSS", "VSS"),
            "MPH": ("sg13_hv_pmos", "an", "A", "VDDL", "VDDL"),
            # output inverter
            "MNO": ("sg13_lv_nmos", "X", "an", "VSS", "VSS"),
            "MPO": ("sg13_lv_pmos", "X", "an", "VDDL", "VDDL"),
        },
    },
    "iso_lo": {
        "ports": ["A", "ISO", "X", "VDDL", "VDDH", "VSS"],
        "inputs": {"A": "VDDL", "ISO": "VDDL"},
        "outputs": {"X": "VDDL"},
        "function": {"X": "A & !ISO"},
        "clamp": {"ISO": 1},
        "frame": "iso",
        "devices": {
            # ISO inverter
            "MNI": ("sg13_lv_nmos", "isob", "ISO", "VSS", "VSS"),
            "MPI": ("sg13_lv_pmos", "isob", "ISO", "VDDL", "VDDL"),
            # NAND2 of A and isob
            "MNA": ("sg13_lv_nmos", "ns", "A", "VSS", "VSS"),
            "MNB": ("sg13_lv_nmos", "y", "isob", "ns", "VSS"),
            "MPA": ("sg13_lv_pmos", "y", "A", "VDDL", "VDDL"),
            "MPB": ("sg13_lv_pmos", "y", "isob", "VDDL", "VDDL"),
            # output inverter
            "MNO": ("sg13_lv_nmos", "X", "y", "VSS", "VSS"),
            "MPO": ("sg13_lv_pmos", "X", "y", "VDDL", "VDDL"),
        },
    },
}

# --------------------------------------------------------------
# cells
# --------------------------------------------------------------

CELLS = {
    "lsup_x1": {
        "topology": "lsup",
        "sizes": {
            "MNI": {"w": 500, "l": 130, "nf": 1, "high": False},
            "MPI": {"w": 1000, "l": 130, "nf": 1, "high": False},
            "MN1": {"w": 2000, "l": 450, "nf": 1, "high": False},
            "MN2": {"w": 2000, "l": 450, "nf": 1, "high": False},
            "MP1": {"w": 300, "l": 500, "nf": 1, "high": True},
            "MP2": {"w": 300, "l": 500, "nf": 1, "high": True},
            "MNO": {"w": 1000, "l": 600, "nf": 1, "high": True},
            "MPO": {"w": 2000, "l": 500, "nf": 1, "high": True},
        },
    },
    "lsdn_x1": {
        "topology": "lsdn",
        "sizes": {
            "MNH": {"w": 500, "l": 600, "nf": 1, "high": True},
            "MPH": {"w": 1000, "l": 500, "nf": 1, "high": True},
            "MNO": {"w": 500, "l": 130, "nf": 1, "high": False},
            "MPO": {"w": 1000, "l": 130, "nf": 1, "high": False},
        },
    },
    "iso_lo_x1": {
        "topology": "iso_lo",
        "sizes": {
            "MNI": {"w": 740, "l": 130, "nf": 1, "high": False},
            "MPI": {"w": 1000, "l": 130, "nf": 1, "high": False},
            "MNA": {"w": 740, "l": 130, "nf": 1, "high": False},
            "MNB": {"w": 740, "l": 130, "nf": 1, "high": False},
            "MPA": {"w": 1000, "l": 130, "nf": 1, "high": False},
            "MPB": {"w": 1000, "l": 130, "nf": 1, "high": False},
            "MNO": {"w": 740, "l": 130, "nf": 1, "high": False},
            "MPO": {"w": 1120, "l": 130, "nf": 1, "high": False},
        },
    },
}


def cell(name):
    """Return the table entry of a cell merged with its topology."""
    if name not in CELLS:
        known = ", ".join(sorted(CELLS))
        raise KeyError(f"unknown cell '{name}' (known cells: {known})")
    entry = CELLS[name]
    topology = TOPOLOGIES[entry["topology"]]
    devices = {}
    for device, (model, d, g, s, b) in topology["devices"].items():
        size = entry["sizes"][device]
        devices[device] = {"model": model, "d": d, "g": g, "s": s, "b": b, **size}
    return {
        "name": name,
        "topology": entry["topology"],
        "ports": list(topology["ports"]),
        "inputs": dict(topology["inputs"]),
        "outputs": dict(topology["outputs"]),
        "function": dict(topology["function"]),
        "clamp": dict(topology.get("clamp", {})),
        "frame": topology["frame"],
        "devices": devices,
    }


# --------------------------------------------------------------
# arrays
# --------------------------------------------------------------

# Rows are listed from the bottom edge up.  A join names the pin of a
# lower row that meets a pin of the row above on one track, and the
# internal net that the two become.  Every build assembles every array
# and checks its abutment, but only a signed array is extracted,
# characterised and signed off: lsup_x1_col8 and iso_lo_x1_col8 show no
# junction that chan_col8 does not.
ARRAYS = {
    "lsup_x1_col8":   {"rows": ["lsup_x1"], "count": 8, "joins": [], "signed": False},
    "lsdn_x1_col8":   {"rows": ["lsdn_x1"], "count": 8, "joins": [], "signed": True},
    "iso_lo_x1_col8": {"rows": ["iso_lo_x1"], "count": 8, "joins": [], "signed": False},
    "chan_col8": {
        "rows": ["lsup_x1", "iso_lo_x1"],
        "count": 8,
        "joins": [(("lsup_x1", "A"), ("iso_lo_x1", "X"), "xi")],
        "signed": True,
    },
}

# cells and arrays of the signed-off library
LIBRARY = list(CELLS) + [name for name, entry in ARRAYS.items() if entry["signed"]]

SUPPLIES = ["VDDL", "VDDH", "VSS"]


def array(name):
    """Return an array's rows, bus ports and the net of every slice pin.

    ``nets[row][port]`` is the array net of a slice port, a bus name for
    signals and the supply itself for supplies.  Ports list the signal
    buses from the top row down, then the supplies."""
    if name not in ARRAYS:
        known = ", ".join(sorted(ARRAYS))
        raise KeyError(f"unknown array '{name}' (known arrays: {known})")
    entry = ARRAYS[name]
    rows = [cell(slice_name) for slice_name in entry["rows"]]
    joined = {}
    for (lower, lower_pin), (upper, upper_pin), net in entry["joins"]:
        for slice_name, pin in ((lower, lower_pin), (upper, upper_pin)):
            if slice_name not in entry["rows"]:
                raise KeyError(f"{name}: join names {slice_name}, which is not a row")
            joined[(slice_name, pin)] = net

    nets = []
    ports, inputs, outputs = [], {}, {}
    for row in reversed(rows):
        names = {}
        for port in row["ports"]:
            if port in SUPPLIES:
                names[port] = port
            elif (row["name"], port) in joined:
                names[port] = joined[(row["name"], port)]
            else:
                if port in ports:
                    raise KeyError(f"{name}: two rows leave port {port} unjoined")
                ports.append(port)
                names[port] = port
                if port in row["inputs"]:
                    inputs[port] = row["inputs"][port]
                else:
                    outputs[port] = row["outputs"][port]
        nets.insert(0, names)
    supplies = [net for net in SUPPLIES if any(net in row["ports"] for row in rows)]
    return {
        "name": name,
        "rows": rows,
        "count": entry["count"],
        "nets": nets,
        "internal": sorted(set(joined.values())),
        "buses": ports,
        "ports": [f"{port}[{bit}]" for port in ports for bit in range(entry["count"])] + supplies,
        "inputs": inputs,
        "outputs": outputs,
        "supplies": supplies,
    }


def entry(name):
    """The table entry of a cell or an array."""
    if name in ARRAYS:
        return array(name)
    return cell(name)
