# ==============================================================
# stress.py  Worst terminal voltage of each device class
# ==============================================================
"""Device stress from an ngspice binary raw file.

Every transistor of the extracted netlist is classed by its model as
thin oxide (lv) or thick oxide (hv).  Over the whole run the checker
takes |Vgs|, |Vds| and |Vgd| of every device, and |Vgb| of the thin
devices, and reports the worst of each class with its time and nets.
Both source-side quantities are taken, so a source and drain that trade
roles during the run are judged the same either way."""

import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

CLASSES = {
    "sg13_lv_nmos": "lv",
    "sg13_lv_pmos": "lv",
    "sg13_hv_nmos": "hv",
    "sg13_hv_pmos": "hv",
}
RATINGS = {"lv": 1.2, "hv": 3.3}
QUANTITIES = {
    "lv": ("gs", "ds", "gd", "gb"),
    "hv": ("gs", "ds", "gd"),
}

# A group of devices judged apart (the stacked pairs and latch of a
# stacked shifter) takes the rating and quantities of its class.
GROUP_RATINGS = {"stack": "lv"}
TERMINALS = ("d", "g", "s", "b")

# elements that carry no rating
PASSIVE = ("c", "r", "l", "k")

GROUND = "0"


class StressError(RuntimeError):
    """A netlist, raw file or run the checker cannot judge."""


@dataclass(frozen=True)
class Device:
    name: str          # instance path below the top, lower case
    model: str
    kind: str          # lv or hv
    nodes: dict        # terminal -> node of the raw file
    nets: dict         # terminal -> net name inside its own cell


@dataclass
class Worst:
    kind: str
    device: Device
    quantity: str
    value: float
    time: float
    levels: dict = field(default_factory=dict)   # terminal -> volts at that time
    run: str = ""                                 # which run of a bench, where it has several
    rating: float = field(init=False)

    def __post_init__(self):
        self.rating = RATINGS[GROUP_RATINGS.get(self.kind, self.kind)]

    @property
    def excess(self):
        return self.value - self.rating

    def line(self, known=None):
        name = self.device.name
        if known and name in known:
            name = f"{name} ({known[name]})"
        nets = ", ".join(f"{terminal} {self.device.nets[terminal]}"
                         + (f" {self.levels[terminal]:.3f} V" if terminal in self.levels else "")
                         for terminal in TERMINALS)
        sign = "over" if self.excess > 0 else "under"
        return (f"{self.kind} worst: {name} {self.device.model} "
                f"|V{self.quantity}| {self.value:.4f} V at {self.time * 1e6:.6f} us, "
                f"{abs(self.excess) * 1e3:.1f} mV {sign} the {self.rating:g} V rating "
                f"({nets})" + (f", {self.run}" if self.run else ""))


# --------------------------------------------------------------
# netlist
# --------------------------------------------------------------

def subcircuits(text):
    """Ports and element lines of every .subckt in a netlist."""
    joined = re.sub(r"\n\+", " ", text)
    found, current = {}, None
    for number, raw in enumerate(joined.splitlines(), 1):
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise StressError(f"line {number}: .subckt inside .subckt {current}")
            if len(words) < 2:
                raise StressError(f"line {number}: .subckt without a name")
            current = words[1].lower()
            ports = [word for word in words[2:] if "=" not in word]
            found[current] = {"ports": ports, "lines": []}
        elif head == ".ends":
            if current is None:
                raise StressError(f"line {number}: .ends outside a .subckt")
            current = None
        elif current is not None and not head.startswith("."):
            found[current]["lines"].append((number, words))
    if current is not None:
        raise StressError(f".subckt {current} has no .ends")
    return found


def node_of(path, net, connections):
    """The raw file's node for a net inside the instance at PATH."""
    if net in connections:
        return connections[net]
    if net == GROUND:
        return GROUND
    return f"{path}.{net}".lower()


