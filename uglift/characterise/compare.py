# ==============================================================
# compare.py  Comparison of uglift slices with the kit's cells
# ==============================================================
"""Simulates lsup_x1 beside sg13g2_LevelUp, lsdn_x1 beside
sg13g2_LevelDown and iso_lo_x1 beside sg13g2_and2_1, runs the stress
benches of lsup_x1 and lsdn_x1 on the shifters, and writes
doc/comparison_kit.rst."""

import argparse
import concurrent.futures
import glob
import itertools
import os
import re
import subprocess
import sys
import textwrap
import time
from pathlib import Path

from uglift.analysis import stress
from uglift.analysis.stress import StressError
from uglift.characterise import ngspice
from uglift.characterise.ngspice import SpiceError
from uglift.views import lef, liberty

ROOT = Path(__file__).resolve().parents[2]
KIT = "ihp-sg13g2"
DOC = ROOT / "doc" / "comparison_kit.rst"
COMMAND = "python -m uglift.characterise.compare --k {k}"
DRIVER = "sg13g2_buf_2"
DRIVER_NETLIST = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
KIT_GDS = "libs.ref/sg13g2_io/gds/sg13g2_io.gds"
KIT_SPICE = "libs.ref/sg13g2_io/spice/sg13g2_io.spi"
DIODE_MODELS = "diodes.lib"

# --------------------------------------------------------------
# cells and pin roles
# --------------------------------------------------------------

# Roles are the nets of the testbench. '!ISO' is driven from the
# inverted ISO stimulus, so that B of the AND2 plays !ISO. A cell of
# config 'spice' is read from the kit's SPICE netlist, not extracted.
CELLS = {
    "lsup_x1": {
        "config": "uglift", "tag": "lsup", "output": "VDDH",
        "pins": {"A": "A", "X": "X", "VDDL": "VDDL", "VDDH": "VDDH", "VSS": "VSS"},
    },
    "sg13g2_LevelUp": {
        "config": "kit", "tag": "levelup", "output": "VDDH",
        "pins": {"i": "A", "o": "X", "vdd": "VDDL", "iovdd": "VDDH", "vss": "VSS"},
    },
    "lsdn_x1": {
        "config": "uglift", "tag": "lsdn", "output": "VDDL",
        "pins": {"A": "A", "X": "X", "VDDL": "VDDL", "VDDH": "VDDH", "VSS": "VSS"},
    },
    "sg13g2_LevelDown": {
        "config": "spice", "tag": "leveldown", "output": "VDDL",
        "pins": {"vdd": "VDDL", "vss": "VSS", "iovdd": "VDDH", "iovss": "VSS",
                 "pad": "A", "core": "X"},
    },
    "iso_lo_x1": {
        "config": "uglift", "tag": "iso", "output": "VDDL",
        "pins": {"A": "A", "ISO": "ISO", "X": "X", "VDDL": "VDDL", "VSS": "VSS"},
    },
    "sg13g2_and2_1": {
        "config": "kit", "tag": "and2", "output": "VDDL",
        "pins": {"A": "A", "B": "!ISO", "X": "X", "VDD": "VDDL", "VSS": "VSS"},
    },
}

# how the netlist of a cell of each config is named in the tables
NETLIST_NOTES = {"spice": "SPICE netlist, not extracted"}

# The domain is the supply that the inputs of a pair swing to.
PAIRS = [
    {"cells": ("lsup_x1", "sg13g2_LevelUp"), "arcs": ("A",), "domain": "VDDL",
     "function": lambda a, iso: a, "states": [(0, 0), (1, 0)]},
    {"cells": ("lsdn_x1", "sg13g2_LevelDown"), "arcs": ("A",), "domain": "VDDH",
     "function": lambda a, iso: a, "states": [(0, 0), (1, 0)]},
    {"cells": ("iso_lo_x1", "sg13g2_and2_1"), "arcs": ("A", "ISO"), "domain": "VDDL",
     "function": lambda a, iso: a & (1 - iso), "states": [(0, 0), (0, 1), (1, 0), (1, 1)]},
]

SUPPLIES = ("VDDL", "VDDH")
INPUTS = ("A", "ISO", "!ISO")
INPUT_POWER = "input"

# The input drivers of each instance have a supply of their own at the
# level of their domain, whose charge includes the charge that the
# cell's inputs take.
DRIVER_SUPPLIES = {"VDDL": "driver VDDL", "VDDH": "driver VDDH"}

# Cells run through a stress bench: the cell whose bench is used, and
# the subcircuit that gives the cell that cell's ports
STRESSED = {
    "lsup_x1": ("lsup_x1", None),
    "sg13g2_LevelUp": ("lsup_x1", "levelup_bench"),
    "lsdn_x1": ("lsdn_x1", None),
    "sg13g2_LevelDown": ("lsdn_x1", "leveldown_bench"),
}

# --------------------------------------------------------------
# sg13g2_LevelDown from the SPICE netlist
# --------------------------------------------------------------

# The stress checker classes transistors only, so it reads a copy in
# which this subcircuit is empty, while ngspice runs the whole cell.
PROTECTION = {"sg13g2_LevelDown": "sg13g2_SecondaryProtection"}

# The SPICE netlist leaves the body of the protection's rppd floating.
# The CDL ties it to vss through a ptap, so it goes to iovss here.
FLOATING_BODY = "sub!"
BODY_NET = "iovss"

# ngspice 45 stops with "Timestep too small" on the kit's dantenna
# model (transit time 0.7 us). The simulated cell takes a renamed copy
# of that diode with the transit time at TRANSIT_S instead, and the
# trials measure what the copy moves (None is the kit's own model). A
# trial at TRANSIT_S runs on a testbench of its own, so it shows the
# change that the smaller testbench alone makes.
ANTENNA_DIODE = "dantenna"
TRANSIT_S = 0.0
TRIALS_S = (TRANSIT_S, 1e-9, 10e-9, None)
STOPPED = re.compile(r"timestep too small;\s*time\s*=\s*([-+0-9.eE]+)", re.IGNORECASE)

# --------------------------------------------------------------
# stimulus and windows
# --------------------------------------------------------------

RAMP = 100e-12 / 0.6       # 0 to 100 % of a 100 ps ramp from 20 to 80 %
HOLD = 5e-9
LOADS = (10e-15, 100e-15)
STOP = 26e-9

# Take 5 ps steps. At tt they moved no delay by more than 0.2 ps and no
# charge by more than 0.1 % from 1 ps steps, in a quarter of the time.
STEP = 5e-12

# stimulus edges (time, level after the edge)
EDGES = {
    "A":   [(1e-9, 1), (6e-9, 0), (11e-9, 1)],
    "ISO": [(16e-9, 1), (21e-9, 0)],
}

# An arc window opens 0.5 ns before its first stimulus edge and holds a
# full output cycle. ISO switches X while A is high. Both ends of a
# window lie in quiet time, because meas integ drops the first time
# point inside its window, which misreads a window that opens on an edge.
ARCS = {
    "A":   {"start": 0.5e-9,  "sense": "positive"},
    "ISO": {"start": 15.5e-9, "sense": "negative"},
}

# settled output checks at the end of every hold (time, A, ISO)
CHECKS = [(5.5e-9, 1, 0), (10.5e-9, 0, 0), (15.5e-9, 1, 0), (20.5e-9, 1, 1), (25.5e-9, 1, 0)]
HIGH = 0.9
LOW = 0.1


