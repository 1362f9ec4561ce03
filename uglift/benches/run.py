# ==============================================================
# run.py  Run a stress or static bench and read its figures
# ==============================================================

from pathlib import Path

from uglift import cells
from uglift.analysis import stress
from uglift.benches import deck
from uglift.characterise import ngspice
from uglift.characterise.session import clean

NGSPICE_TIMEOUT_S = 3600


# VDDH ramps of a stacked cell's benches, from 0 V
RAMPS_S = (100e-9, 1e-6)

# a tap's move after an input edge of a column
KICK_WINDOW_S = 2e-6


def run_folders(cell, folder, sources=None):
    """(source, ramp, folder) of every run of CELL's stress bench, from
    SOURCES where given and otherwise from every source of the cell."""
    ramped = deck.stacked(cell) and not deck.cell_plan(cell).biases
    ramps = RAMPS_S if ramped else (None,)
    return [(source, ramp, Path(folder) / source / (f"ramp_{ramp * 1e9:g}ns" if ramp else ""))
            for source in (sources or deck.sources(cell)) for ramp in ramps]


def run_stress(cell, netlist, header, levels, folder, subckt=None, simulated=None, sources=None):
    """Worst device of each class, and the devices judged.

    A cell with a VDDL-domain input runs once from each input source
    (deck.SOURCES).  A cell of the stacked family whose taps are not held
    by the bench (a column with its bias slice, or the bias slice) runs
    once for each VDDH ramp.  The worst of the runs is kept, on a tie the
    first, and names its run; the bench returned is the last one.
    SUBCKT, where given, is judged on CELL's bench in place of CELL.
    SIMULATED, where given, is the netlist that ngspice runs, and the
    checker reads NETLIST.  SOURCES, where given, narrows the sources."""
    result = {}
    for source, ramp, run_folder in run_folders(cell, folder, sources):
        bench = deck.build("stress", cell, netlist, header, levels, ramp, subckt=subckt,
                           simulated=simulated, source=source)
        raw = run_folder / "stress.raw"
        raw.unlink(missing_ok=True)
        ngspice.run(bench.text, run_folder, f"stress_{cell}", timeout=NGSPICE_TIMEOUT_S)
        found_result, found = stress.check(netlist, raw, subckt or cell, "xdut", bench.connections,
                                           lambda devices: stack_groups(cell, devices))
        name = f"{source} source" + (f", VDDH ramp {ramp * 1e9:g} ns" if ramp else "")
        for kind, worst in found_result.items():
            worst.run = name
            if kind not in result or worst.value > result[kind].value:
                result[kind] = worst
    return bench, result, found


def tap_kick(cell, bench, folder):
    """(volts, tap, edge, source) of the largest move of a tap after an
    input edge of a column's stress bench, over the runs of the slowest
    VDDH ramp from every source, the first on a tie; or None for a cell
    whose taps are held or absent or whose inputs never move."""
    plan = deck.cell_plan(cell)
    taps = [port for port in plan.ports if port not in plan.supplies and port not in plan.inputs
            and port not in plan.outputs]
    if plan.biases or not taps or len(bench.states) < 2:
        return None
    nodes = [bench.connections[tap] for tap in taps]
    edges = bench.starts[1:]
    largest = None
    for source, ramp, run_folder in run_folders(cell, folder):
        if ramp != RAMPS_S[-1]:
            continue
        time, waves = stress.read(run_folder / "stress.raw", nodes)
        volts, node, edge = stress.kick(time, waves, nodes, edges, KICK_WINDOW_S)
        if largest is None or volts > largest[0]:
            largest = (volts, taps[nodes.index(node)], edge, source)
    if largest is None:
        raise deck.BenchError(f"{cell}: no run of the slowest VDDH ramp to measure a tap at")
    return largest


def known_names(cell, found):
    """Schematic name of every extracted device that can be placed:
    NAME for a slice, NAME in CELL at POSITION for an array."""
    if cell in cells.ARRAYS:
        return {device: f"{name} of {slice_name} {position}" for device, (position, slice_name, name)
                in stress.array_names(found, cells.array(cell)).items()}
    if cell in cells.CELLS:
        return stress.schematic_names(found, cells.cell(cell)["devices"])
    return {}


