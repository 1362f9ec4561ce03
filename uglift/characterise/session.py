# ==============================================================
# session.py  One ngspice session per corner and pitch
# ==============================================================
"""Builds the deck of one characterisation session and reads it back.

Every cell of the session sits in one circuit with its own supplies,
inputs and loads, so the kit's models are loaded once.  The control
block solves the operating point of every leakage state, runs one
transient for each point of the grid, and measures every slot of
every cell in it.  In those runs the like arcs of every bit of an
array share their slots.  Two more transients move the even bits of
an array and then the odd bits, so that no moving bit has a moving
neighbour.  The first, at the capacitance point, gives each bit's
offset of energy from its share of the shared run, because a bit whose
neighbours stay still also drives the coupling to them.  The second,
at the far corner of the grid, must agree with the shared run plus
that offset (LONE_DELAY, LONE_ENERGY)."""

import re
from pathlib import Path

from uglift.characterise import ngspice
from uglift.characterise.plan import plan as make_plan

# --------------------------------------------------------------
# grid and timing
# --------------------------------------------------------------

# Four by four, because the sign-off of the arrays already takes most of
# a two-core CI run; five by five cost a third more.
SLEWS_NS = [0.02, 0.1, 0.4, 1.0]          # input, 20 % to 80 %
LOADS_PF = [0.001, 0.01, 0.04, 0.1]
SLEW_LOW, SLEW_HIGH = 0.2, 0.8

LEAD_NS = 0.2          # quiet time before the edge
SETTLE_NS = 4.0        # after the ramp, before the next slot
STEP_NS = 0.02         # print step of the transient
MAX_STEP_NS = 0.25     # largest time step, reached only between edges
SLOW_STEP = 0.001      # of the settling time, for cells that settle slowly
SETTLED = 0.1          # an output within this share of its rail has settled
# ngspice's defaults moved a delay by 2 %, and without the tighter
# chgtol a fast output edge after a slow input read 7 % slow
OPTIONS = "reltol=1e-4 trtol=1 chgtol=1e-15"

# grid point of pin capacitance and of the energy offsets, and the
# grid point where the offsets are checked
CAPACITANCE_POINT = (0.1, 0.01)
CHECK_POINT = (1.0, 0.1)

# charge integrators: 1 pF, so 1 V is 1 pC, and 1 ms to drain
CHARGE_SCALE = 1e-12

# a bit with still neighbours against all bits together
LONE_DELAY = (0.01, 1e-12)     # share, or seconds, whichever is larger
LONE_ENERGY = 0.05             # share


class CharacterisationError(RuntimeError):
    """A measurement that did not come out as the plan expects."""


def ramp_ns(slew_ns):
    """Full 0 % to 100 % time of a straight ramp with this 20-80 slew."""
    return slew_ns / (SLEW_HIGH - SLEW_LOW)


def slot_ns(slew_ns):
    """Length of one slot at an input slew."""
    return LEAD_NS + ramp_ns(slew_ns) + SETTLE_NS


def clean(pin):
    return re.sub(r"[^A-Za-z0-9]", "_", pin).strip("_")


def node(cell, pin):
    return f"n_{cell}_{clean(pin)}"


def source(kind, cell, pin):
    return f"v{kind}_{cell}_{clean(pin)}"


def integrator(name):
    """Node that holds the running charge through a source, in pC."""
    return f"q_{name}"


def subckt_ports(path, name):
    """Port order of a subcircuit in a netlist file."""
    text = Path(path).read_text()
    joined = re.sub(r"\n\+", " ", text)
    for line in joined.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise CharacterisationError(f"{path}: no .subckt {name}")


# --------------------------------------------------------------
# deck
# --------------------------------------------------------------

