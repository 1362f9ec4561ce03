# ==============================================================
# wiring.py  Wiring capacitance, Magic against klayout-pex
# ==============================================================

import re
import shutil
import subprocess
import sys
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

# Only the signal ports and internal nets are compared, because their
# wiring is the load the characterisation sees. Supply totals are mostly
# rail area to other rails and the substrate, which loads no signal.
SUPPLIES = {"VDDL", "VDDH", "VSS", "VSUBS"}

# On lsup_x1 at k = 10 the 2.5D engine gives 0.65 to 0.82 of the Magic
# total on every signal net. The band is centred there (0.76) and spans
# under a factor of 2, so a net inside it leaves it when either figure
# doubles or halves.
BAND = (0.55, 1.05)

KPEX_PDK = "ihp-sg13g2"
ROLES = ("sd", "gate", "sd", "body")
SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12}
VALUE = re.compile(r"([0-9.]+(?:e[-+]?[0-9]+)?)([a-z]?)")


class WiringError(Exception):
    """A netlist or run the comparison can't use."""


@dataclass
class Netlist:
    path: Path
    caps: dict              # net: total wiring capacitance (F)
    devices: dict           # net: sorted (model, terminal role) pairs


@dataclass
class Row:
    net: str
    kpex_net: str
    magic: float
    kpex: float

    @property
    def ratio(self):
        return self.kpex / self.magic


@dataclass
class Report:
    rows: list
    band: tuple = BAND

    def inside(self, row):
        return self.band[0] <= row.ratio <= self.band[1]

    @property
    def passed(self):
        return all(self.inside(row) for row in self.rows)

    def lines(self):
        low, high = self.band
        lines = [f"kpex/Magic band {low:.2f} to {high:.2f}",
                 f"{'net':<8}{'kpex':<8}{'Magic fF':>10}{'kpex fF':>10}{'ratio':>8}"]
        for row in self.rows:
            verdict = "" if self.inside(row) else "  outside band"
            lines.append(f"{row.net:<8}{row.kpex_net:<8}{row.magic * 1e15:>10.3f}"
                         f"{row.kpex * 1e15:>10.3f}{row.ratio:>8.3f}{verdict}")
        return lines


# --------------------------------------------------------------
# reading
# --------------------------------------------------------------

def _farads(text, where):
    match = VALUE.fullmatch(text.lower())
    try:
        return float(match[1]) * SCALE[match[2]]
    except (TypeError, ValueError, KeyError):
        raise WiringError(f"{where}: can't read capacitance {text!r}") from None


def read_netlist(path, prefix):
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"{path}: no such netlist")

    caps = defaultdict(float)
    terminals = defaultdict(list)
    for number, line in enumerate(path.read_text().splitlines(), 1):
        tokens = line.replace("\\", "").split()
        if not tokens or tokens[0][0] in "*+.":
            continue
        where = f"{path}:{number}"

        # wiring caps, counted on both nets
        if tokens[0].startswith(prefix) and len(tokens) == 4:
            value = _farads(tokens[3], where)
            caps[tokens[1]] += value
            caps[tokens[2]] += value

        # MOS instances, only to match unnamed nets
        elif tokens[0][0] in "Xx" and len(tokens) >= 6 and "=" not in "".join(tokens[:6]):
            for role, net in zip(ROLES, tokens[1:5]):
                terminals[net].append((tokens[5], role))

        else:
            raise WiringError(f"{where}: can't read {line.strip()!r}")

    if not caps:
        raise WiringError(f"{path}: no {prefix} element")
    devices = {net: tuple(sorted(pairs)) for net, pairs in terminals.items()}
    return Netlist(path, dict(caps), devices)


def read_magic(path):
    return read_netlist(path, "Cw")


def read_kpex(path):
    return read_netlist(path, "Cext")


# --------------------------------------------------------------
# kpex run
# --------------------------------------------------------------

def run_kpex(gds, cell, out_dir):
    gds, out_dir = Path(gds), Path(out_dir)
    if not gds.is_file():
        raise WiringError(f"{gds}: no such GDS")
    kpex = shutil.which("kpex", path=str(Path(sys.executable).parent)) or shutil.which("kpex")
    if kpex is None:
        raise WiringError("kpex not found (pip name klayout-pex)")

    # kpex runs its own LVS against a dummy schematic and logs that the
    # netlists don't match. That is expected, because only its layout
    # netlist is used. Unlabelled nets come back as $N.
    netlist = out_dir / f"{cell}.spice"
    netlist.unlink(missing_ok=True)
    command = [kpex, "extract", "--pdk", KPEX_PDK, "--2.5D", "--gds", str(gds),
               "--cell", cell, "--out-dir", str(out_dir), "--out-netlist", str(netlist)]
    result = subprocess.run(command, capture_output=True, text=True, timeout=600)
    if result.returncode or not netlist.is_file():
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-20:])
        raise WiringError(f"kpex failed on {cell} (exit {result.returncode}):\n{tail}")
    return netlist


# --------------------------------------------------------------
# comparison
# --------------------------------------------------------------

def match(magic, kpex):
    """Pair each Magic signal net with a kpex net, by name or by devices."""
    wanted = sorted(net for net in magic.caps if net not in SUPPLIES)
    owners = defaultdict(list)
    for net in wanted:
        owners[magic.devices.get(net)].append(net)

    pairs = {}
    for net in sorted(kpex.caps):
        if net in SUPPLIES:
            continue
        if net in magic.caps:
            name = net
        elif net.startswith("$") and len(owners.get(kpex.devices.get(net), [])) == 1:
            name = owners[kpex.devices[net]][0]
        else:
            raise WiringError(f"kpex net {net} has no Magic counterpart")
        if name in pairs:
            raise WiringError(f"Magic net {name} matches kpex {pairs[name]} and {net}")
        pairs[name] = net

    missing = [net for net in wanted if net not in pairs]
    if missing:
        raise WiringError(f"Magic nets missing from kpex: {', '.join(missing)}")
    return pairs


def compare(magic, kpex, band=BAND):
    rows = []
    for net, kpex_net in sorted(match(magic, kpex).items()):
        if magic.caps[net] <= 0:
            raise WiringError(f"{magic.path}: net {net} has no positive wiring capacitance")
        rows.append(Row(net, kpex_net, magic.caps[net], kpex.caps[kpex_net]))
    return Report(rows, band)


def cross_check(gds, cell, magic_spice, out_dir):
    magic = read_magic(magic_spice)
    kpex = read_kpex(run_kpex(gds, cell, out_dir))
    return compare(magic, kpex)
