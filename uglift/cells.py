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
            # input load on an: takes the input inverter's Miller kick
            "MCA": ("sg13_lv_nmos", "VSS", "an", "VSS", "VSS"),
            # latch pull-downs, driven at their sources: the gates stay on
            # VDDL, so an input edge pushes no gate-drain charge into q or qn
            "MN1": ("sg13_hv_nmos", "qn", "VDDL", "an", "VSS"),
            "MN2": ("sg13_hv_nmos", "q", "VDDL", "A", "VSS"),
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
            # set from A, and reset through a pass device whose gate stays
            # on VDDL, which stops b near VDDL - Vt as A rises
            "MNH": ("sg13_hv_nmos", "an", "A", "VSS", "VSS"),
            "MNP": ("sg13_hv_nmos", "b", "VDDL", "A", "VSS"),
            # thin cross-coupled latch on VDDL
            "MPL": ("sg13_lv_pmos", "an", "b", "VDDL", "VDDL"),
            "MNL": ("sg13_lv_nmos", "an", "b", "VSS", "VSS"),
            "MPB": ("sg13_lv_pmos", "b", "an", "VDDL", "VDDL"),
            "MNB": ("sg13_lv_nmos", "b", "an", "VSS", "VSS"),
            # output inverter
            "MNO": ("sg13_lv_nmos", "X", "an", "VSS", "VSS"),
            "MPO": ("sg13_lv_pmos", "X", "an", "VDDL", "VDDL"),
        },
    },
    "iso_lo": {
        "ports": ["A", "ISO", "X", "VDDL", "VSS"],
        "inputs": {"A": "VDDL", "ISO": "VDDL"},
        "outputs": {"X": "VDDL"},
        "function": {"X": "A & !ISO"},
        "clamp": {"ISO": 1},
        # With ISO high and A low the stack node ns floats on its two
        # capacitors and drifts to its DC level for over 100 us at 25 C
        # (VDDL 1.6 % over the operating point at 100 us, within 0.1 % at
        # 300 us), so a static hold lasts 300 us.
        "static_hold_us": 300,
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
            # loads on the stack node, one gate under the other: take the
            # kicks of A falling with ISO high, when ns floats, and of ISO
            # falling soon after
            "MNC": ("sg13_lv_nmos", "VSS", "ns", "VSS", "VSS"),
            "MPC": ("sg13_lv_pmos", "VDDL", "ns", "VDDL", "VDDL"),
            # output inverter
            "MNO": ("sg13_lv_nmos", "X", "y", "VSS", "VSS"),
            "MPO": ("sg13_lv_pmos", "X", "y", "VDDL", "VDDL"),
        },
    },
    # One Metal2 wire from edge to edge and no devices.  Its one pin takes
    # the X of a down channel at the bottom edge and carries it to the
    # core at the top edge, so it is an input and has no function.
    "iso_feed": {
        "ports": ["A", "VDDL", "VSS"],
        "inputs": {"A": "VDDL"},
        "outputs": {},
        "function": {},
        "frame": "iso",
        "devices": {},
    },
    "lsstk_n2": {
        "ports": ["A", "XH", "VDDL", "VDDH", "VSS", "VP1", "VN1", "VP2", "VN2"],
        "inputs": {"A": "VDDL"},
        "outputs": {"XH": "VDDH"},
        "function": {"XH": "A"},
        "shared": ["VP1", "VN1", "VP2", "VN2"],
        "frame": "stack",
        "pairs": 2,
        # Taps as shares of VDDH, where lsstk_bias_n2 puts them, for the
        # benches and sign-off of a slice on its own.  XH falls past VN2
        # within nanoseconds and then creeps towards VP2 for microseconds,
        # so VN2 is its low rail for timing and a low XH may lie anywhere
        # down to VP2.  The slow rise of XH into the largest load sets the
        # settling time.
        "taps": {"VP1": 0.290, "VN1": 0.403, "VP2": 0.626, "VN2": 0.714},
        "low": {"XH": "VN2"},
        "floor": {"XH": "VP2"},
        "settle_ns": 2000,
        # After A rises, the inner nodes take tens of microseconds to reach
        # their DC levels, so a static hold lasts 100 us.
        "static_hold_us": 100,
        "stack": ["MN1A", "MP1A", "MN2A", "MP2A", "MPLA", "MPLC", "MPKA",
                  "MN1B", "MP1B", "MN2B", "MP2B", "MPLB", "MPLD", "MPKB"],
        "devices": {
            # input inverter, its output loaded against the kick of A
            "MPI": ("sg13_lv_pmos", "AN", "A", "VDDL", "VDDL"),
            "MNI": ("sg13_lv_nmos", "AN", "A", "VSS", "VSS"),
            "MCAN": ("sg13_lv_nmos", "VSS", "AN", "VSS", "VSS"),
            # branch A: gated by A, drives XHB
            "MNRA": ("sg13_lv_nmos", "RA", "VDDL", "VSS", "VSS"),
            "MN0A": ("sg13_lv_nmos", "N1A", "A", "RA", "VSS"),
            "MN1A": ("sg13_lv_nmos", "M1A", "VN1", "N1A", "VSS"),
            "MP1A": ("sg13_lv_pmos", "M1A", "VP1", "N2A", "VP2"),
            "MN2A": ("sg13_lv_nmos", "M2A", "VN2", "N2A", "VN1"),
            "MP2A": ("sg13_lv_pmos", "M2A", "VP2", "XHB", "VDDH"),
            "MPLA": ("sg13_lv_pmos", "XHB", "XH", "LA", "VDDH"),
            "MPLC": ("sg13_lv_pmos", "LA", "XH", "VDDH", "VDDH"),
            "MPKA": ("sg13_lv_pmos", "XHB", "XHB", "VN2", "VDDH"),
            # branch B: gated by AN, drives XH
            "MNRB": ("sg13_lv_nmos", "RB", "VDDL", "VSS", "VSS"),
            "MN0B": ("sg13_lv_nmos", "N1B", "AN", "RB", "VSS"),
            "MN1B": ("sg13_lv_nmos", "M1B", "VN1", "N1B", "VSS"),
            "MP1B": ("sg13_lv_pmos", "M1B", "VP1", "N2B", "VP2"),
            "MN2B": ("sg13_lv_nmos", "M2B", "VN2", "N2B", "VN1"),
            "MP2B": ("sg13_lv_pmos", "M2B", "VP2", "XH", "VDDH"),
            "MPLB": ("sg13_lv_pmos", "XH", "XHB", "LB", "VDDH"),
            "MPLD": ("sg13_lv_pmos", "LB", "XHB", "VDDH", "VDDH"),
            "MPKB": ("sg13_lv_pmos", "XH", "XH", "VN2", "VDDH"),
            # tap decoupling, each tap to both rails
            "MCP1S": ("sg13_lv_nmos", "VSS", "VP1", "VSS", "VSS"),
            "MCP1H": ("sg13_hv_pmos", "VDDH", "VP1", "VDDH", "VDDH"),
            "MCN1S": ("sg13_hv_nmos", "VSS", "VN1", "VSS", "VSS"),
            "MCN1H": ("sg13_hv_pmos", "VDDH", "VN1", "VDDH", "VDDH"),
            "MCP2S": ("sg13_hv_nmos", "VSS", "VP2", "VSS", "VSS"),
            "MCP2H": ("sg13_hv_pmos", "VDDH", "VP2", "VDDH", "VDDH"),
            "MCN2S": ("sg13_hv_nmos", "VSS", "VN2", "VSS", "VSS"),
            "MCN2H": ("sg13_lv_pmos", "VDDH", "VN2", "VDDH", "VDDH"),
        },
    },
    "lsstk_bias_n2": {
        "ports": ["VDDL", "VDDH", "VSS", "VP1", "VN1", "VP2", "VN2"],
        "inputs": {},
        "outputs": {},
        "function": {},
        "shared": ["VP1", "VN1", "VP2", "VN2"],
        "frame": "stack",
        "pairs": 2,
        # the taps it makes, nominally; no bench holds them
        "taps": {"VP1": 0.290, "VN1": 0.403, "VP2": 0.626, "VN2": 0.714},
        "makes_taps": True,
        "stack": ["MD1", "MD2", "MD3", "MD4", "MD5", "MD6", "MD7", "MD8", "MD9", "MD10"],
        "devices": {
            # diode chain from VSS up to VDDH, each in its own NWell
            "MD1": ("sg13_lv_pmos", "VSS", "VSS", "J1", "J1"),
            "MD2": ("sg13_lv_pmos", "J1", "J1", "J2", "J2"),
            "MD3": ("sg13_lv_pmos", "J2", "J2", "VP1", "VP1"),
            "MD4": ("sg13_lv_pmos", "VP1", "VP1", "VN1", "VN1"),
            "MD5": ("sg13_lv_pmos", "VN1", "VN1", "J5", "J5"),
            "MD6": ("sg13_lv_pmos", "J5", "J5", "VP2", "VP2"),
            "MD7": ("sg13_lv_pmos", "VP2", "VP2", "VN2", "VN2"),
            "MD8": ("sg13_lv_pmos", "VN2", "VN2", "J8", "J8"),
            "MD9": ("sg13_lv_pmos", "J8", "J8", "J9", "J9"),
            "MD10": ("sg13_lv_pmos", "J9", "J9", "VDDH", "VDDH"),
            # segment capacitors, gate on the lower node
            "MC1": ("sg13_lv_pmos", "VP1", "VSS", "VP1", "VP1"),
            "MC2": ("sg13_lv_pmos", "VN1", "VP1", "VN1", "VN1"),
            "MC3": ("sg13_lv_pmos", "VP2", "VN1", "VP2", "VP2"),
            "MC4": ("sg13_lv_pmos", "VN2", "VP2", "VN2", "VN2"),
            "MC5": ("sg13_lv_pmos", "VDDH", "VN2", "VDDH", "VDDH"),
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
            "MNI": {"w": 1000, "l": 130, "nf": 2, "high": False},
            "MPI": {"w": 1000, "l": 130, "nf": 1, "high": False},
            "MCA": {"w": 1000, "l": 500, "nf": 2, "high": False},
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
            "MNH": {"w": 1500, "l": 600, "nf": 1, "high": True},
            "MNP": {"w": 2000, "l": 600, "nf": 2, "high": False},
            "MPL": {"w": 800, "l": 130, "nf": 1, "high": False},
            "MNL": {"w": 1000, "l": 130, "nf": 2, "high": False},
            "MPB": {"w": 300, "l": 500, "nf": 1, "high": False},
            "MNB": {"w": 500, "l": 130, "nf": 1, "high": False},
            "MNO": {"w": 500, "l": 130, "nf": 1, "high": False},
            "MPO": {"w": 1000, "l": 130, "nf": 1, "high": False},
        },
    },
    "iso_lo_x1": {
        "topology": "iso_lo",
        "sizes": {
            "MNI": {"w": 500, "l": 130, "nf": 1, "high": False},
            "MPI": {"w": 1000, "l": 130, "nf": 1, "high": False},
            "MNA": {"w": 740, "l": 130, "nf": 1, "high": False},
            "MNB": {"w": 740, "l": 130, "nf": 1, "high": False},
            "MPA": {"w": 1000, "l": 130, "nf": 1, "high": False},
            "MPB": {"w": 1000, "l": 130, "nf": 1, "high": False},
            "MNC": {"w": 740, "l": 500, "nf": 1, "high": False},
            "MPC": {"w": 1120, "l": 500, "nf": 1, "high": False},
            "MNO": {"w": 740, "l": 130, "nf": 1, "high": False},
            "MPO": {"w": 1120, "l": 130, "nf": 1, "high": False},
        },
    },
    "iso_feed": {"topology": "iso_feed", "sizes": {}},

    "lsstk_n2": {
        "topology": "lsstk_n2",
        "sizes": {
            "MPI": {"w": 600, "l": 130, "nf": 1, "high": False},
            "MNI": {"w": 300, "l": 130, "nf": 1, "high": False},
            "MCAN": {"w": 1000, "l": 1000, "nf": 1, "high": False},
            "MNRA": {"w": 300, "l": 2000, "nf": 1, "high": False},
            "MN0A": {"w": 300, "l": 130, "nf": 1, "high": False},
            "MN1A": {"w": 2000, "l": 130, "nf": 1, "high": False},
            "MP1A": {"w": 2000, "l": 130, "nf": 1, "high": False},
            "MN2A": {"w": 2000, "l": 130, "nf": 1, "high": False},
            "MP2A": {"w": 2000, "l": 130, "nf": 1, "high": False},
            "MPLA": {"w": 300, "l": 2000, "nf": 1, "high": False},
            "MPLC": {"w": 300, "l": 2000, "nf": 1, "high": False},
            "MPKA": {"w": 300, "l": 130, "nf": 1, "high": False},
            "MNRB": {"w": 300, "l": 2000, "nf": 1, "high": False},
            "MN0B": {"w": 300, "l": 130, "nf": 1, "high": False},
            "MN1B": {"w": 2000, "l": 130, "nf": 1, "high": False},
            "MP1B": {"w": 2000, "l": 130, "nf": 1, "high": False},
            "MN2B": {"w": 2000, "l": 130, "nf": 1, "high": False},
            "MP2B": {"w": 2000, "l": 130, "nf": 1, "high": False},
            "MPLB": {"w": 300, "l": 2000, "nf": 1, "high": False},
            "MPLD": {"w": 300, "l": 2000, "nf": 1, "high": False},
            "MPKB": {"w": 300, "l": 130, "nf": 1, "high": False},
            "MCP1S": {"w": 2280, "l": 3000, "nf": 1, "high": False},
            "MCP1H": {"w": 2670, "l": 3000, "nf": 1, "high": True},
            "MCN1S": {"w": 9500, "l": 3000, "nf": 1, "high": True},
            "MCN1H": {"w": 5530, "l": 3000, "nf": 1, "high": True},
            "MCP2S": {"w": 4510, "l": 3000, "nf": 1, "high": True},
            "MCP2H": {"w": 9770, "l": 3000, "nf": 1, "high": True},
            "MCN2S": {"w": 2670, "l": 3000, "nf": 1, "high": True},
            "MCN2H": {"w": 2890, "l": 3000, "nf": 1, "high": False},
        },
    },
    "lsstk_bias_n2": {
        "topology": "lsstk_bias_n2",
        "sizes": {
            "MD1": {"w": 2720, "l": 1000, "nf": 1, "high": False},
            "MD2": {"w": 2720, "l": 1000, "nf": 1, "high": False},
            "MD3": {"w": 2720, "l": 1000, "nf": 1, "high": False},
            "MD4": {"w": 780, "l": 1000, "nf": 1, "high": False},
            "MD5": {"w": 870, "l": 1000, "nf": 1, "high": False},
            "MD6": {"w": 870, "l": 1000, "nf": 1, "high": False},
            "MD7": {"w": 5680, "l": 1000, "nf": 2, "high": False},
            "MD8": {"w": 3040, "l": 1000, "nf": 1, "high": False},
            "MD9": {"w": 3040, "l": 1000, "nf": 1, "high": False},
            "MD10": {"w": 3040, "l": 1000, "nf": 1, "high": False},
            "MC1": {"w": 1000, "l": 2500, "nf": 1, "high": False},
            "MC2": {"w": 2000, "l": 3000, "nf": 1, "high": False},
            "MC3": {"w": 1300, "l": 2500, "nf": 1, "high": False},
            "MC4": {"w": 3330, "l": 3000, "nf": 1, "high": False},
            "MC5": {"w": 1000, "l": 2500, "nf": 1, "high": False},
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
        "shared": list(topology.get("shared", [])),
        "taps": dict(topology.get("taps", {})),
        "makes_taps": topology.get("makes_taps", False),
        "low": dict(topology.get("low", {})),
        "floor": dict(topology.get("floor", {})),
        "settle_ns": topology.get("settle_ns"),
        "static_hold_us": topology.get("static_hold_us", 0),
        "pairs": topology.get("pairs"),
        "stack": list(topology.get("stack", [])),
        "frame": topology["frame"],
        "devices": devices,
    }


# --------------------------------------------------------------
# arrays
# --------------------------------------------------------------

# Rows are listed from the bottom edge up, each as its slices from left
# to right, and every row holds as many slices of one frame.  A join
# names the pin of a lower row that meets a pin of the row above on one
# track, and the internal net that the two become; with None for the
# net, the upper slice is a feed-through whose pin carries the lower
# pin's net on to the array's edge.  Names give a slice's pins the buses
# of their own that a column of both directions needs, because a bus
# keeps one domain and one direction.  Every build assembles every array
# and checks its abutment, but only a signed array is extracted,
# characterised and signed off: lsup_x1_col8 and iso_lo_x1_col8 show no
# junction that chan_col8 does not, and lsdn_x1_col8 none that
# mixed_col does not.
CHANNELS = {"U": ("lsup_x1", "iso_lo_x1"), "D": ("lsdn_x1", "iso_feed")}
ISO_JOINS = [(("lsup_x1", "A"), ("iso_lo_x1", "X"), "xi"),
             (("lsdn_x1", "X"), ("iso_feed", "A"), None)]
DOWN_NAMES = {"lsdn_x1": {"A": "A_DN", "X": "X_DN"}}


def column_entry(channels, iso=False, signed=False):
    """The array entry of a channel map: U for lsup_x1 and D for lsdn_x1,
    with iso_lo_x1 and iso_feed above them where ISO asks for the iso row.
    The down channels of a map that holds both letters take the buses
    A_DN and X_DN."""
    if not channels:
        raise KeyError("the channel map is empty")
    unknown = sorted(set(channels) - set(CHANNELS))
    if unknown:
        raise KeyError(f"channel map '{channels}' holds {', '.join(repr(letter) for letter in unknown)}, "
                       f"where only {' and '.join(CHANNELS)} are known")
    rows = [[CHANNELS[letter][0] for letter in channels]]
    joins = []
    if iso:
        rows.append([CHANNELS[letter][1] for letter in channels])
        joins = [join for join in ISO_JOINS if join[0][0] in rows[0]]
    names = DOWN_NAMES if len(set(channels)) > 1 else {}
    return {"rows": rows, "joins": joins, "names": names, "signed": signed}


ARRAYS = {
    "lsup_x1_col8":   {"rows": [["lsup_x1"] * 8], "joins": [], "signed": False},
    "lsdn_x1_col8":   {"rows": [["lsdn_x1"] * 8], "joins": [], "signed": False},
    "iso_lo_x1_col8": {"rows": [["iso_lo_x1"] * 8], "joins": [], "signed": False},
    "chan_col8": {
        "rows": [["lsup_x1"] * 8, ["iso_lo_x1"] * 8],
        "joins": [(("lsup_x1", "A"), ("iso_lo_x1", "X"), "xi")],
        "signed": True,
    },
    # Both orders of the two core shifters, so every ordered junction of
    # lsup_x1 and lsdn_x1 appears once, with an iso row over both kinds
    # of channel.
    "mixed_col": column_entry("UUDDU", iso=True, signed=True),
    # Its channels share the taps, so a channel's delay depends on how many
    # others switch with it, and no Liberty arc of its own describes it;
    # lsstk_n2 gives a channel's timing.
    "lsstk_n2_col8": {
        "rows": [["lsstk_bias_n2"] + ["lsstk_n2"] * 8],
        "joins": [],
        "signed": True,
        "timed": False,
    },
}

# cells and arrays of the signed-off library, and those of them with
# Liberty timing of their own
LIBRARY = list(CELLS) + [name for name, entry in ARRAYS.items() if entry["signed"]]
TIMED = [name for name in LIBRARY if ARRAYS.get(name, {}).get("timed", True)]

SUPPLIES = ["VDDL", "VDDH", "VSS"]


def register(name, entry):
    """Add an array built on demand, under a name no cell or array has."""
    if name in CELLS or name in ARRAYS:
        raise KeyError(f"'{name}' is already a cell or array of the library")
    ARRAYS[name] = entry


def check_rows(name, rows):
    """Refuse rows that can't be one array: none, an empty row, rows of
    unequal length, or a row of slices from two frames."""
    if not rows:
        raise KeyError(f"{name}: an array needs at least one row of slices")
    for index, row in enumerate(rows):
        if not row:
            raise KeyError(f"{name}: row {index} holds no slice")
    if len({len(row) for row in rows}) != 1:
        raise KeyError(f"{name}: its rows hold {[len(row) for row in rows]} slices, "
                       f"and every row must hold as many")
    for index, row in enumerate(rows):
        frames = {}
        for slice_name in row:
            frames.setdefault(cell(slice_name)["frame"], slice_name)
        if len(frames) > 1:
            found = ", ".join(f"{slice_name} of the {frame} frame" for frame, slice_name in frames.items())
            raise KeyError(f"{name}: row {index} mixes frames ({found}); a row holds slices of one frame")


def array(name):
    """An array's slices, bit ports and the net of every slice pin.

    A position of the rows that holds a signal pin in any row is a
    channel.  Each bus takes its bits from the channels that carry it,
    left to right, so a bus of a column of one kind of channel has the
    channel index as its bit.  ``nets[row][position][port]`` is the
    array net of a slice port: a bit of a bus, an internal bit, a net
    that the row shares (a slice's ``shared`` ports, such as bias taps)
    or a supply.  ``feeds`` lists the (row, position, port) of every
    feed-through pin and ``covered`` the lower pin whose net it carries.
    Ports list the buses from the top row down, bit by bit, then the
    shared nets and the supplies."""
    if name not in ARRAYS:
        known = ", ".join(sorted(ARRAYS))
        raise KeyError(f"unknown array '{name}' (known arrays: {known})")
    entry = ARRAYS[name]
    rows = entry["rows"]
    check_rows(name, rows)
    grid = [[cell(slice_name) for slice_name in row] for row in rows]
    positions = len(rows[0])
    renames = entry.get("names", {})

    joined, passed = {}, {}
    for (lower, lower_pin), (upper, upper_pin), net in entry["joins"]:
        for slice_name in (lower, upper):
            if not any(slice_name in row for row in rows):
                raise KeyError(f"{name}: join names {slice_name}, which is not in a row")
        if net is None:
            passed[(upper, upper_pin)] = (lower, lower_pin)
        else:
            joined[(lower, lower_pin)] = joined[(upper, upper_pin)] = net

    channels = [position for position in range(positions)
                if any(row[position]["inputs"] or row[position]["outputs"] for row in grid)]

    # the bus of every signal pin, and the places each bus is found
    buses_at, feeds = [], []
    places = {}
    for row_index, row in enumerate(grid):
        found_row = []
        for position, table in enumerate(row):
            found = {}
            for port in table["ports"]:
                key = (table["name"], port)
                if port in SUPPLIES or port in table["shared"]:
                    continue
                if key in passed:
                    lower = passed[key]
                    below = grid[row_index - 1][position]["name"] if row_index else None
                    if below != lower[0]:
                        raise KeyError(f"{name}: {table['name']} at position {position} of row "
                                       f"{row_index} feeds {lower[0]} {lower[1]} through, and "
                                       f"{below or 'nothing'} lies under it")
                    feeds.append((row_index, position, port))
                    continue
                bus = joined.get(key) or renames.get(table["name"], {}).get(port, port)
                found[port] = bus
                places.setdefault(bus, set()).add(position)
            found_row.append(found)
        buses_at.append(found_row)
    bits = {bus: sorted(where) for bus, where in places.items()}

    nets = []
    internal, shared = set(), set()
    for row_index, row in enumerate(grid):
        names = []
        for position, table in enumerate(row):
            found = {}
            for port in table["ports"]:
                if port in SUPPLIES:
                    found[port] = port
                elif port in table["shared"]:
                    found[port] = port
                    shared.add(port)
                elif (row_index, position, port) in feeds:
                    lower_pin = passed[(table["name"], port)][1]
                    found[port] = nets[row_index - 1][position][lower_pin]
                else:
                    bus = buses_at[row_index][position][port]
                    found[port] = f"{bus}[{bits[bus].index(position)}]"
                    if (table["name"], port) in joined:
                        internal.add(found[port])
            names.append(found)
        nets.append(names)
    covered = [(row_index - 1, position, passed[(grid[row_index][position]["name"], port)][1])
               for row_index, position, port in feeds]

    # buses from the top row down, each bit once
    buses, inputs, outputs = [], {}, {}
    ports = {}
    for row_index in reversed(range(len(grid))):
        for position, (table, found) in enumerate(zip(grid[row_index], nets[row_index])):
            for port in table["inputs"] | table["outputs"]:
                net = found[port]
                if net in internal or (row_index, position, port) in feeds:
                    continue
                bus = net.split("[")[0]
                domain = table["inputs"].get(port) or table["outputs"][port]
                side = inputs if port in table["inputs"] else outputs
                if side.setdefault(bus, domain) != domain:
                    raise KeyError(f"{name}: bus {bus} is in two domains")
                if bus not in buses:
                    buses.append(bus)
                if net in ports:
                    raise KeyError(f"{name}: two slices drive or take {net}")
                ports[net] = bus
    bits_of = [net for bus in buses for net in sorted(
        (net for net, owner in ports.items() if owner == bus), key=lambda net: int(net.split("[")[1][:-1]))]
    taps = [net for table in grid[0] for net in table["shared"]]
    taps = sorted(set(taps), key=taps.index)
    for bus in buses:
        if bus in inputs and bus in outputs:
            raise KeyError(f"{name}: bus {bus} is both an input and an output")
    supplies = [net for net in SUPPLIES if any(net in table["ports"] for row in grid for table in row)]
    return {
        "name": name,
        "grid": grid,
        "nets": nets,
        "positions": positions,
        "channels": channels,
        "count": len(channels),
        "internal": sorted(internal),
        "feeds": feeds,
        "covered": covered,
        "taps": taps,
        "buses": buses,
        "widths": {bus: sum(1 for owner in ports.values() if owner == bus) for bus in buses},
        "ports": bits_of + taps + supplies,
        "inputs": inputs,
        "outputs": outputs,
        "supplies": supplies,
    }


def entry(name):
    """The table entry of a cell or an array."""
    if name in ARRAYS:
        return array(name)
    return cell(name)
