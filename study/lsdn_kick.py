# ==============================================================
# lsdn_kick.py  Candidate fixes of the an kick of lsdn_x1
# ==============================================================

import json
import sys
import time
from pathlib import Path

from uglift.analysis import edits, stress
from uglift.analysis.edits import HV_NMOS, HV_PMOS, LV_NMOS, LV_PMOS, StudyError, node_minimum
from uglift.analysis.stress import StressError
from uglift.benches import deck, run
from uglift.benches.deck import BenchError
from uglift.characterise import ngspice
from uglift.characterise.compare import table
from uglift.characterise.ngspice import SpiceError
from uglift.characterise.plan import PlanError

CELL = "lsdn_x1"
CORNERS = ("tt", "ss")
# the study keeps the stress bench's source that its document names
STRESS_SOURCE = "buffer"

# delay deck: A low, high and low again behind the bench's driver
DELAY_HOLD_S = 5e-9
DELAY_STATES = ({"A": 0}, {"A": 1}, {"A": 0})
SETTLE_S = 0.5e-9       # cycle window opens this long before the rise of A
STEP_S = 1e-12
DELAY_TIMEOUT_S = 900

# share of VDDL that a held X may miss its level by
LEVEL_SHARE = 0.1

# default gate lengths, um
LENGTH_UM = {HV_NMOS: 0.6, HV_PMOS: 0.5, LV_NMOS: 0.13, LV_PMOS: 0.13}

# Wiring of a net that the extraction does not have is estimated as a
# capacitor to VSS, about what an carries.
NEW_NET_F = "0.6f"


# --------------------------------------------------------------
# devices
# --------------------------------------------------------------

# The study keeps its own table of the devices as the extracted layout
# draws them, because the cell table follows the current schematic.
DRAWN = {
    #       model    drain  gate  source  bulk
    "MNH": (HV_NMOS, "an",  "A",  "VSS",  "VSS"),
    "MPH": (HV_PMOS, "an",  "A",  "VDDL", "VDDL"),
    "MNO": (LV_NMOS, "X",   "an", "VSS",  "VSS"),
    "MPO": (LV_PMOS, "X",   "an", "VDDL", "VDDL"),
}

# Added devices, as instance nets (drain gate source bulk) and model. An
# added device is labelled by its instance name less the leading X.
ADDED = {
    # pass device from A, gate VDDL
    "MNP":  ("b VDDL A VSS",    HV_NMOS),
    # thin latch on an and b
    "MPL":  ("an b VDDL VDDL",  LV_PMOS),
    "MNL":  ("an b VSS VSS",    LV_NMOS),
    "MPB":  ("b an VDDL VDDL",  LV_PMOS),
    "MNB":  ("b an VSS VSS",    LV_NMOS),
    # series pull-up on b, gates an and X
    "MPBA": ("b an s VDDL",     LV_PMOS),
    "MPBX": ("s X VDDL VDDL",   LV_PMOS),
    # keepers on an, gated by X
    "MPK":  ("an X VDDL VDDL",  LV_PMOS),
    "MNK":  ("an X VSS VSS",    LV_NMOS),
    "MNKB": ("k b VSS VSS",     LV_NMOS),
    # thick PMOS cascode from m to an
    "MPC":  ("an VSS m VDDL",   HV_PMOS),
    # half latch on b and its inverter
    "MPKB": ("b bb VDDL VDDL",  LV_PMOS),
    "MN1":  ("bb b VSS VSS",    LV_NMOS),
    "MP1":  ("bb b VDDL VDDL",  LV_PMOS),
}


def size_text(device, model, size):
    width, length = size
    if length == LENGTH_UM[model]:
        return f"{device} {width:g}"
    return f"{device} {width:g}/{length:g}"


def new_device(name, size, nets=None):
    """An added device entry of ADDED, on other nets where given."""
    default, model = ADDED[name]
    return (f"X{name} {nets or default}", model, *size)


def merge(*parts):
    """One candidate from several: its change texts joined, its edits
    gathered kind by kind."""
    texts, changes = [], {}
    for text, part in parts:
        texts.append(text)
        for kind, value in part.items():
            if isinstance(value, dict):
                joint = changes.setdefault(kind, {})
                for key, entry in value.items():
                    if isinstance(entry, dict):
                        joint[key] = {**joint.get(key, {}), **entry}
                    else:
                        joint[key] = entry
            else:
                changes.setdefault(kind, []).extend(value)
    return ", ".join(text for text in texts if text), changes


