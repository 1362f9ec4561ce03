# ==============================================================
# liberty.py  Liberty writer and table reader
# ==============================================================
"""Writes one Liberty library per corner and pitch from the data of
uglift.characterise, and reads back the tables that the Verilog
writer takes its delays from.

Units are the kit's: ns, pF, V, uA, pW, and pJ for internal energy."""

import re
from pathlib import Path

TIME = 1e9          # s -> ns
CAP = 1e12          # F -> pF
ENERGY = 1e12       # J -> pJ
POWER = 1e12        # W -> pW

DIGITS = 5
TEMPLATE = "delay_{size}"
ENERGY_TEMPLATE = "energy_{size}"


class LibertyError(ValueError):
    """A library that cannot be written or read."""


def number(value):
    # adding 0.0 turns a negative zero into zero
    return f"{value + 0.0:.{DIGITS}g}"


def row(values, scale):
    return '"' + ", ".join(number(value * scale) for value in values) + '"'


def table(kind, template, values, scale, indent):
    pad = " " * indent
    lines = [f"{pad}{kind} ({template}) {{", f"{pad}  values ( \\"]
    rows = [f"{pad}    {row(line, scale)}" for line in values]
    lines += [line + ", \\" for line in rows[:-1]] + [rows[-1] + " \\"]
    lines += [f"{pad}  );", f"{pad}}}"]
    return lines


# --------------------------------------------------------------
# cells
# --------------------------------------------------------------

def kind_of(data):
    """Level shifter, isolation cell, feed-through (inputs and no
    output) or a cell with no signal pins, and the shifter's type.  A
    column of up and down channels shifts both ways (HL_LH)."""
    inputs = set(data["inputs"].values())
    outputs = set(data["outputs"].values())
    if not inputs and not outputs:
        return "bias", None
    if not outputs:
        return "feed", None
    if inputs == outputs == {"VDDL", "VDDH"}:
        return "level_shifter", "HL_LH"
    if inputs == outputs:
        return "isolation", None
    if inputs == {"VDDL"} and outputs == {"VDDH"}:
        return "level_shifter", "LH"
    if inputs == {"VDDH"} and outputs == {"VDDL"}:
        return "level_shifter", "HL"
    raise LibertyError(f"{data['name']}: inputs in {inputs}, outputs in {outputs}")


def voltage_range(data, pin):
    """The range attribute of a pin of a column that shifts both ways,
    which states its own domain's level."""
    level = number(data["corner"]["vddh" if (data["inputs"] | data["outputs"])[pin] == "VDDH" else "vdd"])
    key = "input_voltage_range" if pin in data["inputs"] else "output_voltage_range"
    return f"{key} ({level}, {level});"


def enable_pins(data):
    """Inputs that clamp the output: those whose every arc is negative
    unate (ISO of X = A & !ISO)."""
    negative = {arc["input"] for arc in data["arcs"] if arc["sense"] == "negative_unate"}
    positive = {arc["input"] for arc in data["arcs"] if arc["sense"] == "positive_unate"}
    return negative - positive


def leakage_groups(data, indent):
    pad = " " * indent
    lines = []
    for entry in data["leakage"]:
        when = condition(entry["state"])
        for supply, power in entry["power"].items():
            if supply not in data["supplies"]:
                raise LibertyError(f"{data['name']}: leakage on {supply}, which is no pg_pin of the cell")
            # a cell without inputs has one state, which needs no condition
            lines += [f"{pad}leakage_power () {{"] + ([f'{pad}  when : "{when}";'] if when else [])
            lines += [f"{pad}  related_pg_pin : {supply};",
                      f"{pad}  value : {number(power * POWER)};",
                      f"{pad}}}"]
    return lines


def condition(values):
    """A when string for an input assignment."""
    return " & ".join(name if value else f"!{name}" for name, value in values.items())


