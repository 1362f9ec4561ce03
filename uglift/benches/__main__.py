# ==============================================================
# __main__.py  Stress or static bench as a signoff command
# ==============================================================
"""python -m uglift.benches stress|static CELL

signoff runs this once for each corner, from the project's root, with
SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD and
SIGNOFF_VDDH set.  Each may also be given as an option."""

import argparse
import os
import sys

from uglift.analysis.stress import StressError, report
from uglift.benches import run
from uglift.benches.deck import BenchError
from uglift.characterise.compare import CompareError
from uglift.characterise.ngspice import SpiceError
from uglift.characterise.plan import PlanError


def setting(value, variable):
    value = value or os.environ.get(variable)
    if not value:
        raise BenchError(f"{variable} is not set and no option gives it")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m uglift.benches")
    parser.add_argument("kind", choices=["stress", "static", "swing", "bias"])
    parser.add_argument("cell")
    parser.add_argument("--netlist")
    parser.add_argument("--header")
    parser.add_argument("--dir")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--vddh", type=float)
    args = parser.parse_args(argv)

    try:
        netlist = setting(args.netlist, "SIGNOFF_NETLIST")
        with open(setting(args.header, "SIGNOFF_HEADER")) as handle:
            header = handle.read()
        folder = setting(args.dir, "SIGNOFF_DIR")
        levels = {"VDDL": float(setting(args.vdd, "SIGNOFF_VDD")),
                  "VDDH": float(setting(args.vddh, "SIGNOFF_VDDH"))}
        if args.kind == "stress":
            bench, result, found = run.run_stress(args.cell, netlist, header, levels, folder)
            lines = report(result, found, run.known_names(args.cell, found))
            kicked = run.tap_kick(args.cell, bench, folder)
            if kicked:
                volts, tap, edge, source = kicked
                lines.append(f"largest tap move: {tap} after the edge at {edge * 1e6:g} us, "
                             f"{source} source")
                lines.append(f"tap_kick_mv = {volts * 1e3:.3f}")
        elif args.kind == "static":
            _, rows = run.run_static(args.cell, netlist, header, levels, folder)
            lines = run.static_report(rows)
        elif args.kind == "swing":
            _, rows = run.run_static(args.cell, netlist, header, levels, folder, edges=True)
            lines = run.swing_report(args.cell, rows, levels)
        else:
            _, rows = run.run_static(args.cell, netlist, header, levels, folder)
            lines = run.bias_report(rows)
    except (BenchError, StressError, SpiceError, PlanError, CompareError, OSError, ValueError,
            KeyError) as error:
        print(f"{args.kind} {args.cell}: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