def stack_groups(cell, found):
    """The stacked devices of a cell, as {"stack": names}, where it has any."""
    if cell in cells.ARRAYS:
        placed = stress.array_names(found, cells.array(cell))
        names = {device for device, (_, slice_name, name) in placed.items()
                 if name in cells.cell(slice_name)["stack"]}
    elif cell in cells.CELLS and cells.cell(cell)["stack"]:
        placed = stress.schematic_names(found, cells.cell(cell)["devices"])
        names = {device for device, name in placed.items() if name in cells.cell(cell)["stack"]}
    else:
        return {}
    if not names:
        raise deck.BenchError(f"{cell}: no stacked device found in the netlist")
    return {"stack": names}


def run_static(cell, netlist, header, levels, folder, edges=False):
    """The currents of every hold: a list of rows, one per state.

    Each row holds the current into every supply, tap and input pin (A,
    positive into the cell) and the voltage of every output at the end
    of the hold.  With EDGES the inputs take every edge, as in the stress
    bench, so that a held level follows an edge."""
    bench = deck.build("static", cell, netlist, header, levels, edges=edges)
    text = ngspice.run(bench.text, folder, f"static_{cell}", timeout=NGSPICE_TIMEOUT_S)
    results = ngspice.results(text, list(bench.measures))
    plan = deck.cell_plan(cell)
    rows = []
    for index, state in enumerate(bench.states):
        current = {pin: -results[f"i_{index}_{clean(pin).lower()}"]
                   for pin in list(plan.supplies) + list(plan.biases) + list(plan.inputs)}
        outputs = {pin: results[f"o_{index}_{clean(pin).lower()}"] for pin in plan.outputs}
        rows.append({"state": state, "label": bench.labels[index], "current": current,
                     "outputs": outputs, "supplies": list(plan.supplies) + list(plan.biases),
                     "inputs": dict(plan.inputs)})
    return bench, rows


def largest(rows):
    """The largest supply current of any hold: (amperes, label, supply)."""
    best = None
    for row in rows:
        for supply in row["supplies"]:
            value = abs(row["current"][supply])
            if best is None or value > best[0]:
                best = (value, row["label"], supply)
    if best is None:
        raise deck.BenchError("no hold with a supply current")
    return best


def static_report(rows):
    """Printed lines: each hold's currents, then the figure."""
    lines = []
    for row in rows:
        currents = ", ".join(f"{supply} {row['current'][supply] * 1e12:.3f} pA"
                             for supply in row["supplies"])
        outputs = ", ".join(f"{pin} {value:.3f} V" for pin, value in row["outputs"].items())
        lines.append(f"hold {row['label']}: {currents}; {outputs}")
    value, where, supply = largest(rows)
    lines.append(f"largest: {supply} in hold {where}")
    lines.append(f"idd_max_na = {value * 1e9:.6g}")
    return lines


def swing_report(cell, rows, levels):
    """Printed lines: the low output of every hold, then the least swing
    below VDDH as a share of one segment (VDDH over pairs + 1)."""
    table = cells.cell(cell)
    if not table["pairs"]:
        raise deck.BenchError(f"{cell}: not a stacked shifter, so it has no segment")
    segment = levels["VDDH"] / (table["pairs"] + 1)
    plan = deck.cell_plan(cell)
    lines, shares = [], []
    for row in rows:
        for output, value in row["outputs"].items():
            if plan.output_value(output, row["state"]) == 0:
                share = (levels["VDDH"] - value) / segment
                shares.append(share)
                lines.append(f"hold {row['label']}: {output} {value:.4f} V, "
                             f"{share:.4f} of a segment below VDDH")
    if not shares:
        raise deck.BenchError(f"{cell}: no hold with a low output")
    lines.append(f"swing_frac = {min(shares):.5f}")
    return lines


def bias_report(rows):
    """Printed lines: the current from VDDH of every hold, then the largest."""
    lines, currents = [], []
    for row in rows:
        if "VDDH" not in row["current"]:
            raise deck.BenchError("no VDDH current in the hold")
        currents.append(abs(row["current"]["VDDH"]))
        lines.append(f"hold {row['label'] or 'bias'}: VDDH {row['current']['VDDH'] * 1e9:.3f} nA")
    if not currents:
        raise deck.BenchError("no hold")
    lines.append(f"idd_na = {max(currents) * 1e9:.6g}")
    return lines