def cell_lines(data, area, size):
    name = data["name"]
    kind, shift = kind_of(data)
    enables = enable_pins(data)
    levels = data["levels"]
    corner = data["corner"]
    lines = [f"  cell ({name}) {{", f"    area : {area:.4f};"]
    totals = [sum(entry["power"].values()) for entry in data["leakage"]]
    lines.append(f"    cell_leakage_power : {number(sum(totals) / len(totals) * POWER)};")
    if kind == "level_shifter":
        lines += ["    is_level_shifter : true;", f"    level_shifter_type : {shift};"]
        if shift != "HL_LH":
            low, high = (corner["vdd"], corner["vddh"]) if shift == "LH" else (corner["vddh"], corner["vdd"])
            lines += [f"    input_voltage_range ({number(low)}, {number(low)});",
                      f"    output_voltage_range ({number(high)}, {number(high)});"]
    elif kind == "isolation":
        lines.append("    is_isolation_cell : true;")
    for supply in data["supplies"]:
        kind_pg = "primary_ground" if levels[supply] == 0 else "primary_power"
        lines += [f"    pg_pin ({supply}) {{", f"      voltage_name : {supply};",
                  f"      pg_type : {kind_pg};", "    }"]

    # Bias taps are rails of their own.  An output's low rail is an
    # internal ground, the others internal power.
    lows = set(data.get("lows", {}).values())
    for tap in data.get("taps", {}):
        kind_pg = "internal_ground" if tap in lows else "internal_power"
        lines += [f"    pg_pin ({tap}) {{", f"      voltage_name : {tap};",
                  f"      pg_type : {kind_pg};", "    }"]
    lines += leakage_groups(data, 4)

    for bus, pins in groups(data):
        indent = 4
        if bus:
            first = pins[0]
            direction = "input" if first in data["inputs"] else "output"
            supply = data["inputs"].get(first) or data["outputs"][first]
            ground = data.get("lows", {}).get(first, "VSS")
            lines += [f"    bus ({bus}) {{", f"      bus_type : bus{len(pins)};",
                      f"      direction : {direction};",
                      f"      related_power_pin : {supply};",
                      f"      related_ground_pin : {ground};"]
            indent = 6
        for pin in pins:
            lines += pin_lines(data, pin, kind, enables, size, indent, in_bus=bool(bus))
        if bus:
            lines.append("    }")
    lines.append("  }")
    return lines


def groups(data):
    """Pins in Liberty order: inputs then outputs, bits gathered in buses."""
    order = list(data["inputs"]) + list(data["outputs"])
    if not data["buses"]:
        return [(None, [pin]) for pin in order]
    found = {}
    for pin in order:
        found.setdefault(pin.split("[")[0], []).append(pin)
    return list(found.items())


