# ==============================================================
# deck.py  Stress and static-current testbenches of one cell
# ==============================================================
"""Testbenches that hold every input state of a cell for 10 us.

The stress bench drives each VDDL-domain input from one of three
sources: the kit's sg13g2_buf_2 on VDDL alone or behind two
sg13g2_inv_1, or a straight ramp at the Liberty's fastest input
transition; and each VDDH-domain input through a thick-oxide inverter
on VDDH.  It loads each output with the load of its drive class, and
takes every input through both edges in every state of the other
inputs.  A slice with a clamp then releases it soon after its data
input falls under it (RELEASE_S).  The static bench sets the same
states from ideal sources, adds the clamped states with the data inputs
at VDDL / 2, and averages the current of every supply over the last
microsecond of each hold."""

import itertools
from dataclasses import dataclass, field
from pathlib import Path

from uglift import cells
from uglift.analysis import stress
from uglift.characterise import compare
from uglift.characterise.plan import plan as cell_plan
from uglift.characterise.session import SLEWS_NS, clean, ramp_ns
from uglift.views.liberty import condition

HOLD_S = 10e-6          # every input state
RAMP_S = 100e-12        # ideal edge into a driver, 0 % to 100 %
AVERAGE_S = 1e-6        # static: end of each hold
STEP_S = 100e-9         # print step and largest time step

# The largest time step of a static bench is its hold over STATIC_STEPS,
# at least STEP_S and at most half the averaging window, so that a long
# hold of a slowly settling cell takes fewer steps while each window
# still holds points of its own.
STATIC_STEPS = 100

# A stress bench of a slice with a clamp releases it this long after a
# data input falls under it, before the inner nodes that the fall left
# floating have settled.  Every other hold lasts HOLD_S.
RELEASE_S = (20e-9, 200e-9)

# A breakpoint every COMB_STEP_S for COMB_WINDOW_S after each input edge
# forces the time steps that resolve the overshoot peaks.  The default
# step control missed them by up to 20 mV against a run with 1 ps steps.
# These settings stay within 0.8 mV of 1 ps breakpoints over 5 ns, at a
# third of the run time.
COMB_STEP_S = 5e-12
COMB_WINDOW_S = 4e-9

STRESS_OPTIONS = "reltol=1e-4 method=gear"
STATIC_OPTIONS = "reltol=1e-4 abstol=1e-15 method=gear"

# load of each drive class, on every output
LOAD_F = {1: 10e-15, 2: 20e-15, 4: 40e-15, 8: 80e-15}

# the bench's own inverter for VDDH-domain inputs, sized as lsup_x1's
# output stage
HV_DRIVER = "uglift_bench_hv_inv"
HV_DRIVER_TEXT = f"""\
.subckt {HV_DRIVER} Y A VDD VSS
XP Y A VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
XN Y A VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
.ends {HV_DRIVER}"""

# Sources of a VDDL-domain input of the stress bench: kit gates on VDDL,
# first to last, fed with an ideal ramp of RAMP_S.  The buffer alone
# takes the ramp itself; behind two inverters it takes the edge of a
# gate, as where the core drives the pin.  The ramp source has no gate:
# an ideal ramp at the fastest input transition of the Liberty tables
# (20 % to 80 %) reaches the pin itself.
SOURCES = {
    "buffer": ("sg13g2_buf_2",),
    "chain": ("sg13g2_inv_1", "sg13g2_inv_1", "sg13g2_buf_2"),
    "ramp": (),
}
FAST_RAMP_S = ramp_ns(min(SLEWS_NS)) * 1e-9
SOURCE_PORTS = {"sg13g2_buf_2": ["X", "A", "VDD", "VSS"], "sg13g2_inv_1": ["Y", "A", "VDD", "VSS"]}

SUPPLY_NODES = {"VDDL": "vddl", "VDDH": "vddh", "VSS": "vss"}
MID = 0.5               # clamped data inputs, share of their supply


class BenchError(RuntimeError):
    """A cell or corner the benches cannot drive."""


@dataclass
class Bench:
    cell: str
    kind: str                       # stress or static
    text: str
    states: list                    # input values of each hold, MID for half
    labels: list                    # Liberty-style condition of each hold
    connections: dict               # port -> bench node
    stop: float
    starts: list                    # start of each hold, seconds
    measures: dict = field(default_factory=dict)   # result key -> (hold, what)


# --------------------------------------------------------------
# states
# --------------------------------------------------------------

