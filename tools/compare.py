#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# compare.py    dual-rail cells beside their kit counterparts
# ----------------------------------------------------------------------------

import argparse
import itertools
import os
import re
import sys
import textwrap
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "tests"), str(ROOT / "tools")]

import digests                                     # noqa: E402
import ngspice                                     # noqa: E402
from char.grid import LOADS, RAMP_PER_SLEW, SLEWS  # noqa: E402
from char.spice import HINT_MAX_AMPS, HINT_OHMS    # noqa: E402

DRPROP        = "vudra_drprop_1"
DRCARRY       = "vudra_drcarry_1"
KIT           = "sky130_fd_sc_hd__xor2_1"
KIT_MAJ       = "sky130_fd_sc_hd__maj3_1"
EXTRACTED     = ROOT / "build" / "extracted"
NETLIST       = EXTRACTED / f"{DRPROP}.spice"
KIT_NETLIST   = EXTRACTED / f"{KIT}.spice"
CARRY_NETLIST = EXTRACTED / f"{DRCARRY}.spice"
MAJ_NETLIST   = EXTRACTED / f"{KIT_MAJ}.spice"
OUT           = ROOT / "build" / "doc" / "comparison.rst"
RUNS          = ROOT / "build" / "compare"
CORNERS       = ("tt_025C_1v80", "ss_100C_1v60")

DRPROP_PORTS  = ("A_F", "A_T", "B_F", "B_T", "VGND", "VNB", "VPB", "VPWR", "P_F", "P_T")
DRCARRY_PORTS = ("A_F", "A_T", "CI_F", "CI_T", "P_F", "P_T", "VGND", "VNB", "VPB", "VPWR", "CO_F", "CO_T")
KIT_PORTS     = ("A", "B", "VGND", "VNB", "VPB", "VPWR", "X")
MAJ_PORTS     = ("A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "X")
EXTRACT       = "run signoff extract signoff/vudra_central.toml"
NETLISTS      = ((DRPROP,  DRPROP_PORTS,  "run make extract"),
                 (KIT,     KIT_PORTS,     f"{EXTRACT} {KIT}"),
                 (DRCARRY, DRCARRY_PORTS, "run make extract or give its schematic"),
                 (KIT_MAJ, MAJ_PORTS,     f"{EXTRACT} {KIT_MAJ}"))

# Stimulus, times in ns and load in pF. A 10 ps step moved no figure of the
# table by more than one unit of its last printed digit against a 2 ps step,
# and took a third of the time.
SLEW        = SLEWS[2]
RAMP        = SLEW * RAMP_PER_SLEW
LOAD        = LOADS[2]
STEP        = 0.01
LEAD        = 0.5
HOLD        = 1.5
SETTLE      = 2.5
CYCLE       = LEAD + 2 * (HOLD + SETTLE)
CARRY_CYCLE = LEAD + 2 * (2 * HOLD + SETTLE)
SETTLED     = 0.1

# vudra_drprop_1 codes and xor2_1 pulses
CODES  = ((0, 0), (0, 1), (1, 0), (1, 1))
PULSES = (((0, 0), "A"), ((0, 1), "A"), ((0, 0), "B"), ((1, 0), "B"))

# vudra_drcarry_1 codes as (P, A, CI)
# P 1 and P 0 alternate, so the first two cycles of the run hold one carry
# delay and one early delay and can be repeated alone from the operating point.
CARRY_CODES = tuple((p, a, ci) for a in (0, 1) for ci in (0, 1) for p in (1, 0))

# maj3_1 pulses, C plays carry-in
CARRY_IN   = "C"
MAJ_PULSES = (((0, 1, 0), "C"), ((0, 1, 0), "A"), ((1, 0, 0), "C"),
              ((0, 0, 1), "A"), ((1, 0, 0), "B"), ((0, 0, 1), "B"))


@dataclass(frozen=True)
class KitCell:
    name:    str
    inputs:  str
    logic:   object
    pulses:  tuple
    period:  float
    offsets: tuple
    tag:     str


# A kit pulse has its edges at the last input edges of the cycle it runs beside.
XOR = KitCell(KIT, "AB", lambda state: state[0] ^ state[1], PULSES, CYCLE,
              (LEAD + HOLD, LEAD + 2 * HOLD + SETTLE), "k")
MAJ = KitCell(KIT_MAJ, "ABC", lambda state: int(sum(state) >= 2), MAJ_PULSES, CARRY_CYCLE,
              (LEAD + 2 * HOLD, LEAD + 4 * HOLD + SETTLE), "m")


class CompareError(RuntimeError):
    pass


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


# ----------------------------------------------------------------------------
# Netlists and LEF
# ----------------------------------------------------------------------------

def read_ports(path, cell, expected, hint):
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"no netlist of {cell} at {shown(path)}; {hint}")
    text = re.sub(r"\n\+", " ", path.read_text())
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            ports = words[2:]
            if sorted(ports) != sorted(expected):
                raise CompareError(f"{shown(path)}: {cell} has ports {' '.join(ports)}, "
                                   f"not {' '.join(expected)}")
            return ports
    raise CompareError(f"{shown(path)} holds no subcircuit {cell}")


def lef_area(path, macro):
    """Area in um2 from the SIZE of one MACRO."""
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"no LEF at {shown(path)} to take the area of {macro} from")
    inside = False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if words[:2] == ["MACRO", macro]:
            inside = True
        elif inside and words[:2] == ["END", macro]:
            break
        elif inside and words[:1] == ["SIZE"]:
            try:
                if len(words) < 4 or words[2] != "BY":
                    raise ValueError
                return float(words[1]) * float(words[3])
            except ValueError:
                raise CompareError(f"{shown(path)} line {number}: cannot read '{line.strip()}'")
    raise CompareError(f"{shown(path)} gives no SIZE of {macro}")


