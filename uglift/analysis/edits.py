# ==============================================================
# edits.py  Netlist edits and run readers of the studies
# ==============================================================
"""Candidate fixes of a cell as edited copies of its extraction.

A study names the devices of the extracted cell in a table of its own,
applies a dictionary of edits to the netlist text, and runs each copy
through the project's stress bench and a delay deck of its own."""

import argparse
import concurrent.futures
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from uglift.analysis import stress
from uglift.characterise import ngspice

# An added device, and a diffusion that leaves a shared column, is
# drawn as an unshared contact column 0.34 um long, as the end columns
# of the extraction are.
END_UM = 0.34

HV_NMOS = "sg13_hv_nmos"
HV_PMOS = "sg13_hv_pmos"
LV_NMOS = "sg13_lv_nmos"
LV_PMOS = "sg13_lv_pmos"

KINDS = ("sizes", "wiring", "nets", "models", "split", "removed", "added", "passives",
         "moved", "renamed")


class StudyError(RuntimeError):
    """A candidate, netlist or run a study cannot use."""


# --------------------------------------------------------------
# transistor lines
# --------------------------------------------------------------

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)")


def number(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise StudyError(f"cannot read the number '{text}'")
    return float(match.group(1)) * SCALE[match.group(2)]


def split_line(line, needed):
    """Words and parameters of a transistor line, with NEEDED present."""
    words = line.split()
    head = [word for word in words if "=" not in word]
    fields = dict(word.split("=", 1) for word in words if "=" in word)
    if len(head) != 6:
        raise StudyError(f"'{line}' is not a four-terminal transistor line")
    missing = [key for key in needed if key not in fields]
    if missing:
        raise StudyError(f"{head[0]}: no {missing[0]}= on its line")
    return head, fields


def joined(head, fields):
    return " ".join(head + [f"{key}={value}" for key, value in fields.items()])


def resize(line, width_um, length_um):
    """A transistor line with a new W and L, its diffusion scaled to W."""
    head, fields = split_line(line, ("w", "ad", "pd", "as", "ps"))
    old_um = number(fields["w"]) * 1e6
    for side in ("d", "s"):
        extent = number(fields[f"a{side}"]) * 1e12 / old_um
        perimeter = number(fields[f"p{side}"]) * 1e6

        # A shared column counts one edge of W in its perimeter, an end
        # column two.
        edges = round((perimeter - 2 * extent) / old_um)
        fields[f"a{side}"] = f"{extent * width_um:.4g}p"
        fields[f"p{side}"] = f"{edges * width_um + 2 * extent:.4g}u"
    fields["w"], fields["l"] = f"{width_um:g}u", f"{length_um:g}u"
    return joined(head, fields)


def rewire(line, nets):
    """A transistor line with new drain, gate, source and bulk nets."""
    head, fields = split_line(line, ())
    terminals = nets.split()
    if len(terminals) != 4:
        raise StudyError(f"{head[0]}: '{nets}' is not drain, gate, source and bulk")
    return joined([head[0], *terminals, head[5]], fields)


def reconnect(line, renames):
    """A transistor line with every terminal on an old net moved to its
    new net."""
    head, fields = split_line(line, ())
    absent = [net for net in renames if net not in head[1:5]]
    if absent:
        raise StudyError(f"{head[0]}: no terminal on net {absent[0]}")
    return joined([head[0], *(renames.get(net, net) for net in head[1:5]), head[5]], fields)


def remodel(line, model):
    head, fields = split_line(line, ())
    return joined([*head[:5], model], fields)


def unshare(line, side):
    """A transistor line with one diffusion drawn as an end column."""
    head, fields = split_line(line, ("w",))
    if side not in ("d", "s"):
        raise StudyError(f"{head[0]}: no diffusion side '{side}'")
    width_um = number(fields["w"]) * 1e6
    fields[f"a{side}"] = f"{width_um * END_UM:.4g}p"
    fields[f"p{side}"] = f"{2 * width_um + 2 * END_UM:.4g}u"
    return joined(head, fields)


def added(instance, model, width_um, length_um):
    """An added single-finger transistor with end columns both sides."""
    area = width_um * END_UM
    perimeter = 2 * width_um + 2 * END_UM
    return (f"{instance} {model} ad={area:.4g}p pd={perimeter:.4g}u as={area:.4g}p "
            f"ps={perimeter:.4g}u w={width_um:g}u l={length_um:g}u pre_layout=0")


# --------------------------------------------------------------
# capacitor lines
# --------------------------------------------------------------

def capacitor(words):
    """An extracted capacitor line: two nets and a value."""
    return len(words) == 4 and words[0][0].lower() == "c"


def moves(lines, moved):
    """Capacitor lines with each moved wire on its new nets.  A move must
    match exactly one extracted capacitor."""
    lines = list(lines)
    for old, new in moved:
        before, after = old.split(), new.split()
        if len(before) != 2 or len(after) != 2:
            raise StudyError(f"move '{old}' to '{new}' does not name two nets each")
        hits = [index for index, line in enumerate(lines)
                if capacitor(line.split()) and sorted(line.split()[1:3]) == sorted(before)]
        if len(hits) != 1:
            raise StudyError(f"{len(hits)} extracted capacitors between {before[0]} and "
                             f"{before[1]}, not one")
        words = lines[hits[0]].split()
        lines[hits[0]] = " ".join([words[0], *after, words[3]])
    return lines


def renames(lines, renamed):
    """Capacitor lines with each old net renamed.  An old net must be on
    at least one extracted capacitor."""
    found = set()
    result = []
    for line in lines:
        words = line.split()
        if capacitor(words):
            found.update(net for net in words[1:3] if net in renamed)
            words[1:3] = [renamed.get(net, net) for net in words[1:3]]
            line = " ".join(words)
        result.append(line)
    absent = [net for net in renamed if net not in found]
    if absent:
        raise StudyError(f"no extracted capacitor on net {absent[0]}")
    return result


# --------------------------------------------------------------
# candidate netlists
# --------------------------------------------------------------

def placement(text, cell, drawn):
    """Extracted instance of every drawn device of CELL.

    DRAWN holds {name: (model, drain, gate, source, bulk)}."""
    ports = stress.subcircuits(text).get(cell.lower(), {}).get("ports", [])
    found = stress.devices(text, cell, "x", {port: port for port in ports})
    table = {name: dict(zip(("model", "d", "g", "s", "b"), entry)) for name, entry in drawn.items()}
    names = stress.schematic_names(found, table)
    instances = {}
    for instance, schematic in names.items():
        if schematic in instances:
            raise StudyError(f"{schematic} matches both {instances[schematic]} and {instance}")
        instances[schematic] = instance
    missing = [name for name in drawn if name not in instances]
    if missing:
        raise StudyError(f"the netlist holds no device that matches {missing[0]} of {cell}")
    return instances


def variant(text, cell, drawn, name, change, edits):
    """Netlist text of one candidate, the schematic name of each drawn
    instance it keeps and the label of each added one, by lower-case
    instance.

    EDITS may hold:

        sizes     {device: (W, L)} in um, diffusion scaled to the new W
        wiring    {device: "d g s b"} in the extracted terminal order
        nets      {device: {old: new}} for every terminal on the old net
        models    {device: model}
        split     [(device, "d" or "s")] drawn as an unshared end column
        removed   [device]
        added     [("XNAME d g s b", model, W, L)] single-finger devices
        passives  ["R1 a b 10k", ...] ideal elements
        moved     [("a b", "a c")] the one extracted capacitor between a and b
        renamed   {old: new} a net on every extracted capacitor

    Moves are made before renames, and neither touches an added element."""
    instances = placement(text, cell, drawn)
    unknown = set(edits) - set(KINDS)
    if unknown:
        raise StudyError(f"{name}: unknown edit {sorted(unknown)[0]}")
    sizes = edits.get("sizes", {})
    wiring = edits.get("wiring", {})
    nets = edits.get("nets", {})
    models = edits.get("models", {})
    split = edits.get("split", ())
    removed = set(edits.get("removed", ()))
    extra = edits.get("added", ())
    passives = edits.get("passives", ())

    # edited devices
    changed = [*sizes, *wiring, *nets, *models, *(device for device, _ in split)]
    for device in [*changed, *removed]:
        if device not in instances:
            raise StudyError(f"{name}: no device {device} in {cell}")
    both = sorted(removed & set(changed))
    if both:
        raise StudyError(f"{name}: {both[0]} is both edited and removed")
    by_instance = {instance: schematic for schematic, instance in instances.items()}

    # new element names
    elements = {words[0].lower() for words in map(str.split, text.splitlines())
                if words and not words[0].startswith(("*", "."))}
    for line in [entry[0] for entry in extra] + list(passives):
        element = line.split()[0].lower()
        if element in elements:
            raise StudyError(f"{name}: element {line.split()[0]} is already in the netlist")
        elements.add(element)

    lines, end = [], None
    for line in text.splitlines():
        words = line.split()
        schematic = by_instance.get(words[0].lower()) if words else None
        if schematic in removed:
            continue
        if schematic in wiring:
            line = rewire(line, wiring[schematic])
        if schematic in nets:
            line = reconnect(line, nets[schematic])
        if schematic in models:
            line = remodel(line, models[schematic])
        if schematic in sizes:
            line = resize(line, *sizes[schematic])
        for device, side in split:
            if schematic == device:
                line = unshare(line, side)
        if end is None and words and words[0].lower() == ".ends":
            end = len(lines)
        lines.append(line)
    if end is None:
        raise StudyError(f"{name}: the netlist has no .ends")

    # wires of the extraction, then the new elements
    lines = renames(moves(lines, edits.get("moved", ())), edits.get("renamed", {}))
    lines[end:end] = [added(*entry) for entry in extra] + list(passives)
    lines.insert(1, f"* {name}: {change}")

    placed = {instance: schematic for instance, schematic in by_instance.items()
              if schematic not in removed}
    labels = {entry[0].split()[0].lower(): entry[0].split()[0] for entry in extra}
    return "\n".join(lines) + "\n", placed, labels


# --------------------------------------------------------------
# delay logs
# --------------------------------------------------------------

RESULT = re.compile(r"^RESULT\s+(\S+)(?:\s+(\S+))?$")
FAILED = (re.compile(r"^meas\w*\s+tran\s+(\w+)\b.*\bfailed!?$", re.IGNORECASE),
          re.compile(r"^error:\s+measure\s+(\w+)\b", re.IGNORECASE),
          re.compile(r"^error:\s+&(\w+): no such variable\.?$", re.IGNORECASE))


def simulate(deck, folder, timeout, name="delay"):
    """Run a deck in batch mode; return stdout and stderr as one log.

    The project's runner is not used, because it stops on the failed
    measure that a cell which never switches must give."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    (folder / ".spiceinit").write_text(ngspice.spiceinit())
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                              stdin=subprocess.DEVNULL, text=True, timeout=timeout,
                              env=dict(os.environ, OMP_NUM_THREADS="1"))
    except FileNotFoundError:
        raise StudyError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise StudyError(f"{folder}/{name}.sp: ngspice ran past {timeout} s") from None
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    if done.returncode != 0:
        raise StudyError(f"{folder}/{name}.sp: ngspice exit {done.returncode}, "
                         f"see {folder}/{name}.log")
    return text


def measures(text, keys, may_fail):
    """The RESULT value of every key of a log, None where a measure of
    MAY_FAIL failed.

    Any other error line, a failed measure outside MAY_FAIL, a missing,
    repeated, extra or unreadable RESULT line, or an empty value without
    a failed measure raises StudyError."""
    failed = set()
    for line in text.splitlines():
        stripped = line.strip()
        matches = [pattern.match(stripped) for pattern in FAILED]
        key = next((match.group(1) for match in matches if match), None)
        if key is not None:
            if key not in may_fail:
                raise StudyError(f"measure {key} failed: {stripped}")
            failed.add(key)
        elif ngspice.ERROR.search(stripped):
            raise StudyError(f"ngspice: {stripped}")

    values = {}
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped.startswith("RESULT"):
            continue
        match = RESULT.match(stripped)
        if not match:
            raise StudyError(f"cannot read '{stripped}'")
        key, value = match.groups()
        if key in values:
            raise StudyError(f"{key} printed twice")
        if value is None:
            if key not in failed:
                raise StudyError(f"{key} has no value and no failed measure")
            values[key] = None
            continue
        try:
            values[key] = float(value)
        except ValueError:
            raise StudyError(f"{key} is '{value}', not a number") from None
        if not math.isfinite(values[key]):
            raise StudyError(f"{key} is {value}")
    missing = [key for key in keys if key not in values]
    if missing:
        raise StudyError(f"no RESULT line for {missing[0]}")
    extra = [key for key in values if key not in keys]
    if extra:
        raise StudyError(f"RESULT {extra[0]} was not asked for")
    printed = [key for key in failed if values[key] is not None]
    if printed:
        raise StudyError(f"{printed[0]} failed and still printed a value")
    return values


# --------------------------------------------------------------
# stress bench
# --------------------------------------------------------------

def node_minimum(raw, node):
    """Least voltage of NODE over a run: (volts, seconds)."""
    time_s, waves = stress.read(raw, [node])
    index = int(np.argmin(waves[node]))
    return float(waves[node][index]), float(time_s[index])


def bench_follows(raw, bench, high, share, output="X", source="A", logic=None):
    """OUTPUT at the end of every hold of a stress run lies within SHARE
    of HIGH from its logic level times HIGH.  The level is SOURCE's, or
    LOGIC(state) where a function of the inputs is given."""
    node = bench.connections[output]
    time_s, waves = stress.read(raw, [node])
    ends = bench.starts[1:] + [bench.stop]
    for index, state in enumerate(bench.states):
        point = min(int(np.searchsorted(time_s, ends[index] - 1e-9)), len(time_s) - 1)
        level = logic(state) if logic else state[source]
        if abs(waves[node][point] - level * high) > share * high:
            return False
    return True


def device_name(instance, known, placed, labels):
    """A worst device's name: the bench's, the study's drawn name or the
    label of an added device.  The bench and the study must agree."""
    if instance in known and instance in placed and known[instance] != placed[instance]:
        raise StudyError(f"{instance} is {known[instance]} to the bench but "
                         f"{placed[instance]} to the study")
    return known.get(instance) or placed.get(instance) or labels.get(instance) or instance


# --------------------------------------------------------------
# runs
# --------------------------------------------------------------

def run_pool(tasks, perform, jobs, describe=str):
    """Figures of every task from a pool of JOBS threads, by task."""
    results = {}
    start = time.monotonic()
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(perform, task): task for task in tasks}
        try:
            for count, future in enumerate(concurrent.futures.as_completed(futures), 1):
                task = futures[future]
                results[task] = future.result()
                print(f"[{count}/{len(tasks)}] {time.monotonic() - start:7.0f} s  "
                      f"{describe(task)}", file=sys.stderr, flush=True)
        except BaseException:
            pool.shutdown(wait=True, cancel_futures=True)
            raise
    return results


# --------------------------------------------------------------
# verdicts of a candidate
# --------------------------------------------------------------

def follows_state(corner):
    """Whether X followed its input in the bench holds, in the delay deck,
    in both or in neither, at one corner."""
    bench, delay = corner["stress"]["follows"], corner["delay"]["follows"]
    if bench and delay:
        return "yes"
    if bench:
        return "bench only"
    return "deck only" if delay else "no"


def state_text(entry, verdict, corners):
    """One verdict for a candidate where every corner agrees, else one per
    corner."""
    states = {corner: verdict(entry["corners"][corner]) for corner in corners}
    if len(set(states.values())) == 1:
        return states[corners[0]]
    return ", ".join(f"{corner} {state}" for corner, state in states.items())


# --------------------------------------------------------------
# command line
# --------------------------------------------------------------

def arguments(prog, argv):
    """The options every study takes: the extracted netlist, the output
    folder, the number of parallel runs and the candidates to run."""
    parser = argparse.ArgumentParser(prog=prog)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("names", nargs="*")
    return parser.parse_args(argv)


def inputs(args, candidates, corner_names):
    """Candidate names, base netlist path and text, output folder,
    corners and model headers of a study's command line."""
    if args.jobs < 1:
        raise StudyError(f"--jobs {args.jobs} runs nothing")
    names = args.names or list(candidates)
    unknown = [name for name in names if name not in candidates]
    if unknown:
        raise StudyError(f"no candidate {unknown[0]}")
    names = list(dict.fromkeys(names))
    base = Path(args.netlist)
    if not base.is_file():
        raise StudyError(f"no netlist at {base}")
    corners = ngspice.corners()
    missing = [corner for corner in corner_names if corner not in corners]
    if missing:
        raise StudyError(f"no corner {missing[0]} in the specification")
    headers = {corner: ngspice.header(corners[corner]) for corner in corner_names}
    return names, base, base.read_text(), Path(args.out), corners, headers

