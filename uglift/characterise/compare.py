# ==============================================================
# compare.py  Extracted comparison with the kit's cells
# ==============================================================
"""Simulates lsup_x1 beside sg13g2_LevelUp and iso_lo_x1 beside
sg13g2_and2_1 on their extracted netlists, runs the stress bench of
lsup_x1 on both up-shifters, and writes doc/comparison_kit.rst."""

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
from uglift.views import lef

ROOT = Path(__file__).resolve().parents[2]
KIT = "ihp-sg13g2"
DOC = ROOT / "doc" / "comparison_kit.rst"
COMMAND = "python -m uglift.characterise.compare --k {k}"
DRIVER = "sg13g2_buf_2"
DRIVER_NETLIST = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
KIT_GDS = "libs.ref/sg13g2_io/gds/sg13g2_io.gds"

# --------------------------------------------------------------
# cells and pin roles
# --------------------------------------------------------------

# Roles are the nets of the testbench. '!ISO' is driven from the
# inverted ISO stimulus, so that B of the AND2 plays !ISO.
CELLS = {
    "lsup_x1": {
        "config": "uglift", "tag": "lsup", "output": "VDDH",
        "pins": {"A": "A", "X": "X", "VDDL": "VDDL", "VDDH": "VDDH", "VSS": "VSS"},
    },
    "sg13g2_LevelUp": {
        "config": "kit", "tag": "levelup", "output": "VDDH",
        "pins": {"i": "A", "o": "X", "vdd": "VDDL", "iovdd": "VDDH", "vss": "VSS"},
    },
    "iso_lo_x1": {
        "config": "uglift", "tag": "iso", "output": "VDDL",
        "pins": {"A": "A", "ISO": "ISO", "X": "X", "VDDL": "VDDL", "VDDH": "VDDH", "VSS": "VSS"},
    },
    "sg13g2_and2_1": {
        "config": "kit", "tag": "and2", "output": "VDDL",
        "pins": {"A": "A", "B": "!ISO", "X": "X", "VDD": "VDDL", "VSS": "VSS"},
    },
}

PAIRS = [
    {"cells": ("lsup_x1", "sg13g2_LevelUp"), "arcs": ("A",),
     "function": lambda a, iso: a, "states": [(0, 0), (1, 0)]},
    {"cells": ("iso_lo_x1", "sg13g2_and2_1"), "arcs": ("A", "ISO"),
     "function": lambda a, iso: a & (1 - iso), "states": [(0, 0), (0, 1), (1, 0), (1, 1)]},
]

SUPPLIES = ("VDDL", "VDDH")
INPUTS = ("A", "ISO", "!ISO")

# The input drivers of each instance have a VDDL supply of their own,
# whose charge includes the charge that the cell's inputs take.
DRIVER_SUPPLY = "driver"

# Cells run through the stress bench of lsup_x1, and the subcircuit that
# gives each the ports of lsup_x1
STRESSED = {"lsup_x1": None, "sg13g2_LevelUp": "levelup_bench"}
STRESS_BENCH = "lsup_x1"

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


def extract(k, folder):
    """Extract every compared cell into FOLDER with signoff extract."""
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