def pin_lines(data, pin, kind, enables, size, indent, in_bus):
    pad = " " * indent
    both_ways = kind_of(data) == ("level_shifter", "HL_LH")
    lines = [f"{pad}pin ({pin}) {{"]
    if pin in data["inputs"]:
        if not in_bus:
            lines += [f"{pad}  direction : input;",
                      f"{pad}  related_power_pin : {data['inputs'][pin]};",
                      f"{pad}  related_ground_pin : VSS;"]
        capacitance = data["capacitance"][pin]
        lines += [f"{pad}  capacitance : {number((capacitance['rise'] + capacitance['fall']) / 2 * CAP)};",
                  f"{pad}  rise_capacitance : {number(capacitance['rise'] * CAP)};",
                  f"{pad}  fall_capacitance : {number(capacitance['fall'] * CAP)};",
                  f"{pad}  max_transition : {number(max(data['slews']) * TIME)};"]
        if kind == "isolation":
            lines.append(f"{pad}  {'isolation_cell_enable_pin' if pin in enables else 'isolation_cell_data_pin'} : true;")
        elif kind == "level_shifter":
            lines.append(f"{pad}  {'level_shifter_enable_pin' if pin in enables else 'level_shifter_data_pin'} : true;")
        if both_ways:
            lines.append(f"{pad}  {voltage_range(data, pin)}")
        lines.append(f"{pad}}}")
        return lines

    supply = data["outputs"][pin]
    ground = data.get("lows", {}).get(pin, "VSS")
    if not in_bus:
        lines += [f"{pad}  direction : output;",
                  f"{pad}  related_power_pin : {supply};",
                  f"{pad}  related_ground_pin : {ground};"]
    if both_ways:
        lines.append(f"{pad}  {voltage_range(data, pin)}")
    lines += [f'{pad}  function : "{data["functions"][pin]}";',
              f'{pad}  power_down_function : "!{supply} + VSS";',
              f"{pad}  max_capacitance : {number(max(data['loads']) * CAP)};"]
    for arc in data["arcs"]:
        if arc["output"] != pin:
            continue
        tables = arc["tables"]
        lines += [f"{pad}  timing () {{", f'{pad}    related_pin : "{arc["input"]}";',
                  f"{pad}    timing_sense : {arc['sense']};",
                  f"{pad}    timing_type : combinational;"]
        if arc["when"]:
            lines += [f'{pad}    when : "{arc["when"]}";',
                      f'{pad}    sdf_cond : "{sdf(arc["when"])}";']
        for edge in ("rise", "fall"):
            lines += table(f"cell_{edge}", TEMPLATE.format(size=size),
                           tables[edge]["delay"], TIME, indent + 4)
            lines += table(f"{edge}_transition", TEMPLATE.format(size=size),
                           tables[edge]["slew"], TIME, indent + 4)
        lines.append(f"{pad}  }}")
        lines += [f"{pad}  internal_power () {{", f'{pad}    related_pin : "{arc["input"]}";']
        if arc["when"]:
            lines.append(f'{pad}    when : "{arc["when"]}";')
        for edge in ("rise", "fall"):
            lines += table(f"{edge}_power", ENERGY_TEMPLATE.format(size=size),
                           tables[edge]["energy"], ENERGY, indent + 4)
        lines.append(f"{pad}  }}")
    lines.append(f"{pad}}}")
    return lines


def sdf(when):
    """An SDF condition from a Liberty when string."""
    words = []
    for term in when.split("&"):
        term = term.strip()
        words.append(f"{term[1:]} == 1'b0" if term.startswith("!") else f"{term} == 1'b1")
    return " && ".join(words)


# --------------------------------------------------------------
# library
# --------------------------------------------------------------

