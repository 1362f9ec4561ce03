# ==============================================================
# schematic.py  Cell netlists from the xschem schematics
# ==============================================================
"""Schematic netlisting.

The topology schematics in ``xschem/`` carry size placeholders
(``W_MN1``, ``L_MN1``, ``NF_MN1``).  A cell is netlisted by filling
them from the cell table and running xschem on the filled copy.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from uglift import cells, tech

SCHEMATIC_DIR = Path(__file__).resolve().parent.parent / "xschem"
PLACEHOLDER = re.compile(r"\b(W|L|NF)_(M\w+)\b")
XSCHEM_TIMEOUT = 120

SCALE = {"f": 1e-6, "p": 1e-3, "n": 1.0, "u": 1e3, "m": 1e6}


class NetlistError(RuntimeError):
    """xschem failed or wrote an unusable netlist."""


# --------------------------------------------------------------
# kit and units
# --------------------------------------------------------------

def kit_xschemrc():
    """Return the kit's xschemrc, found through PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set, so the kit's xschemrc cannot be found")
    rcfile = Path(root) / tech.KIT / "libs.tech" / "xschem" / "xschemrc"
    if not rcfile.is_file():
        raise NetlistError(f"kit xschemrc not found at {rcfile}")
    return rcfile


def microns(nm):
    """Integer nanometres as a SPICE length in microns (2000 -> 2.0u)."""
    return f"{nm / 1000}u"


def nanometres(value):
    """SPICE length in metres with an optional scale suffix, as integer nm."""
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", value.strip())
    if not match:
        raise ValueError(f"cannot read length '{value}'")
    number, suffix = match.groups()
    if suffix:
        return round(float(number) * SCALE[suffix])
    return round(float(number) * 1e9)


# --------------------------------------------------------------
# placeholder filling
# --------------------------------------------------------------

def fill_sizes(text, devices):
    """Replace the size placeholders of a schematic with table values."""
    def value(match):
        kind, device = match.groups()
        if device not in devices:
            raise NetlistError(f"schematic device {device} is not in the cell table")
        size = devices[device]
        if kind == "W":
            return microns(size["w"])
        if kind == "L":
            return microns(size["l"])
        return str(size["nf"])

    return PLACEHOLDER.sub(value, text)


# --------------------------------------------------------------
# netlist reading
# --------------------------------------------------------------

def read_subckt(spice_path, subckt):
    """Return the ports and devices of one subcircuit of a SPICE file.

    Devices are keyed by their schematic name, with the ``X`` prefix of
    the kit's subcircuit models removed.
    """
    lines = []
    for raw in Path(spice_path).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    ports = None
    devices = {}
    inside = False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == subckt:
            ports = words[2:]
            inside = True
        elif keyword == ".ends" and inside:
            inside = False
        elif inside and keyword[0] in "xm":
            name = words[0][1:] if keyword[0] == "x" else words[0]
            nets = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            devices[name] = {"nets": nets[:-1], "model": nets[-1], "params": params}

    if ports is None:
        raise NetlistError(f"{spice_path} has no subcircuit {subckt}")
    return ports, devices


def compare_with_table(cell_name, spice_path):
    """List the differences between a cell's netlist and its table entry."""
    entry = cells.cell(cell_name)
    ports, devices = read_subckt(spice_path, cell_name)
    differences = []

    if ports != entry["ports"]:
        differences.append(f"ports are {' '.join(ports)}, table has {' '.join(entry['ports'])}")

    for name in sorted(set(devices) - set(entry["devices"])):
        differences.append(f"{name} is in the netlist but not in the table")

    for name, expected in entry["devices"].items():
        if name not in devices:
            differences.append(f"{name} is missing from the netlist")
            continue
        found = devices[name]

        if found["model"] != expected["model"]:
            differences.append(f"{name} model is {found['model']}, table has {expected['model']}")

        nets = [expected[terminal] for terminal in ("d", "g", "s", "b")]
        if found["nets"] != nets:
            differences.append(f"{name} nets are {' '.join(found['nets'])}, table has {' '.join(nets)}")

        params = found["params"]
        for key in ("w", "l"):
            if key not in params:
                differences.append(f"{name} has no {key}")
            elif nanometres(params[key]) != expected[key]:
                differences.append(
                    f"{name} {key} is {nanometres(params[key])} nm, table has {expected[key]} nm")
        if params.get("ng") != str(expected["nf"]):
            differences.append(f"{name} ng is {params.get('ng')}, table has {expected['nf']}")
        if params.get("m") != "1":
            differences.append(f"{name} m is {params.get('m')}, expected 1")

    return differences