# --------------------------------------------------------------
# families
# --------------------------------------------------------------

def thick(mnh=None, mph=None):
    """Sizes of the thick inverter; MPH False removes it."""
    parts, changes = [], {"sizes": {}}
    if mnh:
        parts.append(size_text("MNH", HV_NMOS, mnh))
        changes["sizes"]["MNH"] = mnh
    if mph is False:
        parts.append("MPH removed")
        changes["removed"] = ["MPH"]
    elif mph:
        parts.append(size_text("MPH", HV_PMOS, mph))
        changes["sizes"]["MPH"] = mph
    return ", ".join(parts), changes


def output(mno=None, mpo=None, models=None):
    """Sizes and, for the all-thick stage, models of the output inverter."""
    models = models or (LV_NMOS, LV_PMOS)
    parts, changes = [], {"sizes": {}}
    for name, model, size in (("MNO", models[0], mno), ("MPO", models[1], mpo)):
        if size:
            parts.append(("hv " if model in (HV_NMOS, HV_PMOS) else "")
                         + size_text(name, model, size))
            changes["sizes"][name] = size
    if models != (LV_NMOS, LV_PMOS):
        changes["models"] = {"MNO": models[0], "MPO": models[1]}
    return ", ".join(parts), changes


def unwired():
    return "A-an wire moved to VSS", {"moved": [("A an", "A VSS")]}


def capacitor(value):
    return f"C an-VSS {value}", {"passives": [f"Cfix an VSS {value}"]}


def gate_resistor(value, wire_on_gate, devices=("MNH", "MPH")):
    """A series resistor from A to the thick gates (net g), with A's
    extracted wiring moved to g or left on A."""
    changes = {"nets": {name: {"A": "g"} for name in devices},
               "passives": [f"Rfix A g {value}"]}
    if wire_on_gate:
        changes["renamed"] = {"A": "g"}
        return f"R A-g {value}, every A wire on g", changes
    changes["passives"].append(f"Cg g VSS {NEW_NET_F}")
    return f"R A-g {value}, A-an wire left on A", changes


def damped(value):
    """The thick drains on m, a resistor from m to an."""
    return f"R m-an {value}", {"nets": {"MNH": {"an": "m"}, "MPH": {"an": "m"}},
                               "passives": [f"Rfix m an {value}", f"Cm m VSS {NEW_NET_F}"]}


def pass_gate(mnp=(1.0, 0.6), mpk=(0.3, 1.0), mn1=(0.5, 0.13), mp1=(0.3, 0.13)):
    """A thick pass device from A to b (gate VDDL), a thin half latch on
    b and two thin inverters to X.  No thick gate sits on A, and the
    extracted wiring of an now runs to b."""
    sizes = (("MNP", mnp), ("MPKB", mpk), ("MN1", mn1), ("MP1", mp1))
    text = ", ".join(size_text(name, ADDED[name][1], size) for name, size in sizes)
    return f"{text}, MNH and MPH removed", {
        "removed": ["MNH", "MPH"],
        "added": [new_device(name, size) for name, size in sizes],
        "nets": {"MNO": {"an": "bb"}, "MPO": {"an": "bb"}},
        "renamed": {"an": "b"},
        "passives": [f"Cbb bb VSS {NEW_NET_F}"]}


def cross_coupled(mnh, mnp, mpl, mpb):
    """Thick pull-down on an, thick pass device from A to b, thin PMOS
    pull-ups cross-coupled on an and b."""
    sizes = (("MNP", mnp), ("MPL", mpl), ("MPB", mpb))
    text = ", ".join(size_text(name, ADDED[name][1], size) for name, size in sizes)
    added = [new_device(name, size) for name, size in sizes]
    return merge(thick(mnh, False),
                 (text, {"added": added, "passives": [f"Cb b VSS {NEW_NET_F}"]}))


def cascode(mnk):
    """The thick inverter on m, a thick PMOS (gate VSS) from m to an and
    a thin NMOS keeper on an gated by X."""
    mpc = (1.0, 0.5)
    return (f"thick drains on m, {size_text('MPC', HV_PMOS, mpc)}, "
            f"{size_text('MNK', LV_NMOS, mnk)}",
            {"nets": {"MNH": {"an": "m"}, "MPH": {"an": "m"}},
             "added": [new_device("MPC", mpc), new_device("MNK", mnk)],
             "passives": [f"Cm m VSS {NEW_NET_F}"]})