class CompareError(RuntimeError):
    """An extraction, a netlist or a figure the comparison cannot use."""


# --------------------------------------------------------------
# netlists
# --------------------------------------------------------------

def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CompareError("PDK_ROOT is not set")
    path = Path(root) / KIT
    if not path.is_dir():
        raise CompareError(f"kit {KIT} is not installed under PDK_ROOT ({root})")
    return path


def kit_file(relative):
    path = kit_root() / relative
    if not path.is_file():
        raise CompareError(f"no {path} in the kit")
    return path


def extract(k, folder):
    """Extract every extracted cell into FOLDER with signoff extract."""
    signoff = os.environ.get("SIGNOFF", "signoff")
    configs = {
        "uglift": ["signoff/uglift.toml", "-D", f"k={k}"],
        "kit": ["signoff/kit.toml"],
    }
    folder.mkdir(parents=True, exist_ok=True)
    for config, arguments in configs.items():
        names = [name for name, cell in CELLS.items() if cell["config"] == config]
        for name in names:
            (folder / f"{name}.spice").unlink(missing_ok=True)
        command = [signoff, "extract", *arguments, "--to", str(folder),
                   "--out", str(folder / f"extract-{config}"), *names]
        try:
            done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                                  stdin=subprocess.DEVNULL, timeout=900)
        except FileNotFoundError:
            raise CompareError(f"{signoff} is not on PATH") from None
        except subprocess.TimeoutExpired:
            raise CompareError(f"{' '.join(command)} ran past 900 s") from None
        lines = [line for line in (done.stdout + done.stderr).splitlines() if line.strip()]
        if done.returncode != 0:
            raise CompareError(f"{' '.join(command)}: exit {done.returncode}, "
                               f"{lines[-1] if lines else 'no output'}")
        for name in names:
            if not (folder / f"{name}.spice").is_file():
                raise CompareError(f"signoff extract wrote no {name}.spice in {folder}")


def ports(text, name):
    """Port names of .subckt NAME in a netlist, in order."""
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+([^\n]*)$", text,
                      re.IGNORECASE | re.MULTILINE)
    if not match:
        raise CompareError(f"no .subckt {name} in the netlist")
    return [word for word in match.group(1).split() if "=" not in word]


def kit_subckt(name, wanted):
    """The kit's schematic netlist of standard cell NAME, whose ports
    must be WANTED in that order."""
    path = kit_root() / DRIVER_NETLIST
    if not path.is_file():
        raise CompareError(f"no standard-cell netlist at {path}")
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b.*?$", path.read_text(),
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise CompareError(f"{path}: no .subckt {name}")
    found = ports(match.group(0), name)
    if found != list(wanted):
        raise CompareError(f"{name} has ports {' '.join(found)}, expected {' '.join(wanted)}")
    return match.group(0)


def driver_subckt():
    """The kit's schematic netlist of the input driver."""
    return kit_subckt(DRIVER, ["X", "A", "VDD", "VSS"])


def drivers():
    """Input driver of each domain: (subcircuit, its text, whether it inverts).

    A VDDH-domain input is driven by the thick inverter of the stress
    benches, so both benches drive it alike."""
    from uglift.benches.deck import HV_DRIVER, HV_DRIVER_TEXT

    found = ports(HV_DRIVER_TEXT, HV_DRIVER)
    if found != ["Y", "A", "VDD", "VSS"]:
        raise CompareError(f"{HV_DRIVER} has ports {' '.join(found)}, expected Y A VDD VSS")
    return {"VDDL": (DRIVER, driver_subckt(), False), "VDDH": (HV_DRIVER, HV_DRIVER_TEXT, True)}


def roles(name, netlist):
    """(port, role) of every port of a cell, in port order."""
    pins = CELLS[name]["pins"]
    found = ports(netlist, name)
    unknown = [port for port in found if port not in pins]
    missing = [port for port in pins if port not in found]
    if unknown or missing:
        raise CompareError(f"{name} has ports {' '.join(found)}, which do not match its "
                           f"pin table (unknown {unknown}, missing {missing})")
    return [(port, pins[port]) for port in found]


def domain(name):
    """The supply that the inputs of a cell's pair swing to."""
    return next(pair["domain"] for pair in PAIRS if name in pair["cells"])


def blocks(text):
    """Every .subckt of a netlist, with continuation lines joined, as
    {lower-case name: text of the block}."""
    joined = re.sub(r"\n\+", " ", text)
    found = {}
    for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends\b[^\n]*$", joined,
                             re.IGNORECASE | re.MULTILINE | re.DOTALL):
        inner = re.findall(r"^\.subckt\s+(\S+)", match.group(0), re.IGNORECASE | re.MULTILINE)
        if len(inner) > 1:
            raise CompareError(f".subckt {inner[0]} has no .ends before .subckt {inner[1]}")
        found[match.group(1).lower()] = match.group(0)
    return found


def elements(block):
    """(instance, model, line) of every element of one .subckt block."""
    try:
        table = stress.subcircuits(block)
    except StressError as error:
        raise CompareError(f"cannot read a subcircuit: {error}") from None
    if len(table) != 1:
        raise CompareError(f"a block holds {len(table)} subcircuits, not one")
    found = []
    for _, words in next(iter(table.values()))["lines"]:
        terms = [word for word in words[1:] if "=" not in word]
        if len(terms) < 2:
            raise CompareError(f"cannot read element line '{' '.join(words)}'")
        found.append((words[0], terms[-1], " ".join(words)))
    return found


def whole_word(word):
    return re.compile(rf"(?<!\S){re.escape(word)}(?!\S)", re.IGNORECASE)


def antenna_diode(transit):
    """A renamed copy of the kit's antenna diode with every transit time
    set to TRANSIT: (text of its models and subcircuit, its name, the
    kit's largest transit time)."""
    path = kit_file(Path(ngspice.MODELS) / DIODE_MODELS)
    text = re.sub(r"\n\+", " ", path.read_text())
    block = blocks(text).get(ANTENNA_DIODE)
    if block is None:
        raise CompareError(f"{path.name}: no .subckt {ANTENNA_DIODE}")
    suffix = f"tt{transit * 1e9:g}n" if transit else "tt0"
    name = f"{ANTENNA_DIODE}_{suffix}"
    copy = re.sub(rf"(?<![\w!]){ANTENNA_DIODE}(?![\w!])", name, block, flags=re.IGNORECASE)
    lines, kit_times = [f"* {ANTENNA_DIODE} of {path.name} with tt = {transit:g} s"], []
    for instance, model, line in elements(block):
        if instance[0].lower() != "d":
            raise CompareError(f"{path.name}: {ANTENNA_DIODE} holds '{line}', not a diode")
        match = re.search(rf"^\.model\s+{re.escape(model)}\s+d\s*\((.*)\)\s*$", text,
                          re.IGNORECASE | re.MULTILINE)
        if not match:
            raise CompareError(f"{path.name}: no .model {model} of {ANTENNA_DIODE}")
        times = re.findall(r"(?<![\w.])tt\s*=\s*([^\s)]+)", match.group(1), re.IGNORECASE)
        try:
            kit_times += [float(value) for value in times]
        except ValueError:
            raise CompareError(f"{path.name}: .model {model} has tt = {times}") from None
        body = re.sub(r"(?<![\w.])tt\s*=\s*[^\s)]+", f"tt={transit:g}", match.group(1),
                      flags=re.IGNORECASE)
        lines.append(f".model {model}_{suffix} D ({body})")
        copy = re.sub(rf"(?<![\w!]){re.escape(model)}(?![\w!])", f"{model}_{suffix}", copy,
                      flags=re.IGNORECASE)
    if not kit_times:
        raise CompareError(f"{path.name}: no transit time in the models of {ANTENNA_DIODE}, "
                           f"so the edited copy is not needed")
    return "\n".join(lines + [copy]), name, max(kit_times)


