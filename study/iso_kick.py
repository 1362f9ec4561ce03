# ==============================================================
# iso_kick.py  Candidate fixes of the ns kick of iso_lo_x1
# ==============================================================

import json
import sys
import time
import tomllib
from pathlib import Path

from uglift.analysis import edits, stress
from uglift.analysis.edits import LV_NMOS, LV_PMOS, StudyError, node_minimum
from uglift.analysis.stress import StressError
from uglift.benches import deck, run
from uglift.benches.deck import BenchError
from uglift.characterise import compare, ngspice
from uglift.characterise.compare import CompareError, table
from uglift.characterise.ngspice import SpiceError
from uglift.characterise.plan import PlanError

CELL = "iso_lo_x1"
CORNERS = ("tt", "ss")
# the study keeps the stress bench's source that its document names
STRESS_SOURCE = "buffer"
NODE = "ns"

# delay deck: one cycle of A with ISO low, then one of ISO with A high
DELAY_HOLD_S = 5e-9
DELAY_STATES = ({"A": 0, "ISO": 0}, {"A": 1, "ISO": 0}, {"A": 0, "ISO": 0},
                {"A": 1, "ISO": 0}, {"A": 1, "ISO": 1}, {"A": 1, "ISO": 0})
SETTLE_S = 0.5e-9       # measure windows open this long before an edge
STEP_S = 1e-12
DELAY_TIMEOUT_S = 900

# share of VDDL that a held X may miss its level by
LEVEL_SHARE = 0.1

# the limit row of the static bench
STATIC_ROW = f"static_{CELL}"


# --------------------------------------------------------------
# devices
# --------------------------------------------------------------

# The study keeps its own table of the devices as the extracted layout
# draws them, because the cell table follows the current schematic.
DRAWN = {
    #       model    drain   gate    source  bulk
    "MNI": (LV_NMOS, "isob", "ISO",  "VSS",  "VSS"),
    "MPI": (LV_PMOS, "isob", "ISO",  "VDDL", "VDDL"),
    "MNA": (LV_NMOS, "ns",   "A",    "VSS",  "VSS"),
    "MNB": (LV_NMOS, "y",    "isob", "ns",   "VSS"),
    "MPA": (LV_PMOS, "y",    "A",    "VDDL", "VDDL"),
    "MPB": (LV_PMOS, "y",    "isob", "VDDL", "VDDL"),
    "MNO": (LV_NMOS, "X",    "y",    "VSS",  "VSS"),
    "MPO": (LV_PMOS, "X",    "y",    "VDDL", "VDDL"),
}

# Added devices, as instance nets (drain gate source bulk) and model. An
# added device is labelled by its instance name less the leading X.
ADDED = {
    "MNC": ("VSS ns VSS VSS",    LV_NMOS),     # gate capacitor to VSS
    "MPC": ("VDDL ns VDDL VDDL", LV_PMOS),     # gate capacitor to VDDL
    "MND": ("VSS VSS ns VSS",    LV_NMOS),     # diode from VSS, gate on VSS
}

# Nets follow the extracted terminal order, in which MNA's drain is the
# VSS column and MNB's drain is ns. MNA takes the y end column, so its
# y side is redrawn. MNB keeps the end-column area on its VSS side,
# which is tied to its body and carries no charge.
SWAPPED = {"MNA": "y A ns VSS", "MNB": "ns isob VSS VSS"}


def new_device(name, width_um, length_um):
    nets, model = ADDED[name]
    return (f"X{name} {nets}", model, width_um, length_um)


def combined(*parts):
    """One candidate from parts whose edits are of different kinds."""
    texts, changes = [], {}
    for text, part in parts:
        shared = sorted(set(part) & set(changes))
        if shared:
            raise StudyError(f"'{text}' and an earlier part both make {shared[0]} edits")
        texts.append(text)
        changes.update(part)
    return ", ".join(texts), changes


# --------------------------------------------------------------
# candidates
# --------------------------------------------------------------

def swapped():
    return "MNA at y, MNB at VSS", {"wiring": dict(SWAPPED), "split": [("MNA", "d")]}


def gate_capacitor(name, width_um, length_um=0.5):
    target = ADDED[name][0].split()[0]
    return (f"{name} {width_um:g}/{length_um:g} from ns to {target}",
            {"added": [new_device(name, width_um, length_um)]})


def resized(device, width_um, length_um=0.13):
    return f"{device} {width_um:g}/{length_um:g}", {"sizes": {device: (width_um, length_um)}}