def keepers(mnh=None, mpk=None, mnk=None):
    """Thin keepers on an, gated by X."""
    sizes = [(name, size) for name, size in (("MPK", mpk), ("MNK", mnk)) if size]
    text = ", ".join(size_text(name, ADDED[name][1], size) for name, size in sizes)
    return merge(thick(mnh), (text, {"added": [new_device(name, size) for name, size in sizes]}))


def stacked_keeper(mnh, mpk, mnk, mnkb, mnp):
    """Keepers on an gated by X, the NMOS one over a thin NMOS gated by
    b, a copy of A through a thick pass device, so it lets go once A is
    low."""
    text = ", ".join([size_text("MPK", LV_PMOS, mpk), size_text("MNK", LV_NMOS, mnk),
                      size_text("MNKB", LV_NMOS, mnkb), size_text("MNP", HV_NMOS, mnp)])
    return merge(thick(mnh), (text, {
        "added": [new_device("MPK", mpk), new_device("MNK", mnk, "an X k VSS"),
                  new_device("MNKB", mnkb), new_device("MNP", mnp)],
        "passives": ["Cb b VSS 0.3f", "Ck k VSS 0.2f"]}))


def latch(mnh=(1.0, 0.6), mph=(1.0, 0.5), mpl=(0.5, 0.13), mnl=(0.3, 0.13), mpb=(0.3, 0.5),
          mnb=(0.5, 0.13), mnp=(1.0, 0.6), mno=None, mpo=None, rg=None, pass_gate="VDDL",
          boost=None):
    """an held by thin devices gated by b in both states.

    b is the inverse of an from a thin inverter, and the thick pass
    device pulls it down from A as soon as A falls.  MNH flips an the
    other way against the thin pull-up.  BOOST adds a series pull-up on
    b, gated by an and by X."""
    sizes = (("MPL", mpl), ("MNL", mnl), ("MPB", mpb), ("MNB", mnb), ("MNP", mnp))
    text = ", ".join(size_text(name, ADDED[name][1], size) for name, size in sizes)
    if pass_gate != "VDDL":
        text += f" gated by {pass_gate}"
    added = [new_device(name, size) for name, size in sizes[:-1]]
    added.append(new_device("MNP", mnp, f"b {pass_gate} A VSS"))
    passives = [f"Cb b VSS {NEW_NET_F}"]
    parts = [thick(mnh, mph or False), (text, {"added": added, "passives": passives})]
    if boost:
        parts.append((f"series pull-up on b (gates an, X) {boost[0]:g}",
                      {"added": [new_device("MPBA", boost), new_device("MPBX", boost)],
                       "passives": ["Cs s VSS 0.2f"]}))
    parts.append(output(mno, mpo))
    if rg:
        resistor = gate_resistor(rg, True, ("MNH", "MPH") if mph else ("MNH",))
        parts.append((f"R A-g {rg}", resistor[1]))
    return merge(*parts)


# --------------------------------------------------------------
# candidates
# --------------------------------------------------------------

# latch sizes of the later rounds
LATCH_R = dict(mnh=(1.5, 0.6), mph=None, mpl=(0.5, 0.13), mnl=(0.5, 0.13), mpb=(0.3, 0.5),
               mnb=(0.5, 0.13), mnp=(2.0, 0.6))
LATCH_E = dict(mnh=(2.0, 0.6), mnl=(1.0, 0.13), mpb=(0.3, 1.0), mnp=(2.0, 0.6))
LATCH_I = dict(mnh=(2.0, 0.6), mnl=(1.0, 0.13), mpb=(0.3, 0.13), mnp=(2.0, 0.6))
LATCH_2 = dict(mnh=(2.0, 0.6), mpl=(0.5, 0.13), mnl=(1.0, 0.13), mpb=(0.3, 0.5),
               mnb=(0.3, 0.13), mnp=(2.0, 0.6), pass_gate="X")

# the recommended lsdn_x1_latch
RECOMMENDED = dict(mnh=(1.5, 0.6), mph=None, mpl=(0.8, 0.13), mnl=(1.0, 0.13), mpb=(0.3, 0.5),
                   mnb=(0.5, 0.13), mnp=(2.0, 0.6))