def spice_cell(name, transit=TRANSIT_S):
    """NAME and every subcircuit below it from the kit's SPICE netlist,
    with the floating rppd body tied to BODY_NET and the antenna diode
    replaced by a copy with TRANSIT as its transit time (None keeps the
    kit's own diode)."""
    path = kit_file(KIT_SPICE)
    table = blocks(path.read_text())
    order = []

    def walk(cell, depth):
        if cell not in table:
            raise CompareError(f"{path.name}: no .subckt {cell}")
        if depth > 10:
            raise CompareError(f"{path.name}: {cell} nests past 10 levels")
        for instance, model, _ in elements(table[cell]):
            if instance[0].lower() == "x" and model.lower() in table:
                walk(model.lower(), depth + 1)
        if cell not in order:
            order.append(cell)

    walk(name.lower(), 0)
    parts, tied, diodes = [], 0, 0
    for cell in order:
        block = table[cell]
        count = len(whole_word(FLOATING_BODY).findall(block))
        if count and BODY_NET not in ports(block, cell):
            raise CompareError(f"{path.name}: {cell} holds {FLOATING_BODY} but has no port "
                               f"{BODY_NET} to tie it to")
        block, tied = whole_word(FLOATING_BODY).sub(BODY_NET, block), tied + count
        diodes += sum(1 for _, model, _ in elements(block) if model.lower() == ANTENNA_DIODE)
        parts.append(block)
    if not tied:
        raise CompareError(f"{path.name}: {name} has no floating {FLOATING_BODY} to tie")
    if not diodes:
        raise CompareError(f"{path.name}: {name} holds no {ANTENNA_DIODE}")

    title = [f"* {name} from the kit's {path.name}, written by uglift.characterise.compare",
             f"* {FLOATING_BODY} tied to {BODY_NET}"]
    if transit is not None:
        copy, renamed, _ = antenna_diode(transit)
        parts = [whole_word(ANTENNA_DIODE).sub(renamed, part) for part in parts]
        parts.insert(0, copy)
        title.append(f"* {ANTENNA_DIODE} replaced by {renamed}, tt = {transit:g} s")
    return "\n".join(title) + "\n\n" + "\n\n".join(parts) + "\n"


def stubbed(text, name):
    """TEXT with .subckt NAME emptied, and (instance, model, line) of
    every element left out. A rated transistor below NAME raises."""
    table = blocks(text)
    if name.lower() not in table:
        raise CompareError(f"no .subckt {name} to leave out of the stress check")
    left = []

    def walk(cell, path, depth):
        if depth > 10:
            raise CompareError(f"{cell} nests past 10 levels")
        for instance, model, line in elements(table[cell]):
            if model.lower() in stress.CLASSES:
                raise CompareError(f"{path}{instance} in {name} is a rated transistor "
                                   f"({model}) and cannot be left out of the stress check")
            if instance[0].lower() == "x" and model.lower() in table:
                walk(model.lower(), f"{path}{instance}.", depth + 1)
            else:
                left.append((f"{path}{instance}", model, line))

    walk(name.lower(), "", 0)
    block = table[name.lower()]
    stub = f".subckt {name} {' '.join(ports(block, name))}\n.ends {name}"
    return re.sub(r"\n\+", " ", text).replace(block, stub), left


def checked_copy(name, text):
    """The netlist of NAME that the stress checker reads, and the
    elements left out of it."""
    if name not in PROTECTION:
        return text, []
    return stubbed(text, PROTECTION[name])


# --------------------------------------------------------------
# measurements
# --------------------------------------------------------------

def pwl(edges, high, inverted=False):
    """Source text of a stimulus from its edge list."""
    level = 1 if inverted else 0
    points = [(0.0, level)]
    for when, value in edges:
        value = 1 - value if inverted else value
        points += [(when, level), (when + RAMP, value)]
        level = value
    text = " ".join(f"{when:.6g} {value * high:g}" for when, value in points)
    return f"dc {points[0][1] * high:g} pwl({text})"


def flip(edge):
    return "fall" if edge == "rise" else "rise"


def delay_lines(prefix, pin, inverted, out, sense, start, input_swing, output_swing):
    """Meas lines of the rise and fall delay of one arc, by edge of X.

    The stimulus rises first in every window. The pin follows it unless
    it is inverted, and X follows the stimulus unless the arc is
    negative."""
    lines = {}
    for number, stimulus_edge in enumerate(("rise", "fall")):
        after = start + number * HOLD
        pin_edge = flip(stimulus_edge) if inverted else stimulus_edge
        output_edge = stimulus_edge if sense == "positive" else flip(stimulus_edge)
        key = f"{prefix}_{output_edge}"
        lines[output_edge] = (key, (
            f"meas tran {key} trig v({pin}) val={input_swing / 2:.6g} {pin_edge}=1 td={after:.6g} "
            f"targ v({out}) val={output_swing / 2:.6g} {output_edge}=1 td={after:.6g}"))
    return lines


def pin_charge_lines(prefix, source, inverted, start):
    """Meas lines of the charge through a pin's series source over the
    hold after each edge of the pin, by edge of the pin."""
    lines = {}
    for number, stimulus_edge in enumerate(("rise", "fall")):
        after = start + number * HOLD
        pin_edge = flip(stimulus_edge) if inverted else stimulus_edge
        key = f"{prefix}_{pin_edge}"
        lines[pin_edge] = (key, f"meas tran {key} integ i({source}) from={after:.6g} "
                                f"to={after + HOLD:.6g}")
    return lines


def charge_line(key, source, start):
    """Meas line of the charge into a source over one full cycle window."""
    return f"meas tran {key} integ i({source}) from={start:.6g} to={start + 2 * HOLD:.6g}"


def level_line(key, node, when):
    return f"meas tran {key} find v({node}) at={when:.6g}"


def check_level(key, value, expected, swing):
    """Refuse an output that has not settled at the expected rail."""
    if expected and value < HIGH * swing:
        raise CompareError(f"{key} is {value:.4g} V, under {HIGH:.0%} of {swing:g} V")
    if not expected and value > LOW * swing:
        raise CompareError(f"{key} is {value:.4g} V, over {LOW:.0%} of {swing:g} V")


def empty_plan():
    return {"delay": {}, "charge": {}, "capacitance": {}, "leakage": {}, "level": {}}


def expected_keys(plan):
    keys = [key for group in ("delay", "charge", "capacitance", "leakage")
            for key in plan[group].values()]
    return keys + list(plan["level"])


