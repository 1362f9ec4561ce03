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
        "frame": topology["frame"],
        "devices": devices,
    }