FAMILIES = {
    "base": ("extracted netlist as is", {}),
    "base_nowire": unwired(),

    # smaller and wider thick inverter
    "small_n03_p06": thick((0.3, 0.6), (0.6, 0.5)),
    "small_n03_p03": thick((0.3, 0.6), (0.3, 0.5)),
    "wide_n1_p1": thick((1.0, 0.6)),
    "wide_n2_p1": thick((2.0, 0.6)),
    "wide_n4_p1": thick((4.0, 0.6)),

    # capacitance on an
    **{f"cap_{value}": capacitor(value) for value in ("5f", "10f", "20f", "25f", "30f")},

    # series resistance from A to the thick gates
    **{f"rg_{value}": gate_resistor(value, False) for value in ("5k", "10k", "20k", "40k")},
    **{f"rgw_{value}": gate_resistor(value, True) for value in ("5k", "10k", "20k", "40k")},

    # resistance on an
    **{f"ran_{value}": damped(value) for value in ("5k", "20k", "50k")},

    # all-thick output stage
    "thickout": output((0.5, 0.6), (1.0, 0.5), (HV_NMOS, HV_PMOS)),
    "thickout_b": output((1.0, 0.6), (2.0, 0.5), (HV_NMOS, HV_PMOS)),

    # pass device and half latch
    "pass": pass_gate(),
    "pass_a": pass_gate(mn1=(1.0, 0.13)),
    "pass_b": pass_gate(mn1=(2.0, 0.13), mp1=(0.3, 0.3)),
    "pass_c": pass_gate(mnp=(2.0, 0.6), mn1=(2.0, 0.13), mp1=(0.3, 0.3)),
    "pass_d": pass_gate(mnp=(0.5, 0.6), mn1=(2.0, 0.13), mp1=(0.3, 0.3)),

    # cross-coupled pull-ups
    "dcvs": cross_coupled((0.5, 0.6), (0.5, 0.6), (0.5, 0.13), (0.3, 0.13)),
    "dcvs_a": cross_coupled((2.0, 0.6), (1.0, 0.6), (1.0, 0.13), (0.3, 1.0)),
    "dcvs_b": cross_coupled((1.0, 0.6), (1.0, 0.6), (0.5, 0.13), (0.3, 1.0)),

    # cascode
    "casc": cascode((0.3, 1.0)),
    "casc_b": cascode((0.3, 3.0)),

    # keepers
    "kp_03": keepers(mpk=(0.3, 0.13)),
    "kp_03_n1": keepers((1.0, 0.6), mpk=(0.3, 0.13)),
    "kpn_03_l1": keepers(mpk=(0.3, 0.13), mnk=(0.3, 1.0)),
    "kpn_03_l05": keepers(mpk=(0.3, 0.13), mnk=(0.3, 0.5)),
    "kstack_a": stacked_keeper((1.0, 0.6), (0.3, 0.13), (0.5, 0.13), (1.0, 0.13), (0.5, 0.6)),
    "kstack_b": stacked_keeper((1.0, 0.6), (0.3, 0.13), (1.0, 0.13), (2.0, 0.13), (1.0, 0.6)),
    "kstack_b_nowire": merge(
        stacked_keeper((1.0, 0.6), (0.3, 0.13), (1.0, 0.13), (2.0, 0.13), (1.0, 0.6)),
        unwired()),

    # thin latch on an and b
    "latch_a": latch(),
    "latch_b": latch(mph=None),
    "latch_c": latch(mnh=(2.0, 0.6), mnp=(2.0, 0.6)),
    "latch_d": latch(mnh=(2.0, 0.6), mph=None, mnp=(2.0, 0.6)),
    "latch_e": latch(**LATCH_E),
    "latch_f": latch(**LATCH_E, mnb=(0.3, 0.13)),
    "latch_g": latch(**{**LATCH_E, "mnp": (1.0, 0.6)}),
    "latch_h": latch(**LATCH_E, mpl=(0.3, 0.13)),
    "latch_i": latch(**LATCH_I),
    "latch_j": latch(**{**LATCH_I, "mnh": (3.0, 0.6)}, mpl=(1.0, 0.13)),
    "latch_k": latch(**LATCH_I, rg="5k"),
    "latch_l": latch(**LATCH_I, rg="10k"),
    "latch2_a": latch(**LATCH_2),
    "latch2_b": latch(**{**LATCH_2, "mpl": (1.0, 0.13)}),
    "latch2_c": latch(**{**LATCH_2, "mnh": (3.0, 0.6), "mpl": (1.0, 0.13)}),
    "latch2_d": latch(**{**LATCH_2, "mpl": (1.0, 0.13)}, mph=None),
    **{f"latchr_{value}": latch(**LATCH_R, rg=value) for value in ("3k", "6k", "10k")},
    "ly_u08_r6k": latch(**{**LATCH_R, "mpl": (0.8, 0.13)}, rg="6k"),
    "ly_u1_n25_r6k": latch(**{**LATCH_R, "mpl": (1.0, 0.13), "mnh": (2.5, 0.6)}, rg="6k"),
    "ly_u08_k1_r6k": latch(**{**LATCH_R, "mpl": (0.8, 0.13), "mnl": (1.0, 0.13)}, rg="6k"),
    "lz_bn03l05": latch(**{**RECOMMENDED, "mnb": (0.3, 0.5)}),
    "lz_bn03l1": latch(**{**RECOMMENDED, "mnb": (0.3, 1.0)}),
    "lz_bn03l05_p1": latch(**{**RECOMMENDED, "mnb": (0.3, 0.5), "mnp": (1.0, 0.6)}),
    "lz_bn03": latch(**{**RECOMMENDED, "mnb": (0.3, 0.13)}),
    "l3_a": latch(**RECOMMENDED, boost=(0.5, 0.13)),
    "l3_b": latch(**RECOMMENDED, boost=(1.0, 0.13)),
    "l3_c": latch(**{**RECOMMENDED, "mpb": (0.3, 1.0)}, boost=(0.5, 0.13)),
    "l3_d": latch(**{**RECOMMENDED, "mpl": (0.5, 0.13), "mnl": (0.5, 0.13)}, boost=(0.5, 0.13)),
    "lf_1": latch(**{**RECOMMENDED, "mph": (1.0, 0.5)}),
    "lf_2": latch(**{**RECOMMENDED, "mph": (1.0, 0.5), "mnh": (2.0, 0.6)}),
    "lf_3": latch(**{**RECOMMENDED, "mph": (1.0, 0.5)}, mno=(0.75, 0.13), mpo=(1.5, 0.13)),
    "lt_u05": latch(**{**RECOMMENDED, "mpl": (0.5, 0.13)}),
    "lt_u065": latch(**{**RECOMMENDED, "mpl": (0.65, 0.13)}),
    "lt_u1": latch(**{**RECOMMENDED, "mpl": (1.0, 0.13)}),
    "sx_nowire": merge(latch(**LATCH_R), unwired()),
    "lsdn_x1_latch": latch(**RECOMMENDED),
    "rec_latch_nowire": merge(latch(**RECOMMENDED), unwired()),
}