def figures(log, plan, swings):
    """Delays, energies, pin capacitances and leakage powers from the log
    of one deck.

    plan maps an index to a result key in the groups delay, charge,
    capacitance and leakage, and holds level[key] = (expected level,
    swing). The last part of a charge or capacitance index names its
    supply in swings, and a capacitance index holds the edge of the pin
    before it. Leakage keys are powers already."""
    found = ngspice.results(log, expected_keys(plan))
    for key, (expected, swing) in plan["level"].items():
        check_level(key, found[key], expected, swing)
    result = {"delay": {}, "energy": {}, "capacitance": {}, "leakage": {}}
    for index, key in plan["delay"].items():
        if found[key] <= 0:
            raise CompareError(f"{key} is {found[key]:g} s, X crossed before the input")
        result["delay"][index] = found[key]

    # A supply delivers charge as negative current into its source.
    for index, key in plan["charge"].items():
        result["energy"][index] = -found[key] * swings[index[-1]]

    # A rising pin takes charge, a falling one gives it back.
    for index, key in plan["capacitance"].items():
        edge = index[-2]
        value = (found[key] if edge == "rise" else -found[key]) / swings[index[-1]]
        if value <= 0:
            raise CompareError(f"{key} is {found[key]:g} C, which gives no capacitance "
                               f"on the {edge} of the pin")
        result["capacitance"][index] = value
    for index, key in plan["leakage"].items():
        result["leakage"][index] = found[key]
    return result


# --------------------------------------------------------------
# testbench
# --------------------------------------------------------------

def instances(names=None):
    """(cell, pair, load, tag) of every instance on the bench, or of the
    cells NAMES only."""
    for pair in PAIRS:
        for name in pair["cells"]:
            if names is not None and name not in names:
                continue
            for load in LOADS:
                yield name, pair, load, f"{CELLS[name]['tag']}{load * 1e15:.0f}"


def deck(corner, netlists, names=None):
    """The testbench of every cell and load at one corner, or of the
    cells NAMES only, and its plan."""
    swings = {"VDDL": corner["vdd"], "VDDH": corner["vddh"]}
    parameters = {"VDDL": "vdd", "VDDH": "vddh"}
    driven = drivers()
    plan = empty_plan()
    stimuli, sources, body, measures = [], {}, [], []

    def stimulus(role, supply):
        """The stimulus node of an input role in a domain, made once.
        An inverting driver takes the inverted stimulus."""
        if (role, supply) not in sources:
            arc = role.lstrip("!")
            inverted = role.startswith("!") != driven[supply][2]
            node = f"s_{arc.lower()}{'b' if role.startswith('!') else ''}_{supply.lower()}"
            sources[(role, supply)] = (node, arc, inverted, swings[supply])
            stimuli.append(f"v{node} {node} 0 {pwl(EDGES[arc], swings[supply], inverted)}")
        return sources[(role, supply)][0]

    for name, pair, load, tag in instances(names):
        cell = CELLS[name]
        swing = swings[cell["output"]]
        input_supply = pair["domain"]
        nodes, pins, supplies = [], {}, []

        # instance, drivers with a 0 V source at each input, supplies and load
        body += [f"* {name}, {load * 1e15:.0f} fF",
                 f"vdrv_{tag} ndrv_{tag} 0 {{{parameters[input_supply]}}}"]
        for port, role in roles(name, netlists[name]):
            if role in INPUTS:
                net = f"in_{tag}_{port.lower()}"
                pins[role] = (net, port.lower())
                body += [f"xb_{tag}_{port.lower()} d{net} {stimulus(role, input_supply)} ndrv_{tag} 0 "
                         f"{driven[input_supply][0]}",
                         f"vq_{tag}_{port.lower()} d{net} {net} 0"]
            elif role == "X":
                net = f"x_{tag}"
                body.append(f"cl_{tag} {net} 0 {load * 1e15:g}f")
            elif role in SUPPLIES:
                net = f"n{role.lower()}_{tag}"
                supplies.append(role)
                body.append(f"v{role.lower()}_{tag} {net} 0 {{{parameters[role]}}}")
            else:
                net = "0"
            nodes.append(net)
        body += [f"xc_{tag} {' '.join(nodes)} {name}", ""]

        # delays and cycle charge of each arc
        for arc in pair["arcs"]:
            role = arc if arc in pins else f"!{arc}"
            lines = delay_lines(f"d_{tag}_{arc.lower()}", pins[role][0], role.startswith("!"),
                                f"x_{tag}", ARCS[arc]["sense"], ARCS[arc]["start"],
                                swings[input_supply], swing)
            for edge, (key, line) in lines.items():
                measures.append(line)
                plan["delay"][(name, load, arc, edge)] = key
            for supply in supplies:
                key = f"q_{tag}_{arc.lower()}_{supply.lower()}"
                measures.append(charge_line(key, f"v{supply.lower()}_{tag}", ARCS[arc]["start"]))
                plan["charge"][(name, load, arc, supply)] = key
            key = f"q_{tag}_{arc.lower()}_drv"
            measures.append(charge_line(key, f"vdrv_{tag}", ARCS[arc]["start"]))
            plan["charge"][(name, load, arc, DRIVER_SUPPLIES[input_supply])] = key

        # charge into each input pin over each of its edges
        for role, (net, port) in pins.items():
            lines = pin_charge_lines(f"c_{tag}_{port}", f"vq_{tag}_{port}", role.startswith("!"),
                                     ARCS[role.lstrip("!")]["start"])
            for edge, (key, line) in lines.items():
                measures.append(line)
                plan["capacitance"][(name, load, role, edge, input_supply)] = key

        # settled output levels
        for number, (when, a, iso) in enumerate(CHECKS):
            key = f"l_{tag}_{number}"
            measures.append(level_line(key, f"x_{tag}", when))
            plan["level"][key] = (pair["function"](a, iso), swing)

    echoes = [ngspice.echo(key, key) for key in expected_keys(plan)]

    # DC leakage of every input state, on the instances of the first load
    states = []
    for number, (a, iso) in enumerate(itertools.product((0, 1), (0, 1))):
        states.append("")
        for node, arc, inverted, high in sources.values():
            value = a if arc == "A" else iso
            states.append(f"alter v{node} dc={(1 - value if inverted else value) * high:g}")
        states.append("op")
        for name, pair, load, tag in instances(names):
            if load != LOADS[0] or (a, iso) not in pair["states"]:
                continue
            cell = CELLS[name]
            for role in (role for role in cell["pins"].values() if role in SUPPLIES):
                key = f"p_{tag}_s{number}_{role.lower()}"
                states += [f"let {key} = -i(v{role.lower()}_{tag}) * v(n{role.lower()}_{tag})",
                           ngspice.echo(key, key)]
                plan["leakage"][(name, (a, iso), role)] = key
            powers = [f"v(in_{tag}_{port.lower()}) * i(vq_{tag}_{port.lower()})"
                      for port, role in cell["pins"].items() if role in INPUTS]
            key = f"p_{tag}_s{number}_in"
            states += [f"let {key} = {' + '.join(powers)}", ngspice.echo(key, key)]
            plan["leakage"][(name, (a, iso), INPUT_POWER)] = key
            key = f"o_{tag}_s{number}"
            states.append(ngspice.echo(key, f"v(x_{tag})"))
            plan["level"][key] = (pair["function"](a, iso), swings[cell["output"]])

    placed = list(dict.fromkeys(name for name, _, _, _ in instances(names)))
    text = "\n".join([
        f"* uglift comparison with kit cells, corner {corner['name']}",
        "* ==============================================================",
        f"* compare_{corner['name']}.sp  uglift slices beside kit cells",
        "* ==============================================================",
        "",
        ngspice.header(corner),
        "",
        "* compared cells",
        *[f".include {name}.spice" for name in placed],
        "",
        "* input drivers",
        *[driver_text for _, driver_text, _ in driven.values()],
        "",
        "* stimuli",
        *stimuli,
        "",
        *body,
        ".control",
        "set num_threads=1",
        f"tran {STEP:g} {STOP:g}",
        *measures,
        *echoes,
        *states,
        "quit",
        ".endc",
        ".end",
        "",
    ])
    return text, plan


