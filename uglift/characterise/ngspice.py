# ==============================================================
# ngspice.py  Corner headers, batch runs and result lines
# ==============================================================
"""Runs ngspice in batch mode and reads the numbers a deck prints.

A deck prints each result as one line ``RESULT key value`` from its
control block.  Anything else that looks like a result, or a result
that is not a number, stops the run."""

import math
import os
import re
import subprocess
import threading
import tomllib
from pathlib import Path

LIMITS = Path(__file__).resolve().parents[2] / "spec" / "uglift.limits.toml"
MODELS = "libs.tech/ngspice/models"

# kit library sections by corner setting
SECTIONS = {
    "process": {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"},
    "res": {"typ": "res_typ", "bcs": "res_bcs", "wcs": "res_wcs"},
    "cap": {"typ": "cap_typ", "bcs": "cap_bcs", "wcs": "cap_wcs"},
    "diode": {"tt": "dio_tt", "ss": "dio_ss", "ff": "dio_ff", "sf": "dio_tt", "fs": "dio_tt"},
}

RESULT = re.compile(r"^RESULT\s+(\S+)\s+(\S+)\s*$")
ERROR = re.compile(r"^\s*(error|fatal)\b|\bmeas\w*\b.*\bfailed\b|\bno such vector\b"
                   r"|\bsimulation\(s\) aborted\b|\btimestep too small\b",
                   re.IGNORECASE)


class SpiceError(RuntimeError):
    """A simulation that did not run, or printed what cannot be read."""


# --------------------------------------------------------------
# corners
# --------------------------------------------------------------

def corners(path=LIMITS):
    """The corners of the locked specification, by name."""
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    found = {}
    for entry in table.get("corner", []):
        found[entry["name"]] = {
            "name": entry["name"],
            "process": entry["process"],
            "vdd": float(entry["vdd"]),
            "vddh": float(entry.get("params", {})["vddh"]),
            "temp": float(entry["temp"]),
            "res": entry.get("res", "typ"),
            "cap": entry.get("cap", "typ"),
        }
    if not found:
        raise SpiceError(f"{path}: no [[corner]] entries")
    return found


def header(corner):
    """Model, temperature and supply lines of a deck at one corner."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    models = Path(root) / "ihp-sg13g2" / MODELS
    if not models.is_dir():
        raise SpiceError(f"no ngspice models of ihp-sg13g2 in {models}")
    try:
        mos = SECTIONS["process"][corner["process"]]
        res = SECTIONS["res"][corner["res"]]
        cap = SECTIONS["cap"][corner["cap"]]
        diode = SECTIONS["diode"][corner["process"]]
    except KeyError as error:
        raise SpiceError(f"corner {corner['name']}: no model section for {error.args[0]}") from None
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib {mos}",
        f".lib {models}/cornerMOShv.lib {mos}",
        f".lib {models}/cornerRES.lib {res}",
        f".lib {models}/cornerCAP.lib {cap}",
        f".lib {models}/cornerDIO.lib {diode}",
        f".temp {corner['temp']:g}",
        f".param vdd={corner['vdd']:g} vddh={corner['vddh']:g}",
    ])


# --------------------------------------------------------------
# runs
# --------------------------------------------------------------

def spiceinit():
    """The .spiceinit lines that load the kit's compiled device models."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    compiled = sorted((Path(root) / "ihp-sg13g2" / "libs.tech/ngspice/osdi").glob("*.osdi"))
    if not compiled:
        raise SpiceError(f"no compiled models (*.osdi) of ihp-sg13g2 under {root}")
    return "".join(f"osdi '{path}'\n" for path in compiled)


def run(deck, folder, name="run", timeout=3600, progress=None):
    """Run a deck in batch mode in its own folder; return the log text.

    The log is kept as NAME.log beside NAME.sp.  Lines that start with
    PROGRESS go to progress as they come.  A non-zero exit, an error
    line or a run past the timeout raises SpiceError."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    path.write_text(deck)
    (folder / ".spiceinit").write_text(spiceinit())
    environment = dict(os.environ, OMP_NUM_THREADS="1")

    # stderr goes to a file of its own, because ngspice's notes on stderr
    # split lines of stdout where both share one pipe
    errors = folder / f"{name}.err"
    with open(errors, "w") as stderr:
        try:
            process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder,
                                       env=environment, stdin=subprocess.DEVNULL,
                                       stdout=subprocess.PIPE, stderr=stderr, text=True)
        except FileNotFoundError:
            raise SpiceError("ngspice is not on PATH") from None
        watchdog = threading.Timer(timeout, process.kill)
        watchdog.start()
        lines = []
        try:
            for line in process.stdout:
                lines.append(line)
                if progress and line.startswith("PROGRESS"):
                    progress(line.split(maxsplit=1)[1].strip())
            process.wait()
        finally:
            expired = not watchdog.is_alive()
            watchdog.cancel()
    text = "".join(lines) + errors.read_text()
    log.write_text(text)
    if expired:
        raise SpiceError(f"{path}: ngspice ran past {timeout} s")
    if process.returncode != 0:
        raise SpiceError(f"{path}: ngspice exit {process.returncode}, see {log}")
    check(text, log)
    return text


def check(text, log):
    """Raise on the first error line of an ngspice log."""
    errors = [line for line in text.splitlines() if ERROR.search(line)]
    if errors:
        raise SpiceError(f"{errors[0].strip()} (see {log})")


def results(text, expected=None):
    """The RESULT lines of a log as a dict of floats.

    A line that starts with RESULT but does not parse, a value that is
    not a finite number, a key printed twice, or a missing expected key
    raises SpiceError."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.lstrip().startswith("RESULT"):
            continue
        match = RESULT.match(line.strip())
        if not match:
            raise SpiceError(f"line {number}: cannot read '{line.strip()}'")
        key, value = match.groups()
        try:
            number_value = float(value)
        except ValueError:
            raise SpiceError(f"line {number}: {key} is '{value}', not a number") from None
        if not math.isfinite(number_value):
            raise SpiceError(f"line {number}: {key} is {value}")
        if key in found:
            raise SpiceError(f"line {number}: {key} printed twice")
        found[key] = number_value
    if expected is not None:
        missing = [key for key in expected if key not in found]
        if missing:
            raise SpiceError(f"{len(missing)} results missing, first {missing[0]}")
        wanted = set(expected)
        extra = [key for key in found if key not in wanted]
        if extra:
            raise SpiceError(f"{len(extra)} results not asked for, first {extra[0]}")
    return found


def echo(key, vector):
    """The control line that prints one measured vector as a RESULT."""
    return f"echo RESULT {key} $&{vector}"
