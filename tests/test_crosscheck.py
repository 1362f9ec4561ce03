# ==============================================================
# test_crosscheck.py  Characterised figures against own estimates
# ==============================================================

import math
import os
import re
from pathlib import Path

import pytest

from uglift import cells
from uglift.characterise import ngspice
from uglift.views import liberty

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "k10"
LIBRARY = BUILD / "lib" / "uglift_k10_tt.lib"

EXTRACT = ("make build-10, then signoff extract signoff/uglift.toml -D k=10 "
           "--to build/k10/extracted lsup_x1 lsdn_x1 iso_lo_x1")
CHARACTERISE = (".venv/bin/python -m uglift.characterise --k 10 --corners tt "
                "--cells lsup_x1 lsdn_x1 iso_lo_x1")

VACUUM = 8.8541878128e-12      # F/m
SUPPLIES = ("VDDL", "VDDH")

# grid point of every check
SLEW = 0.1e-9                  # input, 20 % to 80 %
LOAD = 10e-15

# own stimulus: one pin up at the first edge and down at the second
RAMP = SLEW / 0.6
EDGES = (1e-9, 6e-9)
WINDOWS = ((0.5e-9, 5.5e-9), (5.5e-9, 10.5e-9))
STOP = 11e-9
MAX_STEP = 5e-12

# bands
CAPACITANCE_BAND = (0.7, 1.2)  # characterised over hand estimate
CHARGE_SHARE = 0.02
LEAKAGE_SHARE = 0.02
ENERGY_SHARE = 0.03
DELAY_BAND = (0.01, 1e-12)     # share, or seconds, whichever is larger


# --------------------------------------------------------------
# inputs
# --------------------------------------------------------------

def needed(path, command):
    if not path.is_file():
        pytest.fail(f"{path} is missing: run {command}")
    return path


def netlist(cell):
    return needed(BUILD / "extracted" / f"{cell}.spice", EXTRACT)


def ports(cell):
    text = re.sub(r"\n\+", " ", netlist(cell).read_text())
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell]:
            return words[2:]
    pytest.fail(f"{netlist(cell)}: no .subckt {cell}")


def wiring(cell):
    """The Cw caps of an extracted netlist as (net, net, farads)."""
    found = []
    for line in netlist(cell).read_text().splitlines():
        words = line.split()
        if words and re.fullmatch(r"Cw\d+", words[0]):
            if len(words) != 4:
                pytest.fail(f"{netlist(cell)}: cannot read '{line}'")
            found.append((words[1], words[2], float(words[3])))
    if not found:
        pytest.fail(f"{netlist(cell)}: no Cw caps")
    return found


def internal_nets(cell):
    return sorted({net for first, second, _ in wiring(cell) for net in (first, second)
                   if net not in ports(cell)})


def close(value, reference, share):
    """Within a share of the reference, and no absolute slack.

    pytest.approx allows 1e-12 absolute, which is more than any figure here."""
    return abs(value - reference) <= share * abs(reference)


def levels(corner):
    return {"VDDL": corner["vdd"], "VDDH": corner["vddh"], "VSS": 0.0}


def swing(corner, cell, pin):
    table = cells.cell(cell)
    return levels(corner)[{**table["inputs"], **table["outputs"]}[pin]]


@pytest.fixture(scope="module")
def corner():
    return ngspice.corners()["tt"]


@pytest.fixture(scope="module")
def library():
    root = liberty.parse(needed(LIBRARY, CHARACTERISE).read_text())
    if not root[3] or root[3][0][0] != "library":
        pytest.fail(f"{LIBRARY}: no library group")
    return root


# --------------------------------------------------------------
# Liberty
# --------------------------------------------------------------

def child(group, kind, name=None):
    for entry in group[3]:
        if entry[0] == kind and (name is None or entry[1] == name):
            return entry
    pytest.fail(f"{LIBRARY}: {group[0]} {group[1]} has no {kind} {name or ''}")


def lib_cell(root, cell):
    return child(root[3][0], "cell", cell)


def lib_number(group, attribute):
    if attribute not in group[2]:
        pytest.fail(f"{LIBRARY}: {group[0]} {group[1]} has no {attribute}")
    return float(group[2][attribute])