def simulate(corner, netlists, folder, names=None):
    text, plan = deck(corner, netlists, names)
    log = ngspice.run(text, folder, f"compare_{corner['name']}")
    swings = {"VDDL": corner["vdd"], "VDDH": corner["vddh"]}
    swings.update({supply: swings[level] for level, supply in DRIVER_SUPPLIES.items()})
    return figures(log, plan, swings)


# --------------------------------------------------------------
# device stress
# --------------------------------------------------------------

def bench_netlist(name, text, folder, suffix=""):
    """A netlist file in which NAME has the ports of its stress bench's
    cell, in that cell's roles."""
    bench, placed = STRESSED[name]
    path = folder / f"stress_{name}{suffix}.spice"
    if placed is None:
        path.write_text(text)
        return path, None
    pins = CELLS[name]["pins"]
    wrapper = [f".subckt {placed} {' '.join(CELLS[bench]['pins'])}",
               f"xcell {' '.join(pins[port] for port in ports(text, name))} {name}",
               ".ends"]
    path.write_text(text.rstrip() + "\n\n" + "\n".join(wrapper) + "\n")
    return path, placed


def stress_folder(name, corner, folder):
    """Folder of NAME's stress bench at one corner under FOLDER."""
    return folder / f"stress_{CELLS[name]['tag']}_{corner['name']}"


def stress_figures(name, corner, netlists, folder):
    """The worst device of each class of NAME on its stress bench at one
    corner: {class: (device, quantity, volts, rating)}."""
    # The benches take their input driver from this module.
    from uglift.benches import run

    bench, _ = STRESSED[name]
    run_folder = stress_folder(name, corner, folder)
    run_folder.mkdir(parents=True, exist_ok=True)
    path, placed = bench_netlist(name, netlists[name], run_folder)
    simulated = None
    if name in PROTECTION:
        simulated = path
        path, _ = bench_netlist(name, checked_copy(name, netlists[name])[0], run_folder, "_checked")
    levels = {"VDDL": corner["vdd"], "VDDH": corner["vddh"]}
    _, result, found = run.run_stress(bench, path, ngspice.header(corner), levels,
                                      run_folder, subckt=placed, simulated=simulated)
    known = run.known_names(name, found) if placed is None else {}
    figures = {}
    for kind in stress.RATINGS:
        if kind not in result:
            raise CompareError(f"{name}: no {kind} device on the stress bench")
        worst = result[kind]
        device = known.get(worst.device.name, worst.device.name.removeprefix("xcell."))
        device = f"{device} ({worst.device.model.split('_')[-1]})"
        figures[kind] = (device, worst.quantity, worst.value, worst.rating)
    return figures


# --------------------------------------------------------------
# transit-time trials
# --------------------------------------------------------------

def stop_time(log):
    """The time at which ngspice stopped with "Timestep too small", or None."""
    match = STOPPED.search(log)
    if not match:
        return None
    try:
        return float(match.group(1))
    except ValueError:
        raise CompareError(f"cannot read the stop time in '{match.group(0)}'") from None


def attempt(job, logs):
    """(JOB's result, None), or (None, the time at which ngspice stopped
    with "Timestep too small" as the first of LOGS that says so shows).
    Any other failure raises."""
    for log in logs:
        log.unlink(missing_ok=True)
    try:
        return job(), None
    except SpiceError:
        for log in logs:
            when = stop_time(log.read_text()) if log.is_file() else None
            if when is not None:
                return None, when
        raise


def transit_label(transit):
    return "kit" if transit is None else f"{transit * 1e9:g}ns"


def trial(name, transit, corner, netlists, folder):
    """NAME with its antenna diode at TRANSIT, on the comparison
    testbench and on its stress bench: {bench: (figures, stop time)}."""
    trial_folder = folder / f"transit_{transit_label(transit)}_{corner['name']}"
    trial_folder.mkdir(parents=True, exist_ok=True)
    from uglift.benches import run

    text = spice_cell(name, transit)
    (trial_folder / f"{name}.spice").write_text(text)
    netlists = dict(netlists, **{name: text})
    bench, _ = STRESSED[name]
    stress_logs = [folder / f"stress_{bench}.log" for _, _, folder
                   in run.run_folders(bench, stress_folder(name, corner, trial_folder))]
    return {
        "testbench": attempt(lambda: simulate(corner, netlists, trial_folder, names=(name,)),
                             [trial_folder / f"compare_{corner['name']}.log"]),
        "stress": attempt(lambda: stress_figures(name, corner, netlists, trial_folder),
                          stress_logs),
    }


def changes(name, main, other):
    """Largest change of each kind of testbench figure of NAME from MAIN
    to OTHER: {kind: value}."""
    found = {}
    for kind in ("delay", "energy", "capacitance", "leakage"):
        indices = [index for index in main[kind] if index[0] == name]
        if not indices:
            raise CompareError(f"no {kind} figure of {name}")
        missing = [index for index in indices if index not in other[kind]]
        if missing:
            raise CompareError(f"the trial has no {kind} figure {missing[0]}")
        found[kind] = max(abs(other[kind][index] - main[kind][index]) for index in indices)
    return found


def stress_change(main, other):
    """Largest change of the worst figure of any class."""
    missing = [kind for kind in stress.RATINGS if kind not in main or kind not in other]
    if missing:
        raise CompareError(f"no {missing[0]} figure to compare")
    return max(abs(other[kind][2] - main[kind][2]) for kind in stress.RATINGS)


# --------------------------------------------------------------
# areas and Liberty figures
# --------------------------------------------------------------

def kit_size(name):
    """(width, height, source) of a macro in the kit's LEF, or None."""
    macro = re.compile(rf"^MACRO\s+{re.escape(name)}\s*$(.*?)^END\s+{re.escape(name)}\s*$",
                       re.MULTILINE | re.DOTALL)
    for path in sorted(glob.glob(str(kit_root() / "libs.ref" / "*" / "lef" / "*.lef"))):
        match = macro.search(Path(path).read_text())
        if match:
            size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", match.group(1), re.MULTILINE)
            if not size:
                raise CompareError(f"{path}: macro {name} has no SIZE")
            return float(size.group(1)), float(size.group(2)), f"LEF SIZE in {Path(path).name}"
    return None


def gds_extent(name):
    """(width, height, source) of a kit cell's bounding box on all layers."""
    import klayout.db as db

    path = kit_file(KIT_GDS)
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(name)
    if cell is None:
        raise CompareError(f"{path}: no cell {name}")
    box = cell.dbbox()
    return box.width(), box.height(), f"GDS extent in {path.name}, no LEF macro"


def area(name, k):
    if CELLS[name]["config"] == "uglift":
        width, height = lef.read(ROOT / "lef" / f"k{k}" / f"{name}.lef")["size"]
        return width / 1000, height / 1000, f"LEF SIZE in lef/k{k}"
    return kit_size(name) or gds_extent(name)


def library_name(k, corner):
    return f"uglift_k{k}_{corner}"


def liberty_capacitances(k, corner):
    """Rise and fall capacitance of every input of the compared uglift
    cells in the committed Liberty library of one corner."""
    path = ROOT / "lib" / f"k{k}" / f"{library_name(k, corner)}.lib"
    if not path.is_file():
        raise CompareError(f"no Liberty library at {path}")
    return {name: liberty.capacitances(path, name)
            for name, cell in CELLS.items() if cell["config"] == "uglift"}