# The pass family has no an, so b, the node that feeds its thin stage,
# is watched instead.
WATCHED = {name: "b" for name in FAMILIES if name.startswith("pass")}

CANDIDATES = {name: (change, changes, WATCHED.get(name, "an"))
              for name, (change, changes) in FAMILIES.items()}


def variant(text, name, change, changes):
    """Netlist text of one candidate, the schematic name of each drawn
    instance it keeps and the label of each added one, by lower-case
    instance."""
    edited, placed, labels = edits.variant(text, CELL, DRAWN, name, change, changes)
    return edited, placed, {instance: label[1:] for instance, label in labels.items()}


def watched(text, name, node):
    """Raise unless NODE is a terminal of some transistor of the edited
    netlist, so that the bench saves it."""
    cell = CELL.lower()
    for _, words in stress.subcircuits(text).get(cell, {}).get("lines", []):
        if words[0][0].lower() == "x" and node in words[1:5]:
            return node
    raise StudyError(f"{name}: no transistor on {node}, the node the study watches")


# --------------------------------------------------------------
# delay deck
# --------------------------------------------------------------

DELAY_KEYS = ("d_rise", "d_fall")
LEVEL_KEYS = ("x_high", "x_low")
KEYS = DELAY_KEYS + LEVEL_KEYS + ("q_vddl",)