def cell_lef(cell, given, option):
    if given:
        return Path(given)
    for folder in (ROOT / "build" / "lef", ROOT / "lef"):
        if (folder / f"{cell}.lef").is_file():
            return folder / f"{cell}.lef"
    raise CompareError(f"no LEF of {cell} in build/lef or lef; give {option} none to leave the area out")


def lef_files(lef, carry_lef):
    """LEF of each cell whose area is listed, None for a cell left out."""
    return {DRPROP:  None if lef == "none" else cell_lef(DRPROP, lef, "--lef"),
            DRCARRY: None if carry_lef == "none" else cell_lef(DRCARRY, carry_lef, "--carry-lef"),
            KIT:     kit_lef(),
            KIT_MAJ: kit_lef()}


def kit_lef():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
    return root / "libs.ref" / "sky130_fd_sc_hd" / "lef" / "sky130_fd_sc_hd.lef"


# ----------------------------------------------------------------------------
# Picks
# ----------------------------------------------------------------------------

def greatest(figures, what):
    if not figures:
        raise CompareError(f"no {what} to pick from")
    return max(figures.items(), key=lambda item: item[1])


def mean(figures, what):
    if not figures:
        raise CompareError(f"no {what} to average")
    return sum(figures.values()) / len(figures)


def positive(value, what):
    if not value > 0:
        raise CompareError(f"{what} is {value:.4g}, not a positive figure")
    return value


def check_level(value, expected, vdd, what):
    if abs(value - expected * vdd) > SETTLED * vdd:
        raise CompareError(f"{what} is {value:.3g} V, not {'high' if expected else 'low'}")


def check_hint(value, what):
    if abs(value) > HINT_MAX_AMPS:
        raise CompareError(f"{what}: its hint carries {value:.3g} A")


# ----------------------------------------------------------------------------
# Dual-rail codes and kit pulses
# ----------------------------------------------------------------------------

def rail(name, value):
    return f"{name}_{'T' if value else 'F'}"


def rail_levels(name, value):
    """Levels of both rails of one bit; None is the spacer."""
    return {f"{name}_T": int(value == 1), f"{name}_F": int(value == 0)}


def label(value):
    return "spacer" if value is None else str(value)


def cycles():
    """Four-phase cycles of vudra_drprop_1, every code with A last and with B last."""
    found = []
    for number, ((a, b), last) in enumerate(itertools.product(CODES, "AB")):
        first = "B" if last == "A" else "A"
        value = {"A": a, "B": b}
        start = number * CYCLE
        times = list(itertools.accumulate((start + LEAD, HOLD, SETTLE, HOLD, SETTLE)))
        found.append({"code": (a, b), "last": last, "start": start, "end": times[-1],
                      "first_rail": rail(first, value[first]), "last_rail": rail(last, value[last]),
                      "output": rail("P", a ^ b), "times": times})
    return found


def carry_cycles():
    """Four-phase cycles of vudra_drcarry_1, P, A and CI going valid and back in that order.

    CO waits for CI when P is 1 and for A when P is 0. The levels are those
    of CO at each input edge and at the end of the cycle."""
    found = []
    for number, (p, a, ci) in enumerate(CARRY_CODES):
        start  = number * CARRY_CYCLE
        times  = list(itertools.accumulate((start + LEAD, HOLD, HOLD, SETTLE, HOLD, HOLD, SETTLE)))
        early  = p == 0
        output = a if early else ci
        found.append({"code": (p, a, ci), "start": start, "end": times[-1], "times": times,
                      "rails": (rail("P", p), rail("A", a), rail("CI", ci)),
                      "trigger": 1 if early else 2, "output": rail("CO", output),
                      "levels": (None, None, output if early else None, output, output, output, None)})
    return found


def pulses(kit=XOR):
    """Input pulses of a kit cell, each edge of which toggles X.

    The starting state is set up at the start of the cycle the pulse runs
    beside, so it has settled when the window opens."""
    found = []
    for number, (state, toggled) in enumerate(kit.pulses):
        start   = number * kit.period
        index   = kit.inputs.index(toggled)
        before  = kit.logic(state)
        flipped = state[:index] + (1 - state[index],) + state[index + 1:]
        if kit.logic(flipped) == before:
            raise CompareError(f"a pulse of {toggled} from {kit_inputs(state, kit)} leaves X of {kit.name} at {before}")
        others = tuple((port, level) for port, level in zip(kit.inputs, state) if port != toggled)
        edges  = [{"time": start + offset, "rises": rises, "x_rises": x_rises}
                  for offset, rises, x_rises in zip(kit.offsets, (not state[index], bool(state[index])),
                                                    (not before, bool(before)))]
        found.append({"state": state, "input": toggled, "others": others,
                      "setup": start, "edges": edges, "end": start + kit.period})
    return found


def drprop_states():
    """Spacer, valid and held states as (A, B, P, held), None for spacer."""
    states = [(None, None, None, False)]
    states += [(a, b, a ^ b, False) for a, b in CODES]
    for value in (0, 1):
        states += [(value, None, output, True) for output in (None, 0, 1)]
    for value in (0, 1):
        states += [(None, value, output, True) for output in (None, 0, 1)]
    return states


def drcarry_states():
    """Spacer, valid and held states as (P, A, CI, CO, held), None for spacer.

    P and A are valid together in use, so no state has one of them alone."""
    states = [(None, None, None, None, False)]
    states += [(p, a, ci, ci if p else a, False)
               for p, a in itertools.product((0, 1), repeat=2) for ci in (0, 1, None)]
    states += [(None, None, ci, output, True) for ci in (0, 1) for output in (None, 0, 1)]
    states += [(1, a, None, output, True) for a in (0, 1) for output in (0, 1)]
    return states