class Session:
    """The deck, and the reading of its results, for one corner and pitch."""

    def __init__(self, corner, netlists, slews=SLEWS_NS, loads=LOADS_PF):
        self.corner = corner
        self.netlists = dict(netlists)
        self.slews = list(slews)
        self.loads = list(loads)
        self.plans = {name: make_plan(name) for name in self.netlists}
        settles = {plan.settle_ns or SETTLE_NS for plan in self.plans.values()}
        if len(settles) > 1:
            raise CharacterisationError(f"cells of settling times {sorted(settles)} ns share "
                                        f"a session; give each its own")
        self.settle_ns = settles.pop() if settles else SETTLE_NS
        self.max_step_ns = max(MAX_STEP_NS, self.settle_ns * SLOW_STEP)
        self.arrays = any(plan.lone != plan.slots for plan in self.plans.values())
        needed = [CAPACITANCE_POINT]
        if self.arrays:
            if CHECK_POINT == CAPACITANCE_POINT:
                raise CharacterisationError(
                    "the check point of the energy offsets is the point they are taken at")
            needed.append(CHECK_POINT)
        for point in needed:
            if point not in self.points():
                raise CharacterisationError(f"the grid lacks the point {point}")
        self.levels = {"VDDL": corner["vdd"], "VDDH": corner["vddh"], "VSS": 0.0}
        self.expected = []
        self.counter = 0

    def slot_ns(self, slew_ns):
        """Length of one slot at an input slew, with this session's settling time."""
        return LEAD_NS + ramp_ns(slew_ns) + self.settle_ns

    def rails(self, name, output):
        """Low and high level of an output: VSS or its own low rail, and its supply."""
        plan = self.plans[name]
        high = self.levels[plan.outputs[output]]
        low = plan.lows[output][1] * self.levels["VDDH"] if output in plan.lows else 0.0
        return low, high

    def points(self):
        return [(slew, load) for slew in self.slews for load in self.loads]

    def slot_count(self, run):
        return max(len(getattr(plan, run)) for plan in self.plans.values())

    def new_vector(self):
        self.counter += 1
        return f"m{self.counter}"

    # ---- circuit -------------------------------------------------

    def circuit(self):
        lines = []
        for name, path in self.netlists.items():
            plan = self.plans[name]
            ports = subckt_ports(path, name)
            if sorted(ports) != sorted(plan.ports):
                raise CharacterisationError(
                    f"{name}: netlist ports {ports} differ from the cell table's {plan.ports}")
            lines.append(f"* {name}")
            lines.append(f".include {Path(path).resolve()}")
            lines.append(f"x{name} " + " ".join(node(name, port) for port in ports) + f" {name}")
            for supply in plan.supplies:
                lines.append(f"{source('s', name, supply)} {node(name, supply)} 0 "
                             f"dc {self.levels[supply]:g}")
            for tap, share in plan.biases.items():
                lines.append(f"{source('b', name, tap)} {node(name, tap)} 0 "
                             f"dc {share * self.levels['VDDH']:g}")

            # One source for each input: its dc value sets the leakage
            # states, and its PWL holds both runs, scaled by together
            # and lone.
            for pin, supply in plan.inputs.items():
                lines.append(f"{source('i', name, pin)} {node(name, pin)} 0 dc 0 "
                             f"{self.stimulus(plan, pin, supply)}")
            for pin in plan.outputs:
                lines.append(f"c{node(name, pin)[1:]} {node(name, pin)} "
                             f"{node(name, 'VSS')} {{cload}}")

            # The charge through every input and supply source is the
            # voltage of a capacitor that a copy of its current fills,
            # because meas integ drops the first time point inside its
            # window and read 47 % high where an input edge began there.
            sources = [source("i", name, pin) for pin in plan.inputs]
            sources += [source("s", name, supply) for supply in plan.supplies]
            for measured in sources:
                lines += [f"f{measured} 0 {integrator(measured)} {measured} 1",
                          f"c{measured} {integrator(measured)} 0 {CHARGE_SCALE:g}",
                          f"r{measured} {integrator(measured)} 0 1e9"]
        return "\n".join(lines)

    def stimulus(self, plan, pin, supply):
        """PWL of one input over the slots of both runs.

        Both runs share the slot grid, so every value is together times
        the shared run's level plus lone times the alternate-bit run's."""
        high = self.levels[supply]
        points = ["0 0"]
        old = (0, 0)
        for index in range(max(len(plan.slots), len(plan.lone))):
            new = tuple(slots[min(index, len(slots) - 1)].values[pin]
                        for slots in (plan.slots, plan.lone))
            if new == old:
                continue
            start = f"{index}*slot+{LEAD_NS:g}n"
            points.append(f"{{{start}}} {self.level(old, high)}")
            points.append(f"{{{start}+ramp}} {self.level(new, high)}")
            old = new
        return "pwl(" + " ".join(points) + ")"

    @staticmethod
    def level(values, high):
        together, lone = values
        return f"{{together*{together * high:g}+lone*{lone * high:g}}}"

    # ---- control -------------------------------------------------

    def measure(self, key, command):
        vector = self.new_vector()
        self.expected.append(key)
        return [f"meas tran {vector} {command}", ngspice.echo(key, vector)]

    def operating_points(self):
        """One operating point for each leakage state, all cells at once."""
        lines = []
        for index in range(max(len(plan.states) for plan in self.plans.values())):
            for name, plan in self.plans.items():
                values = plan.states[min(index, len(plan.states) - 1)]
                for pin, value in values.items():
                    lines.append(f"alter {source('i', name, pin)} "
                                 f"dc={value * self.levels[plan.inputs[pin]]:g}")
            lines.append("op")
            for name, plan in self.plans.items():
                if index >= len(plan.states):
                    continue
                currents = [(f"i_{supply}", source("s", name, supply)) for supply in plan.supplies]
                currents += [(f"i_in_{clean(pin)}", source("i", name, pin)) for pin in plan.inputs]
                for label, measured in currents:
                    key = f"{name}.state{index}.{label}"
                    vector = self.new_vector()
                    self.expected.append(key)
                    lines.append(f"let {vector} = {measured}#branch")
                    lines.append(ngspice.echo(key, vector))
        for name, plan in self.plans.items():
            lines += [f"alter {source('i', name, pin)} dc=0" for pin in plan.inputs]
        return lines

    def transient(self, run, point, slew, load):
        ramp = ramp_ns(slew)
        length = self.slot_ns(slew)
        # The stop time must not meet a breakpoint of the next slot's
        # edge, or ngspice takes a step of 1e-22 s there and gives up.
        stop = self.slot_count(run) * length + LEAD_NS / 2
        lines = [f"alterparam ramp={ramp:g}n", f"alterparam slot={length:.9g}n",
                 f"alterparam cload={load:g}p",
                 f"alterparam together={int(run == 'slots')}",
                 f"alterparam lone={int(run == 'lone')}", "reset"]
        saved = []
        for name, plan in self.plans.items():
            saved += [f"v({node(name, pin)})" for pin in list(plan.inputs) + list(plan.outputs)]
            saved += [f"v({integrator(source('i', name, pin))})" for pin in plan.inputs]
            saved += [f"v({integrator(source('s', name, supply))})" for supply in plan.supplies]
        lines.append("save " + " ".join(saved))
        lines.append(f"tran {STEP_NS:g}n {stop:.9g}n 0 {self.max_step_ns:g}n")
        for name, plan in self.plans.items():
            for index, slot in enumerate(getattr(plan, run)):
                if slot.arcs or slot.probes:
                    lines += self.slot_measures(name, plan, run, point, index, slot, length)
        lines.append("destroy all")
        return lines

    def slot_measures(self, name, plan, run, point, index, slot, length):
        start = index * length
        end = start + length
        key = f"{name}.{run}.p{point}.s{index}"
        lines = []
        for arc in slot.arcs:
            rises = (slot.edge == "rise") == (arc.sense == "positive_unate")
            out_edge = "rise" if rises else "fall"
            high_in = self.levels[plan.inputs[arc.input]]
            low_out, high_out = self.rails(name, arc.output)
            swing = high_out - low_out
            pin_in = f"v({node(name, arc.input)})"
            pin_out = f"v({node(name, arc.output)})"
            first, second = (SLEW_LOW, SLEW_HIGH) if rises else (SLEW_HIGH, SLEW_LOW)
            window = f"td={start:.9g}n"
            arc_key = f"{key}.{arc.output}"
            lines += self.measure(
                f"{arc_key}.delay",
                f"trig {pin_in} val={high_in / 2:g} {slot.edge}=1 {window} "
                f"targ {pin_out} val={low_out + swing / 2:g} {out_edge}=1 {window}")
            lines += self.measure(
                f"{arc_key}.slew",
                f"trig {pin_out} val={low_out + first * swing:g} {out_edge}=1 {window} "
                f"targ {pin_out} val={low_out + second * swing:g} {out_edge}=1 {window}")
            lines += self.measure(f"{arc_key}.before",
                                  f"find {pin_out} at={start + LEAD_NS / 2:.9g}n")
            lines += self.measure(f"{arc_key}.after", f"find {pin_out} at={end:.9g}n")
            lines += self.charge(f"{arc_key}.q_in", source("i", name, arc.input), start, end)
        for pin in slot.probes:
            lines += self.charge(f"{key}.{clean(pin)}.q_probe", source("i", name, pin), start, end)
        for supply in plan.supplies:
            lines += self.charge(f"{key}.q_{supply}", source("s", name, supply), start, end)
        return lines

    def charge(self, key, measured, start, end):
        """Charge through a source over a window, as integ i() would give."""
        first, last, result = self.new_vector(), self.new_vector(), self.new_vector()
        self.expected.append(key)
        probe = f"v({integrator(measured)})"
        return [f"meas tran {first} find {probe} at={start:.9g}n",
                f"meas tran {last} find {probe} at={end:.9g}n",
                f"let {result} = ({last} - {first}) * {CHARGE_SCALE:g}",
                ngspice.echo(key, result)]

    def deck(self):
        self.expected = []
        self.counter = 0
        title = (f"* uglift characterisation at {self.corner['name']}, "
                 f"{self.corner['vdd']:g} V / {self.corner['vddh']:g} V, "
                 f"{self.corner['temp']:g} C")
        points = self.points()
        lone = [CAPACITANCE_POINT, CHECK_POINT] if self.arrays else []
        total = len(points) + len(lone)
        control = ["set num_threads=1"]
        control += self.operating_points()
        for point, (slew, load) in enumerate(points):
            control.append(f"echo PROGRESS {point + 1} of {total}")
            control += self.transient("slots", point, slew, load)
        for step, point in enumerate(lone):
            control.append(f"echo PROGRESS {len(points) + step + 1} of {total}")
            control += self.transient("lone", points.index(point), *point)
        control.append("quit")
        return "\n".join([
            title,
            ngspice.header(self.corner),
            f".options {OPTIONS}",
            ".param ramp=0.1n slot=4.4n cload=0.01p together=1 lone=0",
            self.circuit(),
            ".control",
            *control,
            ".endc",
            ".end",
            "",
        ])
