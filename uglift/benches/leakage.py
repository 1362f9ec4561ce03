# ==============================================================
# leakage.py  Leakage table at 25 C and 125 C, against Liberty
# ==============================================================
"""python -m uglift.benches.leakage --k 10 20 [--doc FILE] [--check]

Runs the static bench of every cell and array at the typical corner,
at 25 C and at 125 C, on the netlists in build/kK/extracted.  Power is
given as the Liberty files give it: the supply's voltage times the
current into its pin, plus the power that each input of the supply's
domain draws from its driver.  With --check, every leakage_power of
build/kK/lib/uglift_kK_tt.lib must agree with the 25 C column within
TOLERANCE, and the committed table with the one just made."""

import argparse
import json
import os
import re
import sys
import textwrap
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from uglift import cells
from uglift.benches import deck, run
from uglift.characterise import ngspice

GENERATOR = "python -m uglift.benches.leakage"
TEMPERATURES = (25, 125)
DOMAINS = ("VDDL", "VDDH")

# Liberty against table: share of the table's value, or picowatts
TOLERANCE = (0.02, 0.01)

# smallest figure printed
FLOOR_PW = 0.01

# committed table against the one just made
DRIFT = (0.01, 0.01)


class LeakageError(RuntimeError):
    """A table or Liberty file the check cannot use, or a disagreement."""


# --------------------------------------------------------------
# table
# --------------------------------------------------------------

def powers(row, levels):
    """Leakage power of one hold by supply domain, in watts."""
    result = {}
    for supply in DOMAINS:
        if supply not in row["supplies"]:
            continue
        total = levels[supply] * row["current"][supply]
        for pin, domain in row["inputs"].items():
            if domain == supply:
                total += row["state"][pin] * levels[supply] * row["current"][pin]
        result[supply] = total
    return result


def measure(k, name, temperature, out):
    corner = dict(ngspice.corners()["tt"], temp=float(temperature))
    levels = {"VDDL": corner["vdd"], "VDDH": corner["vddh"]}
    netlist = Path(out) / f"k{k}" / "extracted" / f"{name}.spice"
    if not netlist.is_file():
        raise LeakageError(f"{netlist} is missing: run signoff extract first")
    folder = Path(out) / f"k{k}" / "leakage" / f"{name}_{temperature}"
    _, rows = run.run_static(name, netlist, ngspice.header(corner), levels, folder)
    return [{"label": row["label"], "state": row["state"], "logic": all(value in (0, 1) for value in row["state"].values()),
             "power": powers(row, levels)} for row in rows]


def table(pitches, names, out, jobs):
    """{k: {cell: {temperature: rows}}} from one static run each."""
    work = [(k, name, temperature) for k in pitches for name in names
            for temperature in TEMPERATURES]
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {item: pool.submit(measure, *item, out) for item in work}
    result = {}
    for (k, name, temperature), future in futures.items():
        result.setdefault(k, {}).setdefault(name, {})[temperature] = future.result()
    return result


def figure(picowatts):
    return f"{picowatts:.4g}" if abs(picowatts) >= FLOOR_PW else f"< {FLOOR_PW:g}"


def display(state):
    """A hold's state with each bus that sits at one level named once."""
    buses = {}
    for pin, value in state.items():
        buses.setdefault(pin.split("[")[0], set()).add(value)
    if all(len(values) == 1 for values in buses.values()):
        state = {bus: values.pop() for bus, values in buses.items()}
    return deck.label(state)