def kit_states(kit=XOR):
    return [state + (kit.logic(state),) for state in itertools.product((0, 1), repeat=len(kit.inputs))]


def kit_inputs(state, kit):
    return ", ".join(f"{port} {level}" for port, level in zip(kit.inputs, state))


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def pwl(edges, stop, vdd, level=0):
    """Straight ramps from the starting level; edges are (time, level) in time order."""
    points = [(0.0, level)]
    for time, new in edges:
        if new == level:
            raise CompareError(f"an edge at {time} ns does not change the level")
        if time <= points[-1][0]:
            raise CompareError(f"an edge at {time} ns overlaps the one before")
        points += [(time, level), (time + RAMP, new)]
        level = new
    points.append((stop, level))
    return "pwl(" + " ".join(f"{time:.6g}n {vdd * value:g}" for time, value in points) + ")"


def instance(name, cell, ports, nets):
    return f"{name} {' '.join(nets[port] for port in ports)} {cell}"


def supplies(tag):
    return [f"vpwr_{tag} vpwr_{tag} 0 {{vdd}}", f"vpb_{tag} vpb_{tag} 0 {{vdd}}"]


class Measures:
    def __init__(self):
        self.lines, self.names = [], []

    def add(self, name, text):
        self.lines += [f"meas tran {name} {text}", f'echo "@{name} = $&{name}"']
        self.names.append(name)


def drprop_part(ports, vdd, stop, measures):
    half = vdd / 2
    runs = cycles()

    # inputs
    edges = {port: [] for port in ("A_T", "A_F", "B_T", "B_F")}
    for run in runs:
        first_in, last_in, first_out, last_out = run["times"][:4]
        edges[run["first_rail"]] += [(first_in, 1), (first_out, 0)]
        edges[run["last_rail"]] += [(last_in, 1), (last_out, 0)]
    nets  = {"VGND": "0", "VNB": "0", "VPWR": "vpwr_d", "VPB": "vpb_d", "P_T": "d_p_t", "P_F": "d_p_f"}
    lines = [f"* {DRPROP}", *supplies("d")]
    for port, found in edges.items():
        nets[port] = f"d_{port.lower()}"
        lines.append(f"vin_d_{port.lower()} d_{port.lower()} 0 {pwl(sorted(found), stop, vdd)}")
    lines += [instance("xdrprop", DRPROP, ports, nets),
              f"cload_d_p_t d_p_t 0 {LOAD}p",
              f"cload_d_p_f d_p_f 0 {LOAD}p",
              ""]

    # measures
    for number, run in enumerate(runs):
        tag, edge = f"d{number}", run["times"][1]
        measures.add(f"t_{tag}", f"TRIG v(d_{run['last_rail'].lower()}) VAL={half} TD={edge:.6g}n RISE=1 "
                                 f"TARG v(d_{run['output'].lower()}) VAL={half} TD={edge:.6g}n RISE=1")
        for supply in ("vpwr_d", "vpb_d"):
            measures.add(f"q_{supply}_{tag}", f"INTEG i({supply}) FROM={run['start']:.6g}n TO={run['end']:.6g}n")
        for k, time in enumerate(run["times"]):
            for port in ("p_t", "p_f"):
                measures.add(f"l_{tag}_{k}_{port}", f"FIND v(d_{port}) AT={time:.6g}n")
    return lines


def drcarry_part(ports, vdd, stop, measures):
    half = vdd / 2
    runs = carry_cycles()

    # inputs
    edges = {port: [] for port in ("P_T", "P_F", "A_T", "A_F", "CI_T", "CI_F")}
    for run in runs:
        for k, port in enumerate(run["rails"]):
            edges[port] += [(run["times"][k], 1), (run["times"][k + 3], 0)]
    nets  = {"VGND": "0", "VNB": "0", "VPWR": "vpwr_c", "VPB": "vpb_c", "CO_T": "c_co_t", "CO_F": "c_co_f"}
    lines = [f"* {DRCARRY}", *supplies("c")]
    for port, found in edges.items():
        nets[port] = f"c_{port.lower()}"
        lines.append(f"vin_c_{port.lower()} c_{port.lower()} 0 {pwl(found, stop, vdd)}")
    lines += [instance("xdrcarry", DRCARRY, ports, nets),
              f"cload_c_co_t c_co_t 0 {LOAD}p",
              f"cload_c_co_f c_co_f 0 {LOAD}p",
              ""]

    # measures
    for number, run in enumerate(runs):
        tag  = f"c{number}"
        edge = run["times"][run["trigger"]]
        measures.add(f"t_{tag}", f"TRIG v(c_{run['rails'][run['trigger']].lower()}) VAL={half} TD={edge:.6g}n RISE=1 "
                                 f"TARG v(c_{run['output'].lower()}) VAL={half} TD={edge:.6g}n RISE=1")
        for supply in ("vpwr_c", "vpb_c"):
            measures.add(f"q_{supply}_{tag}", f"INTEG i({supply}) FROM={run['start']:.6g}n TO={run['end']:.6g}n")
        for k, time in enumerate(run["times"]):
            for port in ("co_t", "co_f"):
                measures.add(f"l_{tag}_{k}_{port}", f"FIND v(c_{port}) AT={time:.6g}n")
    return lines


