# ==============================================================
# compare_stack.py  lsstk_n2 beside lsup_x1, extracted
# ==============================================================
"""python -m uglift.characterise.compare_stack --k 10

Compares the stacked shifter lsstk_n2 with the conventional up-shifter
lsup_x1 at tt and ss: area, delay and leakage from the committed LEF and
Liberty of pitch k, and the standby current of a column and the peak
device stress from the project's benches, run here on the netlists in
build/kK/extracted.  Writes doc/comparison_lsstk.rst."""

import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from uglift.analysis.stress import RATINGS, StressError
from uglift.benches import deck, run
from uglift.benches.leakage import liberty_leakage
from uglift.characterise import ngspice
from uglift.views import lef, liberty

ROOT = Path(__file__).resolve().parents[2]
DOC = ROOT / "doc" / "comparison_lsstk.rst"
COMMAND = "python -m uglift.characterise.compare_stack --k {k}"
CORNERS = ("tt", "ss")

# delay entry of the Verilog models
ENTRY = (0.1, 0.01)
COLUMN = 8


class CompareError(RuntimeError):
    """A view, netlist or run the comparison can't use."""


# --------------------------------------------------------------
# views
# --------------------------------------------------------------

def area(k, name):
    width, height = lef.read(ROOT / "lef" / f"k{k}" / f"{name}.lef")["size"]
    return width * height / 1e6


def delays(k, corner, name):
    """(rise, fall) of the first arc at ENTRY, in ps."""
    path = ROOT / "lib" / f"k{k}" / f"uglift_k{k}_{corner}.lib"
    found = liberty.delays(path, name)
    tables = next(iter(found.values()))
    slews, loads = tables["index"]
    row, column = slews.index(ENTRY[0]), loads.index(ENTRY[1])
    return tables["rise"][row][column] * 1e3, tables["fall"][row][column] * 1e3


def leakage(k, corner, name):
    """Least and greatest total leakage over the input states, in pW."""
    text = (ROOT / "lib" / f"k{k}" / f"uglift_k{k}_{corner}.lib").read_text()
    totals = {}
    for (cell, when, _), value in liberty_leakage(text).items():
        if cell == name:
            totals[when] = totals.get(when, 0.0) + value
    if not totals:
        raise CompareError(f"no leakage of {name} at {corner}")
    return min(totals.values()), max(totals.values())


# --------------------------------------------------------------
# benches
# --------------------------------------------------------------

def bench(k, corner_name, kind, name, out):
    corner = ngspice.corners()[corner_name]
    levels = {"VDDL": corner["vdd"], "VDDH": corner["vddh"]}
    netlist = Path(out) / f"k{k}" / "extracted" / f"{name}.spice"
    if not netlist.is_file():
        raise CompareError(f"{netlist} is missing: run signoff extract first")
    folder = Path(out) / f"k{k}" / "compare_stack" / f"{kind}_{name}_{corner_name}"
    header = ngspice.header(corner)
    if kind == "stress":
        _, result, _ = run.run_stress(name, netlist, header, levels, folder)
        return {label: worst.value for label, worst in result.items()}
    _, rows = run.run_static(name, netlist, header, levels, folder)
    return {supply: max(abs(row["current"][supply]) for row in rows) for supply in ("VDDL", "VDDH")}


def measure(k, out, jobs):
    work = [(corner, kind, name) for corner in CORNERS
            for kind, name in (("stress", "lsup_x1"), ("stress", "lsstk_n2"),
                               ("stress", "lsstk_n2_col8"), ("static", "lsup_x1"),
                               ("static", "lsstk_n2_col8"))]
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {item: pool.submit(bench, k, *item, out) for item in work}
    return {item: future.result() for item, future in futures.items()}


# --------------------------------------------------------------
# document
# --------------------------------------------------------------

def table(title, header, rows):
    widths = [max(len(str(row[index])) for row in [header, *rows]) for index in range(len(header))]
    rule = "   " + "  ".join("=" * width for width in widths)

    def line(row):
        return ("   " + "  ".join(str(cell).ljust(width) for cell, width in zip(row, widths))).rstrip()

    return [f".. table:: {title}", "", rule, line(header), rule, *[line(row) for row in rows], rule, ""]


def share(value, kind):
    rating = RATINGS[{"stack": "lv"}.get(kind, kind)]
    return f"{value:.3f} V ({value / rating:.0%})"