# --------------------------------------------------------------
# document
# --------------------------------------------------------------

def number(value, scale, digits):
    """A figure in fixed notation, with no sign on a zero."""
    text = f"{value * scale:.{digits}f}"
    return text.lstrip("-") if float(text) == 0 else text


def paragraph(text):
    """Text filled to 79 columns, with no break inside an inline literal."""
    kept = re.sub(r"``.*?``", lambda match: match.group(0).replace(" ", "\0"), text)
    return textwrap.fill(kept, width=79).replace("\0", " ") + "\n"


def heading(text, underline):
    return f"{text}\n{underline * len(text)}\n"


def table(title, header, rows):
    """A simple table under a table directive."""
    widths = [max(len(row[column]) for row in [header] + rows) for column in range(len(header))]
    rule = "   " + " ".join("=" * width for width in widths)

    def line(row):
        return ("   " + " ".join(f"{cell:{width}s}" for cell, width in zip(row, widths))).rstrip()

    return "\n".join([f".. table:: {title}", "", rule, line(header), rule,
                      *[line(row) for row in rows], rule, ""])


def label(name):
    """A cell's name with the note on its netlist, where it is not extracted."""
    note = NETLIST_NOTES.get(CELLS[name]["config"])
    return f"{name} ({note})" if note else name


def arc_name(name, arc):
    """The arc as the cell's own pin names it."""
    port = next(port for port, role in CELLS[name]["pins"].items() if role.lstrip("!") == arc)
    return arc if port == arc else f"{port} ({CELLS[name]['pins'][port]})"


def pin_name(name, role):
    port = next(port for port, found in CELLS[name]["pins"].items() if found == role)
    return role if port == role else f"{port} ({role})"


def listed(words):
    """Words joined as in a sentence: a, b and c."""
    words = list(words)
    return words[0] if len(words) == 1 else f"{', '.join(words[:-1])} and {words[-1]}"


def sizes(text):
    """Model and W/L in um of every transistor line of a subcircuit text."""
    found = re.findall(r"^\S+\s+(?:\S+\s+){4}(sg13_\w+)\s+w=([\d.]+)u\s+l=([\d.]+)u", text,
                       re.MULTILINE)
    if not found:
        raise CompareError("no transistor sizes in the driver's subcircuit")
    return [f"{model} {width}/{length} um" for model, width, length in found]


def element_rows(elements):
    """Element, device, nodes and parameters of each element line."""
    rows = []
    for instance, model, line in elements:
        words = line.split()[1:]
        nodes = [word for word in words if "=" not in word and word != model]
        rows.append([instance, model, " ".join(nodes),
                     " ".join(word for word in words if "=" in word) or "-"])
    return rows


def transit_rows(kit, results, stresses, corners):
    """Rows of the transit-time trials of sg13g2_LevelDown, the corners at
    which the kit's own diode stops a bench, and those at which no trial
    away from TRANSIT_S completes both benches. A kit diode that stops
    no bench raises, because the copy is then no longer needed."""
    rows = []
    for corner, transit in itertools.product(corners, TRIALS_S):
        outcome = kit["trials"][(transit, corner)]
        row = [corner, f"{kit['transit'] * 1e6:.2g} us (kit)" if transit is None
               else f"{transit * 1e9:g} ns"]
        figures, stopped = outcome["testbench"]
        if figures is None:
            row += [f"stops at {stopped * 1e9:.3f} ns", "-", "-", "-", "-"]
        else:
            moved = changes("sg13g2_LevelDown", results[corner], figures)
            row += ["completes", number(moved["delay"], 1e12, 2),
                    number(moved["energy"], 1e15, 3), number(moved["capacitance"], 1e15, 3),
                    number(moved["leakage"], 1e12, 2)]
        figures, stopped = outcome["stress"]
        if figures is None:
            row += [f"stops at {stopped * 1e6:.5f} us", "-"]
        else:
            moved = stress_change(stresses[("sg13g2_LevelDown", corner)], figures)
            row += ["completes", number(moved, 1e3, 2)]
        rows.append(row)

    def completes(transit, corner):
        outcome = kit["trials"][(transit, corner)]
        return outcome["testbench"][0] is not None and outcome["stress"][0] is not None

    stops = [corner for corner in corners if not completes(None, corner)]
    if not stops:
        raise CompareError(f"the kit's own {ANTENNA_DIODE} completes at every corner, so the "
                           f"edited copy is no longer needed")
    unmeasured = [corner for corner in corners
                  if not any(completes(transit, corner) for transit in TRIALS_S
                             if transit not in (TRANSIT_S, None))]
    return rows, stops, unmeasured