def tour(inputs):
    """States from all low back to all low that move every input up and
    down once in every state of the other inputs.

    It is an Euler circuit of the input cube with both directions of
    each edge, so each hold differs from the last in one input."""
    inputs = list(inputs)
    count = len(inputs)
    if count == 0:
        raise BenchError("a cell with no input has no states")
    if count > 10:
        raise BenchError(f"{count} inputs make {count * 2 ** count} edges, too many to hold")
    unused = {state: [state ^ (1 << bit) for bit in reversed(range(count))]
              for state in range(2 ** count)}
    stack, circuit = [0], []
    while stack:
        state = stack[-1]
        if unused[state]:
            stack.append(unused[state].pop())
        else:
            circuit.append(stack.pop())
    circuit.reverse()
    return [{pin: (state >> bit) & 1 for bit, pin in enumerate(inputs)} for state in circuit]


def clamps(name, plan):
    """The clamped states of a slice: its enable input at the value that
    fixes the output, every other input at half its supply."""
    if name not in cells.CELLS:
        return []
    states = []
    for pin, value in cells.cell(name)["clamp"].items():
        others = [other for other in plan.inputs if other != pin]
        fixed = {tuple(plan.output_value(output, {**dict(zip(others, combination)), pin: value})
                       for output in plan.outputs)
                 for combination in itertools.product((0, 1), repeat=len(others))}
        if len(fixed) != 1:
            raise BenchError(f"{name}: {pin} at {value} does not clamp the outputs")
        states.append({**{other: MID for other in others}, pin: value})
    return states


def label(state):
    """Condition of a hold, with half-supply inputs named mid."""
    logic = {pin: value for pin, value in state.items() if value in (0, 1)}
    mids = [f"{pin} mid" for pin, value in state.items() if value not in (0, 1)]
    return " & ".join(([condition(logic)] if logic else []) + mids)


# --------------------------------------------------------------
# deck text
# --------------------------------------------------------------

def drive_class(name):
    """Drive strength of a cell from its name (lsup_x1 -> 1).  A stacked
    shifter (lsstk_n2) drives one PMOS gate, as a drive of 1."""
    for word in name.split("_"):
        if word.startswith("x") and word[1:].isdigit():
            return int(word[1:])
    if name in cells.CELLS and cells.cell(name)["pairs"]:
        return 1
    raise BenchError(f"{name}: no drive class in the name")


def pwl(states, pin, high, inverted=False, hold=HOLD_S, ramp=RAMP_S, starts=None):
    """Source text that holds each state's value of PIN for HOLD, or
    from each of STARTS to the next where given, with edges of RAMP from
    0 % to 100 %."""
    def level(value):
        share = 1 - value if inverted and value in (0, 1) else value
        return f"{share * high:.6g}"

    if starts is None:
        starts = [index * hold for index in range(len(states))]
    if len(starts) != len(states):
        raise BenchError(f"{len(states)} states and {len(starts)} hold starts")
    points = [(0.0, level(states[0][pin]))]
    for index in range(1, len(states)):
        old, new = states[index - 1][pin], states[index][pin]
        if old == new:
            continue
        start = starts[index]
        if start - starts[index - 1] <= ramp:
            raise BenchError(f"hold {index - 1} is no longer than the ramp of {pin}")
        points += [(start, level(old)), (start + ramp, level(new))]
    text = " ".join(f"{when:.12g} {value}" for when, value in points)
    return f"dc {points[0][1]} pwl({text})"


def comb(edges):
    """A source that only sets breakpoints after each edge."""
    count = int(round(COMB_WINDOW_S / COMB_STEP_S))
    points = ["0 0"]
    for edge in edges:
        points += [f"{edge + step * COMB_STEP_S:.12g} {(step % 2) * 1e-3:g}"
                   for step in range(count + 1)]
    return [f"vcomb comb 0 pwl({' '.join(points)})", "rcomb comb 0 1k"]


def ports_of(netlist, cell):
    """Port order of CELL in a netlist file."""
    table = stress.subcircuits(Path(netlist).read_text())
    if cell.lower() not in table:
        raise BenchError(f"{netlist}: no .subckt {cell}")
    return table[cell.lower()]["ports"]


def stress_states(cell, plan):
    """Held states of a stress bench: every edge of every input of a
    slice, every bus of an array moving all its bits at once, and one
    hold for a cell without inputs."""
    if not plan.inputs:
        return [{}]
    if cell not in cells.ARRAYS:
        return tour(plan.inputs)
    buses = list(dict.fromkeys(pin.split("[")[0] for pin in plan.inputs))
    return [{pin: state[pin.split("[")[0]] for pin in plan.inputs} for state in tour(buses)]