CANDIDATES = {
    "base": ("extracted netlist as is", {}),
    "swap": swapped(),

    # thin NMOS capacitor on ns
    "mnc_03": gate_capacitor("MNC", 0.3),
    "mnc_05": gate_capacitor("MNC", 0.5),
    "mnc_10": gate_capacitor("MNC", 1.0),
    "mnc_15": gate_capacitor("MNC", 1.5),
    "mnc_20": gate_capacitor("MNC", 2.0),
    "mnc_05_swap": combined(gate_capacitor("MNC", 0.5), swapped()),
    "mnc_10_swap": combined(gate_capacitor("MNC", 1.0), swapped()),

    # more diffusion and overlap on ns
    "mnb_15": resized("MNB", 1.5),
    "mnb_30": resized("MNB", 3.0),

    # thin PMOS capacitor to VDDL
    "mpc_03": gate_capacitor("MPC", 0.3),
    "mpc_05": gate_capacitor("MPC", 0.5),

    # diode clamp
    "mnd_05": ("MND 0.5/0.13 from VSS to ns, gate on VSS",
               {"added": [new_device("MND", 0.5, 0.13)]}),

    # slower A gate
    "mna_l026": resized("MNA", 0.74, 0.26),
    "mna_l05": resized("MNA", 0.74, 0.5),
}


def variant(text, name, change, changes):
    """Netlist text of one candidate, the schematic name of each drawn
    instance it keeps and the label of each added one, by lower-case
    instance."""
    edited, placed, labels = edits.variant(text, CELL, DRAWN, name, change, changes)
    return edited, placed, {instance: label[1:] for instance, label in labels.items()}


def watched(text, name, node=NODE):
    """Raise unless NODE is a terminal of some transistor of the edited
    netlist, so that the bench saves it."""
    for _, words in stress.subcircuits(text).get(CELL.lower(), {}).get("lines", []):
        if words[0][0].lower() == "x" and node in words[1:5]:
            return node
    raise StudyError(f"{name}: no transistor on {node}, the node the study watches")


# --------------------------------------------------------------
# delay deck
# --------------------------------------------------------------

# (key, trigger input, its edge, X edge, hold the edge opens)
ARCS = (("a_rise", "a", "rise", "rise", 1),
        ("a_fall", "a", "fall", "fall", 2),
        ("iso_fall", "iso", "rise", "fall", 4),
        ("iso_rise", "iso", "fall", "rise", 5))
DELAY_KEYS = tuple(arc[0] for arc in ARCS)
LEVEL_KEYS = tuple(f"x_{index}" for index in range(len(DELAY_STATES)))
KEYS = DELAY_KEYS + LEVEL_KEYS + ("q_vddl",)


def expected(state):
    """Logic level of X in a state of the inputs."""
    return deck.cell_plan(CELL).output_value("X", state)


def delay_deck(name, netlist, header, vdd, vddh):
    """A and ISO to X delays and the VDDL charge of one cycle of A, each
    input driven as the stress bench drives a VDDL input and X loaded as
    on that bench."""
    ports = deck.ports_of(netlist, CELL)
    connections = {port: deck.SUPPLY_NODES.get(port, port.lower()) for port in ports}
    missing = [pin for pin in ("A", "ISO", "X", "VDDL", "VSS") if pin not in ports]
    if missing:
        raise StudyError(f"{netlist}: {CELL} has no port {missing[0]}")
    half = vdd / 2
    states = list(DELAY_STATES)
    supplies = [f"vvddl vddl 0 dc {vdd:g}", "vvss vss 0 dc 0"]
    if "VDDH" in ports:
        supplies.insert(1, f"vvddh vddh 0 dc {vddh:g}")
    inputs = []
    for pin in ("A", "ISO"):
        node = connections[pin]
        inputs += [f"vin_{node} in_{node} 0 {deck.pwl(states, pin, vdd, hold=DELAY_HOLD_S)}",
                   f"xdrv_{node} {node} in_{node} drvl 0 {compare.DRIVER}"]

    measures = []
    for key, source, edge, output, hold in ARCS:
        start = hold * DELAY_HOLD_S - SETTLE_S
        measures.append(f"meas tran {key} trig v({source}) val={half:g} {edge}=1 td={start:.6g} "
                        f"targ v(x) val={half:g} {output}=1 td={start:.6g}")
    for index, key in enumerate(LEVEL_KEYS):
        measures.append(f"meas tran {key} find v(x) at={(index + 1) * DELAY_HOLD_S - SETTLE_S:.6g}")
    start = DELAY_HOLD_S - SETTLE_S
    measures.append(f"meas tran q_vddl integ i(vvddl) from={start:.6g} "
                    f"to={start + 2 * DELAY_HOLD_S:.6g}")

    load = deck.LOAD_F[deck.drive_class(CELL)]
    stop = len(states) * DELAY_HOLD_S
    return "\n".join([
        f"* {CELL} delay behind the bench's driver",
        "* ==============================================================",
        f"* delay.sp  A and ISO to X delay and VDDL energy of {name}",
        "* ==============================================================",
        "",
        header.rstrip(),
        "",
        f".include {Path(netlist).resolve()}",
        compare.driver_subckt(),
        "",
        f"xdut {' '.join(connections[port] for port in ports)} {CELL}",
        *supplies,
        f"vdrvl drvl 0 dc {vdd:g}",
        *inputs,
        f"cload x 0 {load:g}",
        "",
        ".control",
        "set num_threads=1",
        "option reltol=1e-4 method=gear",
        f"tran {STEP_S:g} {stop:.6g} 0 {STEP_S:g}",
        *measures,
        *[ngspice.echo(key, key) for key in KEYS],
        "quit",
        ".endc",
        ".end",
        "",
    ])