def document(k, results, areas, stresses, libraries, kit):
    """The text of the comparison. KIT holds the notes on the cells read
    from the SPICE netlist: the elements left out of the stress check,
    the kit's transit time and the trials."""
    from uglift.benches.deck import HV_DRIVER, HV_DRIVER_TEXT, SOURCES

    corners = ngspice.corners()
    loads = [f"{load * 1e15:.0f} fF" for load in LOADS]
    spice_cells = [name for name in CELLS if CELLS[name]["config"] == "spice"]
    from_gds = [name for name, (_, _, source) in areas.items() if source.startswith("GDS")]
    parts = [
        ".. ==============================================================",
        ".. comparison_kit.rst  uglift slices beside the kit's cells",
        ".. ==============================================================",
        "",
        "=" * 39,
        "Comparison with the kit's cells",
        "=" * 39,
        "",
        heading("1 Design", "="),
        paragraph(
            f"lsup_x1 is compared with sg13g2_LevelUp of the kit's IO library, lsdn_x1 with "
            f"sg13g2_LevelDown of the same library, and iso_lo_x1 with the kit's "
            f"sg13g2_and2_1, at k = {k}. Every cell but {listed(spice_cells)} is simulated on "
            f"the netlist that ``signoff extract`` writes from its layout (Magic, capacitance "
            f"only). sg13g2_LevelUp is extracted through ``signoff/kit.toml``, which names the "
            f"IO library's GDS and CDL, and matched against that CDL. {listed(spice_cells)} is "
            f"simulated on the IO library's SPICE netlist instead, because its extraction fails "
            f"LVS (section 9), and every table says so beside its name."),
        paragraph(
            f"This document is generated by uglift.characterise.compare with "
            f"``{COMMAND.format(k=k)}``, and every figure in it comes from that run."),
        paragraph(
            "The ports of every cell are mapped to the nets of the testbench as follows. B of "
            "sg13g2_and2_1 is driven with the inverse of ISO, so both cells of the pair give "
            "X = A & !ISO. Both ground pins of sg13g2_LevelDown are held at VSS."),
        table("Pin roles", ["Cell", "Ports in order", "Testbench nets"],
              [[label(name), " ".join(CELLS[name]["pins"]), " ".join(CELLS[name]["pins"].values())]
               for name in CELLS]),
        heading("2 Testbench", "="),
        paragraph(
            f"Both cells of a pair are placed on one testbench per corner. The VDDL-domain "
            f"inputs are driven through the kit's {DRIVER} (schematic netlist) on a VDDL supply "
            f"apart from the cells'. A of the down-shifters is a VDDH-domain input, driven "
            f"through the thick-oxide inverter of the stress benches ({HV_DRIVER}: "
            f"{listed(sizes(HV_DRIVER_TEXT))}) on a VDDH supply of its own. Every driver is fed "
            f"by a straight ramp of 100 ps from 20 % to 80 %, and a 0 V source between each "
            f"driver and its input pin carries the charge into the pin. X is loaded with "
            f"{' or '.join(loads)} to VSS, and every cell has supplies of its own."),
        paragraph("The corners are those of the uglift slice library datasheet, section 4."),
        table("Corners", ["Corner", "MOS", "RES and CAP", "VDDL (V)", "VDDH (V)", "T (C)"],
              [[corner["name"], corner["process"], f"{corner['res']}, {corner['cap']}",
                f"{corner['vdd']:.2f}", f"{corner['vddh']:.2f}", f"{corner['temp']:.0f}"]
               for corner in corners.values()]),
        paragraph(
            "A rises at 1 ns and falls at 6 ns with ISO low, and ISO rises at 16 ns and falls "
            "at 21 ns with A high. Every output must settle above 90 % or below 10 % of its "
            "supply before the next edge, and in every DC state."),
        heading("3 Area", "="),
        paragraph(f"The sizes of the compared cells are given below. {listed(from_gds)} "
                  + (f"has no macro in the kit's LEF, so its bounding box in the IO library's "
                     f"GDS is given." if len(from_gds) == 1 else
                     f"have no macro in the kit's LEF, so their bounding boxes in the IO "
                     f"library's GDS are given.")),
        table("Areas", ["Cell", "Width (um)", "Height (um)", "Area (um2)", "Source"],
              [[label(name), f"{width:.2f}", f"{height:.2f}", f"{width * height:.2f}", source]
               for name, (width, height, source) in areas.items()]),
    ]

    def arc_rows(columns):
        """A row for every cell, arc and corner; columns gives the figures of one load."""
        rows = []
        for pair in PAIRS:
            for name in pair["cells"]:
                for arc in pair["arcs"]:
                    for corner in corners:
                        row = [label(name), arc_name(name, arc), corner]
                        for load in LOADS:
                            row += columns(results[corner], name, load, arc)
                        rows.append(row)
        return rows

    # delays
    header = ["Cell", "Arc", "Corner"]
    for load in loads:
        header += [f"Rise {load} (ps)", f"Fall {load} (ps)"]
    rows = arc_rows(lambda figures, name, load, arc: [
        number(figures["delay"][(name, load, arc, edge)], 1e12, 1) for edge in ("rise", "fall")])
    parts += [heading("4 Delay", "="),
              paragraph("Delays are taken from 50 % of the input's supply at the cell's input "
                        "pin (VDDH for A of the down-shifters, VDDL otherwise) to 50 % of the "
                        "output supply at X. Rise and fall name the edge of X, and the delays "
                        "of every arc are given below."),
              table("Delays", header, rows)]

    # energy
    header = ["Cell", "Arc", "Corner"]
    for load in loads:
        header += [f"VDDL {load} (fJ)", f"VDDH {load} (fJ)", f"Driver {load} (fJ)"]

    def energies(figures, name, load, arc):
        supplies = SUPPLIES + (DRIVER_SUPPLIES[domain(name)],)
        values = [figures["energy"].get((name, load, arc, supply)) for supply in supplies]
        return ["n/a" if value is None else number(value, 1e15, 2) for value in values]

    rows = arc_rows(energies)
    parts += [heading("5 Energy", "="),
              paragraph(
                  "Energy is the charge that each supply delivers over one full cycle of X, "
                  "one rise and one fall, times its voltage. The window is 10 ns long and "
                  "opens 0.5 ns before the first input edge. The energy includes the "
                  "charging of the load and the leakage over the window. A cell with no "
                  "such supply pin shows n/a. The driver column is the energy from the supply "
                  "of the cell's own input drivers, which holds the charge taken by the "
                  "cell's inputs besides the drivers' own switching. That supply is at VDDL "
                  "for every pair but the down-shifters, whose thick driver draws from a "
                  "VDDH supply of its own. The energies of every arc are given below."),
              table("Energy per cycle", header, rows)]

    # leakage
    rows = []
    for pair in PAIRS:
        for name in pair["cells"]:
            for a, iso in pair["states"]:
                state = f"A={a}" + (f" ISO={iso}" if "ISO" in pair["arcs"] else "")
                for corner in corners:
                    values = [results[corner]["leakage"].get((name, (a, iso), supply))
                              for supply in SUPPLIES + (INPUT_POWER,)]
                    total = sum(value for value in values if value is not None)
                    rows.append([label(name), state, corner,
                                 *["n/a" if value is None else number(value, 1e12, 1)
                                   for value in values],
                                 number(total, 1e12, 1)])
    parts += [heading("6 Leakage", "="),
              paragraph("Leakage is the DC power that each supply delivers in a held input "
                        "state, at the corner's temperature, with the driver holding the "
                        "input. The input column is the power delivered into the cell through "
                        "its input pins (pin voltage times the current into the pin), which "
                        "holds the leakage of any diode on an input. For sg13g2_and2_1, B is "
                        "the inverse of ISO. The leakage of every input state is given below."),
              table("Leakage power", ["Cell", "Inputs", "Corner", "VDDL (pW)", "VDDH (pW)",
                                      "Input (pW)", "Total (pW)"], rows)]

    # device stress
    rows = []
    for name in STRESSED:
        for corner in corners:
            row = [label(name), corner]
            for kind in stress.RATINGS:
                device, quantity, value, rating = stresses[(name, corner)][kind]
                row += [device, f"\\|V{quantity}\\|", f"{value:.3f}",
                        number(value - rating, 1e3, 0)]
            rows.append(row)
    ratings = ", ".join(f"{value:g} V for {kind}" for kind, value in stress.RATINGS.items())
    header = ["Cell", "Corner"]
    for kind in stress.RATINGS:
        header += [f"{kind} device", "Quantity", f"{kind} (V)", "Excess (mV)"]
    left = [f"{instance} ({model})" for instance, model, _ in kit["left"]]
    parts += [heading("7 Device stress", "="),
              paragraph(
                  f"The up-shifters are run through the stress bench of lsup_x1 "
                  f"(``python -m uglift.benches stress lsup_x1``), once from each source "
                  f"of its VDDL-domain input ({', '.join(SOURCES)}; the uglift slice "
                  f"library datasheet, section 8.1), and the worst of the runs is kept. The "
                  f"down-shifters are run through the stress bench of lsdn_x1 (``python -m "
                  f"uglift.benches stress lsdn_x1``), whose input is driven through the "
                  f"thick inverter of section 2 on VDDH with 100 ps edges. Both benches "
                  f"load X with 10 fF. A kit cell is placed through a "
                  f"subcircuit that maps its ports to those of the bench's cell, and its "
                  f"devices carry the names of its netlist. Each class is judged by the "
                  f"largest \\|Vgs\\|, \\|Vds\\| or \\|Vgd\\| of any of its devices over the "
                  f"whole transient, against the ratings of the uglift slice library "
                  f"datasheet ({ratings})."),
              paragraph(
                  f"The checker classes transistors by their models and refuses any other "
                  f"element, so for sg13g2_LevelDown it reads a copy in which "
                  f"{PROTECTION['sg13g2_LevelDown']} is an empty subcircuit with the same "
                  f"ports, while ngspice runs the whole cell. The elements left out are "
                  f"{listed(left) if left else 'none'}. They are a resistor and diodes, and "
                  f"none of them has a gate oxide."),
              paragraph("The worst device of each class is given below, with its excess over "
                        "the rating (negative under it)."),
              table("Worst device of each class", header, rows)]

    # input capacitance
    rows = []
    for pair in PAIRS:
        for name in pair["cells"]:
            for role in (role for role in CELLS[name]["pins"].values() if role in INPUTS):
                for corner in corners:
                    row = [label(name), pin_name(name, role), corner]
                    for load in LOADS:
                        row += [number(results[corner]["capacitance"][
                            (name, load, role, edge, pair["domain"])], 1e15, 2)
                            for edge in ("rise", "fall")]
                    figure = libraries[corner].get(name, {}).get(role)
                    row += (["-", "-"] if figure is None else
                            [number(figure[edge], 1e15, 2) for edge in ("rise", "fall")])
                    rows.append(row)
    header = ["Cell", "Pin", "Corner"]
    for load in loads:
        header += [f"Rise {load} (fF)", f"Fall {load} (fF)"]
    header += ["Liberty rise (fF)", "Liberty fall (fF)"]
    names = listed(library_name(k, corner) for corner in corners)
    parts += [heading("8 Input capacitance", "="),
              paragraph(
                  "The input capacitance is the charge that the driver delivers into the pin "
                  "through its 0 V source over the 5 ns hold after an edge of the pin, "
                  "divided by the swing of the input's supply (VDDH for A of the "
                  "down-shifters, VDDL otherwise). Rise and fall name the edge of the pin. "
                  "The charge includes the pin's share of the cell's own switching, such as "
                  "the feedback of X through gate overlap."),
              paragraph(
                  f"Beside the testbench figures are those of the uglift slices in their "
                  f"committed Liberty libraries ({names}), which are measured at an ideal "
                  f"ramp of 0.1 ns and 10 fF on X. No Liberty figure is given for the kit's "
                  f"cells. The input capacitance of every input is given below."),
              table("Input capacitance", header, rows)]

    # the kit cells from the SPICE netlist
    rows, stops, unmeasured = transit_rows(kit, results, stresses, corners)
    trial_times = listed(f"{transit * 1e9:g} ns" for transit in TRIALS_S if transit is not None)
    parts += [heading("9 Netlist of sg13g2_LevelDown", "="),
              paragraph(
                  "``signoff extract`` of sg13g2_LevelDown against the IO library's CDL fails "
                  "LVS on the resistor of its protection (\"rppd: 1 in the layout, 0 in the "
                  "schematic\", and the nets on either side of it unmatched), so the sign-off's "
                  "pending list holds the row compare:sg13g2_LevelDown/extract. The cell is "
                  "taken from the IO library's SPICE netlist with every subcircuit below it. "
                  "That netlist is the schematic's, so it has the model's own junction areas "
                  "but no wiring capacitance."),
              paragraph(
                  f"The secondary ESD protection of the cell ({PROTECTION['sg13g2_LevelDown']}) "
                  f"stays in, between pad and the inputs of the inverters. The SPICE netlist "
                  f"leaves the body of its rppd ({FLOATING_BODY}) floating. The CDL ties "
                  f"{FLOATING_BODY} to vss through a ptap, so it is tied to {BODY_NET} here, "
                  f"which the testbenches hold at VSS. The elements of the protection are "
                  f"given below with the kit's device names."),
              table(f"Elements of {PROTECTION['sg13g2_LevelDown']}",
                    ["Element", "Device", "Nodes", "Parameters"], element_rows(kit["left"])),
              paragraph(
                  f"At {listed(stops)}, ngspice stops with \"Timestep too small\" on the kit's "
                  f"{ANTENNA_DIODE} model, whose transit time is {kit['transit'] * 1e6:.2g} us "
                  f"(the last rows of each corner in the table below). The simulated "
                  f"netlist therefore points the {ANTENNA_DIODE} of the protection to a renamed "
                  f"copy of that subcircuit and its models with the transit time set to "
                  f"{TRANSIT_S:g}, which the generator writes at run time from the kit's model "
                  f"file. dpantenna and every file of the kit are left as they are, and the "
                  f"leakage does not depend on the transit time. Every figure of "
                  f"sg13g2_LevelDown in this document is taken with that copy."),
              paragraph(
                  f"To show how far the copy moves the figures, sg13g2_LevelDown is run again "
                  f"on both benches with transit times of {trial_times} and with the kit's own "
                  f"model. A change is the largest difference of any figure of that kind "
                  f"(delays, energies and input capacitances at both loads, leakage powers, "
                  f"and the worst voltage of each class) from the figures with the transit "
                  f"time at {TRANSIT_S:g}. The trial at {TRANSIT_S:g} runs on a testbench that "
                  f"holds sg13g2_LevelDown alone, so its changes are those of the smaller "
                  f"testbench and not of the diode. The results of every trial are given "
                  f"below."),
              table("Transit time of the antenna diode",
                    ["Corner", "Transit time", "Testbench", "Delay (ps)", "Energy (fJ)",
                     "Capacitance (fF)", "Leakage (pW)", "Stress bench", "Stress (mV)"], rows)]
    if unmeasured:
        parts.append(paragraph(
            f"At {listed(unmeasured)} no trial completes on both benches, so the change that "
            f"the copy makes there is not measured."))
    return "\n".join(parts)


