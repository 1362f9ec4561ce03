# ==============================================================
# run.py  Run a stress or static bench and read its figures
# ==============================================================

from pathlib import Path

from uglift.analysis import stress
from uglift.benches import deck
from uglift.characterise import ngspice
from uglift.characterise.session import clean

NGSPICE_TIMEOUT_S = 3600


def run_stress(cell, netlist, header, levels, folder):
    """Worst device of each class, and the devices judged."""
    bench = deck.build("stress", cell, netlist, header, levels)
    folder = Path(folder)
    raw = folder / "stress.raw"
    raw.unlink(missing_ok=True)
    ngspice.run(bench.text, folder, f"stress_{cell}", timeout=NGSPICE_TIMEOUT_S)
    result, found = stress.check(netlist, raw, cell, "xdut", bench.connections)
    return bench, result, found


def run_static(cell, netlist, header, levels, folder):
    """The currents of every hold: a list of rows, one per state.

    Each row holds the current into every supply pin and input pin (A,
    positive into the cell) and the voltage of every output at the end
    of the hold."""
    bench = deck.build("static", cell, netlist, header, levels)
    text = ngspice.run(bench.text, folder, f"static_{cell}", timeout=NGSPICE_TIMEOUT_S)
    results = ngspice.results(text, list(bench.measures))
    plan = deck.cell_plan(cell)
    rows = []
    for index, state in enumerate(bench.states):
        current = {pin: -results[f"i_{index}_{clean(pin).lower()}"]
                   for pin in list(plan.supplies) + list(plan.inputs)}
        outputs = {pin: results[f"o_{index}_{clean(pin).lower()}"] for pin in plan.outputs}
        rows.append({"state": state, "label": bench.labels[index], "current": current,
                     "outputs": outputs, "supplies": list(plan.supplies),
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