def driver_subckt():
    """The kit's schematic netlist of the input driver."""
    path = kit_root() / DRIVER_NETLIST
    if not path.is_file():
        raise CompareError(f"no standard-cell netlist at {path}")
    match = re.search(rf"^\.subckt\s+{DRIVER}\s.*?^\.ends\b.*?$", path.read_text(),
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise CompareError(f"{path}: no .subckt {DRIVER}")
    found = ports(match.group(0), DRIVER)
    if found != ["X", "A", "VDD", "VSS"]:
        raise CompareError(f"{DRIVER} has ports {' '.join(found)}, expected X A VDD VSS")
    return match.group(0)


def roles(name, netlist):
    """(port, role) of every port of an extracted cell, in port order."""
    pins = CELLS[name]["pins"]
    found = ports(netlist, name)
    unknown = [port for port in found if port not in pins]
    missing = [port for port in pins if port not in found]
    if unknown or missing:
        raise CompareError(f"{name} has ports {' '.join(found)}, which do not match its "
                           f"pin table (unknown {unknown}, missing {missing})")
    return [(port, pins[port]) for port in found]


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
    return {"delay": {}, "charge": {}, "leakage": {}, "level": {}}


def expected_keys(plan):
    keys = [key for group in ("delay", "charge", "leakage") for key in plan[group].values()]
    return keys + list(plan["level"])


def figures(log, plan, swings):
    """Delays, energies and leakage powers from the log of one deck.

    plan maps an index to a result key in the groups delay, charge and
    leakage, and holds level[key] = (expected level, swing). swings
    gives the supply voltages by name."""
    found = ngspice.results(log, expected_keys(plan))
    for key, (expected, swing) in plan["level"].items():
        check_level(key, found[key], expected, swing)
    result = {"delay": {}, "energy": {}, "leakage": {}}
    for index, key in plan["delay"].items():
        if found[key] <= 0:
            raise CompareError(f"{key} is {found[key]:g} s, X crossed before the input")
        result["delay"][index] = found[key]

    # A supply delivers charge as negative current into its source.
    for index, key in plan["charge"].items():
        result["energy"][index] = -found[key] * swings[index[-1]]
    for index, key in plan["leakage"].items():
        result["leakage"][index] = found[key] * swings[index[-1]]
    return result


# --------------------------------------------------------------
# testbench
# --------------------------------------------------------------

def instances():
    """(cell, pair, load, tag) of every instance on the bench."""
    for pair in PAIRS:
        for name in pair["cells"]:
            for load in LOADS:
                yield name, pair, load, f"{CELLS[name]['tag']}{load * 1e15:.0f}"


def deck(corner, netlists):
    """The testbench of every cell and load at one corner, and its plan."""
    swings = {"VDDL": corner["vdd"], "VDDH": corner["vddh"]}
    plan = empty_plan()
    stimuli = {"A": "s_a", "ISO": "s_iso", "!ISO": "s_isob"}
    body = ["* stimuli",
            f"vs_a s_a 0 {pwl(EDGES['A'], swings['VDDL'])}",
            f"vs_iso s_iso 0 {pwl(EDGES['ISO'], swings['VDDL'])}",
            f"vs_isob s_isob 0 {pwl(EDGES['ISO'], swings['VDDL'], inverted=True)}",
            ""]
    measures = []

    for name, pair, load, tag in instances():
        cell = CELLS[name]
        swing = swings[cell["output"]]
        nodes, pins, supplies = [], {}, []

        # instance, drivers, supplies and load
        body += [f"* {name}, {load * 1e15:.0f} fF", f"vdrv_{tag} ndrv_{tag} 0 {{vdd}}"]
        for port, role in roles(name, netlists[name]):
            if role in INPUTS:
                net = pins[role] = f"in_{tag}_{port.lower()}"
                body.append(f"xb_{tag}_{port.lower()} {net} {stimuli[role]} ndrv_{tag} 0 {DRIVER}")
            elif role == "X":
                net = f"x_{tag}"
                body.append(f"cl_{tag} {net} 0 {load * 1e15:g}f")
            elif role in SUPPLIES:
                net = f"n{role.lower()}_{tag}"
                supplies.append(role)
                body.append(f"v{role.lower()}_{tag} {net} 0 {{{'vdd' if role == 'VDDL' else 'vddh'}}}")
            else:
                net = "0"
            nodes.append(net)
        body += [f"xc_{tag} {' '.join(nodes)} {name}", ""]

        # delays and cycle charge of each arc
        for arc in pair["arcs"]:
            role = arc if arc in pins else f"!{arc}"
            lines = delay_lines(f"d_{tag}_{arc.lower()}", pins[role], role.startswith("!"),
                                f"x_{tag}", ARCS[arc]["sense"], ARCS[arc]["start"],
                                swings["VDDL"], swing)
            for edge, (key, line) in lines.items():
                measures.append(line)
                plan["delay"][(name, load, arc, edge)] = key
            for supply in supplies:
                key = f"q_{tag}_{arc.lower()}_{supply.lower()}"
                measures.append(charge_line(key, f"v{supply.lower()}_{tag}", ARCS[arc]["start"]))
                plan["charge"][(name, load, arc, supply)] = key
            key = f"q_{tag}_{arc.lower()}_drv"
            measures.append(charge_line(key, f"vdrv_{tag}", ARCS[arc]["start"]))
            plan["charge"][(name, load, arc, DRIVER_SUPPLY)] = key

        # settled output levels
        for number, (when, a, iso) in enumerate(CHECKS):
            key = f"l_{tag}_{number}"
            measures.append(level_line(key, f"x_{tag}", when))
            plan["level"][key] = (pair["function"](a, iso), swing)

    echoes = [ngspice.echo(key, key) for key in expected_keys(plan)]

    # DC leakage of every input state, on the instances of the first load
    states = []
    for number, (a, iso) in enumerate(itertools.product((0, 1), (0, 1))):
        states += ["",
                   f"alter vs_a dc={a * swings['VDDL']:g}",
                   f"alter vs_iso dc={iso * swings['VDDL']:g}",
                   f"alter vs_isob dc={(1 - iso) * swings['VDDL']:g}",
                   "op"]
        for name, pair, load, tag in instances():
            if load != LOADS[0] or (a, iso) not in pair["states"]:
                continue
            cell = CELLS[name]
            for supply in (role for role in cell["pins"].values() if role in SUPPLIES):
                key = f"i_{tag}_s{number}_{supply.lower()}"
                states += [f"let {key} = -i(v{supply.lower()}_{tag})", ngspice.echo(key, key)]
                plan["leakage"][(name, (a, iso), supply)] = key
            key = f"o_{tag}_s{number}"
            states.append(ngspice.echo(key, f"v(x_{tag})"))
            plan["level"][key] = (pair["function"](a, iso), swings[cell["output"]])

    text = "\n".join([
        f"* uglift comparison with kit cells, corner {corner['name']}",
        "* ==============================================================",
        f"* compare_{corner['name']}.sp  Extracted cells beside kit cells",
        "* ==============================================================",
        "",
        ngspice.header(corner),
        "",
        "* extracted cells",
        *[f".include {name}.spice" for name in CELLS],
        "",
        "* input driver, kit schematic",
        netlists[DRIVER],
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


def simulate(corner, netlists, folder):
    text, plan = deck(corner, netlists)
    log = ngspice.run(text, folder, f"compare_{corner['name']}")
    return figures(log, plan, {"VDDL": corner["vdd"], "VDDH": corner["vddh"],
                               DRIVER_SUPPLY: corner["vdd"]})


# --------------------------------------------------------------
# device stress
# --------------------------------------------------------------

def bench_netlist(name, text, folder):
    """A netlist file in which NAME has the ports of the stress bench's
    cell, in that cell's roles."""
    placed = STRESSED[name]
    path = folder / f"stress_{name}.spice"
    if placed is None:
        path.write_text(text)
        return path, None
    pins = CELLS[name]["pins"]
    wrapper = [f".subckt {placed} {' '.join(CELLS[STRESS_BENCH]['pins'])}",
               f"xcell {' '.join(pins[port] for port in ports(text, name))} {name}",
               ".ends"]
    path.write_text(text.rstrip() + "\n\n" + "\n".join(wrapper) + "\n")
    return path, placed


def stress_figures(name, corner, netlists, folder):
    """The worst device of each class of NAME on the stress bench of
    lsup_x1 at one corner: {class: (device, quantity, volts, rating)}."""
    # The benches take their input driver from this module.
    from uglift.benches import run

    run_folder = folder / f"stress_{CELLS[name]['tag']}_{corner['name']}"
    run_folder.mkdir(parents=True, exist_ok=True)
    path, placed = bench_netlist(name, netlists[name], run_folder)
    levels = {"VDDL": corner["vdd"], "VDDH": corner["vddh"]}
    _, result, found = run.run_stress(STRESS_BENCH, path, ngspice.header(corner), levels,
                                      run_folder, subckt=placed)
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
# areas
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

    path = kit_root() / KIT_GDS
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


def arc_name(name, arc):
    """The arc as the cell's own pin names it."""
    port = next(port for port, role in CELLS[name]["pins"].items() if role.lstrip("!") == arc)
    return arc if port == arc else f"{port} ({CELLS[name]['pins'][port]})"


def document(k, results, areas, stresses):
    corners = ngspice.corners()
    loads = [f"{load * 1e15:.0f} fF" for load in LOADS]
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
            f"lsup_x1 is compared with sg13g2_LevelUp of the kit's IO library, and iso_lo_x1 "
            f"with the kit's sg13g2_and2_1, at k = {k}. Every cell is simulated on the netlist "
            f"that ``signoff extract`` writes from its layout (Magic, capacitance only). "
            f"sg13g2_LevelUp is extracted through ``signoff/kit.toml``, which names the IO "
            f"library's GDS and CDL, and matched against that CDL."),
        paragraph(
            f"This document is generated by uglift.characterise.compare with "
            f"``{COMMAND.format(k=k)}``, and every figure in it comes from that run."),
        paragraph(
            "The ports of every cell are mapped to the nets of the testbench as follows. B of "
            "sg13g2_and2_1 is driven with the inverse of ISO, so both cells of the pair give "
            "X = A & !ISO."),
        table("Pin roles", ["Cell", "Ports in order", "Testbench nets"],
              [[name, " ".join(CELLS[name]["pins"]), " ".join(CELLS[name]["pins"].values())]
               for name in CELLS]),
        heading("2 Testbench", "="),
        paragraph(
            f"Both cells of a pair are placed on one testbench per corner. Every input is "
            f"driven through the kit's {DRIVER} (schematic netlist) on a VDDL supply apart "
            f"from the cells', fed by a straight ramp of 100 ps from 20 % to 80 %. X is loaded with "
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
        paragraph("The sizes of the compared cells are given below. sg13g2_LevelUp has no "
                  "macro in the kit's LEF, so its bounding box in the IO library's GDS is given."),
        table("Areas", ["Cell", "Width (um)", "Height (um)", "Area (um2)", "Source"],
              [[name, f"{width:.2f}", f"{height:.2f}", f"{width * height:.2f}", source]
               for name, (width, height, source) in areas.items()]),
    ]

    def arc_rows(columns):
        """A row for every cell, arc and corner; columns gives the figures of one load."""
        rows = []
        for pair in PAIRS:
            for name in pair["cells"]:
                for arc in pair["arcs"]:
                    for corner in corners:
                        row = [name, arc_name(name, arc), corner]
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
              paragraph("Delays are taken from 50 % of VDDL at the cell's input pin to 50 % of "
                        "the output supply at X. Rise and fall name the edge of X, and the "
                        "delays of every arc are given below."),
              table("Delays", header, rows)]

    # energy
    header = ["Cell", "Arc", "Corner"]
    for load in loads:
        header += [f"VDDL {load} (fJ)", f"VDDH {load} (fJ)", f"Driver {load} (fJ)"]

    def energies(figures, name, load, arc):
        values = [figures["energy"].get((name, load, arc, supply))
                  for supply in SUPPLIES + (DRIVER_SUPPLY,)]
        return ["n/a" if value is None else number(value, 1e15, 2) for value in values]

    rows = arc_rows(energies)
    parts += [heading("5 Energy", "="),
              paragraph(
                  "Energy is the charge that each supply delivers over one full cycle of X, "
                  "one rise and one fall, times its voltage. The window is 10 ns long and "
                  "opens 0.5 ns before the first input edge. The energy includes the "
                  "charging of the load and the leakage over the window. A cell with no "
                  "such supply pin shows n/a. The driver column is the energy from the VDDL "
                  "supply of the cell's own input drivers, which holds the charge taken by "
                  "the cell's inputs besides the drivers' own switching. The energies of "
                  "every arc are given below."),
              table("Energy per cycle", header, rows)]

    # leakage
    rows = []
    for pair in PAIRS:
        for name in pair["cells"]:
            for a, iso in pair["states"]:
                state = f"A={a}" + (f" ISO={iso}" if "ISO" in pair["arcs"] else "")
                for corner in corners:
                    values = [results[corner]["leakage"].get((name, (a, iso), supply))
                              for supply in SUPPLIES]
                    total = sum(value for value in values if value is not None)
                    rows.append([name, state, corner,
                                 *["n/a" if value is None else number(value, 1e12, 1)
                                   for value in values],
                                 number(total, 1e12, 1)])
    parts += [heading("6 Leakage", "="),
              paragraph("Leakage is the DC power that each supply delivers in a held input "
                        "state, at the corner's temperature, with the driver holding the "
                        "input. For sg13g2_and2_1, B is the inverse of ISO. The leakage of "
                        "every input state is given below."),
              table("Leakage power", ["Cell", "Inputs", "Corner", "VDDL (pW)", "VDDH (pW)",
                                      "Total (pW)"], rows)]

    # device stress
    rows = []
    for name in STRESSED:
        for corner in corners:
            row = [name, corner]
            for kind in stress.RATINGS:
                device, quantity, value, rating = stresses[(name, corner)][kind]
                row += [device, f"\\|V{quantity}\\|", f"{value:.3f}",
                        number(value - rating, 1e3, 0)]
            rows.append(row)
    ratings = ", ".join(f"{value:g} V for {kind}" for kind, value in stress.RATINGS.items())
    header = ["Cell", "Corner"]
    for kind in stress.RATINGS:
        header += [f"{kind} device", "Quantity", f"{kind} (V)", "Excess (mV)"]
    parts += [heading("7 Device stress", "="),
              paragraph(
                  f"Both up-shifters are run through the stress bench of lsup_x1 "
                  f"(``python -m uglift.benches stress lsup_x1``), whose input is driven "
                  f"through {DRIVER} with 100 ps edges and whose X is loaded with 10 fF. "
                  f"sg13g2_LevelUp is placed through a subcircuit that maps its ports to "
                  f"those of lsup_x1, and its devices carry the names of its extracted "
                  f"netlist. Each class is judged by the largest \\|Vgs\\|, "
                  f"\\|Vds\\| or \\|Vgd\\| of any of its devices over the whole "
                  f"transient, against the ratings of the uglift slice library datasheet "
                  f"({ratings}). The worst device of each "
                  f"class is given below, with its excess over the rating (negative under it)."),
              table("Worst device of each class", header, rows)]
    return "\n".join(parts)


# --------------------------------------------------------------
# command line
# --------------------------------------------------------------

def compare(k, doc=DOC, jobs=2):
    folder = ROOT / "build" / f"k{k}" / "compare"
    extract(k, folder)
    netlists = {name: (folder / f"{name}.spice").read_text() for name in CELLS}
    netlists[DRIVER] = driver_subckt()
    corners = ngspice.corners()
    count = len(corners) * (1 + len(STRESSED))
    with concurrent.futures.ThreadPoolExecutor(max_workers=min(count, jobs)) as pool:
        runs = {name: pool.submit(simulate, corner, netlists, folder)
                for name, corner in corners.items()}
        stressed = {(name, corner_name): pool.submit(stress_figures, name, corner, netlists, folder)
                    for name in STRESSED for corner_name, corner in corners.items()}
        results = {name: job.result() for name, job in runs.items()}
        stresses = {key: job.result() for key, job in stressed.items()}
    areas = {name: area(name, k) for name in CELLS}
    Path(doc).write_text(document(k, results, areas, stresses))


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
    except (CompareError, SpiceError, StressError, BenchError, lef.LefError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {DOC.relative_to(ROOT)} in {time.monotonic() - began:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