def kit_part(kit, ports, vdd, stop, measures):
    half, tag = vdd / 2, kit.tag
    found = pulses(kit)

    # inputs, starting in the state of the first pulse
    first = dict(zip(kit.inputs, found[0]["state"]))
    level = dict(first)
    edges = {port: [] for port in kit.inputs}
    for pulse in found:
        for port, wanted in zip(kit.inputs, pulse["state"]):
            if level[port] != wanted:
                edges[port].append((pulse["setup"], wanted))
                level[port] = wanted
        edges[pulse["input"]] += [(edge["time"], int(edge["rises"])) for edge in pulse["edges"]]
    nets  = {"VGND": "0", "VNB": "0", "VPWR": f"vpwr_{tag}", "VPB": f"vpb_{tag}", "X": f"{tag}_x"}
    lines = [f"* {kit.name}", *supplies(tag)]
    for port, times in edges.items():
        nets[port] = f"{tag}_{port.lower()}"
        lines.append(f"vin_{tag}_{port.lower()} {tag}_{port.lower()} 0 {pwl(times, stop, vdd, first[port])}")
    lines += [instance(f"x{tag}", kit.name, ports, nets), f"cload_{tag}_x {tag}_x 0 {LOAD}p", ""]

    # measures
    for number, pulse in enumerate(found):
        name  = f"{tag}{number}"
        net   = f"{tag}_{pulse['input'].lower()}"
        opens = pulse["edges"][0]["time"]
        for k, edge in enumerate(pulse["edges"]):
            into = "RISE" if edge["rises"] else "FALL"
            out  = "RISE" if edge["x_rises"] else "FALL"
            measures.add(f"t_{name}_{k}", f"TRIG v({net}) VAL={half} TD={edge['time']:.6g}n {into}=1 "
                                          f"TARG v({tag}_x) VAL={half} TD={edge['time']:.6g}n {out}=1")
        for supply in (f"vpwr_{tag}", f"vpb_{tag}"):
            measures.add(f"q_{supply}_{name}", f"INTEG i({supply}) FROM={opens:.6g}n TO={pulse['end']:.6g}n")
        for k, time in enumerate([edge["time"] for edge in pulse["edges"]] + [pulse["end"]]):
            measures.add(f"l_{name}_{k}", f"FIND v({tag}_x) AT={time:.6g}n")
    return lines


def transient_deck(corner, netlists, ports):
    vdd  = ngspice.CORNERS[corner]["vdd"]
    stop = max(cycles()[-1]["end"], carry_cycles()[-1]["end"],
               pulses(XOR)[-1]["end"], pulses(MAJ)[-1]["end"])
    lines = [f"* {DRPROP}, {KIT}, {DRCARRY} and {KIT_MAJ} at {corner}",
             ngspice.header(corner).rstrip(),
             *[f".include {Path(netlists[cell]).resolve()}" for cell in (DRPROP, KIT, DRCARRY, KIT_MAJ)],
             ""]
    measures = Measures()
    lines += drprop_part(ports[DRPROP], vdd, stop, measures)
    lines += kit_part(XOR, ports[KIT], vdd, stop, measures)
    lines += drcarry_part(ports[DRCARRY], vdd, stop, measures)
    lines += kit_part(MAJ, ports[KIT_MAJ], vdd, stop, measures)

    # a FIND at the very last time point can fail, so the run goes a few steps past it
    lines += [".control",
              f"tran {STEP}n {stop + 5 * STEP:.6g}n 0 {STEP}n"]
    lines += measures.lines + [".endc", ".end", ""]
    return "\n".join(lines), measures.names


def leakage_deck(corner, netlists, ports):
    """Each state in an instance of its own with its own supplies.

    In a valid state the rail that stays low is kept there only by its keeper,
    as in a held state, so a plain operating point can put it high or halfway.
    Every output of a dual-rail cell gets the hint of char/spice.py for that
    reason, and the same limit on the hint current."""
    lines = [f"* leakage of {DRPROP}, {KIT}, {DRCARRY} and {KIT_MAJ} at {corner}",
             ngspice.header(corner).rstrip(),
             *[f".include {Path(netlists[cell]).resolve()}" for cell in (DRPROP, KIT, DRCARRY, KIT_MAJ)],
             "vhigh vhigh 0 {vdd}",
             ""]
    control, names = [".control", "op"], []

    def read(name, vector):
        control.extend([f"let {name} = {vector}", f'echo "@{name} = $&{name}"'])
        names.append(name)

    def dual_rail(tag, cell, inputs, output):
        nets = {"VGND": "0", "VNB": "0", "VPWR": f"vpwr_{tag}", "VPB": f"vpb_{tag}"}
        for name, value in inputs:
            nets.update({port: "vhigh" if level else "0" for port, level in rail_levels(name, value).items()})
        lines.extend(supplies(tag))
        for port, level in rail_levels(*output).items():
            net = nets[port] = f"{tag}_{port.lower()}"
            lines.extend([f"vhint_{net} {net} hint_{net} 0",
                          f"rhint_{net} hint_{net} {f'vpwr_{tag}' if level else '0'} {HINT_OHMS}"])
            read(f"l_{tag}_{port.lower()}", f"v({net})")
            read(f"h_{tag}_{port.lower()}", f"i(vhint_{net})")
        lines.append(instance(f"x{tag}", cell, ports[cell], nets))
        read(f"i_{tag}", f"i(vpwr_{tag}) + i(vpb_{tag})")

    def kit(tag, cell, inputs, state):
        nets = {"VGND": "0", "VNB": "0", "VPWR": f"vpwr_{tag}", "VPB": f"vpb_{tag}", "X": f"{tag}_x"}
        nets.update({port: "vhigh" if level else "0" for port, level in zip(inputs, state)})
        lines.extend([*supplies(tag), instance(f"x{tag}", cell, ports[cell], nets)])
        read(f"l_{tag}_x", f"v({tag}_x)")
        read(f"i_{tag}", f"i(vpwr_{tag}) + i(vpb_{tag})")

    for number, (a, b, p, held) in enumerate(drprop_states()):
        dual_rail(f"d{number}", DRPROP, (("A", a), ("B", b)), ("P", p))
    for number, state in enumerate(kit_states(XOR)):
        kit(f"k{number}", KIT, XOR.inputs, state)
    for number, (p, a, ci, co, held) in enumerate(drcarry_states()):
        dual_rail(f"c{number}", DRCARRY, (("P", p), ("A", a), ("CI", ci)), ("CO", co))
    for number, state in enumerate(kit_states(MAJ)):
        kit(f"m{number}", KIT_MAJ, MAJ.inputs, state)

    return "\n".join(lines + [""] + control + [".endc", ".end", ""]), names