def releases(cell, plan):
    """Holds after the tour of a stress bench, as (state, seconds): for a
    slice with a clamp, each data input rises with the clamp off, the
    clamp comes on, the input falls under it, and the clamp goes off
    after each of RELEASE_S, the states between held for HOLD_S.  The
    tour ends with every input low, and so does each release: a clamp
    that is on when low goes low again at its end."""
    if cell not in cells.CELLS:
        return []
    holds = []
    state = {pin: 0 for pin in plan.inputs}
    for pin, value in cells.cell(cell)["clamp"].items():
        for data in [other for other in plan.inputs if other != pin]:
            for release in RELEASE_S:
                moves = [(pin, 1 - value, HOLD_S), (data, 1, HOLD_S), (pin, value, HOLD_S),
                         (data, 0, release), (pin, 1 - value, HOLD_S), (pin, 0, HOLD_S)]
                for moved, level, seconds in moves:
                    if state[moved] != level:
                        state = {**state, moved: level}
                        holds.append((state, seconds))
    return holds


def static_step_s(hold):
    """Largest time step of a static bench whose holds last HOLD."""
    return max(STEP_S, min(hold / STATIC_STEPS, AVERAGE_S / 2))


def slice_tables(cell):
    """Cell-table entries of CELL: its slices for an array, itself for a
    slice, none for a cell of neither table."""
    if cell in cells.ARRAYS:
        return [table for row in cells.array(cell)["grid"] for table in row]
    return [cells.cell(cell)] if cell in cells.CELLS else []


def static_hold_s(cell):
    """The static hold of CELL's own table, or of its slowest slice for
    an array, in seconds; 0 for a cell of neither table."""
    return max((table["static_hold_us"] for table in slice_tables(cell)), default=0) * 1e-6


def stacked(cell):
    """A cell of the stacked family, whose benches ramp VDDH from 0 V."""
    return any(table["pairs"] for table in slice_tables(cell))


def sources(cell):
    """Sources that a stress bench of CELL runs: every one for a slice
    with a VDDL-domain input; the buffer alone for a slice whose inputs
    are all in VDDH, which take the same inverter from any source, and
    for an array, whose slices their own benches run from every source.
    An array's bench judges what the array adds, and each source would
    add a run of the whole array at each VDDH ramp."""
    if cell not in cells.ARRAYS and "VDDL" in cell_plan(cell).inputs.values():
        return list(SOURCES)
    return ["buffer"]


def source_text(source):
    """Kit netlists of the gates of SOURCE (a key of SOURCES), each once."""
    return [compare.kit_subckt(gate, SOURCE_PORTS[gate]) for gate in dict.fromkeys(SOURCES[source])]