def held(value, level, vdd):
    """A held X within LEVEL_SHARE of VDDL of its logic level."""
    return abs(value - level * vdd) < LEVEL_SHARE * vdd


def delay_figures(text, vdd):
    """Delays, X levels and VDDL energy of a delay log.

    A delay whose measure failed is None (no output edge). Any other
    failed measure or error line, or a missing, repeated or unreadable
    RESULT line, raises StudyError."""
    values = edits.measures(text, KEYS, DELAY_KEYS)
    levels = [values[key] for key in LEVEL_KEYS]
    follows = (all(values[key] is not None for key in DELAY_KEYS)
               and all(held(value, expected(state), vdd)
                       for value, state in zip(levels, DELAY_STATES)))
    return {**{f"{key}_ps": None if values[key] is None else values[key] * 1e12
               for key in DELAY_KEYS},
            "x_levels_v": levels,
            "follows": follows,
            "energy_fj": -values["q_vddl"] * vdd * 1e15}


# --------------------------------------------------------------
# stress bench
# --------------------------------------------------------------

def worst_figures(result, found, known, placed, labels):
    """The worst thin device. The cell holds thin devices only, so a
    thick one, or no thin figure, raises StudyError."""
    if "lv" not in result:
        raise StudyError("no lv figure in the stress result")
    other = sorted(set(result) - {"lv"}) or sorted({device.kind for device in found} - {"lv"})
    if other:
        raise StudyError(f"a {other[0]} device, which the study has no column for")
    worst = result["lv"]
    instance = worst.device.name
    return {"device": edits.device_name(instance, known, placed, labels),
            "instance": instance, "quantity": worst.quantity,
            "value": worst.value, "time_s": worst.time}


def stress_figures(netlist, header, corner, folder, placed, labels, node):
    levels = {"VDDL": corner["vdd"], "VDDH": corner["vddh"]}
    bench, result, found = run.run_stress(CELL, str(netlist), header, levels, folder,
                                           sources=[STRESS_SOURCE])
    figures = {"lv": worst_figures(result, found, run.known_names(CELL, found), placed, labels)}
    raw = Path(folder) / STRESS_SOURCE / "stress.raw"
    figures["node"] = node
    figures["node_min_v"], figures["node_min_s"] = node_minimum(raw, f"xdut.{node}")
    figures["follows"] = edits.bench_follows(raw, bench, levels["VDDL"], LEVEL_SHARE,
                                             logic=expected)
    return figures


# --------------------------------------------------------------
# static bench
# --------------------------------------------------------------

def static_limit(path=ngspice.LIMITS):
    """Largest static current of the cell's limit row, in A."""
    with open(path, "rb") as handle:
        rows = [row for row in tomllib.load(handle).get("spec", [])
                if row.get("name") == STATIC_ROW]
    if len(rows) != 1:
        raise StudyError(f"{path}: {len(rows)} rows named {STATIC_ROW}, not one")
    row = rows[0]
    if row.get("unit") != "nA" or not isinstance(row.get("max"), (int, float)):
        raise StudyError(f"{path}: {STATIC_ROW} has no maximum in nA")
    return row["max"] * 1e-9


def clamp_figures(rows, vdd, limit):
    """X and the largest supply current in the clamped hold, whose data
    input sits at half its supply, and the largest of any hold."""
    clamped = [row for row in rows if any(value not in (0, 1) for value in row["state"].values())]
    if len(clamped) != 1:
        raise StudyError(f"{len(clamped)} clamped holds in the static bench, not one")
    row = clamped[0]
    if "X" not in row["outputs"]:
        raise StudyError(f"no X level in the hold {row['label']}")
    current, _, supply = run.largest([row])
    largest, where, largest_supply = run.largest(rows)
    level = row["outputs"]["X"]
    return {"label": row["label"], "x_v": level, "current_a": current, "supply": supply,
            "holds": level < LEVEL_SHARE * vdd and current < limit,
            "largest_a": largest, "largest_hold": where, "largest_supply": largest_supply}


def static_figures(netlist, header, corner, folder, limit):
    levels = {"VDDL": corner["vdd"], "VDDH": corner["vddh"]}
    _, rows = run.run_static(CELL, str(netlist), header, levels, folder)
    return clamp_figures(rows, corner["vdd"], limit)


