# ==============================================================
# plan.py  Arcs, leakage states and stimulus slots of a cell
# ==============================================================
"""What the characteriser measures on one cell or array.

A plan lists the cell's pins with their supply, the function of each
output, the timing arcs with the side state that lets each input
through, the input states whose leakage is tabled, and the stimulus
as a list of slots.  Each slot moves some inputs at its start and
measures at most one edge of one arc."""

import itertools
import re
from dataclasses import dataclass, field

from uglift import cells
from uglift.views.liberty import condition

TOKEN = re.compile(r"\s*(?:([A-Za-z_]\w*(?:\[\d+\])?)|([!&|^()]))")


class PlanError(ValueError):
    """A cell whose function or pins cannot be planned."""


# --------------------------------------------------------------
# functions
# --------------------------------------------------------------

def names(text):
    """Input names used by a function, in order of first use."""
    found = []
    for name, _ in tokens(text):
        if name and name not in found:
            found.append(name)
    return found


def tokens(text):
    position = 0
    text = text.strip()
    result = []
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise PlanError(f"cannot read function '{text}' at '{text[position:]}'")
        result.append(match.groups())
        position = match.end()
    if not result:
        raise PlanError("empty function")
    return result


def evaluate(text, values):
    """Value (0 or 1) of a function with ! & ^ | and parentheses.

    Binding is the usual one: ! before &, & before ^, ^ before |."""
    words = tokens(text)
    position = 0

    def peek():
        return words[position][1] if position < len(words) else None

    def take():
        nonlocal position
        position += 1
        return words[position - 1]

    def unary():
        if position >= len(words):
            raise PlanError(f"function '{text}' ends early")
        name, operator = take()
        if name:
            if name not in values:
                raise PlanError(f"function '{text}' needs {name}, which has no value")
            return int(bool(values[name]))
        if operator == "!":
            return 1 - unary()
        if operator == "(":
            value = either()
            if peek() != ")":
                raise PlanError(f"function '{text}' misses a ')'")
            take()
            return value
        raise PlanError(f"function '{text}' has '{operator}' where a name belongs")

    def both():
        value = unary()
        while peek() == "&":
            take()
            value &= unary()
        return value

    def differ():
        value = both()
        while peek() == "^":
            take()
            value ^= both()
        return value

    def either():
        value = differ()
        while peek() == "|":
            take()
            value |= differ()
        return value

    value = either()
    if position != len(words):
        raise PlanError(f"cannot read function '{text}' past word {position}")
    return value


def substitute(text, mapping):
    """A function with each name replaced by the text that mapping gives."""
    words = []
    for name, operator in tokens(text):
        words.append(mapping.get(name, name) if name else operator)
    return " ".join(words).replace("( ", "(").replace(" )", ")").replace("! ", "!")


# --------------------------------------------------------------
# plan
# --------------------------------------------------------------

@dataclass
class Arc:
    input: str
    output: str
    sense: str                 # positive_unate or negative_unate
    side: dict                 # values of the other inputs
    when: str                  # the side state as a Liberty condition


@dataclass
class Slot:
    values: dict                                 # input values from this slot's start
    arcs: list = field(default_factory=list)     # measured arcs, one for each bit moved
    edge: str = None                             # edge of the arcs' input: rise or fall
    probes: list = field(default_factory=list)   # inputs without arcs, whose charge alone
                                                 # is measured


@dataclass
class Plan:
    name: str
    ports: list                # netlist port order
    inputs: dict               # pin -> supply of its domain
    outputs: dict
    supplies: list
    functions: dict            # output -> Liberty function over the inputs
    buses: dict = field(default_factory=dict)   # bus -> width
    arcs: list = field(default_factory=list)
    states: list = field(default_factory=list)  # leakage states, dicts of input values
    slots: list = field(default_factory=list)   # every bit of an array moves at once
    lone: list = field(default_factory=list)    # no bit beside a moving one moves
    biases: dict = field(default_factory=dict)  # tap port -> share of VDDH it is held at
    lows: dict = field(default_factory=dict)    # output -> (port, share of VDDH) of its low
                                                # rail, where that is not VSS
    floors: dict = field(default_factory=dict)  # output -> share of VDDH down to which a
                                                # low output may sit under its low rail
    settle_ns: float = None                     # settling time of a slot, if not the default

    def output_value(self, output, values):
        return evaluate(self.functions[output], values)


def arcs_of(functions, inputs):
    """Every arc of every output, with its sensitising side state.

    The first side state in counting order that lets the input through
    is taken.  An input that the output follows in both senses, as in
    an exclusive OR, is refused."""
    arcs = []
    for output, text in functions.items():
        support = names(text)
        for name in support:
            if name not in inputs:
                raise PlanError(f"{output} = {text} uses {name}, which is not an input")
        for name in support:
            others = [other for other in support if other != name]
            senses = {}
            for combination in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, combination))
                low = evaluate(text, {**side, name: 0})
                high = evaluate(text, {**side, name: 1})
                if low != high:
                    sense = "positive_unate" if high > low else "negative_unate"
                    senses.setdefault(sense, side)
            if not senses:
                continue
            if len(senses) > 1:
                raise PlanError(f"{output} = {text} is not unate in {name}")
            sense, side = next(iter(senses.items()))
            arcs.append(Arc(name, output, sense, side, condition(side)))
    return arcs