# ----------------------------------------------------------------------------
# Runs and figures
# ----------------------------------------------------------------------------

FIGURE = re.compile(r"^@(\w+)\s*=\s*(.*)$")


def parse(log, names, where):
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, text = match.groups()
        if name in found:
            raise CompareError(f"{where}: {name} is printed twice")
        try:
            found[name] = float(text)
        except ValueError:
            raise CompareError(f"{where}: {name} = '{text}' is no number")
    missing = [name for name in names if name not in found]
    if missing:
        raise CompareError(f"{where}: no value for {', '.join(missing[:5])}")
    return found


def simulate(job):
    folder, deck, names = job
    try:
        log = ngspice.run(folder, deck)
    except ngspice.SpiceError as error:
        raise CompareError(str(error))
    except OSError as error:
        raise CompareError(f"cannot run ngspice: {error}")
    return parse(log, names, shown(Path(folder) / "run.sp"))


def leakage(corner, values):
    vdd    = ngspice.CORNERS[corner]["vdd"]
    result = {"drprop_leakage": {}, "kit_leakage": {}, "drcarry_leakage": {}, "maj_leakage": {}}

    def dual_rail(tag, output, what):
        for port, level in rail_levels(*output).items():
            check_level(values[f"l_{tag}_{port.lower()}"], level, vdd, f"{port} of {what}")
            check_hint(values[f"h_{tag}_{port.lower()}"], f"{what} does not hold {port}")
        return positive(-vdd * values[f"i_{tag}"] * 1e12, f"leakage of {what}")

    def kit(tag, state, what):
        check_level(values[f"l_{tag}_x"], state[-1], vdd, f"X of {what}")
        return positive(-vdd * values[f"i_{tag}"] * 1e12, f"leakage of {what}")

    for number, state in enumerate(drprop_states()):
        what = f"{DRPROP} with {state_case(state)} at {corner}"
        result["drprop_leakage"][state] = dual_rail(f"d{number}", ("P", state[2]), what)
    for number, state in enumerate(kit_states(XOR)):
        result["kit_leakage"][state] = kit(f"k{number}", state, f"{KIT} with {kit_state_case(state)} at {corner}")
    for number, state in enumerate(drcarry_states()):
        what = f"{DRCARRY} with {carry_state_case(state)} at {corner}"
        result["drcarry_leakage"][state] = dual_rail(f"c{number}", ("CO", state[3]), what)
    for number, state in enumerate(kit_states(MAJ)):
        what = f"{KIT_MAJ} with {kit_state_case(state, MAJ)} at {corner}"
        result["maj_leakage"][state] = kit(f"m{number}", state, what)
    return result


def kit_figures(kit, corner, values, leakages):
    """Delay of every pulse edge and energy of every pulse of one kit cell."""
    vdd = ngspice.CORNERS[corner]["vdd"]
    delays, energies = {}, {}
    for number, pulse in enumerate(pulses(kit)):
        tag    = f"{kit.tag}{number}"
        state  = pulse["state"]
        before = kit.logic(state)
        what   = f"{kit.name} pulse of {pulse['input']} from {kit_inputs(state, kit)}, at {corner}"
        for k, level in enumerate((before, 1 - before, before)):
            check_level(values[f"l_{tag}_{k}"], level, vdd, f"X of {what}, point {k}")
        for k, edge in enumerate(pulse["edges"]):
            key = (pulse["input"], edge["rises"], pulse["others"], edge["x_rises"])
            delays[key] = positive(values[f"t_{tag}_{k}"] * 1e9, f"delay of {kit.name} {kit_delay_case(key)} at {corner}")
        window  = (pulse["end"] - pulse["edges"][0]["time"]) * 1e-9
        charge  = values[f"q_vpwr_{kit.tag}_{tag}"] + values[f"q_vpb_{kit.tag}_{tag}"]
        energy  = -vdd * charge - leakages[state + (before,)] * 1e-12 * window
        energies[(state, pulse["input"])] = positive(energy * 1e15, f"pulse energy of {what}")
    return delays, energies


def early_edge(key):
    """An edge of A after which A equals B, the maj3_1 case of P 0."""
    port, rises, others, _ = key
    return port == "A" and int(rises) == dict(others)["B"]