def delay_deck(name, netlist, header, vdd, vddh):
    """A to X delays and the VDDL charge of one cycle of A, driven by the
    stress bench's own thick inverter and loaded as on that bench."""
    ports = deck.ports_of(netlist, CELL)
    connections = {port: deck.SUPPLY_NODES.get(port, port.lower()) for port in ports}
    rise, fall = DELAY_HOLD_S, 2 * DELAY_HOLD_S
    start, stop = rise - SETTLE_S, rise - SETTLE_S + 2 * DELAY_HOLD_S
    source = deck.pwl(list(DELAY_STATES), "A", vddh, inverted=True, hold=DELAY_HOLD_S)
    load = deck.LOAD_F[deck.drive_class(CELL)]
    measures = [
        f"meas tran d_rise trig v(a) val={vddh / 2:g} rise=1 td={start:.6g} "
        f"targ v(x) val={vdd / 2:g} rise=1 td={start:.6g}",
        f"meas tran d_fall trig v(a) val={vddh / 2:g} fall=1 td={start:.6g} "
        f"targ v(x) val={vdd / 2:g} fall=1 td={start:.6g}",
        f"meas tran x_high find v(x) at={fall - SETTLE_S:.6g}",
        f"meas tran x_low find v(x) at={stop:.6g}",
        f"meas tran q_vddl integ i(vvddl) from={start:.6g} to={stop:.6g}",
    ]
    return "\n".join([
        f"* {CELL} delay behind the bench's thick driver",
        "* ==============================================================",
        f"* delay.sp  A to X delay and VDDL energy of {name}",
        "* ==============================================================",
        "",
        header.rstrip(),
        "",
        f".include {Path(netlist).resolve()}",
        deck.HV_DRIVER_TEXT,
        "",
        f"xdut {' '.join(connections[port] for port in ports)} {CELL}",
        f"vvddl vddl 0 dc {vdd:g}",
        f"vvddh vddh 0 dc {vddh:g}",
        "vvss vss 0 dc 0",
        f"vdrvh drvh 0 dc {vddh:g}",
        f"vin_a in_a 0 {source}",
        f"xdrv_a a in_a drvh 0 {deck.HV_DRIVER}",
        f"cload x 0 {load:g}",
        "",
        ".control",
        "set num_threads=1",
        "option reltol=1e-4 method=gear",
        f"tran {STEP_S:g} {fall + DELAY_HOLD_S:.6g} 0 {STEP_S:g}",
        *measures,
        *[ngspice.echo(key, key) for key in KEYS],
        "quit",
        ".endc",
        ".end",
        "",
    ])


def delay_figures(text, vdd):
    """Delays, X levels and VDDL energy of a delay log.

    A delay whose measure failed is None (no output edge). Any other
    failed measure or error line, or a missing, repeated or unreadable
    RESULT line, raises StudyError."""
    values = edits.measures(text, KEYS, DELAY_KEYS)
    rise, fall = values["d_rise"], values["d_fall"]
    high, low = values["x_high"], values["x_low"]
    held = high > (1 - LEVEL_SHARE) * vdd and low < LEVEL_SHARE * vdd
    return {"rise_ps": None if rise is None else rise * 1e12,
            "fall_ps": None if fall is None else fall * 1e12,
            "x_levels_v": [high, low],
            "follows": rise is not None and fall is not None and held,
            "energy_fj": -values["q_vddl"] * vdd * 1e15}


# --------------------------------------------------------------
# stress bench
# --------------------------------------------------------------

def worst_figures(result, found, known, placed, labels):
    """The worst device of each class, or None for a class that the
    candidate has no device of."""
    figures = {}
    for kind in ("lv", "hv"):
        if kind not in result:
            if any(device.kind == kind for device in found):
                raise StudyError(f"no {kind} figure, though the netlist holds {kind} devices")
            figures[kind] = None
            continue
        worst = result[kind]
        instance = worst.device.name
        figures[kind] = {"device": edits.device_name(instance, known, placed, labels),
                         "instance": instance, "quantity": worst.quantity,
                         "value": worst.value, "time_s": worst.time}
    return figures


def stress_figures(netlist, header, corner, folder, placed, labels, node):
    levels = {"VDDL": corner["vdd"], "VDDH": corner["vddh"]}
    bench, result, found = run.run_stress(CELL, str(netlist), header, levels, folder,
                                           sources=[STRESS_SOURCE])
    figures = worst_figures(result, found, run.known_names(CELL, found), placed, labels)
    raw = Path(folder) / STRESS_SOURCE / "stress.raw"
    figures["node"] = node
    figures["node_min_v"], figures["node_min_s"] = node_minimum(raw, f"xdut.{node}")
    figures["follows"] = edits.bench_follows(raw, bench, levels["VDDL"], LEVEL_SHARE)
    return figures