def document(k, figures):
    areas = {name: area(k, name) for name in ("lsup_x1", "lsstk_n2", "lsstk_bias_n2")}
    channel = (areas["lsstk_bias_n2"] + COLUMN * areas["lsstk_n2"]) / COLUMN
    rows = [["Area of a slice (um2)", f"{areas['lsup_x1']:.2f}", "", f"{areas['lsstk_n2']:.2f}", ""],
            ["Area per channel of a column of 8 (um2)", f"{areas['lsup_x1']:.2f}", "",
             f"{channel:.2f}", ""]]
    timing = {(name, corner): delays(k, corner, name) for name in ("lsup_x1", "lsstk_n2")
              for corner in CORNERS}
    leak = {(name, corner): leakage(k, corner, name) for name in ("lsup_x1", "lsstk_n2")
            for corner in CORNERS}
    for label, index in (("Rise delay (ps)", 0), ("Fall delay (ps)", 1)):
        rows.append([label] + [f"{timing[(name, corner)][index]:.0f}"
                               for name in ("lsup_x1", "lsstk_n2") for corner in CORNERS])
    rows.append(["Leakage of a slice, least to greatest state (pW)"]
                + [f"{leak[(name, corner)][0]:.4g} to {leak[(name, corner)][1]:.4g}"
                   for name in ("lsup_x1", "lsstk_n2") for corner in CORNERS])

    # column standby current, eight lsup_x1 against the stacked column
    for supply in ("VDDH", "VDDL"):
        rows.append([f"Standby current of a column of 8 from {supply} (nA)"]
                    + [f"{COLUMN * figures[(corner, 'static', 'lsup_x1')][supply] * 1e9:.3g}"
                       for corner in CORNERS]
                    + [f"{figures[(corner, 'static', 'lsstk_n2_col8')][supply] * 1e9:.4g}"
                       for corner in CORNERS])

    # peak stress as a share of the rating
    for kind, label in (("lv", "Peak thin-oxide stress"), ("hv", "Peak thick-oxide stress")):
        cells = []
        for name in ("lsup_x1", "lsstk_n2"):
            for corner in CORNERS:
                found = figures[(corner, "stress", name)]
                cells.append(share(found[kind], kind) if kind in found else "no device")
        rows.append([label] + cells)
    rows.append(["Peak stacked-device stress, column with VDDH ramps", "", ""]
                + [share(figures[(corner, "stress", "lsstk_n2_col8")]["stack"], "stack")
                   for corner in CORNERS])

    header = ["Figure", "lsup_x1 tt", "lsup_x1 ss", "lsstk_n2 tt", "lsstk_n2 ss"]
    return "\n".join([
        ".. ==============================================================",
        ".. comparison_lsstk.rst  Stacked shifter beside the conventional one",
        ".. ==============================================================",
        "",
        f".. Generated by {COMMAND.format(k=k)}; do not edit.",
        "",
        "=============================================",
        "lsstk_n2 beside lsup_x1",
        "=============================================",
        "",
        "1 Comparison",
        "============",
        "",
        "lsstk_n2 drives a reduced swing, from VDDH down to about a third of VDDH",
        "below it, with thin-oxide devices only, and lsup_x1 a full 0 to VDDH swing",
        "with thick-oxide devices. The table below sets them side by side at",
        f"k = {k}. Areas come from the LEF views, delays (A to the output, at an",
        "input transition of 0.1 ns and a load of 0.01 pF) and leakage from the",
        "Liberty files. The standby current and the stress come from the project's",
        "static and stress benches, run by this command on the netlists that",
        "``signoff extract`` writes: eight lsup_x1 stand for a column of them, and",
        "the stacked column is lsstk_n2_col8 with its bias slice. A share after a",
        "stress figure is of the class rating (1.2 V thin, 3.3 V thick). The",
        "stacked slice alone sits on ideal taps, and its thick-oxide figure is that",
        "of its decoupling capacitors.",
        "",
        *table("lsstk_n2 and lsup_x1", header, rows),
        f"The figures come from the run ``{COMMAND.format(k=k)}``.",
        "",
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m uglift.characterise.compare_stack")
    parser.add_argument("--k", type=int, default=10)
    parser.add_argument("--out", default="build")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    began = time.monotonic()
    try:
        figures = measure(args.k, args.out, args.jobs)
        DOC.write_text(document(args.k, figures))
    except (CompareError, StressError, deck.BenchError, ngspice.SpiceError, lef.LefError,
            liberty.LibertyError, OSError, KeyError, ValueError) as error:
        print(f"compare_stack: error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {DOC.relative_to(ROOT)} in {time.monotonic() - began:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