def bus(pin):
    """Bus name of a bit (A[3] -> A), or the pin itself."""
    return pin.split("[")[0]


def bit(pin):
    """Bit index of a bus pin (A[3] -> 3), or 0."""
    return int(pin.split("[")[1].rstrip("]")) if "[" in pin else 0


def schedule(inputs, arcs, grouping=None):
    """Slots that take every arc's input up and down in its side state.

    All inputs start low.  A slot without arcs sets the side state of
    the next arcs where it differs from the present values.  With
    grouping "all", the like arcs of every bit of an array share their
    slots; with "alternate", the even bits share one and the odd bits
    the next, so that no moving bit has a moving neighbour."""
    if grouping not in (None, "all", "alternate"):
        raise PlanError(f"unknown grouping '{grouping}'")
    groups = {}
    for arc in arcs:
        key = (bus(arc.input), bus(arc.output))
        if grouping is None:
            key = (arc.input, arc.output)
        elif grouping == "alternate":
            key += (bit(arc.output) % 2,)
        groups.setdefault(key, []).append(arc)
    rounds = list(groups.values())
    values = {name: 0 for name in inputs}
    slots = []
    for group in rounds:
        wanted = dict(values)
        for arc in group:
            wanted.update(arc.side)
        for arc in group:
            wanted[arc.input] = 0
        if wanted != values:
            slots.append(Slot(dict(wanted)))
            values = wanted
        high = dict(values)
        for arc in group:
            high[arc.input] = 1
        slots.append(Slot(high, list(group), "rise"))
        slots.append(Slot(dict(values), list(group), "fall"))

    # An input that no output follows, such as the wire of a
    # feed-through, still loads its driver, so it takes an edge of its own.
    moved = {arc.input for arc in arcs}
    for name in inputs:
        if name not in moved:
            slots.append(Slot({**values, name: 1}, edge="rise", probes=[name]))
            slots.append(Slot(dict(values), edge="fall", probes=[name]))
    return slots


def slice_plan(name):
    table = cells.cell(name)
    functions = dict(table["function"])
    inputs = table["inputs"]
    arcs = arcs_of(functions, inputs)
    states = [dict(zip(inputs, combination))
              for combination in itertools.product((0, 1), repeat=len(inputs))]
    supplies = [port for port in table["ports"] if port in cells.SUPPLIES]
    slots = schedule(inputs, arcs)
    lows = {output: (pin, table["taps"][pin]) for output, pin in table["low"].items()}
    floors = {output: table["taps"][pin] for output, pin in table["floor"].items()}
    biases = {} if table["makes_taps"] else dict(table["taps"])
    return Plan(name, table["ports"], dict(inputs), dict(table["outputs"]), supplies,
                functions, {}, arcs, states, slots, slots, biases, lows,
                floors, table["settle_ns"])


def array_plan(name):
    """Plan of an array, bit by bit, with internal nets composed away."""
    table = cells.array(name)
    drivers = {}
    for tables, rows in zip(table["grid"], table["nets"]):
        for row, nets in zip(tables, rows):
            for output in row["outputs"]:
                rename = {pin: nets[pin] for pin in row["inputs"]}
                drivers[nets[output]] = substitute(row["function"][output], rename)

    internal = set(table["internal"])

    def resolve(text, depth=0):
        if depth > len(drivers):
            raise PlanError(f"{name}: internal nets form a loop")
        used = [net for net in names(text) if net in internal]
        if not used:
            return text
        if text.strip() in internal:
            return resolve(drivers[text.strip()], depth + 1)
        mapping = {net: f"({resolve(drivers[net], depth + 1)})" for net in used}
        return substitute(text, mapping)

    inputs, outputs, functions = {}, {}, {}
    for pin in table["ports"]:
        bus = pin.split("[")[0]
        if bus in table["inputs"]:
            inputs[pin] = table["inputs"][bus]
        elif bus in table["outputs"]:
            outputs[pin] = table["outputs"][bus]
            functions[pin] = resolve(drivers[pin])
    arcs = arcs_of(functions, inputs)

    # leakage: each input bus all low or all high
    states = []
    for combination in itertools.product((0, 1), repeat=len(table["inputs"])):
        level = dict(zip([bus for bus in table["buses"] if bus in table["inputs"]], combination))
        states.append({pin: level[pin.split("[")[0]] for pin in inputs})
    buses = dict(table["widths"])

    # An array's taps come from its own bias slice.  Each output keeps the
    # low rail of its slice, and the array settles as its slowest slice.
    lows, floors, settles = {}, {}, []
    for tables, rows in zip(table["grid"], table["nets"]):
        for row, nets in zip(tables, rows):
            lows.update({nets[output]: (nets[low], row["taps"][low])
                         for output, low in row["low"].items()})
            floors.update({nets[output]: row["taps"][low] for output, low in row["floor"].items()})
            if row["settle_ns"]:
                settles.append(row["settle_ns"])
    return Plan(name, table["ports"], inputs, outputs, table["supplies"], functions, buses,
                arcs, states, schedule(inputs, arcs, "all"),
                schedule(inputs, arcs, "alternate"), {}, lows, floors, max(settles, default=None))


def plan(name):
    """The characterisation plan of a cell or an array."""
    if name in cells.ARRAYS:
        return array_plan(name)
    if name in cells.CELLS:
        return slice_plan(name)
    raise PlanError(f"unknown cell '{name}'")