def lib_table(root, group):
    """The value of a table at the check's slew and load, in the table's unit."""
    kind = "power_lut_template" if group[0].endswith("_power") else "lu_table_template"
    template = child(root[3][0], kind, group[1])
    slews, loads = ([float(value) for value in template[2][key][0].strip('"').split(",")]
                    for key in ("index_1", "index_2"))
    rows = liberty.values_of(group)
    row = [index for index, value in enumerate(slews) if math.isclose(value, SLEW * 1e9)]
    column = [index for index, value in enumerate(loads) if math.isclose(value, LOAD * 1e12)]
    if not row or not column:
        pytest.fail(f"{LIBRARY}: {group[0]} has no {SLEW * 1e9:g} ns, {LOAD * 1e12:g} pF entry")
    return rows[row[0]][column[0]]


def lib_arc(root, cell, pin):
    """The timing and internal_power groups of the arc pin -> X."""
    found = {}
    for entry in child(lib_cell(root, cell), "pin", "X")[3]:
        if entry[0] in ("timing", "internal_power") and entry[2].get("related_pin") == pin:
            found[entry[0]] = entry
    if set(found) != {"timing", "internal_power"}:
        pytest.fail(f"{LIBRARY}: {cell} {pin}->X lacks timing or internal_power")
    return found


def lib_delay(root, cell, pin, edge):
    return lib_table(root, child(lib_arc(root, cell, pin)["timing"], f"cell_{edge}")) * 1e-9


def lib_energy(root, cell, pin, edge):
    group = child(lib_arc(root, cell, pin)["internal_power"], f"{edge}_power")
    return lib_table(root, group) * 1e-12


# --------------------------------------------------------------
# own benches
# --------------------------------------------------------------

def ramps(high):
    """PWL of the moving pin.

    Every window opens and closes on a corner, so that a time point sits
    exactly on each integ limit. ngspice's meas integ replaces the first
    sample inside a window by the value at from=."""
    rise, fall = EDGES
    points = [(0, 0), (WINDOWS[0][0], 0), (rise, 0), (rise + RAMP, high),
              (WINDOWS[1][0], high), (fall, high), (fall + RAMP, 0), (WINDOWS[1][1], 0)]
    return "pwl(" + " ".join(f"{time:.9g} {value:g}" for time, value in points) + ")"