def transient(corner, values, leakages):
    vdd    = ngspice.CORNERS[corner]["vdd"]
    result = {"drprop_delay": {}, "drprop_energy": {}, "drcarry_delay": {}, "drcarry_early": {},
              "drcarry_energy": {}}

    def supplied(tag, prefix):
        return -vdd * (values[f"q_vpwr_{prefix}_{tag}"] + values[f"q_vpb_{prefix}_{tag}"])

    # vudra_drprop_1
    spacer = leakages["drprop_leakage"][(None, None, None, False)] * 1e-12
    for number, run in enumerate(cycles()):
        tag, (a, b) = f"d{number}", run["code"]
        what = f"{DRPROP} code A {a}, B {b}, {run['last']} last, at {corner}"
        for k, value in enumerate((None, None, a ^ b, a ^ b, None)):
            for port, level in rail_levels("P", value).items():
                check_level(values[f"l_{tag}_{k}_{port.lower()}"], level, vdd,
                            f"{port} of {what} at {run['times'][k]:.6g} ns")
        key = (run["code"], run["last"])
        result["drprop_delay"][key] = positive(values[f"t_{tag}"] * 1e9, f"delay of {what}")
        energy = supplied(tag, "d") - spacer * CYCLE * 1e-9
        result["drprop_energy"][key] = positive(energy * 1e15, f"cycle energy of {what}")

    # vudra_drcarry_1
    spacer = leakages["drcarry_leakage"][(None, None, None, None, False)] * 1e-12
    for number, run in enumerate(carry_cycles()):
        tag  = f"c{number}"
        what = f"{DRCARRY} code {carry_case(run['code'])}, at {corner}"
        for k, value in enumerate(run["levels"]):
            for port, level in rail_levels("CO", value).items():
                check_level(values[f"l_{tag}_{k}_{port.lower()}"], level, vdd,
                            f"{port} of {what} at {run['times'][k]:.6g} ns")
        kind = "drcarry_early" if run["trigger"] == 1 else "drcarry_delay"
        result[kind][run["code"]] = positive(values[f"t_{tag}"] * 1e9, f"delay of {what}")
        energy = supplied(tag, "c") - spacer * CARRY_CYCLE * 1e-9
        result["drcarry_energy"][run["code"]] = positive(energy * 1e15, f"cycle energy of {what}")

    # kit cells
    result["kit_delay"], result["kit_energy"] = kit_figures(XOR, corner, values, leakages["kit_leakage"])
    delays, result["maj_energy"] = kit_figures(MAJ, corner, values, leakages["maj_leakage"])
    result["maj_delay"] = {key: value for key, value in delays.items() if key[0] == CARRY_IN}
    result["maj_early"] = {key: value for key, value in delays.items() if early_edge(key)}
    return result


def decks(netlists, corners):
    """Transient and leakage deck of each corner as (name, text, measure names)."""
    ports = {cell: read_ports(netlists[cell], cell, expected, hint) for cell, expected, hint in NETLISTS}
    for corner in corners:
        if corner not in ngspice.CORNERS:
            raise CompareError(f"unknown corner {corner}")

    found = []
    for corner in corners:
        found.append((f"{corner}.transient", *transient_deck(corner, netlists, ports)))
        found.append((f"{corner}.leakage", *leakage_deck(corner, netlists, ports)))
    return found


def inputs(netlists, lefs, corners):
    """Digests of this script, of the netlists and LEF files read and of the decks run."""
    written = decks(netlists, corners)
    files   = [Path(__file__)] + [netlists[cell] for cell in (DRPROP, KIT, DRCARRY, KIT_MAJ)]
    files  += list(dict.fromkeys(path for path in lefs.values() if path is not None))
    try:
        entries  = [(shown(path), digests.of_file(path)) for path in files]
        entries += [(f"deck {name}", digests.of_deck(text, ROOT)) for name, text, _ in written]
    except digests.DigestError as error:
        raise CompareError(str(error))
    return entries


def compare(netlists, corners=CORNERS, runs=RUNS):
    jobs = [(Path(runs) / name, text, names) for name, text, names in decks(netlists, corners)]
    with ThreadPoolExecutor(max_workers=2) as pool:
        values = list(pool.map(simulate, jobs))

    results = {}
    for number, corner in enumerate(corners):
        leakages = leakage(corner, values[2 * number + 1])
        results[corner] = transient(corner, values[2 * number], leakages)
        results[corner].update(leakages)
    return results


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def rst_table(header, rows):
    widths = [max(len(str(row[k])) for row in [header] + rows) for k in range(len(header))]
    rule   = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip()

    return [rule, line(header), rule] + [line(row) for row in rows] + [rule]


def drprop_case(key):
    (a, b), last = key
    return f"A {a}, B {b}, {last} last"


def carry_case(key):
    return "P {}, A {}, CI {}".format(*key)


def kit_delay_case(key):
    port, rises, others, x_rises = key
    levels = ", ".join(f"{other} {level}" for other, level in others)
    return f"{port} {'rise' if rises else 'fall'}, {levels}, X {'rise' if x_rises else 'fall'}"


def kit_energy_case(key, kit=XOR):
    state, port = key
    return f"{port} pulse from {kit_inputs(state, kit)}"


def state_case(state):
    a, b, p, held = state
    return f"A {label(a)}, B {label(b)}, P {label(p)}" + (" held" if held else "")


def carry_state_case(state):
    p, a, ci, co, held = state
    return f"P {label(p)}, A {label(a)}, CI {label(ci)}, CO {label(co)}" + (" held" if held else "")


def kit_state_case(state, kit=XOR):
    return f"{kit_inputs(state, kit)}, X {state[-1]}"


# figure, unit, our kind, kit kind, pick, our case, kit case, digits
DRPROP_ROWS = (
    ("Delay, slowest",       "ns", "drprop_delay",   "kit_delay",   greatest, drprop_case, kit_delay_case, 3),
    ("Energy, mean",         "fJ", "drprop_energy",  "kit_energy",  None,     None,        None,           1),
    ("Energy, greatest",     "fJ", "drprop_energy",  "kit_energy",  greatest, drprop_case, kit_energy_case, 1),
    ("Leakage, greatest",    "pW", "drprop_leakage", "kit_leakage", greatest, state_case,  kit_state_case, 2))
DRCARRY_ROWS = (
    ("Carry delay, slowest", "ns", "drcarry_delay",   "maj_delay",   greatest, carry_case,       kit_delay_case, 3),
    ("Early delay, slowest", "ns", "drcarry_early",   "maj_early",   greatest, carry_case,       kit_delay_case, 3),
    ("Energy, mean",         "fJ", "drcarry_energy",  "maj_energy",  None,     None,             None,           1),
    ("Energy, greatest",     "fJ", "drcarry_energy",  "maj_energy",  greatest, carry_case,
     lambda key: kit_energy_case(key, MAJ), 1),
    ("Leakage, greatest",    "pW", "drcarry_leakage", "maj_leakage", greatest, carry_state_case,
     lambda state: kit_state_case(state, MAJ), 2))


