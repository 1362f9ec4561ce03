# ==============================================================
# lsup_dip.py  Candidate fixes of the q dip of lsup_x1
# ==============================================================

import json
import sys
import time
from pathlib import Path

from uglift.analysis import edits
from uglift.analysis.edits import HV_NMOS, HV_PMOS, LV_NMOS, LV_PMOS, StudyError, node_minimum

# line edits, read by the tests of this study
from uglift.analysis.edits import number, resize, rewire  # noqa: F401
from uglift.analysis.stress import StressError
from uglift.benches import run
from uglift.benches.deck import BenchError
from uglift.characterise import ngspice
from uglift.characterise.compare import table
from uglift.characterise.ngspice import SpiceError
from uglift.characterise.plan import PlanError

CELL = "lsup_x1"
CORNERS = ("tt", "ss")
# the study keeps the stress bench's source that its document names
STRESS_SOURCE = "buffer"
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


# --------------------------------------------------------------
# candidates
# --------------------------------------------------------------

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

def placement(text):
    """Extracted instance of every drawn device of the cell."""
    return edits.placement(text, CELL, DRAWN)


def variant(text, name, change, changes):
    """Netlist text of one candidate, the schematic name of each drawn
    instance and the label of each added one, by lower-case instance."""
    return edits.variant(text, CELL, DRAWN, name, change, changes)


# --------------------------------------------------------------
# delay deck
# --------------------------------------------------------------

DELAY_KEYS = ("tpd_rise", "tpd_fall")
LEVEL_KEYS = ("x_low0", "x_high", "x_low1")
INPUT_KEYS = ("iin_max", "iin_min", "qin_rise", "qin_fall")
KEYS = INPUT_KEYS + DELAY_KEYS + LEVEL_KEYS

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
    """Run a deck in batch mode; return stdout and stderr as one log."""
    return edits.simulate(deck, folder, timeout)


def delay_figures(text, vddh):
    """Delays, X levels and input current of a delay log.

    A delay whose measure failed is None (no output edge). Any other
    error line, a missing, repeated or unreadable RESULT line, or an X
    level without a value raises StudyError."""
    values = edits.measures(text, KEYS, DELAY_KEYS)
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

def bench_follows(raw, bench, levels):
    """X at the end of every hold of a stress run matches A."""
    return edits.bench_follows(raw, bench, levels["VDDH"], LEVEL_SHARE)


def stress_figures(netlist, header, corner, folder, placed, labels):
    levels = {"VDDL": corner["vdd"], "VDDH": corner["vddh"]}
    bench, result, found = run.run_stress(CELL, str(netlist), header, levels, folder,
                                           sources=[STRESS_SOURCE])
    known = run.known_names(CELL, found)
    figures = {}
    for kind in ("hv", "lv"):
        if kind not in result:
            raise StudyError(f"{netlist}: no {kind} device in the stress result")
        worst = result[kind]
        instance = worst.device.name
        device = edits.device_name(instance, known, placed, labels)
        figures[kind] = {"device": device,
                         "instance": instance, "quantity": worst.quantity,
                         "value": worst.value, "time_s": worst.time}
    raw = Path(folder) / STRESS_SOURCE / "stress.raw"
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


def where(task):
    name, kind, corner, low_vdd = task
    return f"{name} {kind} {corner if low_vdd is None else f'{corner} VDDL {low_vdd:.2f} V'}"


def run_all(names, netlists, corners, headers, variants, out, jobs):
    """Figures of every run, by task, from a pool of JOBS threads."""
    return edits.run_pool(tasks(names),
                          lambda task: perform(task, netlists, corners, headers, variants, out),
                          jobs, where)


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
    args = edits.arguments("python study/lsup_dip.py", argv)

    try:
        names, base, text, out, corners, headers = edits.inputs(args, CANDIDATES, CORNERS)

        # candidate netlists
        netlists, variants = {}, {}
        for name in names:
            change, changes = CANDIDATES[name]
            edited, *variants[name] = variant(text, name, change, changes)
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