def library(name, cells, areas, generator):
    """Liberty text of one corner: cells is a list of characterisation data."""
    if not cells:
        raise LibertyError(f"{name}: no cells")
    first = cells[0]
    corner = first["corner"]
    slews, loads = first["slews"], first["loads"]
    for data in cells:
        if data["slews"] != slews or data["loads"] != loads or data["corner"] != corner:
            raise LibertyError(f"{name}: {data['name']} has another grid or corner")
        if data["name"] not in areas:
            raise LibertyError(f"{name}: no area for {data['name']}")
    size = f"{len(slews)}x{len(loads)}"
    widths = sorted({width for data in cells for width in data["buses"].values()})
    taps = {}
    for data in cells:
        for tap, share in data.get("taps", {}).items():
            if taps.setdefault(tap, share) != share:
                raise LibertyError(f"{name}: tap {tap} at two shares of VDDH")

    lines = [
        "/* ============================================================== */",
        f"/* {name}.lib  uglift slices at {corner['name']}".ljust(67) + "*/",
        "/* ============================================================== */",
        f"/* Generated by {generator} from ngspice runs on the netlists */",
        "/* that signoff extract writes. Do not edit. */",
        "",
        f"library ({name}) {{",
        "  delay_model : table_lookup;",
        "  time_unit : \"1ns\";",
        "  voltage_unit : \"1V\";",
        "  current_unit : \"1uA\";",
        "  leakage_power_unit : \"1pW\";",
        "  pulling_resistance_unit : \"1kohm\";",
        "  capacitive_load_unit (1, pf);",
        "  nom_process : 1;",
        f"  nom_temperature : {number(corner['temp'])};",
        f"  nom_voltage : {number(corner['vdd'])};",
        f"  operating_conditions ({corner['name']}) {{",
        "    process : 1;",
        f"    temperature : {number(corner['temp'])};",
        f"    voltage : {number(corner['vdd'])};",
        "  }",
        f"  default_operating_conditions : {corner['name']};",
        f"  voltage_map (VDDL, {number(corner['vdd'])});",
        f"  voltage_map (VDDH, {number(corner['vddh'])});",
        "  voltage_map (VSS, 0);",
        *[f"  voltage_map ({tap}, {number(share * corner['vddh'])});" for tap, share in taps.items()],
        "  input_threshold_pct_rise : 50;",
        "  input_threshold_pct_fall : 50;",
        "  output_threshold_pct_rise : 50;",
        "  output_threshold_pct_fall : 50;",
        "  slew_lower_threshold_pct_rise : 20;",
        "  slew_lower_threshold_pct_fall : 20;",
        "  slew_upper_threshold_pct_rise : 80;",
        "  slew_upper_threshold_pct_fall : 80;",
        "  slew_derate_from_library : 1;",
        "  default_cell_leakage_power : 0;",
        "  default_fanout_load : 1;",
        "  default_inout_pin_cap : 0;",
        "  default_input_pin_cap : 0;",
        "  default_output_pin_cap : 0;",
        f"  default_max_transition : {number(max(slews) * TIME)};",
        f"  lu_table_template ({TEMPLATE.format(size=size)}) {{",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 ({row(slews, TIME)});",
        f"    index_2 ({row(loads, CAP)});",
        "  }",
        f"  power_lut_template ({ENERGY_TEMPLATE.format(size=size)}) {{",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 ({row(slews, TIME)});",
        f"    index_2 ({row(loads, CAP)});",
        "  }",
    ]
    for width in widths:
        lines += [f"  type (bus{width}) {{", "    base_type : array;", "    data_type : bit;",
                  f"    bit_width : {width};", f"    bit_from : {width - 1};", "    bit_to : 0;",
                  "    downto : true;", "  }"]
    for data in cells:
        lines += cell_lines(data, areas[data["name"]], size)
    lines.append("}")
    return "\n".join(lines) + "\n"


# --------------------------------------------------------------
# reader
# --------------------------------------------------------------

GROUP = re.compile(r"(\w+)\s*\(([^)]*)\)\s*\{")


def parse(text):
    """A Liberty text as nested groups: (kind, name, attributes, children)."""
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.DOTALL).replace("\\\n", " ")
    position = 0
    root = ("root", "", {}, [])
    stack = [root]
    statement = re.compile(r"\s*(?:(\w+)\s*\(([^)]*)\)\s*\{|(\w+)\s*:\s*([^;]*);"
                           r"|(\w+)\s*\(([^)]*)\)\s*;|(\}))", re.DOTALL)
    while position < len(text):
        if not text[position:].strip():
            break
        match = statement.match(text, position)
        if not match:
            line = text.count("\n", 0, position) + 1
            raise LibertyError(f"cannot read Liberty near line {line}: "
                               f"'{text[position:position + 40].strip()}'")
        if match.group(1):
            group = (match.group(1), match.group(2).strip().strip('"'), {}, [])
            stack[-1][3].append(group)
            stack.append(group)
        elif match.group(3):
            stack[-1][2][match.group(3)] = match.group(4).strip().strip('"')
        elif match.group(5):
            stack[-1][2].setdefault(match.group(5), []).append(match.group(6).strip())
        else:
            if len(stack) == 1:
                raise LibertyError("unbalanced '}' in Liberty")
            stack.pop()
        position = match.end()
    if len(stack) != 1:
        raise LibertyError("Liberty ends inside a group")
    return root