def ratio(left, right):
    return f"{left / right:.2f}"


def pair_tables(results, ours, kit, rows, areas):
    """Figures of one dual-rail cell beside its kit cell, and the cases that set them."""
    summary, cases = [], []
    if areas[ours] is None:
        summary.append(["Area", "um2", "all", "no LEF", f"{areas[kit]:.2f}", ""])
    else:
        summary.append(["Area", "um2", "all", f"{areas[ours]:.2f}", f"{areas[kit]:.2f}", ratio(areas[ours], areas[kit])])
    for corner, result in results.items():
        for name, unit, our_kind, kit_kind, pick, our_case, kit_case, digits in rows:
            left, right = result[our_kind], result[kit_kind]
            what = name.split(",")[0].lower()
            if pick is None:
                figure, theirs = mean(left, f"{what} of {ours}"), mean(right, f"{what} of {kit}")
            else:
                (our_key, figure), (kit_key, theirs) = pick(left, f"{what} of {ours}"), pick(right, f"{what} of {kit}")
                cases.append([name, corner, our_case(our_key), kit_case(kit_key)])
            summary.append([name, unit, corner, f"{figure:.{digits}f}", f"{theirs:.{digits}f}", ratio(figure, theirs)])
    return (rst_table(["Figure", "Unit", "Corner", ours, kit, "Ratio"], summary),
            rst_table(["Figure", "Corner", ours, kit], cases))


def heading(text, rule):
    return [text, rule * len(text), ""]


def paragraph(text):
    return textwrap.wrap(text, 90, break_on_hyphens=False) + [""]