# --------------------------------------------------------------
# netlisting
# --------------------------------------------------------------

def netlist(cell_name, out_dir):
    """Netlist a cell from its topology schematic into out_dir/<cell>.spice."""
    entry = cells.cell(cell_name)
    rcfile = kit_xschemrc()
    if shutil.which("xschem") is None:
        raise NetlistError("xschem is not on PATH")

    out_dir = Path(out_dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    spice_path = out_dir / f"{cell_name}.spice"
    if spice_path.exists():
        spice_path.unlink()
    scratch = Path(tempfile.mkdtemp(prefix=f"{cell_name}_xschem_", dir=out_dir))

    # The copies are named after the cell, because xschem names the top
    # subcircuit after the schematic and takes its port order from a
    # symbol of the same name.
    topology = entry["topology"]
    source = SCHEMATIC_DIR / f"{topology}.sch"
    filled = scratch / f"{cell_name}.sch"
    filled.write_text(fill_sizes(source.read_text(), entry["devices"]))
    shutil.copyfile(SCHEMATIC_DIR / f"{topology}.sym", scratch / f"{cell_name}.sym")

    # xschem environment
    env = dict(os.environ, PDK=tech.KIT, PWD=str(scratch))
    if not (Path.home() / ".xschem").is_dir():
        home = scratch / "home"
        (home / ".xschem").mkdir(parents=True)
        env["HOME"] = str(home)

    command = [
        "xschem", "-n", "-s", "-q", "-x",
        "--rcfile", str(rcfile),
        "--tcl", "set undo_type memory; set top_is_subckt 1",
        "-o", str(out_dir),
        "-N", spice_path.name,
        str(filled),
    ]
    try:
        result = subprocess.run(command, cwd=scratch, env=env, stdin=subprocess.DEVNULL,
                                capture_output=True, text=True, timeout=XSCHEM_TIMEOUT)
    except subprocess.TimeoutExpired as error:
        raise NetlistError(f"xschem timed out after {XSCHEM_TIMEOUT} s\n{error.stderr or ''}")

    # xschem exits with 0 even when symbols are missing, so the netlist
    # itself is checked. A rejected netlist is moved into the scratch
    # folder to keep it from being taken for a good one.
    stderr = result.stderr.strip()
    if result.returncode != 0:
        raise NetlistError(f"xschem exited with {result.returncode}\n{stderr}")
    if not spice_path.is_file():
        raise NetlistError(f"xschem wrote no {spice_path.name}\n{stderr}")
    text = spice_path.read_text()
    problems = []
    if not re.search(rf"^\.subckt {re.escape(cell_name)}\s", text, re.MULTILINE | re.IGNORECASE):
        problems.append(f"no .subckt {cell_name}")
    elif "IS MISSING" in text:
        problems.append("unresolved symbols")
    else:
        problems = compare_with_table(cell_name, spice_path)
    if problems:
        rejected = shutil.move(spice_path, scratch / spice_path.name)
        raise NetlistError(f"{rejected} is rejected:\n  " + "\n  ".join(problems)
                           + (f"\nxschem stderr:\n{stderr}" if stderr else ""))

    # Point the sch_path comment at the topology schematic, because the
    # scratch copy it names is removed after a good run.
    text = re.sub(r"^\*\* sch_path: .*$", f"** sch_path: xschem/{source.name}", text,
                  count=1, flags=re.MULTILINE)
    spice_path.write_text(text)
    shutil.rmtree(scratch)
    return spice_path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m uglift.schematic",
                                     description="Netlist a cell from its xschem schematic.")
    parser.add_argument("cell")
    parser.add_argument("out_dir")
    args = parser.parse_args(argv)
    try:
        spice_path = netlist(args.cell, args.out_dir)
    except KeyError as error:
        print(f"error: {error.args[0]}", file=sys.stderr)
        return 1
    except NetlistError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(spice_path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
