# ==============================================================
# lsup_dip.py  Candidate fixes of the q dip of lsup_x1
# ==============================================================

import argparse
import concurrent.futures
import json
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from uglift.analysis import stress
from uglift.analysis.stress import StressError
from uglift.benches import run
from uglift.benches.deck import BenchError
from uglift.characterise import ngspice
from uglift.characterise.compare import table
from uglift.characterise.ngspice import SpiceError
from uglift.characterise.plan import PlanError

CELL = "lsup_x1"
CORNERS = ("tt", "ss")
Q_NODE = "xdut.q"

# switching margin at low VDDL
LOW_CORNER = "ss"
LOW_VDDH_V = 3.0
LOW_VDDL_V = (0.95, 0.90)

# delay deck
RAMP_S = 100e-12
HOLD_S = 10e-9
STEP_S = 1e-12
LOAD_F = 10e-15
DELAY_TIMEOUT_S = 900

# share of VDDH that a held X may miss its level by
LEVEL_SHARE = 0.1

# An added device, and a diffusion that leaves a shared column, is
# drawn as an unshared contact column 0.34 um long, as the end columns
# of the extraction are.
END_UM = 0.34


class StudyError(RuntimeError):
    """A candidate, netlist or run the study cannot use."""


# --------------------------------------------------------------
# candidates
# --------------------------------------------------------------

HV_NMOS = "sg13_hv_nmos"
HV_PMOS = "sg13_hv_pmos"
LV_NMOS = "sg13_lv_nmos"
LV_PMOS = "sg13_lv_pmos"

# The study keeps its own table of the devices as the extracted layout
# draws them, because the cell table follows the current schematic.
DRAWN = {
    #       model    drain  gate  source  bulk
    "MNI": (LV_NMOS, "an",  "A",  "VSS",  "VSS"),
    "MPI": (LV_PMOS, "an",  "A",  "VDDL", "VDDL"),
    "MN1": (HV_NMOS, "qn",  "A",  "VSS",  "VSS"),
    "MN2": (HV_NMOS, "q",   "an", "VSS",  "VSS"),
    "MP1": (HV_PMOS, "qn",  "q",  "VDDH", "VDDH"),
    "MP2": (HV_PMOS, "q",   "qn", "VDDH", "VDDH"),
    "MNO": (HV_NMOS, "X",   "qn", "VSS",  "VSS"),
    "MPO": (HV_PMOS, "X",   "qn", "VDDH", "VDDH"),
}

# Nets follow the extracted terminal order (drain, gate, source, bulk),
# in which MN2's drain is the VSS column. The shared VSS column of MN1
# and MN2 splits once their sources part, so those sides are redrawn.
SOURCE_DRIVEN = {"MN1": "qn VDDL an VSS", "MN2": "A VDDL q VSS"}
SPLIT = (("MN1", "s"), ("MN2", "d"))
PAIR = "MN1 and MN2 gates on VDDL, sources on an and A"