def write_doc(results, areas, netlists, sources=()):
    corners = list(results)
    first = (f".. written by tools/compare.py from "
             f"{', '.join(shown(netlists[cell]) for cell in (DRPROP, KIT, DRCARRY))} and {shown(netlists[KIT_MAJ])}, "
             f"corners {', '.join(corners)}, do not edit")
    title = "Dual-rail cells beside the kit cells"

    vdd_text  = " and ".join(f"{ngspice.CORNERS[corner]['vdd']} V at {corner}" for corner in corners)
    hint_text = HINT_OHMS[:-1] + " kohm" if HINT_OHMS.endswith("k") else HINT_OHMS + " ohm"
    schematics = [cell for cell in (DRPROP, DRCARRY) if Path(netlists[cell]).suffix == ".cdl"]
    conditions = (
        f"The cells {DRPROP}, {KIT}, {DRCARRY} and {KIT_MAJ} are simulated together in one transient run and "
        "one operating-point run per corner, each cell with its own VPWR and VPB sources and with "
        "VGND and VNB at 0 V. Every input is an ideal source with a straight "
        f"ramp of {RAMP:.3g} ns from rail to rail ({SLEW} ns from 20 to 80 %, the middle slew of the "
        f"characteriser), and every output carries {LOAD} pF. The supply is {vdd_text}. The "
        f"maximum time step is {STEP * 1000:g} ps and gmin is 1e-15 S in every run.")
    if schematics:
        conditions += (f" The figures of {' and '.join(schematics)} are taken from the schematic, "
                       "which has no wiring capacitance and no drain and source areas, so junction "
                       "capacitance and junction leakage are left out.")

    drprop_delay = (
        f"The delay of {DRPROP} is taken from the rail of the last input to become valid at vdd/2 "
        "to the output rail becoming valid at vdd/2. The slowest of the four valid codes is listed, "
        f"each code arriving with A last and with B last. The delay of {KIT} is the slowest from an "
        "input at vdd/2 to X at vdd/2 over the eight input edges, every one of which toggles X.")
    drcarry_delay = (
        f"A cycle of {DRCARRY} brings P, A and CI to a valid code in that order, {HOLD:g} ns apart, "
        "and returns them to spacer in the same order. The carry delay is taken from the CI rail at "
        "vdd/2 to the CO rail becoming valid at vdd/2 in the cycles with P 1, and the slowest of the "
        "four codes of A and CI is listed. The early delay is taken from the A rail at vdd/2 to the "
        "CO rail becoming valid at vdd/2 in the cycles with P 0, while CI is still in spacer, and the "
        "slowest of those four cycles is listed.")
    maj_delay = (
        f"Input {CARRY_IN} of {KIT_MAJ} plays carry-in. The carry delay of {KIT_MAJ} is the slowest "
        f"from {CARRY_IN} at vdd/2 to X at vdd/2 over the four edges of {CARRY_IN} that toggle X, "
        "which are those with A and B unequal. Its early delay is the slowest from A to X over the "
        "two edges of A after which A equals B and X toggles (A rise with B 1 and C 0, A fall with "
        "B 0 and C 1), which is the case of P 0.")
    energy = (
        "The energy of a dual-rail cell is the charge drawn from VPWR and VPB times vdd over one "
        "four-phase cycle (spacer, valid code, spacer) less the spacer leakage over the cycle. The "
        "energy of a kit cell is the same over one input pulse that toggles X and returns it, less "
        "the leakage of the starting state. That pulse is the kit cell's work for one data change "
        "and its return, and it covers one rise and one fall of X as the dual-rail cycle covers one "
        "rise and one fall of an output rail. The energy stored in the load is included in both.")
    energy_sets = (
        f"The mean is taken over the eight cycles of {DRPROP} (four codes, two arrival orders), the "
        f"four pulses of {KIT}, the eight cycles of {DRCARRY} (every code of P, A and CI) and the six "
        f"pulses of {KIT_MAJ}. A pulse of {KIT_MAJ} starts with the pulsed input low and the other two "
        f"unequal. The {DRPROP} codes run in the order 00, 01, 10 and 11, each with A last and then "
        f"with B last, and the {DRCARRY} codes of A and CI run in the same order, each with P 1 and "
        "then with P 0. Every cycle but the first starts with the charge that the one before left on "
        "the floating internal nodes.")
    leak = (
        "Leakage is vdd times the current drawn from VPWR and VPB at an operating point. A held state "
        f"of {DRPROP} has one input valid and the other in spacer, with the output in spacer or valid "
        f"from the earlier code. A valid state of {DRCARRY} has P and A valid with CI valid or in "
        "spacer. A held state has P and A in spacer with CI valid and CO in spacer or valid from the "
        "earlier code, or P 1 and A valid with CI in spacer and CO valid from the earlier code. P and "
        "A are valid together in use, so no state has only one of them valid. In a valid state the "
        "rail that stays low is kept there only by its keeper, so every output of a dual-rail cell "
        f"is tied to its level through a {hint_text} hint in every state. A hint that carries more "
        f"than {HINT_MAX_AMPS:g} A stops the run. The kit cells are listed in every input state.")

    drprop_summary, drprop_cases   = pair_tables(results, DRPROP, KIT, DRPROP_ROWS, areas)
    drcarry_summary, drcarry_cases = pair_tables(results, DRCARRY, KIT_MAJ, DRCARRY_ROWS, areas)

    def by_state(states, case, kind):
        return [[case(state)] + [f"{results[corner][kind][state]:.2f}" for corner in corners] for state in states]

    leakage_tables = [
        (DRPROP,  by_state(drprop_states(), state_case, "drprop_leakage")),
        (KIT,     by_state(kit_states(XOR), kit_state_case, "kit_leakage")),
        (DRCARRY, by_state(drcarry_states(), carry_state_case, "drcarry_leakage")),
        (KIT_MAJ, by_state(kit_states(MAJ), lambda state: kit_state_case(state, MAJ), "maj_leakage"))]

    lines  = [first] + (digests.block(sources) if sources else [])
    lines += ["", "=" * len(title), title, "=" * len(title), ""]
    lines += heading("1 Conditions", "=") + paragraph(conditions)
    lines += heading("2 Definitions", "=")
    lines += heading("2.1 Delay", "-") + paragraph(drprop_delay) + paragraph(drcarry_delay) + paragraph(maj_delay)
    lines += heading("2.2 Energy", "-") + paragraph(energy) + paragraph(energy_sets)
    lines += heading("2.3 Leakage", "-") + paragraph(leak)
    lines += heading("3 Results", "=")
    for number, (ours, kit, summary, cases) in enumerate(
            ((DRPROP, KIT, drprop_summary, drprop_cases), (DRCARRY, KIT_MAJ, drcarry_summary, drcarry_cases)), 1):
        lines += heading(f"3.{number} {ours} beside {kit}", "-")
        lines += paragraph(f"The figures of both cells are listed below, with the ratio {ours} to {kit}.")
        lines += summary + [""]
        lines += paragraph("The cases that set the slowest and greatest figures are listed below.")
        lines += cases + [""]
    lines += heading("4 Leakage by state", "=")
    for cell, rows in leakage_tables:
        lines += paragraph(f"The leakage of {cell} in pW is listed below for every state.")
        lines += rst_table(["State"] + corners, rows) + [""]
    return "\n".join(lines[:-1]) + "\n"


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="tools/compare.py",
                                     description=f"{DRPROP} and {DRCARRY} beside {KIT} and {KIT_MAJ} in ngspice")
    parser.add_argument("--netlist", default=str(NETLIST), help=f"netlist of {DRPROP}")
    parser.add_argument("--kit", default=str(KIT_NETLIST), help=f"extracted netlist of {KIT}")
    parser.add_argument("--lef", help=f"LEF of {DRPROP} (build/lef, then lef), or none")
    parser.add_argument("--carry-netlist", default=str(CARRY_NETLIST), help=f"netlist of {DRCARRY}")
    parser.add_argument("--carry-kit", default=str(MAJ_NETLIST), help=f"extracted netlist of {KIT_MAJ}")
    parser.add_argument("--carry-lef", help=f"LEF of {DRCARRY} (build/lef, then lef), or none")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--runs", default=str(RUNS), help="folder of the ngspice runs")
    parser.add_argument("--out", default=str(OUT), help="table to write")
    parser.add_argument("--check", metavar="TABLE",
                        help="compare the input digests recorded in TABLE with the current inputs and run nothing")
    options = parser.parse_args(argv)

    netlists = {DRPROP: options.netlist, KIT: options.kit,
                DRCARRY: options.carry_netlist, KIT_MAJ: options.carry_kit}
    try:
        lefs    = lef_files(options.lef, options.carry_lef)
        areas   = {cell: None if path is None else lef_area(path, cell) for cell, path in lefs.items()}
        sources = inputs(netlists, lefs, options.corners)
        if options.check:
            digests.check(options.check, sources)
            print(f"{shown(options.check)} was written from the current inputs")
            return 0
        results = compare(netlists, options.corners, options.runs)
        text    = write_doc(results, areas, netlists, sources)
    except digests.DigestError as error:
        print(f"compare: error: {error}; run make views to write it again", file=sys.stderr)
        return 1
    except (CompareError, ngspice.SpiceError) as error:
        print(f"compare: error: {error}", file=sys.stderr)
        return 1
    Path(options.out).parent.mkdir(parents=True, exist_ok=True)
    Path(options.out).write_text(text)
    print(f"wrote {shown(options.out)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