def document(result, pitches, names, worst=None):
    """The datasheet table of every cell, state and supply.

    WORST is the largest difference from Liberty as (share, cell, state,
    supply, k), or None where Liberty was not compared."""
    largest = ""
    if worst:
        share, name, state, supply, k = worst
        largest = (f" The largest difference was {share:.1%}, for {name} in state {state} on "
                   f"{supply} at k = {k}.")
    longer = [f"{name} {deck.static_hold_s(name) * 1e6:g} us" for name in names
              if deck.static_hold_s(name) > deck.HOLD_S]
    holds = (f"{deck.HOLD_S * 1e6:g} us, or longer where the cell or one of the array's "
             f"slices settles slowly ({', '.join(longer)})" if longer else f"{deck.HOLD_S * 1e6:g} us")
    columns = [f"k{k} {temperature} C" for k in pitches for temperature in TEMPERATURES]
    rows = []
    for name in names:
        first = result[pitches[0]][name][TEMPERATURES[0]]
        for index, hold in enumerate(first):
            for supply in hold["power"]:
                values = []
                for k in pitches:
                    for temperature in TEMPERATURES:
                        entry = result[k][name][temperature][index]
                        if entry["label"] != hold["label"]:
                            raise LeakageError(f"{name}: holds differ between runs")
                        values.append(figure(entry["power"][supply] * 1e12))
                rows.append([name, display(hold["state"]), supply, *values])
    header = ["Cell", "State", "Supply", *columns]
    widths = [max(len(row[index]) for row in [header, *rows]) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()

    return "\n".join([
        ".. Generated by python -m uglift.benches.leakage; do not edit.",
        "",
        "======================",
        "uglift leakage table",
        "======================",
        "",
        "1 Leakage by state and supply",
        "=============================",
        "",
        "The table below gives the leakage power of every cell and array in each",
        "held input state, by supply, at the typical process corner (VDDL 1.2 V,",
        "VDDH 3.3 V) at 25 C and at 125 C, in pW. Each figure is the static bench",
        "of the cell (``python -m uglift.benches static``), run on the netlist that",
        "``signoff extract`` writes, averaged over the last microsecond of a hold",
        *textwrap.wrap(
            f"of {holds}. As in the Liberty files, a supply's figure includes the power "
            "that the high inputs of its domain draw from their drivers. A state marked "
            "mid holds that input at VDDL / 2 while the isolation enable clamps the output. "
            "Arrays are held with every bit of a bus at one level, which the state names "
            "once for the whole bus.", 75),
        "",
        "The Liberty files take leakage from an operating point. The check of",
        "``--check`` holds every leakage_power of the typical Liberty to the 25 C",
        f"column within {TOLERANCE[0]:.0%} or {TOLERANCE[1]:g} pW.{largest}",
        "",
        f"The figures come from the run ``{GENERATOR} --k "
        f"{' '.join(str(k) for k in pitches)} --doc doc/leakage.rst``.",
        "",
        rule,
        line(header),
        rule,
        *[line(row) for row in rows],
        rule,
        "",
    ])


# --------------------------------------------------------------
# checks
# --------------------------------------------------------------

GROUP = re.compile(r"leakage_power\s*\(\s*\)\s*\{(.*?)\}", re.DOTALL)
CELL = re.compile(r"^\s*cell\s*\(\s*\"?([A-Za-z0-9_]+)\"?\s*\)", re.MULTILINE)


def liberty_leakage(text):
    """{(cell, when, supply): picowatts} of every leakage_power group."""
    starts = [(match.start(), match.group(1)) for match in CELL.finditer(text)]
    if not starts:
        raise LeakageError("no cell group in the Liberty file")
    found = {}
    for index, (start, name) in enumerate(starts):
        end = starts[index + 1][0] if index + 1 < len(starts) else len(text)
        for group in GROUP.finditer(text, start, end):
            fields = dict(re.findall(r"(\w+)\s*:\s*\"?([^\";]*)\"?\s*;", group.group(1)))
            # a cell without inputs has one state and no condition
            fields.setdefault("when", "")
            missing = [key for key in ("related_pg_pin", "value") if key not in fields]
            if missing:
                raise LeakageError(f"{name}: a leakage_power group has no {missing[0]}")
            try:
                value = float(fields["value"])
            except ValueError:
                raise LeakageError(f"{name}: leakage_power value '{fields['value']}'") from None
            key = (name, fields["when"].strip(), fields["related_pg_pin"].strip())
            if key in found:
                raise LeakageError(f"{name}: two leakage_power groups for {key[1]} on {key[2]}")
            found[key] = value
    return found


def agree(first, second, tolerance):
    share, floor = tolerance
    return abs(first - second) <= max(share * abs(second), floor)


def check_liberty(text, cells_table, tolerance=TOLERANCE):
    """Differences between a Liberty file and the 25 C table.

    CELLS_TABLE is {cell: rows at 25 C}.  Returns the list of problems;
    every logic state of the table needs a group and every group a state."""
    groups = liberty_leakage(text)
    problems = []
    seen = set()
    for name, rows in cells_table.items():
        for row in rows:
            if not row["logic"]:
                continue
            for supply, power in row["power"].items():
                key = (name, row["label"], supply)
                seen.add(key)
                if key not in groups:
                    problems.append(f"{name}: no leakage_power for {row['label']} on {supply}")
                    continue
                if not agree(groups[key], power * 1e12, tolerance):
                    problems.append(f"{name}: {row['label']} on {supply}: Liberty "
                                    f"{groups[key]:.5g} pW, table {power * 1e12:.5g} pW")
    for key in groups:
        if key[0] in cells_table and key not in seen:
            problems.append(f"{key[0]}: Liberty state {key[1]} on {key[2]} is not in the table")
    return problems


def largest_difference(text, cells_table):
    """(share, cell, state, supply) of the largest relative difference
    between a Liberty file and the 25 C table, over figures of at least
    FLOOR_PW."""
    groups = liberty_leakage(text)
    worst = None
    for name, rows in cells_table.items():
        for row in rows:
            for supply, power in row["power"].items():
                key = (name, row["label"], supply)
                table_pw = power * 1e12
                if not row["logic"] or key not in groups or abs(table_pw) < FLOOR_PW:
                    continue
                share = abs(groups[key] - table_pw) / abs(table_pw)
                if worst is None or share > worst[0]:
                    worst = (share, name, display(row["state"]), supply)
    return worst


NUMBER = re.compile(r"-?\d+(?:\.\d+)?(?:e[-+]?\d+)?")


def check_document(committed, fresh, tolerance=DRIFT):
    """Differences between the committed table and the one just made.

    Lines must match with their numbers taken out, and each number must
    agree within TOLERANCE."""
    old, new = committed.splitlines(), fresh.splitlines()
    if len(old) != len(new):
        return [f"the table has {len(old)} lines, the fresh one {len(new)}"]
    problems = []
    for number, (first, second) in enumerate(zip(old, new), 1):
        if NUMBER.sub("#", first) != NUMBER.sub("#", second):
            problems.append(f"line {number} differs: '{first.strip()}'")
            continue
        for a, b in zip(NUMBER.findall(first), NUMBER.findall(second)):
            if not agree(float(a), float(b), tolerance):
                problems.append(f"line {number}: {a} against {b} just made")
    return problems


# --------------------------------------------------------------
# command line
# --------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m uglift.benches.leakage")
    parser.add_argument("--k", type=int, nargs="+", required=True)
    parser.add_argument("--cells", nargs="+", default=list(cells.TIMED))
    parser.add_argument("--out", default="build")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--doc", help="write the table here")
    parser.add_argument("--check", action="store_true",
                        help="compare Liberty and doc/leakage.rst with the table")
    args = parser.parse_args(argv)

    try:
        result = table(args.k, args.cells, args.out, args.jobs)
        problems, worst = [], None
        if args.check:
            for k in args.k:
                lib = Path(args.out) / f"k{k}" / "lib" / f"uglift_k{k}_tt.lib"
                if not lib.is_file():
                    raise LeakageError(f"{lib} is missing: characterise first")
                at_25 = {name: result[k][name][25] for name in args.cells}
                problems += [f"k{k}: {line}" for line in check_liberty(lib.read_text(), at_25)]
                found = largest_difference(lib.read_text(), at_25)
                if found and (worst is None or found[0] > worst[0]):
                    worst = (*found, k)
        text = document(result, args.k, args.cells, worst)
        fresh = Path(args.out) / "doc" / "leakage.rst"
        fresh.parent.mkdir(parents=True, exist_ok=True)
        fresh.write_text(text)
        (Path(args.out) / "leakage.json").write_text(json.dumps(
            {str(k): value for k, value in result.items()}, indent=1))
        if args.doc:
            Path(args.doc).write_text(text)
        if args.check:
            committed = Path("doc") / "leakage.rst"
            if not committed.is_file():
                raise LeakageError(f"{committed} is missing")
            problems += [f"doc/leakage.rst: {line}"
                         for line in check_document(committed.read_text(), text)]
    except (LeakageError, deck.BenchError, ngspice.SpiceError, OSError, ValueError) as error:
        print(f"leakage: error: {error}", file=sys.stderr)
        return 1
    for line in problems:
        print(f"leakage: {line}", file=sys.stderr)
    if problems:
        return 1
    print(f"leakage: wrote {fresh}" + (", Liberty and the committed table agree" if args.check else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())