def devices(text, cell, instance, connections):
    """Every transistor below INSTANCE of CELL, with its raw nodes.

    CONNECTIONS maps each port of CELL to its node in the bench.  An
    element that is neither a passive part, a known transistor model nor
    a subcircuit of the netlist raises StressError."""
    table = subcircuits(text)
    if cell.lower() not in table:
        raise StressError(f"no .subckt {cell} in the netlist")
    found = []

    def walk(name, path, mapping, depth):
        if depth > 20:
            raise StressError(f"subcircuit {name} nests past 20 levels")
        entry = table[name]
        for number, words in entry["lines"]:
            element = words[0]
            if element[0].lower() in PASSIVE:
                continue
            if element[0].lower() not in "xm":
                raise StressError(f"line {number}: cannot class element {element}")
            terms = [word for word in words[1:] if "=" not in word]
            if len(terms) < 2:
                raise StressError(f"line {number}: element {element} has no model")
            model, nets = terms[-1].lower(), terms[:-1]
            child = f"{path}.{element}".lower()
            if model in CLASSES:
                if len(nets) != 4:
                    raise StressError(f"line {number}: {element} ({model}) has {len(nets)} "
                                      f"terminals, not 4")
                found.append(Device(
                    name=child.split(".", 1)[1] if "." in child else child,
                    model=model, kind=CLASSES[model],
                    nodes={t: node_of(path, net, mapping) for t, net in zip(TERMINALS, nets)},
                    nets=dict(zip(TERMINALS, nets))))
            elif model in table:
                ports = table[model]["ports"]
                if len(ports) != len(nets):
                    raise StressError(f"line {number}: {element} gives {len(nets)} nets to "
                                      f"{model}, which has {len(ports)} ports")
                inner = {port: node_of(path, net, mapping) for port, net in zip(ports, nets)}
                walk(model, child, inner, depth + 1)
            else:
                raise StressError(f"line {number}: cannot class {element}: model {model} is "
                                  f"neither a rated transistor nor a subcircuit")

    ports = table[cell.lower()]["ports"]
    missing = [port for port in ports if port not in connections]
    if missing:
        raise StressError(f"no bench node for port {missing[0]} of {cell}")
    walk(cell.lower(), instance.lower(), dict(connections), 0)
    if not found:
        raise StressError(f"{cell} holds no rated transistor")
    return found


# --------------------------------------------------------------
# raw file
# --------------------------------------------------------------

def read(path, nodes):
    """Time and the voltage of each node from a binary raw file."""
    from spicelib import RawRead

    path = Path(path)
    if not path.is_file():
        raise StressError(f"no raw file at {path}")
    try:
        raw = RawRead(str(path), verbose=False)
        names = {name.lower(): name for name in raw.get_trace_names()}
        time = np.abs(np.asarray(raw.get_trace(names["time"]).get_wave(0), dtype=float))
    except StressError:
        raise
    except KeyError:
        raise StressError(f"{path}: no time axis, not a transient") from None
    except Exception as error:
        raise StressError(f"{path}: cannot read the raw file ({error})") from None
    size_problem = binary_size(path)
    if size_problem:
        raise StressError(f"{path}: {size_problem}")
    if len(time) < 2:
        raise StressError(f"{path}: the run holds {len(time)} time points")
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) < 0):
        raise StressError(f"{path}: the time axis is not finite and rising")

    waves = {}
    for node in sorted(set(nodes)):
        if node == GROUND:
            waves[node] = np.zeros_like(time)
            continue
        key = f"v({node})"
        if key not in names:
            raise StressError(f"{path}: node {node} is not in the raw file")
        values = np.asarray(raw.get_trace(names[key]).get_wave(0), dtype=float)
        if len(values) != len(time) or not np.all(np.isfinite(values)):
            raise StressError(f"{path}: node {node} is not a finite wave of the run")
        waves[node] = values
    return time, waves


def binary_size(path):
    """What is wrong with the length of a binary raw file, if anything.

    Every point of an ngspice real binary file holds one double for each
    variable, so the data must fill the file to its end exactly."""
    data = Path(path).read_bytes()
    mark = data.find(b"Binary:\n")
    if mark < 0:
        return "not a binary raw file"
    header = data[:mark].decode("latin-1")
    fields = dict(re.findall(r"^(No\. Variables|No\. Points|Flags):\s*(.*)$", header, re.MULTILINE))
    if "real" not in fields.get("Flags", ""):
        return f"flags '{fields.get('Flags', '')}', not a real transient"
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        return "no variable or point count in its header"
    expected = count * points * 8
    found = len(data) - mark - len(b"Binary:\n")
    if found != expected:
        return f"{found} bytes of data where {points} points of {count} variables need {expected}"
    return None


# --------------------------------------------------------------
# worst devices
# --------------------------------------------------------------

def worst(found, time, waves, groups=None):
    """The worst device of each class, the first found on a tie, and of
    each group of GROUPS ({label: device names})."""
    result = {}
    for device in found:
        kinds = [device.kind] + [label for label, names in (groups or {}).items()
                                 if device.name in names]
        for label in kinds[1:]:
            if GROUP_RATINGS[label] != device.kind:
                raise StressError(f"{device.name} ({device.model}) is in group {label}, "
                                  f"which takes {GROUP_RATINGS[label]} devices only")
        for quantity in QUANTITIES[device.kind]:
            first, second = quantity
            values = np.abs(waves[device.nodes[first]] - waves[device.nodes[second]])
            index = int(np.argmax(values))
            value = float(values[index])
            if not math.isfinite(value):
                raise StressError(f"{device.name}: V{quantity} is not finite")
            for label in kinds:
                best = result.get(label)
                if best is None or value > best.value:
                    levels = {terminal: float(waves[device.nodes[terminal]][index])
                              for terminal in TERMINALS}
                    result[label] = Worst(label, device, quantity, value,
                                          float(time[index]), levels)
    return result