CANDIDATES = {
    "base": ("extracted netlist as is", {}),

    # slower an edge
    "a_mni_w03": ("MNI 0.3/0.13", {"sizes": {"MNI": (0.3, 0.13)}}),
    "a_mni_l05": ("MNI 0.3/0.5", {"sizes": {"MNI": (0.3, 0.5)}}),
    "a_mni_l10": ("MNI 0.3/1.0", {"sizes": {"MNI": (0.3, 1.0)}}),
    "a_mni_l20": ("MNI 0.3/2.0", {"sizes": {"MNI": (0.3, 2.0)}}),
    "a_inv_l05": ("MNI 0.3/0.5, MPI 0.5/0.5",
                  {"sizes": {"MNI": (0.3, 0.5), "MPI": (0.5, 0.5)}}),

    # smaller pull-downs
    "b_mn2_w10": ("MN2 1.0/0.45", {"sizes": {"MN2": (1.0, 0.45)}}),
    "b_pair_w10": ("MN1, MN2 1.0/0.45",
                   {"sizes": {"MN1": (1.0, 0.45), "MN2": (1.0, 0.45)}}),
    "b_pair_w10_mp": ("MN1, MN2 1.0/0.45, MP1, MP2 0.3/1.0",
                      {"sizes": {"MN1": (1.0, 0.45), "MN2": (1.0, 0.45),
                                 "MP1": (0.3, 1.0), "MP2": (0.3, 1.0)}}),
    "b_pair_w06_mp": ("MN1, MN2 0.6/0.45, MP1, MP2 0.3/1.0",
                      {"sizes": {"MN1": (0.6, 0.45), "MN2": (0.6, 0.45),
                                 "MP1": (0.3, 1.0), "MP2": (0.3, 1.0)}}),
    "b_pair_w05_mp": ("MN1, MN2 0.5/0.45, MP1, MP2 0.3/1.5",
                      {"sizes": {"MN1": (0.5, 0.45), "MN2": (0.5, 0.45),
                                 "MP1": (0.3, 1.5), "MP2": (0.3, 1.5)}}),

    # capacitors on q and qn
    "c_pcap_05": ("PMOS caps 0.5/0.5 from q and qn to VDDH",
                  {"added": [("XCQ VDDH q VDDH VDDH", HV_PMOS, 0.5, 0.5),
                             ("XCQN VDDH qn VDDH VDDH", HV_PMOS, 0.5, 0.5)]}),
    "c_pcap_10": ("PMOS caps 1.0/0.5 from q and qn to VDDH",
                  {"added": [("XCQ VDDH q VDDH VDDH", HV_PMOS, 1.0, 0.5),
                             ("XCQN VDDH qn VDDH VDDH", HV_PMOS, 1.0, 0.5)]}),
    "c_pcap_10l10": ("PMOS caps 1.0/1.0 from q and qn to VDDH",
                     {"added": [("XCQ VDDH q VDDH VDDH", HV_PMOS, 1.0, 1.0),
                                ("XCQN VDDH qn VDDH VDDH", HV_PMOS, 1.0, 1.0)]}),
    "c_ncap_10": ("NMOS caps 1.0/0.6 from q and qn to VSS",
                  {"added": [("XCQ VSS q VSS VSS", HV_NMOS, 1.0, 0.6),
                             ("XCQN VSS qn VSS VSS", HV_NMOS, 1.0, 0.6)]}),

    # clamps on q and qn
    "d_diode": ("NMOS diodes 0.3/0.45 from VSS to q and qn, gate on VSS",
                {"added": [("XDQ VSS VSS q VSS", HV_NMOS, 0.3, 0.45),
                           ("XDQN VSS VSS qn VSS", HV_NMOS, 0.3, 0.45)]}),
    "d_keep_q": ("NMOS clamp 0.3/0.6 on q gated by qn",
                 {"added": [("XKQ q qn VSS VSS", HV_NMOS, 0.3, 0.6)]}),
    "d_keep_03": ("NMOS clamps 0.3/0.6 on q gated by qn and on qn gated by q",
                  {"added": [("XKQ q qn VSS VSS", HV_NMOS, 0.3, 0.6),
                             ("XKQN qn q VSS VSS", HV_NMOS, 0.3, 0.6)]}),
    "d_keep_06": ("NMOS clamps 0.6/0.6 on q gated by qn and on qn gated by q",
                  {"added": [("XKQ q qn VSS VSS", HV_NMOS, 0.6, 0.6),
                             ("XKQN qn q VSS VSS", HV_NMOS, 0.6, 0.6)]}),

    # pull-downs driven at their sources
    "e_src_mn2": ("MN2 gate on VDDL, source on A",
                  {"wiring": {"MN2": "A VDDL q VSS"}, "split": [("MN2", "d")]}),
    "e_src_both": (PAIR, {"wiring": SOURCE_DRIVEN, "split": SPLIT}),
    "e_src_mni10": (f"{PAIR}, MNI 1.0/0.13",
                    {"wiring": SOURCE_DRIVEN, "split": SPLIT, "sizes": {"MNI": (1.0, 0.13)}}),
    "e_src_mni10_mpi05": (f"{PAIR}, MNI 1.0/0.13, MPI 0.5/0.13",
                          {"wiring": SOURCE_DRIVEN, "split": SPLIT,
                           "sizes": {"MNI": (1.0, 0.13), "MPI": (0.5, 0.13)}}),
    "e_src_mni15": (f"{PAIR}, MNI 1.5/0.13",
                    {"wiring": SOURCE_DRIVEN, "split": SPLIT, "sizes": {"MNI": (1.5, 0.13)}}),
    "e_src_inv05": (f"{PAIR}, MPI 0.5/0.13",
                    {"wiring": SOURCE_DRIVEN, "split": SPLIT, "sizes": {"MPI": (0.5, 0.13)}}),

    # source-driven pair with a capacitor on an
    "e_src_can": (f"{PAIR}, MNI 1.0/0.13, thin NMOS cap 0.5/0.5 from an to VSS",
                  {"wiring": SOURCE_DRIVEN, "split": SPLIT, "sizes": {"MNI": (1.0, 0.13)},
                   "added": [("XCAN VSS an VSS VSS", LV_NMOS, 0.5, 0.5)]}),
    "e_src_cap": (f"{PAIR}, MNI 1.0/0.13, thin PMOS cap 0.5/0.5 from an to VDDL",
                  {"wiring": SOURCE_DRIVEN, "split": SPLIT, "sizes": {"MNI": (1.0, 0.13)},
                   "added": [("XCAP VDDL an VDDL VDDL", LV_PMOS, 0.5, 0.5)]}),
    "e_src_cap2": (f"{PAIR}, MNI 1.0/0.13, thin caps 0.5/0.5 from an to VSS and VDDL",
                   {"wiring": SOURCE_DRIVEN, "split": SPLIT, "sizes": {"MNI": (1.0, 0.13)},
                    "added": [("XCAN VSS an VSS VSS", LV_NMOS, 0.5, 0.5),
                              ("XCAP VDDL an VDDL VDDL", LV_PMOS, 0.5, 0.5)]}),
    "e_src_can74": (f"{PAIR}, MNI 0.74/0.13, thin NMOS cap 0.5/0.5 from an to VSS",
                    {"wiring": SOURCE_DRIVEN, "split": SPLIT, "sizes": {"MNI": (0.74, 0.13)},
                     "added": [("XCAN VSS an VSS VSS", LV_NMOS, 0.5, 0.5)]}),
    "e_src_can03": (f"{PAIR}, MNI 1.0/0.13, thin NMOS cap 0.3/0.5 from an to VSS",
                    {"wiring": SOURCE_DRIVEN, "split": SPLIT, "sizes": {"MNI": (1.0, 0.13)},
                     "added": [("XCAN VSS an VSS VSS", LV_NMOS, 0.3, 0.5)]}),
    "e_src_can10": (f"{PAIR}, MNI 1.0/0.13, thin NMOS cap 1.0/0.5 from an to VSS",
                    {"wiring": SOURCE_DRIVEN, "split": SPLIT, "sizes": {"MNI": (1.0, 0.13)},
                     "added": [("XCAN VSS an VSS VSS", LV_NMOS, 1.0, 0.5)]}),

    # wider clamps and mixed fixes
    "d_keep_10": ("NMOS clamps 1.0/0.6 on q gated by qn and on qn gated by q",
                  {"added": [("XKQ q qn VSS VSS", HV_NMOS, 1.0, 0.6),
                             ("XKQN qn q VSS VSS", HV_NMOS, 1.0, 0.6)]}),
    "d_keep_pcap": ("NMOS clamps 0.6/0.6 and PMOS caps 0.5/0.5 to VDDH on q and qn",
                    {"added": [("XKQ q qn VSS VSS", HV_NMOS, 0.6, 0.6),
                               ("XKQN qn q VSS VSS", HV_NMOS, 0.6, 0.6),
                               ("XCQ VDDH q VDDH VDDH", HV_PMOS, 0.5, 0.5),
                               ("XCQN VDDH qn VDDH VDDH", HV_PMOS, 0.5, 0.5)]}),
    "h_src_keep": ("MN2 gate on VDDL, source on A; NMOS clamp 0.6/0.6 on qn gated by q",
                   {"wiring": {"MN2": "A VDDL q VSS"}, "split": [("MN2", "d")],
                    "added": [("XKQN qn q VSS VSS", HV_NMOS, 0.6, 0.6)]}),
}