# --------------------------------------------------------------
# runs
# --------------------------------------------------------------

def tasks(names):
    """Every run of the study: (candidate, kind, corner)."""
    return [(name, kind, corner) for name in names for corner in CORNERS
            for kind in ("stress", "delay")]


def perform(task, netlists, corners, headers, variants, out):
    name, kind, corner_name = task
    corner = corners[corner_name]
    header = headers[corner_name]
    if kind == "stress":
        return stress_figures(netlists[name], header, corner, out / name / f"stress_{corner_name}",
                              *variants[name])
    text = edits.simulate(delay_deck(name, netlists[name], header, corner["vdd"], corner["vddh"]),
                          out / name / f"delay_{corner_name}", DELAY_TIMEOUT_S)
    return delay_figures(text, corner["vdd"])


def run_all(names, netlists, corners, headers, variants, out, jobs):
    """Figures of every run, by task, from a pool of JOBS threads."""
    return edits.run_pool(tasks(names),
                          lambda task: perform(task, netlists, corners, headers, variants, out),
                          jobs, " ".join)


# --------------------------------------------------------------
# report
# --------------------------------------------------------------

def collect(names, results):
    """Figures of each candidate as written to the JSON file."""
    return {name: {"change": CANDIDATES[name][0],
                   "corners": {corner: {"stress": results[(name, "stress", corner)],
                                        "delay": results[(name, "delay", corner)]}
                               for corner in CORNERS}}
            for name in names}


def worst_text(figures):
    if figures is None:
        return "none"
    return f"{figures['device']} V{figures['quantity']} {figures['value']:.3f}"


def pair_text(entry, kind, key, digits):
    values = [entry["corners"][corner][kind][key] for corner in CORNERS]
    return " / ".join("-" if value is None else f"{value:.{digits}f}" for value in values)


def follows_text(entry):
    return edits.state_text(entry, edits.follows_state, CORNERS)


def report(figures):
    header = ["Candidate", "Change", "an min tt / ss (V)",
              "worst lv tt", "worst lv ss", "worst hv tt", "worst hv ss",
              "rise tt / ss (ps)", "fall tt / ss (ps)", "E VDDL tt / ss (fJ)", "X follows A"]
    rows = []
    for name, entry in figures.items():
        corners = entry["corners"]
        node = corners[CORNERS[0]]["stress"]["node"]
        minimum = pair_text(entry, "stress", "node_min_v", 3)
        rows.append([
            name, entry["change"],
            minimum if node == "an" else f"{node} {minimum}",
            *(worst_text(corners[corner]["stress"]["lv"]) for corner in CORNERS),
            *(worst_text(corners[corner]["stress"]["hv"]) for corner in CORNERS),
            pair_text(entry, "delay", "rise_ps", 0),
            pair_text(entry, "delay", "fall_ps", 0),
            pair_text(entry, "delay", "energy_fj", 1),
            follows_text(entry),
        ])
    return table("Candidate fixes of the an kick of lsdn_x1", header, rows)


# --------------------------------------------------------------
# command line
# --------------------------------------------------------------

def main(argv=None):
    args = edits.arguments("python study/lsdn_kick.py", argv)

    try:
        names, base, text, out, corners, headers = edits.inputs(args, CANDIDATES, CORNERS)

        # candidate netlists
        netlists, variants = {}, {}
        for name in names:
            change, changes, node = CANDIDATES[name]
            edited, placed, labels = variant(text, name, change, changes)
            variants[name] = (placed, labels, watched(edited, name, node))
            netlists[name] = out / "netlists" / f"{name}.spice"
            netlists[name].parent.mkdir(parents=True, exist_ok=True)
            netlists[name].write_text(edited)

        start = time.monotonic()
        results = run_all(names, netlists, corners, headers, variants, out, args.jobs)
        figures = collect(names, results)
        document = {"cell": CELL, "netlist": str(base.resolve()),
                    "corners": {corner: corners[corner] for corner in CORNERS},
                    "candidates": figures}
        (out / "lsdn_kick.json").write_text(json.dumps(document, indent=1) + "\n")
    except (StudyError, SpiceError, StressError, BenchError, PlanError, OSError, ValueError,
            KeyError) as error:
        print(f"lsdn_kick: error: {error}", file=sys.stderr)
        return 1

    print(report(figures))
    print(f"{len(names)} candidates in {time.monotonic() - start:.0f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