def kick(time, waves, nodes, edges, window):
    """The largest move of any of NODES within WINDOW after each edge,
    from its level just before the edge: (volts, node, edge)."""
    worst = None
    for edge in edges:
        inside = (time >= edge) & (time <= edge + window)
        before = time < edge
        if not inside.any() or not before.any():
            raise StressError(f"the run holds no point before or after the edge at {edge:g} s")
        for node in nodes:
            if node not in waves:
                raise StressError(f"node {node} is not in the raw file")
            wave = waves[node]
            reference = wave[before][-1]
            value = float(np.max(np.abs(wave[inside] - reference)))
            if worst is None or value > worst[0]:
                worst = (value, node, edge)
    if worst is None:
        raise StressError("no edge or no node to measure a kick at")
    return worst


def check(netlist, raw, cell, instance, connections, groups=None):
    """Worst device of each class of CELL in one run, and of each group of
    devices that GROUPS(found) names."""
    text = Path(netlist).read_text()
    found = devices(text, cell, instance, connections)
    time, waves = read(raw, [node for device in found for node in device.nodes.values()])
    return worst(found, time, waves, groups(found) if groups else None), found


def matching(table, model, nets):
    """Devices of TABLE ({name: {model, d, g, s, b}}) of this model on
    these nets, drain and source either way round.  Net names are
    compared without case, because extraction lowers inner nets."""
    def fold(entry):
        return {terminal: entry[terminal].lower() for terminal in TERMINALS}

    nets = fold(nets)
    found = []
    for name, entry in table.items():
        wanted = fold(entry)
        if (entry["model"] == model and wanted["g"] == nets["g"] and wanted["b"] == nets["b"]
                and {wanted["d"], wanted["s"]} == {nets["d"], nets["s"]}):
            found.append(name)
    return found


def schematic_names(found, table):
    """Schematic name of each extracted device that matches exactly one
    device of TABLE by model and nets."""
    names = {}
    for device in found:
        matches = matching(table, device.model, device.nets)
        if len(matches) == 1:
            names[device.name] = matches[0]
    return names


def array_names(found, array):
    """Schematic name and position of every device of a flat array
    netlist, where its nets place it in one slice.

    Inner nets read x<cell>_<position>_<net>, and a bit or shared net of
    the array stands for the slice port it joins.  In a netlist that
    keeps the slices as subcircuits, the instance x<cell>_<position>
    leads the device's name and its nets are the slice's own."""
    ports = {}
    for tables, rows in zip(array["grid"], array["nets"]):
        for position, (table, nets) in enumerate(zip(tables, rows)):
            for port, net in nets.items():
                if "[" in net:
                    ports.setdefault(net, []).append((position, port))
    inner = re.compile(r"^x(\w+?)_(\d+)_(.+)$")
    names = {}
    instance = re.compile(r"^x(\w+?)_(\d+)\.")
    for device in found:
        positions, local = set(), {}
        match = instance.match(device.name)
        if match:
            positions.add(int(match.group(2)))
            local = dict(device.nets)
        for terminal, net in ({} if match else device.nets).items():
            match = inner.match(net)
            if match:
                positions.add(int(match.group(2)))
                local[terminal] = match.group(3)
            elif net in ports:
                positions.update(position for position, _ in ports[net])
                local[terminal] = ports[net][0][1]
            else:
                local[terminal] = net
        if len(positions) != 1:
            continue
        position = positions.pop()
        for table in (row[position] for row in array["grid"]):
            match = matching(table["devices"], device.model, local)
            if len(match) == 1:
                names[device.name] = (position, table["name"], match[0])
    return names


def report(result, found, known=None):
    """Printed lines: the worst of each class and group, then the figures."""
    lines = []
    for kind in RATINGS:
        count = sum(1 for device in found if device.kind == kind)
        if kind in result:
            lines.append(f"{result[kind].line(known)}; {count} devices")
        else:
            lines.append(f"{kind}: no devices of this class")
    groups = [kind for kind in result if kind not in RATINGS]
    lines += [result[kind].line(known) for kind in groups]
    for kind in list(RATINGS) + groups:
        if kind in result:
            lines.append(f"{kind}_max_v = {result[kind].value:.5f}")
    return lines


def save_lines(found):
    """.save lines for every node the checker reads."""
    nodes = sorted({node for device in found for node in device.nodes.values()} - {GROUND})
    return [f".save {' '.join(f'v({node})' for node in nodes[start:start + 8])}"
            for start in range(0, len(nodes), 8)]


# --------------------------------------------------------------
# command line
# --------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m uglift.analysis.stress")
    parser.add_argument("raw")
    parser.add_argument("netlist")
    parser.add_argument("cell")
    parser.add_argument("--instance", default="xdut")
    parser.add_argument("--connect", nargs="*", default=[],
                        help="PORT=NODE for each port of the cell")
    args = parser.parse_args(argv)
    try:
        connections = dict(item.split("=", 1) for item in args.connect)
        result, found = check(args.netlist, args.raw, args.cell, args.instance, connections)
    except (StressError, OSError, ValueError) as error:
        print(f"stress: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(result, found)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