# --------------------------------------------------------------
# netlist edits
# --------------------------------------------------------------

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)")


def number(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise StudyError(f"cannot read the number '{text}'")
    return float(match.group(1)) * SCALE[match.group(2)]


def split_line(line, needed):
    """Words and parameters of a transistor line, with NEEDED present."""
    words = line.split()
    head = [word for word in words if "=" not in word]
    fields = dict(word.split("=", 1) for word in words if "=" in word)
    if len(head) != 6:
        raise StudyError(f"'{line}' is not a four-terminal transistor line")
    missing = [key for key in needed if key not in fields]
    if missing:
        raise StudyError(f"{head[0]}: no {missing[0]}= on its line")
    return head, fields


def joined(head, fields):
    return " ".join(head + [f"{key}={value}" for key, value in fields.items()])


def resize(line, width_um, length_um):
    """A transistor line with a new W and L, its diffusion scaled to W."""
    head, fields = split_line(line, ("w", "ad", "pd", "as", "ps"))
    old_um = number(fields["w"]) * 1e6
    for side in ("d", "s"):
        extent = number(fields[f"a{side}"]) * 1e12 / old_um
        perimeter = number(fields[f"p{side}"]) * 1e6

        # A shared column counts one edge of W in its perimeter, an end
        # column two.
        edges = round((perimeter - 2 * extent) / old_um)
        fields[f"a{side}"] = f"{extent * width_um:.4g}p"
        fields[f"p{side}"] = f"{edges * width_um + 2 * extent:.4g}u"
    fields["w"], fields["l"] = f"{width_um:g}u", f"{length_um:g}u"
    return joined(head, fields)


def rewire(line, nets):
    """A transistor line with new drain, gate, source and bulk nets."""
    head, fields = split_line(line, ())
    terminals = nets.split()
    if len(terminals) != 4:
        raise StudyError(f"{head[0]}: '{nets}' is not drain, gate, source and bulk")
    return joined([head[0], *terminals, head[5]], fields)


def unshare(line, side):
    """A transistor line with one diffusion drawn as an end column."""
    head, fields = split_line(line, ("w",))
    if side not in ("d", "s"):
        raise StudyError(f"{head[0]}: no diffusion side '{side}'")
    width_um = number(fields["w"]) * 1e6
    fields[f"a{side}"] = f"{width_um * END_UM:.4g}p"
    fields[f"p{side}"] = f"{2 * width_um + 2 * END_UM:.4g}u"
    return joined(head, fields)


def added(instance, model, width_um, length_um):
    """An added single-finger transistor with end columns both sides."""
    area = width_um * END_UM
    perimeter = 2 * width_um + 2 * END_UM
    return (f"{instance} {model} ad={area:.4g}p pd={perimeter:.4g}u as={area:.4g}p "
            f"ps={perimeter:.4g}u w={width_um:g}u l={length_um:g}u pre_layout=0")


def placement(text):
    """Extracted instance of every drawn device of the cell."""
    ports = stress.subcircuits(text).get(CELL, {}).get("ports", [])
    found = stress.devices(text, CELL, "x", {port: port for port in ports})
    drawn = {name: dict(zip(("model", "d", "g", "s", "b"), entry))
             for name, entry in DRAWN.items()}
    names = stress.schematic_names(found, drawn)
    instances = {}
    for instance, schematic in names.items():
        if schematic in instances:
            raise StudyError(f"{schematic} matches both {instances[schematic]} and {instance}")
        instances[schematic] = instance
    missing = [name for name in DRAWN if name not in instances]
    if missing:
        raise StudyError(f"the netlist holds no device that matches {missing[0]} of {CELL}")
    return instances


def variant(text, name, change, edits):
    """Netlist text of one candidate, the schematic name of each drawn
    instance and the label of each added one, by lower-case instance."""
    instances = placement(text)
    sizes = edits.get("sizes", {})
    wiring = edits.get("wiring", {})
    split = edits.get("split", ())
    extra = edits.get("added", ())
    unknown = set(edits) - {"sizes", "wiring", "split", "added"}
    if unknown:
        raise StudyError(f"{name}: unknown edit {sorted(unknown)[0]}")
    for device in [*sizes, *wiring, *(device for device, _ in split)]:
        if device not in instances:
            raise StudyError(f"{name}: no device {device} in {CELL}")
    by_instance = {instance: schematic for schematic, instance in instances.items()}

    lines, ended = [], False
    for line in text.splitlines():
        words = line.split()
        schematic = by_instance.get(words[0].lower()) if words else None
        if schematic in wiring:
            line = rewire(line, wiring[schematic])
        if schematic in sizes:
            line = resize(line, *sizes[schematic])
        for device, side in split:
            if schematic == device:
                line = unshare(line, side)
        if words and words[0].lower() == ".ends":
            lines += [added(*entry) for entry in extra]
            ended = True
        lines.append(line)
    if not ended:
        raise StudyError(f"{name}: the netlist has no .ends")
    lines.insert(1, f"* {name}: {change}")

    labels = {entry[0].split()[0].lower(): entry[0].split()[0] for entry in extra}
    return "\n".join(lines) + "\n", by_instance, labels


# --------------------------------------------------------------
# delay deck
# --------------------------------------------------------------

DELAY_KEYS = ("tpd_rise", "tpd_fall")
LEVEL_KEYS = ("x_low0", "x_high", "x_low1")
INPUT_KEYS = ("iin_max", "iin_min", "qin_rise", "qin_fall")
KEYS = INPUT_KEYS + DELAY_KEYS + LEVEL_KEYS

RESULT = re.compile(r"^RESULT\s+(\S+)(?:\s+(\S+))?$")
FAILED = (re.compile(r"^meas\w*\s+tran\s+(\w+)\b.*\bfailed!?$", re.IGNORECASE),
          re.compile(r"^error:\s+measure\s+(\w+)\b", re.IGNORECASE),
          re.compile(r"^error:\s+&(\w+): no such variable\.?$", re.IGNORECASE))

DECK = """\
* lsup_x1 delay with ideal input ramps
* ==============================================================
* delay.sp  A to X delay of {name}, VDDL {vdd:g} V, VDDH {vddh:g} V
* ==============================================================

{header}

.include {netlist}

xdut a x vddl vddh vss lsup_x1
vvddl vddl 0 dc {vdd:g}
vvddh vddh 0 dc {vddh:g}
vvss  vss  0 dc 0
vin   a    0 dc 0 pwl(0 0 {rise:.6g} 0 {rise_end:.6g} {vdd:g} {fall:.6g} {vdd:g} {fall_end:.6g} 0)
cload x    0 {load:g}

.control
set num_threads=1
option reltol=1e-4 method=gear
tran {step:g} {stop:.6g} 0 {step:g}
meas tran tpd_rise trig v(a) val={half:g} rise=1 targ v(x) val={half_high:g} rise=1
meas tran tpd_fall trig v(a) val={half:g} fall=1 targ v(x) val={half_high:g} fall=1
meas tran x_low0  find v(x) at={rise:.6g}
meas tran x_high  find v(x) at={fall:.6g}
meas tran x_low1  find v(x) at={stop:.6g}
meas tran iin_max max i(vin)
meas tran iin_min min i(vin)
meas tran qin_rise integ i(vin) from={rise:.6g} to={fall:.6g}
meas tran qin_fall integ i(vin) from={fall:.6g} to={stop:.6g}
{echoes}
quit
.endc
.end
"""


def delay_deck(name, netlist, header, vdd, vddh):
    rise, fall = HOLD_S, 2 * HOLD_S
    return DECK.format(name=name, header=header.rstrip(), netlist=Path(netlist).resolve(),
                       vdd=vdd, vddh=vddh, rise=rise, rise_end=rise + RAMP_S, fall=fall,
                       fall_end=fall + RAMP_S, stop=3 * HOLD_S, step=STEP_S, load=LOAD_F,
                       half=vdd / 2, half_high=vddh / 2,
                       echoes="\n".join(ngspice.echo(key, key) for key in KEYS))


def simulate(deck, folder, timeout=DELAY_TIMEOUT_S):
    """Run a deck in batch mode; return stdout and stderr as one log.

    The project's runner is not used, because it stops on the failed
    measure that a cell which never switches must give."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "delay.sp").write_text(deck)
    (folder / ".spiceinit").write_text(ngspice.spiceinit())
    try:
        done = subprocess.run(["ngspice", "-b", "delay.sp"], cwd=folder, capture_output=True,
                              stdin=subprocess.DEVNULL, text=True, timeout=timeout,
                              env=dict(os.environ, OMP_NUM_THREADS="1"))
    except FileNotFoundError:
        raise StudyError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise StudyError(f"{folder}/delay.sp: ngspice ran past {timeout} s") from None
    text = done.stdout + done.stderr
    (folder / "delay.log").write_text(text)
    if done.returncode != 0:
        raise StudyError(f"{folder}/delay.sp: ngspice exit {done.returncode}, "
                         f"see {folder}/delay.log")
    return text


def delay_figures(text, vddh):
    """Delays, X levels and input current of a delay log.

    A delay whose measure failed is None (no output edge). Any other
    error line, a missing, repeated or unreadable RESULT line, or an X
    level without a value raises StudyError."""
    failed = set()
    for line in text.splitlines():
        stripped = line.strip()
        matches = [pattern.match(stripped) for pattern in FAILED]
        key = next((match.group(1) for match in matches if match), None)
        if key is not None:
            if key not in DELAY_KEYS:
                raise StudyError(f"measure {key} failed: {stripped}")
            failed.add(key)
        elif ngspice.ERROR.search(stripped):
            raise StudyError(f"ngspice: {stripped}")

    values = {}
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped.startswith("RESULT"):
            continue
        match = RESULT.match(stripped)
        if not match:
            raise StudyError(f"cannot read '{stripped}'")
        key, value = match.groups()
        if key in values:
            raise StudyError(f"{key} printed twice")
        if value is None:
            if key not in failed:
                raise StudyError(f"{key} has no value and no failed measure")
            values[key] = None
            continue
        try:
            values[key] = float(value)
        except ValueError:
            raise StudyError(f"{key} is '{value}', not a number") from None
        if not math.isfinite(values[key]):
            raise StudyError(f"{key} is {value}")
    missing = [key for key in KEYS if key not in values]
    if missing:
        raise StudyError(f"no RESULT line for {missing[0]}")
    extra = [key for key in values if key not in KEYS]
    if extra:
        raise StudyError(f"RESULT {extra[0]} was not asked for")
    printed = [key for key in failed if values[key] is not None]
    if printed:
        raise StudyError(f"{printed[0]} failed and still printed a value")

    rise, fall = values["tpd_rise"], values["tpd_fall"]
    levels = [values[key] for key in LEVEL_KEYS]
    edges = rise is not None and fall is not None
    held = (levels[0] < LEVEL_SHARE * vddh and levels[1] > (1 - LEVEL_SHARE) * vddh
            and levels[2] < LEVEL_SHARE * vddh)
    return {"rise_ps": None if rise is None else rise * 1e12,
            "fall_ps": None if fall is None else fall * 1e12,
            "x_levels_v": levels,
            "switches": "yes" if edges and held else "no" if edges else "no edge",
            "input_peak_ua": [values["iin_min"] * 1e6, values["iin_max"] * 1e6],
            "input_charge_fc": [values["qin_rise"] * 1e15, values["qin_fall"] * 1e15]}


# --------------------------------------------------------------
# stress bench
# --------------------------------------------------------------

def node_minimum(raw, node):
    """Least voltage of NODE over a run: (volts, seconds)."""
    time_s, waves = stress.read(raw, [node])
    index = int(np.argmin(waves[node]))
    return float(waves[node][index]), float(time_s[index])


def bench_follows(raw, bench, levels):
    """X at the end of every hold of a stress run matches A."""
    time_s, waves = stress.read(raw, [bench.connections["X"]])
    output = waves[bench.connections["X"]]
    hold = bench.stop / len(bench.states)
    for index, state in enumerate(bench.states):
        point = min(int(np.searchsorted(time_s, (index + 1) * hold - 1e-9)), len(time_s) - 1)
        if abs(output[point] - state["A"] * levels["VDDH"]) > LEVEL_SHARE * levels["VDDH"]:
            return False
    return True


def stress_figures(netlist, header, corner, folder, placed, labels):
    levels = {"VDDL": corner["vdd"], "VDDH": corner["vddh"]}
    bench, result, found = run.run_stress(CELL, str(netlist), header, levels, folder)
    known = run.known_names(CELL, found)
    figures = {}
    for kind in ("hv", "lv"):
        if kind not in result:
            raise StudyError(f"{netlist}: no {kind} device in the stress result")
        worst = result[kind]
        instance = worst.device.name
        if instance in known and instance in placed and known[instance] != placed[instance]:
            raise StudyError(f"{instance} is {known[instance]} to the bench but "
                             f"{placed[instance]} to the study")
        device = known.get(instance) or placed.get(instance) or labels.get(instance) or instance
        figures[kind] = {"device": device,
                         "instance": instance, "quantity": worst.quantity,
                         "value": worst.value, "time_s": worst.time}
    raw = Path(folder) / "stress.raw"
    figures["q_min_v"], figures["q_min_s"] = node_minimum(raw, Q_NODE)
    figures["follows"] = bench_follows(raw, bench, levels)
    return figures


# --------------------------------------------------------------
# runs
# --------------------------------------------------------------

def tasks(names):
    """Every run of the study: (candidate, kind, corner, VDDL)."""
    found = []
    for name in names:
        for corner in CORNERS:
            found += [(name, "stress", corner, None), (name, "delay", corner, None)]
        found += [(name, "delay", LOW_CORNER, vdd) for vdd in LOW_VDDL_V]
    return found


def perform(task, netlists, corners, headers, names, out):
    name, kind, corner_name, low_vdd = task
    corner = corners[corner_name]
    header = headers[corner_name]
    if kind == "stress":
        return stress_figures(netlists[name], header, corner, out / name / f"stress_{corner_name}",
                              *names[name])
    if low_vdd is None:
        vdd, vddh, folder = corner["vdd"], corner["vddh"], f"delay_{corner_name}"
    else:
        vdd, vddh, folder = low_vdd, LOW_VDDH_V, f"delay_{corner_name}_vddl{low_vdd:.2f}"
    text = simulate(delay_deck(name, netlists[name], header, vdd, vddh), out / name / folder)
    return delay_figures(text, vddh)


def run_all(names, netlists, corners, headers, variants, out, jobs):
    """Figures of every run, by task, from a pool of JOBS threads."""
    results = {}
    start = time.monotonic()
    pending = tasks(names)
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(perform, task, netlists, corners, headers, variants, out): task
                   for task in pending}
        try:
            for count, future in enumerate(concurrent.futures.as_completed(futures), 1):
                task = futures[future]
                results[task] = future.result()
                name, kind, corner, low_vdd = task
                where = corner if low_vdd is None else f"{corner} VDDL {low_vdd:.2f} V"
                print(f"[{count}/{len(pending)}] {time.monotonic() - start:7.0f} s  "
                      f"{name} {kind} {where}", file=sys.stderr, flush=True)
        except BaseException:
            pool.shutdown(wait=True, cancel_futures=True)
            raise
    return results


# --------------------------------------------------------------
# report
# --------------------------------------------------------------

def collect(names, results):
    """Figures of each candidate as written to the JSON file."""
    figures = {}
    for name in names:
        entry = {"change": CANDIDATES[name][0], "corners": {}, "low_vddl": {}}
        for corner in CORNERS:
            entry["corners"][corner] = {"stress": results[(name, "stress", corner, None)],
                                        "delay": results[(name, "delay", corner, None)]}
        for vdd in LOW_VDDL_V:
            entry["low_vddl"][f"{vdd:.2f}"] = results[(name, "delay", LOW_CORNER, vdd)]
        figures[name] = entry
    return figures


def worst_text(figures):
    return f"{figures['device']} V{figures['quantity']} {figures['value']:.3f}"


def delay_text(figures):
    if figures["rise_ps"] is None or figures["fall_ps"] is None:
        return "no edge"
    return f"{figures['rise_ps']:.0f} / {figures['fall_ps']:.0f}"


def follows_text(entry):
    states = {corner: entry["corners"][corner]["stress"]["follows"]
              and entry["corners"][corner]["delay"]["switches"] == "yes" for corner in CORNERS}
    if all(states.values()):
        return "yes"
    return ", ".join(f"{corner} {'yes' if state else 'no'}" for corner, state in states.items())


def report(figures):
    header = ["Candidate", "Change", "q min tt / ss (V)",
              "worst hv tt", "worst hv ss", "worst lv tt", "worst lv ss",
              "rise / fall tt (ps)", "rise / fall ss (ps)", "X follows A",
              "X switches, ss, VDDL " + " / ".join(f"{vdd:.2f}" for vdd in LOW_VDDL_V) + " V"]
    rows = []
    for name, entry in figures.items():
        corners = entry["corners"]
        rows.append([
            name, entry["change"],
            " / ".join(f"{corners[corner]['stress']['q_min_v']:.3f}" for corner in CORNERS),
            *(worst_text(corners[corner]["stress"]["hv"]) for corner in CORNERS),
            *(worst_text(corners[corner]["stress"]["lv"]) for corner in CORNERS),
            *(delay_text(corners[corner]["delay"]) for corner in CORNERS),
            follows_text(entry),
            " / ".join(entry["low_vddl"][f"{vdd:.2f}"]["switches"] for vdd in LOW_VDDL_V),
        ])
    return table("Candidate fixes of the q dip of lsup_x1", header, rows)


# --------------------------------------------------------------
# command line
# --------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python study/lsup_dip.py")
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("names", nargs="*")
    args = parser.parse_args(argv)

    try:
        if args.jobs < 1:
            raise StudyError(f"--jobs {args.jobs} runs nothing")
        names = args.names or list(CANDIDATES)
        unknown = [name for name in names if name not in CANDIDATES]
        if unknown:
            raise StudyError(f"no candidate {unknown[0]}")
        names = list(dict.fromkeys(names))
        base = Path(args.netlist)
        if not base.is_file():
            raise StudyError(f"no netlist at {base}")
        text = base.read_text()
        out = Path(args.out)

        # corners
        corners = ngspice.corners()
        missing = [corner for corner in CORNERS if corner not in corners]
        if missing:
            raise StudyError(f"no corner {missing[0]} in the specification")
        headers = {corner: ngspice.header(corners[corner]) for corner in CORNERS}

        # candidate netlists
        netlists, variants = {}, {}
        for name in names:
            change, edits = CANDIDATES[name]
            edited, *variants[name] = variant(text, name, change, edits)
            netlists[name] = out / "netlists" / f"{name}.spice"
            netlists[name].parent.mkdir(parents=True, exist_ok=True)
            netlists[name].write_text(edited)

        start = time.monotonic()
        results = run_all(names, netlists, corners, headers, variants, out, args.jobs)
        figures = collect(names, results)
        document = {"cell": CELL, "netlist": str(base.resolve()),
                    "corners": {corner: corners[corner] for corner in CORNERS},
                    "low_vddl": {"corner": LOW_CORNER, "vddh": LOW_VDDH_V,
                                 "vddl": list(LOW_VDDL_V)},
                    "candidates": figures}
        (out / "lsup_dip.json").write_text(json.dumps(document, indent=1) + "\n")
    except (StudyError, SpiceError, StressError, BenchError, PlanError, OSError, ValueError,
            KeyError) as error:
        print(f"lsup_dip: error: {error}", file=sys.stderr)
        return 1

    print(report(figures))
    print(f"{len(names)} candidates in {time.monotonic() - start:.0f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