def deck(corner, cell, title, pins, control):
    """The extracted cell on ideal supplies, with its pins and a load on X."""
    lines = [f"* {cell} {title}", ngspice.header(corner), ".options reltol=1e-4",
             f".include {netlist(cell)}", f"xcell {' '.join(ports(cell))} {cell}"]
    for supply, level in levels(corner).items():
        lines.append(f"v{supply.lower()} {supply} 0 dc {level:g}")
    for pin, source in pins.items():
        lines.append(f"v{pin.lower()} {pin} 0 {source}")
    lines += [f"cload X VSS {LOAD:g}", ".control", *control, "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def transient(corner, cell, pin, side, folder):
    """Our transient of one pin up and down with the other pins held.

    Returns, by input edge, the delay, the output level after it, the
    charge of the pin and of each supply over the edge's window, the
    supply currents at its end, and every internal net before and after."""
    high = swing(corner, cell, pin)
    out = swing(corner, cell, "X")
    pins = {name: f"dc {value * swing(corner, cell, name):g}" for name, value in side.items()}
    pins[pin] = ramps(high)
    control = [f"tran 1p {STOP:g} 0 {MAX_STEP:g}"]
    keys = []

    def measure(key, text):
        keys.append(key)
        control.extend([f"meas tran {key} {text}", f"echo RESULT {key} $&{key}"])

    for edge, (start, end) in zip(("rise", "fall"), WINDOWS):
        settled = end - 0.1e-9
        measure(f"{edge}_delay", f"trig v({pin}) val={high / 2:g} {edge}=1 td={start:.9g} "
                                 f"targ v(X) val={out / 2:g} cross=1 td={start:.9g}")
        measure(f"{edge}_level", f"find v(X) at={settled:.9g}")
        measure(f"{edge}_q_pin", f"integ i(v{pin.lower()}) from={start:.9g} to={end:.9g}")
        for supply in SUPPLIES:
            name = supply.lower()
            measure(f"{edge}_q_{name}", f"integ i(v{name}) from={start:.9g} to={end:.9g}")
            measure(f"{edge}_i_{name}", f"find i(v{name}) at={settled:.9g}")
        for net in internal_nets(cell):
            measure(f"{edge}_{net}_before", f"find v(xcell.{net}) at={start:.9g}")
            measure(f"{edge}_{net}_after", f"find v(xcell.{net}) at={settled:.9g}")
    text = ngspice.run(deck(corner, cell, f"own bench, {pin} up and down", pins, control),
                       folder, f"{cell}_{pin}")
    values = ngspice.results(text, keys)

    found = {}
    for edge, (start, end) in zip(("rise", "fall"), WINDOWS):
        figures = {key[len(edge) + 1:]: value for key, value in values.items()
                   if key.startswith(edge + "_")}
        figures["output_edge"] = "rise" if figures["level"] > out / 2 else "fall"
        figures["length"] = end - start
        found[edge] = figures
    return found


@pytest.fixture(scope="module")
def benches(corner, tmp_path_factory):
    folder = tmp_path_factory.mktemp("crosscheck")
    return {
        ("lsup_x1", "A"): transient(corner, "lsup_x1", "A", {}, folder),
        ("iso_lo_x1", "A"): transient(corner, "iso_lo_x1", "A", {"ISO": 0}, folder),
        ("iso_lo_x1", "ISO"): transient(corner, "iso_lo_x1", "ISO", {"A": 1}, folder),
    }


# --------------------------------------------------------------
# 1. pin capacitance
# --------------------------------------------------------------

def oxide_capacitance(model, corner):
    """Gate oxide capacitance per area (F/m2) of a device class at a corner.

    It is EPSROXO times the vacuum permittivity over TOXO, both from the
    kit's PSP card of the class (sg13g2_mos*_parm.lib), with TOXO scaled
    by the corner's factor (cornerMOS*.lib)."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    models = Path(root) / "ihp-sg13g2" / ngspice.MODELS
    match = re.fullmatch(r"sg13_(lv|hv)_(nmos|pmos)", model)
    if not match:
        pytest.fail(f"no PSP card is known for {model}")
    family, kind = match.groups()
    cards = models / f"sg13g2_mos{family}_parm.lib"
    factors = models / f"cornerMOS{family}.lib"
    for path in (cards, factors):
        if not path.is_file():
            pytest.fail(f"{path} is missing from the kit")

    text = cards.read_text()
    start = text.find(f".model sg13g2_{family}_{kind}_psp ")
    if start < 0:
        pytest.fail(f"{cards}: no card sg13g2_{family}_{kind}_psp")
    end = text.find(".model", start + 1)
    card = text[start:end if end > 0 else len(text)]
    thickness = re.search(r"\btoxo\s*=\s*'([-+.\deE]+)\s*\*\s*(\w+)'", card)
    permittivity = re.search(r"\bepsroxo\s*=\s*([-+.\deE]+)", card)
    if not thickness or not permittivity:
        pytest.fail(f"{cards}: cannot read toxo and epsroxo of sg13g2_{family}_{kind}_psp")

    section = ngspice.SECTIONS["process"][corner["process"]]
    block = re.search(rf"^\.lib\s+{section}\s*$(.*?)^\.endl\s+{section}\s*$",
                      factors.read_text(), re.IGNORECASE | re.MULTILINE | re.DOTALL)
    factor = block and re.search(rf"\.param\s+{thickness.group(2)}\s*=\s*([-+.\deE]+)",
                                 block.group(1))
    if not factor:
        pytest.fail(f"{factors}: no {thickness.group(2)} in section {section}")
    return float(permittivity.group(1)) * VACUUM / (float(thickness.group(1))
                                                    * float(factor.group(1)))


def hand_estimate(corner, cell, pin):
    """Gate and wiring capacitance of an input net, in farads."""
    gates = sum(oxide_capacitance(device["model"], corner) * device["w"] * device["l"] * 1e-18
                for device in cells.cell(cell)["devices"].values() if device["g"] == pin)
    wires = sum(value for first, second, value in wiring(cell) if pin in (first, second))
    return gates, wires


# The estimate takes the whole oxide capacitance over the drawn gate
# area. It leaves out overlap, fringe and Miller charge, which add to
# the figure, and the model's shorter C-V length, the depletion of the
# gate and the sub-threshold part of the swing, which take from it.
# Neither side moves the figure by 30 %, so the band is 0.7 to 1.2. It
# spans less than a factor 2, so a figure twice or half the true one
# can't pass.
@pytest.mark.parametrize("cell, pin", [("iso_lo_x1", "ISO"), ("iso_lo_x1", "A"),
                                       ("lsup_x1", "A")])
def test_pin_capacitance_against_hand_estimate(corner, library, cell, pin):
    gates, wires = hand_estimate(corner, cell, pin)
    assert gates > 0 and wires > 0
    group = child(lib_cell(library, cell), "pin", pin)
    for edge in ("rise", "fall"):
        value = lib_number(group, f"{edge}_capacitance") * 1e-12
        ratio = value / (gates + wires)
        assert CAPACITANCE_BAND[0] <= ratio <= CAPACITANCE_BAND[1], (
            f"{cell} {pin} {edge}: {value * 1e15:.3f} fF against {gates * 1e15:.3f} fF gate "
            f"+ {wires * 1e15:.3f} fF wiring")


# The charge of a pin over a whole edge is set by the states before and
# after it, so our bench and the characteriser must agree closely.
@pytest.mark.parametrize("cell, pin, edge", [
    ("iso_lo_x1", "ISO", "rise"),
    ("iso_lo_x1", "ISO", "fall"),
    ("iso_lo_x1", "A", "rise"),
    ("iso_lo_x1", "A", "fall"),
    ("lsup_x1", "A", "rise"),
    ("lsup_x1", "A", "fall"),
])
def test_pin_capacitance_against_own_bench(corner, library, benches, cell, pin, edge):
    charge = benches[(cell, pin)][edge]["q_pin"]
    ours = (-charge if edge == "rise" else charge) / swing(corner, cell, pin)
    assert ours > 0
    value = lib_number(child(lib_cell(library, cell), "pin", pin), f"{edge}_capacitance") * 1e-12
    assert close(value, ours, CHARGE_SHARE), (
        f"{cell} {pin} {edge}: characterised {value * 1e15:.3f} fF, ours {ours * 1e15:.3f} fF")


# --------------------------------------------------------------
# 2. leakage
# --------------------------------------------------------------

@pytest.fixture(scope="module")
def leakage_high(corner, tmp_path_factory):
    """Our operating point of lsup_x1 with A high: power by supply.

    The power that A draws from its driver counts on VDDL, A's domain."""
    cell = "lsup_x1"
    control = ["op"] + [f"echo RESULT {name.lower()} $&i(v{name.lower()})"
                        for name in SUPPLIES + ("A",)]
    pins = {"A": f"dc {swing(corner, cell, 'A'):g}"}
    text = ngspice.run(deck(corner, cell, "leakage with A high", pins, control),
                       tmp_path_factory.mktemp("leakage"), "lsup_x1_op")
    currents = ngspice.results(text, [name.lower() for name in SUPPLIES + ("A",)])
    power = {name: -currents[name.lower()] * levels(corner)[name] for name in SUPPLIES}
    power["VDDL"] -= currents["a"] * swing(corner, cell, "A")
    return power


def lib_leakage(root, cell, when):
    found = {}
    for entry in lib_cell(root, cell)[3]:
        if entry[0] == "leakage_power" and entry[2].get("when") == when:
            found[entry[2].get("related_pg_pin")] = lib_number(entry, "value") * 1e-12
    if set(found) != set(SUPPLIES):
        pytest.fail(f"{LIBRARY}: {cell} leakage when {when} has supplies {sorted(found)}")
    return found


def test_leakage_against_own_operating_point(library, leakage_high):
    high = lib_leakage(library, "lsup_x1", "A")
    low = lib_leakage(library, "lsup_x1", "!A")
    for supply in SUPPLIES:
        ours = leakage_high[supply]
        assert ours > 0
        assert close(high[supply], ours, LEAKAGE_SHARE), (
            f"{supply}: characterised {high[supply]:.4g} W, ours {ours:.4g} W")

        # the other state and the other supply are far off
        assert abs(low[supply] - ours) > LEAKAGE_SHARE * ours
        other = SUPPLIES[1 - SUPPLIES.index(supply)]
        assert abs(high[other] - ours) > LEAKAGE_SHARE * ours


# --------------------------------------------------------------
# 3. energy
# --------------------------------------------------------------

def internal_energy(corner, cell, figures):
    """Supply energy of a window less its leakage and, on an output rise, the load's CV^2."""
    supply = levels(corner)
    drawn = sum(-figures[f"q_{name.lower()}"] * supply[name] for name in SUPPLIES)
    leakage = sum(-figures[f"i_{name.lower()}"] * supply[name] for name in SUPPLIES)
    energy = drawn - leakage * figures["length"]
    if figures["output_edge"] == "rise":
        energy -= LOAD * swing(corner, cell, "X") ** 2
    return energy


def lower_bound(corner, cell, pin, edge, figures):
    """Least energy the supplies give in an edge, from the netlist's Cw caps.

    Every plate on a supply takes its charge change from that supply,
    and every plate on a net that rises to a supply takes it from that
    supply through the pull-up. Device charge is left out, as it only
    adds. The input's whole charge is given up at VDDH, because the
    input can push it back into either supply."""
    supply = levels(corner)
    high = swing(corner, cell, pin)
    out = swing(corner, cell, "X")
    change = {name: 0.0 for name in supply}
    change[pin] = high if edge == "rise" else -high
    change["X"] = out if figures["output_edge"] == "rise" else -out
    final = {"X": figures["level"]}
    for net in internal_nets(cell):
        change[net] = figures[f"{net}_after"] - figures[f"{net}_before"]
        final[net] = figures[f"{net}_after"]

    def source(net):
        if net in ("VDDL", "VDDH"):
            return supply[net]
        if net in final and change[net] > 0:
            return min((supply["VDDL"], supply["VDDH"]), key=lambda level: abs(level - final[net]))
        return 0.0

    energy = LOAD * out ** 2 if figures["output_edge"] == "rise" else 0.0
    for first, second, value in wiring(cell):
        for plate, other in ((first, second), (second, first)):
            energy += source(plate) * value * (change[plate] - change[other])
    return energy - abs(figures["q_pin"]) * supply["VDDH"]


def test_energy_lower_bound(corner, library, benches):
    figures = benches[("lsup_x1", "A")]["rise"]
    assert figures["output_edge"] == "rise"
    assert figures["q_after"] > 0.9 * corner["vddh"] and figures["qn_after"] < 0.1 * corner["vddh"]
    drawn = lib_energy(library, "lsup_x1", "A", "rise") + LOAD * corner["vddh"] ** 2
    bound = lower_bound(corner, "lsup_x1", "A", "rise", figures)
    assert bound > 0
    assert drawn >= bound, f"drawn {drawn * 1e15:.2f} fJ, at least {bound * 1e15:.2f} fJ"


# The same netlist and models under our own stimulus, window and time
# step. The windows differ in length, and each side takes off its own
# leakage.
@pytest.mark.parametrize("cell, pin, edge", [
    ("lsup_x1", "A", "rise"),
    ("iso_lo_x1", "ISO", "fall"),
])
def test_energy_against_own_bench(corner, library, benches, cell, pin, edge):
    figures = benches[(cell, pin)][edge]
    ours = internal_energy(corner, cell, figures)
    value = lib_energy(library, cell, pin, figures["output_edge"])
    assert close(value, ours, ENERGY_SHARE), (
        f"{cell} {pin} input {edge}: characterised {value * 1e15:.3f} fJ, "
        f"ours {ours * 1e15:.3f} fJ")


def test_energy_edges_differ(library):
    rise = lib_energy(library, "lsup_x1", "A", "rise")
    fall = lib_energy(library, "lsup_x1", "A", "fall")
    assert abs(rise - fall) > ENERGY_SHARE * max(rise, fall)


# --------------------------------------------------------------
# 4. delay
# --------------------------------------------------------------

# Our bench differs from the characteriser only in the time step and
# the stimulus timing.
@pytest.mark.parametrize("cell, pin, edge, sense", [
    ("lsup_x1", "A", "fall", "positive_unate"),
    ("iso_lo_x1", "ISO", "rise", "negative_unate"),
])
def test_delay_against_own_bench(library, benches, cell, pin, edge, sense):
    figures = benches[(cell, pin)][edge]
    assert figures["output_edge"] == "fall"
    ours = figures["delay"]
    value = lib_delay(library, cell, pin, "fall")
    band = max(DELAY_BAND[0] * ours, DELAY_BAND[1])
    assert abs(value - ours) <= band, (
        f"{cell} {pin}->X fall: characterised {value * 1e12:.2f} ps, ours {ours * 1e12:.2f} ps")

    # sense from our bench
    rises = benches[(cell, pin)]["rise"]["output_edge"] == "rise"
    assert sense == ("positive_unate" if rises else "negative_unate")
    assert lib_arc(library, cell, pin)["timing"][2].get("timing_sense") == sense


# The band must be narrower than the gap between the edges, or an arc
# with its edges swapped would pass the test above.
@pytest.mark.parametrize("cell, pin, edge", [
    ("lsup_x1", "A", "fall"),
    ("iso_lo_x1", "ISO", "rise"),
])
def test_delay_band_parts_the_edges(library, benches, cell, pin, edge):
    ours = benches[(cell, pin)][edge]["delay"]
    band = max(DELAY_BAND[0] * ours, DELAY_BAND[1])
    other = lib_delay(library, cell, pin, "rise")
    assert abs(other - ours) > band, (
        f"{cell} {pin}->X: output rise {other * 1e12:.2f} ps within {band * 1e12:.2f} ps "
        f"of our fall {ours * 1e12:.2f} ps")