def build(kind, cell, netlist, header, levels, ramp_s=None, edges=False, subckt=None,
          simulated=None, source="buffer"):
    """The deck of one bench.

    HEADER is the text of model, temperature and parameter lines and
    LEVELS the supply voltages by name (VDDL, VDDH).  RAMP_S, where
    given, raises VDDH from 0 V over that time at the start of the first
    hold.  EDGES gives a static bench the states of the stress bench.
    SUBCKT, where given, is placed in CELL's bench instead of CELL, and
    must have CELL's ports.  SIMULATED, where given, is the netlist that
    ngspice reads, and NETLIST then gives the ports and the devices
    whose nodes are saved; both must hold the placed subcircuit with the
    same ports.  SOURCE names the gates that drive a VDDL-domain input
    of a stress bench (SOURCES)."""
    if kind not in ("stress", "static"):
        raise BenchError(f"unknown bench kind '{kind}'")
    if source not in SOURCES:
        raise BenchError(f"unknown input source '{source}'")
    plan = cell_plan(cell)
    placed = subckt or cell
    ports = ports_of(netlist, placed)
    if sorted(ports) != sorted(plan.ports):
        raise BenchError(f"{cell}: netlist ports {ports} differ from the cell table's {plan.ports}")
    if simulated is not None and ports_of(simulated, placed) != ports:
        raise BenchError(f"{simulated}: ports of {placed} differ from those in {netlist}")
    connections = {port: SUPPLY_NODES.get(port, clean(port).lower()) for port in ports}
    levels = {"VDDL": float(levels["VDDL"]), "VDDH": float(levels["VDDH"]), "VSS": 0.0}

    if kind == "stress" or edges:
        states = stress_states(cell, plan)
    else:
        states = [dict(state) for state in plan.states] + clamps(cell, plan)
    # A static bench of a cell that settles slowly holds each state for
    # the cell's own time, so that its currents are those of the DC state.
    hold = HOLD_S
    if kind == "static" and not edges:
        hold = max(hold, static_hold_s(cell))
    holds = [hold] * len(states)
    if kind == "stress":
        extra = releases(cell, plan)
        states += [state for state, _ in extra]
        holds += [seconds for _, seconds in extra]
    starts = [sum(holds[:index]) for index in range(len(holds))]
    stop = starts[-1] + holds[-1]

    body = [f"* device under test", f"xdut {' '.join(connections[port] for port in ports)} {placed}"]
    for supply in plan.supplies:
        if supply == "VDDH" and ramp_s:
            body.append(f"v{connections[supply]} {connections[supply]} 0 "
                        f"pwl(0 0 {ramp_s:g} {levels[supply]:g})")
        else:
            body.append(f"v{connections[supply]} {connections[supply]} 0 dc {levels[supply]:g}")
    for tap, share in plan.biases.items():
        body.append(f"v{connections[tap]} {connections[tap]} 0 dc {share * levels['VDDH']:g}")

    # inputs
    body.append("* inputs")
    if kind == "stress":
        body += [f"vdrvl drvl 0 dc {levels['VDDL']:g}", f"vdrvh drvh 0 dc {levels['VDDH']:g}"]
    for pin, supply in plan.inputs.items():
        node = connections[pin]
        if kind == "static":
            body.append(f"vin_{node} {node} 0 {pwl(states, pin, levels[supply], starts=starts)}")
        elif supply == "VDDL" and not SOURCES[source]:
            body.append(f"vin_{node} {node} 0 "
                        f"{pwl(states, pin, levels[supply], ramp=FAST_RAMP_S, starts=starts)}")
        elif supply == "VDDL":
            body.append(f"vin_{node} in_{node} 0 {pwl(states, pin, levels[supply], starts=starts)}")
            gates = SOURCES[source]
            nets = [f"in_{node}"] + [f"in{index}_{node}" for index in range(1, len(gates))] + [node]
            for index, gate in enumerate(gates):
                name = f"xdrv_{node}" if index == len(gates) - 1 else f"xdrv{index + 1}_{node}"
                body.append(f"{name} {nets[index + 1]} {nets[index]} drvl 0 {gate}")
        elif supply == "VDDH":
            body += [f"vin_{node} in_{node} 0 "
                     f"{pwl(states, pin, levels[supply], inverted=True, starts=starts)}",
                     f"xdrv_{node} {node} in_{node} drvh 0 {HV_DRIVER}"]
        else:
            raise BenchError(f"{cell}: input {pin} in no known domain ({supply})")

    # loads
    if kind == "stress":
        load = LOAD_F.get(drive_class(cell.split("_col")[0]))
        if load is None:
            raise BenchError(f"{cell}: no load for its drive class")
        body.append("* loads")
        for pin in plan.outputs:
            body.append(f"cload_{connections[pin]} {connections[pin]} 0 {load:g}")

    bench = Bench(cell, kind, "", states, [label(state) for state in states], connections, stop,
                  starts)
    control = ["set num_threads=1"]
    if kind == "stress":
        found = stress.devices(Path(netlist).read_text(), placed, "xdut", connections)
        body.append("* breakpoints after every edge")
        times = starts[1:]
        if ramp_s:
            times = [0.0, ramp_s] + times
        body += comb(times)
        body += stress.save_lines(found)
        control += ["set filetype=binary", f"option {STRESS_OPTIONS}",
                    f"tran {STEP_S:g} {stop:.9g}", "write stress.raw"]
    else:
        control += [f"option {STATIC_OPTIONS}",
                    f"tran {STEP_S:g} {stop:.9g} 0 {static_step_s(hold):.9g}"]
        sources = [(supply, f"v{connections[supply]}") for supply in plan.supplies]
        sources += [(tap, f"v{connections[tap]}") for tap in plan.biases]
        sources += [(pin, f"vin_{connections[pin]}") for pin in plan.inputs]
        for index in range(len(states)):
            end = starts[index] + holds[index]
            window = f"from={end - AVERAGE_S:.9g} to={end:.9g}"
            for pin, name in sources:
                key = f"i_{index}_{clean(pin).lower()}"
                control.append(f"meas tran {key} avg i({name}) {window}")
                bench.measures[key] = (index, pin)
            for pin in plan.outputs:
                key = f"o_{index}_{clean(pin).lower()}"
                control.append(f"meas tran {key} find v({connections[pin]}) at={end:.9g}")
                bench.measures[key] = (index, pin)
        control += [f"echo RESULT {key} $&{key}" for key in bench.measures]
    control.append("quit")

    drivers = []
    if kind == "stress":
        drivers = [f"* input drivers, {source} source", *source_text(source), HV_DRIVER_TEXT]
    bench.text = "\n".join([
        f"* uglift {kind} bench of {cell}" + (f", {source} source" if kind == "stress" else ""),
        "* ==============================================================",
        f"* {kind}_{cell}.sp  {kind.capitalize()} bench, written by python -m uglift.benches",
        "* ==============================================================",
        "",
        header.rstrip(),
        "",
        f".include {Path(simulated or netlist).resolve()}",
        *drivers,
        "",
        *body,
        "",
        ".control",
        *control,
        ".endc",
        ".end",
        "",
    ])
    return bench