def values_of(group):
    """The values of a table group as rows of floats."""
    raw = group[2].get("values")
    if not raw:
        raise LibertyError(f"table {group[0]} has no values")
    rows = re.findall(r'"([^"]*)"', raw[0])
    return [[float(value) for value in line.split(",")] for line in rows]


def indices(root, template):
    """index_1 and index_2 of a table template."""
    for group in root[3][0][3]:
        if group[0] == "lu_table_template" and group[1] == template:
            return [[float(value) for value in group[2][key][0].strip('"').split(",")]
                    for key in ("index_1", "index_2")]
    raise LibertyError(f"no lu_table_template {template}")


def delays(path, cell):
    """cell_rise and cell_fall tables of every arc of a cell, in ns.

    Returns {(input, output): {"rise": rows, "fall": rows, "index": [i1, i2]}}."""
    root = parse(Path(path).read_text())
    if not root[3] or root[3][0][0] != "library":
        raise LibertyError(f"{path}: no library group")
    found = {}
    for group in root[3][0][3]:
        if group[0] != "cell" or group[1] != cell:
            continue
        pins = []
        for child in group[3]:
            if child[0] == "pin":
                pins.append(child)
            elif child[0] == "bus":
                pins += [grand for grand in child[3] if grand[0] == "pin"]
        for pin in pins:
            for timing in (child for child in pin[3] if child[0] == "timing"):
                related = timing[2].get("related_pin")
                entry = {}
                for part in timing[3]:
                    if part[0] in ("cell_rise", "cell_fall"):
                        entry[part[0][5:]] = values_of(part)
                        entry["index"] = indices(root, part[1])
                if "rise" not in entry or "fall" not in entry:
                    raise LibertyError(f"{path}: {cell} {related}->{pin[1]} lacks a delay table")
                found[(related, pin[1])] = entry
        if not found:
            raise LibertyError(f"{path}: cell {cell} has no timing arc")
        return found
    raise LibertyError(f"{path}: no cell {cell}")


# capacitive_load_unit scales, by unit name
CAP_UNITS = {"ff": 1e-15, "pf": 1e-12}


def capacitances(path, cell):
    """Rise and fall capacitance of every input pin of a cell, in farads:
    {pin: {"rise": value, "fall": value}}."""
    root = parse(Path(path).read_text())
    if not root[3] or root[3][0][0] != "library":
        raise LibertyError(f"{path}: no library group")
    library = root[3][0]
    unit = library[2].get("capacitive_load_unit")
    match = re.fullmatch(r"([0-9.eE+-]+)\s*,\s*(\w+)", unit[0]) if unit else None
    if not match or match.group(2).lower() not in CAP_UNITS:
        raise LibertyError(f"{path}: capacitive_load_unit is {unit}, not a scale of fF or pF")
    scale = float(match.group(1)) * CAP_UNITS[match.group(2).lower()]
    for group in library[3]:
        if group[0] != "cell" or group[1] != cell:
            continue
        pins = []
        for child in group[3]:
            if child[0] == "pin":
                pins.append((child, None))
            elif child[0] == "bus":
                pins += [(grand, child[2].get("direction")) for grand in child[3]
                         if grand[0] == "pin"]
        found = {}
        for pin, direction in pins:
            if pin[2].get("direction", direction) != "input":
                continue
            found[pin[1]] = {}
            for edge in ("rise", "fall"):
                value = pin[2].get(f"{edge}_capacitance")
                try:
                    found[pin[1]][edge] = float(value) * scale
                except (TypeError, ValueError):
                    raise LibertyError(f"{path}: {cell} pin {pin[1]} has {edge}_capacitance "
                                       f"{value!r}") from None
        if not found:
            raise LibertyError(f"{path}: cell {cell} has no input pin")
        return found
    raise LibertyError(f"{path}: no cell {cell}")