# --------------------------------------------------------------
# command line
# --------------------------------------------------------------

def compare(k, doc=DOC, jobs=2):
    folder = ROOT / "build" / f"k{k}" / "compare"
    extract(k, folder)
    for name in (name for name, cell in CELLS.items() if cell["config"] == "spice"):
        (folder / f"{name}.spice").write_text(spice_cell(name))
    netlists = {name: (folder / f"{name}.spice").read_text() for name in CELLS}
    _, left = checked_copy("sg13g2_LevelDown", spice_cell("sg13g2_LevelDown", None))
    _, _, transit = antenna_diode(TRANSIT_S)
    corners = ngspice.corners()
    libraries = {corner: liberty_capacitances(k, corner) for corner in corners}

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        runs = {name: pool.submit(simulate, corner, netlists, folder)
                for name, corner in corners.items()}
        stressed = {(name, corner_name): pool.submit(stress_figures, name, corner, netlists, folder)
                    for name in STRESSED for corner_name, corner in corners.items()}
        trials = {(transit_s, corner_name): pool.submit(trial, "sg13g2_LevelDown", transit_s,
                                                        corner, netlists, folder)
                  for transit_s in TRIALS_S for corner_name, corner in corners.items()}
        results = {name: job.result() for name, job in runs.items()}
        stresses = {key: job.result() for key, job in stressed.items()}
        outcomes = {key: job.result() for key, job in trials.items()}
    areas = {name: area(name, k) for name in CELLS}
    kit = {"left": left, "transit": transit, "trials": outcomes}
    Path(doc).write_text(document(k, results, areas, stresses, libraries, kit))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m uglift.characterise.compare",
                                     description="Compare uglift slices with the kit's cells.")
    parser.add_argument("--k", type=int, default=10, help="pitch in Metal2 tracks (default 10)")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once (default 2)")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")
    from uglift.benches.deck import BenchError

    began = time.monotonic()
    try:
        compare(arguments.k, jobs=arguments.jobs)
    except (CompareError, SpiceError, StressError, BenchError, lef.LefError,
            liberty.LibertyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {DOC.relative_to(ROOT)} in {time.monotonic() - began:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