# --------------------------------------------------------------
# runs
# --------------------------------------------------------------

def tasks(names):
    """Every run of the study: (candidate, kind, corner)."""
    return [(name, kind, corner) for name in names for corner in CORNERS
            for kind in ("stress", "static", "delay")]


def perform(task, netlists, corners, headers, variants, out, limit):
    name, kind, corner_name = task
    corner = corners[corner_name]
    header = headers[corner_name]
    folder = out / name / f"{kind}_{corner_name}"
    if kind == "stress":
        return stress_figures(netlists[name], header, corner, folder, *variants[name])
    if kind == "static":
        return static_figures(netlists[name], header, corner, folder, limit)
    text = edits.simulate(delay_deck(name, netlists[name], header, corner["vdd"], corner["vddh"]),
                          folder, DELAY_TIMEOUT_S)
    return delay_figures(text, corner["vdd"])


def run_all(names, netlists, corners, headers, variants, out, jobs, limit):
    """Figures of every run, by task, from a pool of JOBS threads."""
    return edits.run_pool(tasks(names),
                          lambda task: perform(task, netlists, corners, headers, variants, out,
                                               limit),
                          jobs, " ".join)


# --------------------------------------------------------------
# report
# --------------------------------------------------------------

def collect(names, results):
    """Figures of each candidate as written to the JSON file."""
    return {name: {"change": CANDIDATES[name][0],
                   "corners": {corner: {kind: results[(name, kind, corner)]
                                        for kind in ("stress", "static", "delay")}
                               for corner in CORNERS}}
            for name in names}


def worst_text(figures):
    return f"{figures['device']} V{figures['quantity']} {figures['value']:.3f}"


def pair_text(entry, kind, key, digits, scale=1.0):
    values = [entry["corners"][corner][kind][key] for corner in CORNERS]
    return " / ".join("-" if value is None else f"{value * scale:.{digits}f}" for value in values)


follows_state = edits.follows_state


def state_text(entry, verdict):
    return edits.state_text(entry, verdict, CORNERS)


def clamp_state(corner):
    return "yes" if corner["static"]["holds"] else "no"


def report(figures):
    header = ["Candidate", "Change", "ns min tt / ss (V)", "worst lv tt", "worst lv ss",
              "A-X rise tt / ss (ps)", "A-X fall tt / ss (ps)",
              "ISO-X rise tt / ss (ps)", "ISO-X fall tt / ss (ps)", "E VDDL tt / ss (fJ)",
              "clamp I tt / ss (nA)", "X follows", "clamp holds"]
    rows = []
    for name, entry in figures.items():
        corners = entry["corners"]
        rows.append([
            name, entry["change"],
            pair_text(entry, "stress", "node_min_v", 3),
            *(worst_text(corners[corner]["stress"]["lv"]) for corner in CORNERS),
            *(pair_text(entry, "delay", f"{key}_ps", 0)
              for key in ("a_rise", "a_fall", "iso_rise", "iso_fall")),
            pair_text(entry, "delay", "energy_fj", 1),
            pair_text(entry, "static", "current_a", 3, 1e9),
            state_text(entry, follows_state),
            state_text(entry, clamp_state),
        ])
    return table(f"Candidate fixes of the ns kick of {CELL}", header, rows)


# --------------------------------------------------------------
# command line
# --------------------------------------------------------------

def main(argv=None):
    args = edits.arguments("python study/iso_kick.py", argv)

    try:
        names, base, text, out, corners, headers = edits.inputs(args, CANDIDATES, CORNERS)
        limit = static_limit()

        # candidate netlists
        netlists, variants = {}, {}
        for name in names:
            change, changes = CANDIDATES[name]
            edited, placed, labels = variant(text, name, change, changes)
            variants[name] = (placed, labels, watched(edited, name))
            netlists[name] = out / "netlists" / f"{name}.spice"
            netlists[name].parent.mkdir(parents=True, exist_ok=True)
            netlists[name].write_text(edited)

        start = time.monotonic()
        results = run_all(names, netlists, corners, headers, variants, out, args.jobs, limit)
        figures = collect(names, results)
        document = {"cell": CELL, "netlist": str(base.resolve()),
                    "corners": {corner: corners[corner] for corner in CORNERS},
                    "static_limit_a": limit, "candidates": figures}
        (out / "iso_kick.json").write_text(json.dumps(document, indent=1) + "\n")
    except (StudyError, SpiceError, StressError, BenchError, CompareError, PlanError, OSError,
            ValueError, KeyError) as error:
        print(f"iso_kick: error: {error}", file=sys.stderr)
        return 1

    print(report(figures))
    print(f"{len(names)} candidates in {time.monotonic() - start:.0f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
