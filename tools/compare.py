#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# compare.py    vudra_drprop_1 beside the kit's xor2_1
# ----------------------------------------------------------------------------

import argparse
import itertools
import os
import re
import sys
import textwrap
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "tests")]

import ngspice                                     # noqa: E402
from char.grid import LOADS, RAMP_PER_SLEW, SLEWS  # noqa: E402
from char.spice import HINT_MAX_AMPS, HINT_OHMS    # noqa: E402

DRPROP      = "vudra_drprop_1"
KIT         = "sky130_fd_sc_hd__xor2_1"
NETLIST     = ROOT / "build" / "extracted" / f"{DRPROP}.spice"
KIT_NETLIST = ROOT / "build" / "extracted" / f"{KIT}.spice"
OUT         = ROOT / "doc" / "comparison.rst"
RUNS        = ROOT / "build" / "compare"
CORNERS     = ("tt_025C_1v80", "ss_100C_1v60")

DRPROP_PORTS = ("A_F", "A_T", "B_F", "B_T", "VGND", "VNB", "VPB", "VPWR", "P_F", "P_T")
KIT_PORTS    = ("A", "B", "VGND", "VNB", "VPB", "VPWR", "X")

# stimulus, times in ns and load in pF
SLEW    = SLEWS[2]
RAMP    = SLEW * RAMP_PER_SLEW
LOAD    = LOADS[2]
STEP    = 0.002
LEAD    = 0.5
HOLD    = 1.5
SETTLE  = 2.5
CYCLE   = LEAD + 2 * (HOLD + SETTLE)
SETTLED = 0.1

CODES  = ((0, 0), (0, 1), (1, 0), (1, 1))
PULSES = (((0, 0), "A"), ((0, 1), "A"), ((0, 0), "B"), ((1, 0), "B"))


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


def drprop_lef(given):
    if given:
        return Path(given)
    for folder in (ROOT / "build" / "lef", ROOT / "lef"):
        if (folder / f"{DRPROP}.lef").is_file():
            return folder / f"{DRPROP}.lef"
    raise CompareError(f"no LEF of {DRPROP} in build/lef or lef; give --lef none to leave the area out")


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
# Dual-rail codes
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


def pulses():
    """Input pulses of the kit cell, each edge of which toggles X.

    The pulses run beside the first four cycles, with their edges at the last
    input edges of the cycle. The starting state is set up at the start of the
    cycle, so it has settled when the window opens."""
    found = []
    for number, (state, toggled) in enumerate(PULSES):
        start  = number * CYCLE
        level  = state["AB".index(toggled)]
        other  = "B" if toggled == "A" else "A"
        before = state[0] ^ state[1]
        times  = (start + LEAD + HOLD, start + LEAD + 2 * HOLD + SETTLE)
        edges  = [{"time": time, "rises": rises, "x_rises": x_rises}
                  for time, rises, x_rises in zip(times, (not level, bool(level)), (not before, bool(before)))]
        found.append({"state": state, "input": toggled, "other": other, "other_level": state["AB".index(other)],
                      "setup": start, "edges": edges, "end": start + CYCLE})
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


def kit_states():
    return [(a, b, a ^ b) for a, b in CODES]


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def pwl(edges, stop, vdd):
    """Straight ramps from 0 V; edges are (time, level) in time order."""
    points, level = [(0.0, 0)], 0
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


class Measures:
    def __init__(self):
        self.lines, self.names = [], []

    def add(self, name, text):
        self.lines += [f"meas tran {name} {text}", f'echo "@{name} = $&{name}"']
        self.names.append(name)


def transient_deck(corner, netlist, kit_netlist, drprop_ports, kit_ports):
    vdd    = ngspice.CORNERS[corner]["vdd"]
    half   = vdd / 2
    runs   = cycles()
    kits   = pulses()
    stop   = runs[-1]["end"]
    lines  = [f"* {DRPROP} and {KIT} at {corner}",
              ngspice.header(corner).rstrip(),
              f".include {Path(netlist).resolve()}",
              f".include {Path(kit_netlist).resolve()}",
              ""]

    # drprop inputs
    edges = {port: [] for port in ("A_T", "A_F", "B_T", "B_F")}
    for run in runs:
        first_in, last_in, first_out, last_out = run["times"][:4]
        edges[run["first_rail"]] += [(first_in, 1), (first_out, 0)]
        edges[run["last_rail"]] += [(last_in, 1), (last_out, 0)]
    nets = {"VGND": "0", "VNB": "0", "VPWR": "vpwr_d", "VPB": "vpb_d", "P_T": "d_p_t", "P_F": "d_p_f"}
    lines += [f"* {DRPROP}", "vpwr_d vpwr_d 0 {vdd}", "vpb_d vpb_d 0 {vdd}"]
    for port, found in edges.items():
        nets[port] = f"d_{port.lower()}"
        lines.append(f"vin_d_{port.lower()} d_{port.lower()} 0 {pwl(sorted(found), stop, vdd)}")
    lines += [instance("xdrprop", DRPROP, drprop_ports, nets),
              f"cload_d_p_t d_p_t 0 {LOAD}p",
              f"cload_d_p_f d_p_f 0 {LOAD}p",
              ""]

    # kit inputs
    edges, level = {"A": [], "B": []}, {"A": 0, "B": 0}
    for pulse in kits:
        for port, wanted in zip("AB", pulse["state"]):
            if level[port] != wanted:
                edges[port].append((pulse["setup"], wanted))
                level[port] = wanted
        edges[pulse["input"]] += [(edge["time"], int(edge["rises"])) for edge in pulse["edges"]]
    nets = {"VGND": "0", "VNB": "0", "VPWR": "vpwr_k", "VPB": "vpb_k", "A": "k_a", "B": "k_b", "X": "k_x"}
    lines += [f"* {KIT}", "vpwr_k vpwr_k 0 {vdd}", "vpb_k vpb_k 0 {vdd}"]
    for port, found in edges.items():
        lines.append(f"vin_k_{port.lower()} k_{port.lower()} 0 {pwl(found, stop, vdd)}")
    lines += [instance("xkit", KIT, kit_ports, nets), f"cload_k_x k_x 0 {LOAD}p", ""]

    measures = Measures()
    for number, run in enumerate(runs):
        tag, edge = f"d{number}", run["times"][1]
        measures.add(f"t_{tag}", f"TRIG v(d_{run['last_rail'].lower()}) VAL={half} TD={edge:.6g}n RISE=1 "
                                 f"TARG v(d_{run['output'].lower()}) VAL={half} TD={edge:.6g}n RISE=1")
        for supply in ("vpwr_d", "vpb_d"):
            measures.add(f"q_{supply}_{tag}", f"INTEG i({supply}) FROM={run['start']:.6g}n TO={run['end']:.6g}n")
        for k, time in enumerate(run["times"]):
            for port in ("p_t", "p_f"):
                measures.add(f"l_{tag}_{k}_{port}", f"FIND v(d_{port}) AT={time:.6g}n")
    for number, pulse in enumerate(kits):
        tag  = f"k{number}"
        port = f"k_{pulse['input'].lower()}"
        opens = pulse["edges"][0]["time"]
        for k, edge in enumerate(pulse["edges"]):
            into = "RISE" if edge["rises"] else "FALL"
            out  = "RISE" if edge["x_rises"] else "FALL"
            measures.add(f"t_{tag}_{k}", f"TRIG v({port}) VAL={half} TD={edge['time']:.6g}n {into}=1 "
                                         f"TARG v(k_x) VAL={half} TD={edge['time']:.6g}n {out}=1")
        for supply in ("vpwr_k", "vpb_k"):
            measures.add(f"q_{supply}_{tag}", f"INTEG i({supply}) FROM={opens:.6g}n TO={pulse['end']:.6g}n")
        for k, time in enumerate([edge["time"] for edge in pulse["edges"]] + [pulse["end"]]):
            measures.add(f"l_{tag}_{k}", f"FIND v(k_x) AT={time:.6g}n")

    # a FIND at the very last time point can fail, so the run goes a few steps past it
    lines += [".control",
              f"tran {STEP}n {stop + 5 * STEP:.6g}n 0 {STEP}n"]
    lines += measures.lines + [".endc", ".end", ""]
    return "\n".join(lines), measures.names


def leakage_deck(corner, netlist, kit_netlist, drprop_ports, kit_ports):
    """Each state in an instance of its own with its own supplies.

    In a valid state the rail that stays low is kept there only by its keeper,
    as in a held state, so a plain operating point can put it high or halfway.
    Every output of vudra_drprop_1 gets the hint of char/spice.py for that
    reason, and the same limit on the hint current."""
    lines = [f"* leakage of {DRPROP} and {KIT} at {corner}",
             ngspice.header(corner).rstrip(),
             f".include {Path(netlist).resolve()}",
             f".include {Path(kit_netlist).resolve()}",
             "vhigh vhigh 0 {vdd}",
             ""]
    control, names = [".control", "op"], []

    def read(name, vector):
        control.extend([f"let {name} = {vector}", f'echo "@{name} = $&{name}"'])
        names.append(name)

    for number, (a, b, p, held) in enumerate(drprop_states()):
        tag  = f"d{number}"
        nets = {"VGND": "0", "VNB": "0", "VPWR": f"vpwr_{tag}", "VPB": f"vpb_{tag}"}
        levels = {**rail_levels("A", a), **rail_levels("B", b)}
        nets.update({port: "vhigh" if level else "0" for port, level in levels.items()})
        lines += [f"vpwr_{tag} vpwr_{tag} 0 {{vdd}}", f"vpb_{tag} vpb_{tag} 0 {{vdd}}"]
        for port, level in rail_levels("P", p).items():
            net = nets[port] = f"{tag}_{port.lower()}"
            lines += [f"vhint_{net} {net} hint_{net} 0",
                      f"rhint_{net} hint_{net} {f'vpwr_{tag}' if level else '0'} {HINT_OHMS}"]
            read(f"l_{tag}_{port.lower()}", f"v({net})")
            read(f"h_{tag}_{port.lower()}", f"i(vhint_{net})")
        lines.append(instance(f"x{tag}", DRPROP, drprop_ports, nets))
        read(f"i_{tag}", f"i(vpwr_{tag}) + i(vpb_{tag})")

    for number, (a, b, x) in enumerate(kit_states()):
        tag  = f"k{number}"
        nets = {"VGND": "0", "VNB": "0", "VPWR": f"vpwr_{tag}", "VPB": f"vpb_{tag}",
                "A": "vhigh" if a else "0", "B": "vhigh" if b else "0", "X": f"{tag}_x"}
        lines += [f"vpwr_{tag} vpwr_{tag} 0 {{vdd}}", f"vpb_{tag} vpb_{tag} 0 {{vdd}}",
                  instance(f"x{tag}", KIT, kit_ports, nets)]
        read(f"l_{tag}_x", f"v({tag}_x)")
        read(f"i_{tag}", f"i(vpwr_{tag}) + i(vpb_{tag})")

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
    vdd = ngspice.CORNERS[corner]["vdd"]
    drprop, kit = {}, {}
    for number, state in enumerate(drprop_states()):
        a, b, p, held = state
        what = f"{DRPROP} with A {label(a)}, B {label(b)}, P {label(p)}{' held' if held else ''} at {corner}"
        for port, level in rail_levels("P", p).items():
            check_level(values[f"l_d{number}_{port.lower()}"], level, vdd, f"{port} of {what}")
            check_hint(values[f"h_d{number}_{port.lower()}"], f"{what} does not hold {port}")
        drprop[state] = positive(-vdd * values[f"i_d{number}"] * 1e12, f"leakage of {what}")
    for number, state in enumerate(kit_states()):
        a, b, x = state
        what = f"{KIT} with A {a}, B {b} at {corner}"
        check_level(values[f"l_k{number}_x"], x, vdd, f"X of {what}")
        kit[state] = positive(-vdd * values[f"i_k{number}"] * 1e12, f"leakage of {what}")
    return drprop, kit


def transient(corner, values, drprop_leakage, kit_leakage):
    vdd = ngspice.CORNERS[corner]["vdd"]
    result = {"drprop_delay": {}, "drprop_energy": {}, "kit_delay": {}, "kit_energy": {}}

    def supplied(tag, prefix):
        return -vdd * (values[f"q_vpwr_{prefix}_{tag}"] + values[f"q_vpb_{prefix}_{tag}"])

    spacer = drprop_leakage[(None, None, None, False)] * 1e-12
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

    for number, pulse in enumerate(pulses()):
        tag, (a, b) = f"k{number}", pulse["state"]
        what = f"{KIT} pulse of {pulse['input']} from A {a}, B {b}, at {corner}"
        before = a ^ b
        for k, level in enumerate((before, 1 - before, before)):
            check_level(values[f"l_{tag}_{k}"], level, vdd, f"X of {what}, point {k}")
        for k, edge in enumerate(pulse["edges"]):
            key = (pulse["input"], edge["rises"], pulse["other"], pulse["other_level"], edge["x_rises"])
            result["kit_delay"][key] = positive(values[f"t_{tag}_{k}"] * 1e9, f"delay of {kit_delay_case(key)} at {corner}")
        window = (pulse["end"] - pulse["edges"][0]["time"]) * 1e-9
        energy = supplied(tag, "k") - kit_leakage[(a, b, before)] * 1e-12 * window
        result["kit_energy"][(pulse["state"], pulse["input"])] = positive(energy * 1e15, f"pulse energy of {what}")
    return result


def compare(netlist, kit_netlist, corners=CORNERS, runs=RUNS):
    drprop_ports = read_ports(netlist, DRPROP, DRPROP_PORTS, "run make extract")
    kit_ports    = read_ports(kit_netlist, KIT, KIT_PORTS,
                              f"run signoff extract signoff/vudra_central.toml {KIT}")
    for corner in corners:
        if corner not in ngspice.CORNERS:
            raise CompareError(f"unknown corner {corner}")

    jobs = []
    for corner in corners:
        text, names = transient_deck(corner, netlist, kit_netlist, drprop_ports, kit_ports)
        jobs.append((Path(runs) / f"{corner}.transient", text, names))
        text, names = leakage_deck(corner, netlist, kit_netlist, drprop_ports, kit_ports)
        jobs.append((Path(runs) / f"{corner}.leakage", text, names))
    with ThreadPoolExecutor(max_workers=2) as pool:
        values = list(pool.map(simulate, jobs))

    results = {}
    for number, corner in enumerate(corners):
        drprop, kit = leakage(corner, values[2 * number + 1])
        results[corner] = transient(corner, values[2 * number], drprop, kit)
        results[corner].update({"drprop_leakage": drprop, "kit_leakage": kit})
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


def kit_delay_case(key):
    port, rises, other, level, x_rises = key
    return f"{port} {'rise' if rises else 'fall'}, {other} {level}, X {'rise' if x_rises else 'fall'}"


def kit_energy_case(key):
    (a, b), port = key
    return f"{port} pulse from A {a}, B {b}"


def state_case(state):
    a, b, p, held = state
    return f"A {label(a)}, B {label(b)}, P {label(p)}" + (" held" if held else "")


def kit_state_case(state):
    return "A {}, B {}, X {}".format(*state)


def write_doc(results, areas, netlist, kit_netlist):
    drprop_area, kit_area = areas
    first = (f".. written by tools/compare.py from {shown(netlist)} and {shown(kit_netlist)}, "
             f"corners {', '.join(results)}, do not edit")
    title = f"{DRPROP} beside {KIT}"

    def ratio(left, right):
        return f"{left / right:.2f}"

    summary, cases = [], []
    if drprop_area is None:
        summary.append(["Area", "um2", "all", "no LEF", f"{kit_area:.2f}", ""])
    else:
        summary.append(["Area", "um2", "all", f"{drprop_area:.2f}", f"{kit_area:.2f}", ratio(drprop_area, kit_area)])
    for corner, result in results.items():
        rows = [("Delay, slowest", "ns", "delay", greatest, drprop_case, kit_delay_case, 3),
                ("Energy, mean", "fJ", "energy", None, None, None, 1),
                ("Energy, greatest", "fJ", "energy", greatest, drprop_case, kit_energy_case, 1),
                ("Leakage, greatest", "pW", "leakage", greatest, state_case, kit_state_case, 2)]
        for name, unit, kind, pick, left_case, right_case, digits in rows:
            left, right = result[f"drprop_{kind}"], result[f"kit_{kind}"]
            if pick is None:
                ours, theirs = mean(left, f"{kind} of {DRPROP}"), mean(right, f"{kind} of {KIT}")
            else:
                (our_key, ours), (their_key, theirs) = pick(left, kind), pick(right, kind)
                cases.append([name, corner, left_case(our_key), right_case(their_key)])
            summary.append([name, unit, corner, f"{ours:.{digits}f}", f"{theirs:.{digits}f}", ratio(ours, theirs)])

    corners = list(results)
    drprop_rows = [[state_case(state)] + [f"{results[corner]['drprop_leakage'][state]:.2f}" for corner in corners]
                   for state in drprop_states()]
    kit_rows = [[kit_state_case(state)] + [f"{results[corner]['kit_leakage'][state]:.2f}" for corner in corners]
                for state in kit_states()]

    vdd_text  = " and ".join(f"{ngspice.CORNERS[corner]['vdd']} V at {corner}" for corner in corners)
    hint_text = HINT_OHMS[:-1] + " kohm" if HINT_OHMS.endswith("k") else HINT_OHMS + " ohm"
    conditions = (
        "Both cells are simulated in one ngspice run per corner, each with its own VPWR and VPB "
        "sources and with VGND and VNB at 0 V. Every input is an ideal source with a straight "
        f"ramp of {RAMP:.3g} ns from rail to rail ({SLEW} ns from 20 to 80 %, the middle slew of the "
        f"characteriser), and every output carries {LOAD} pF. The supply is {vdd_text}. The "
        f"maximum time step is {STEP * 1000:g} ps and gmin is 1e-15 S in every run.")
    delay = (
        f"The delay of {DRPROP} is taken from the rail of the last input to become valid at vdd/2 "
        "to the output rail becoming valid at vdd/2. The slowest of the four valid codes is listed, "
        f"each code arriving with A last and with B last. The delay of {KIT} is the slowest from an "
        "input at vdd/2 to X at vdd/2 over the eight input edges, every one of which toggles X.")
    energy = (
        f"The energy of {DRPROP} is the charge drawn from VPWR and VPB times vdd over one four-phase "
        "cycle (spacer, valid code, spacer) less the spacer leakage over the cycle. The energy of "
        f"{KIT} is the same over one input pulse that toggles X and returns it, less the leakage of "
        "the starting state. That pulse is the kit cell's work for one data change and its return, "
        "and it covers one rise and one fall of X as the dual-rail cycle covers one rise and one fall "
        "of an output rail. The energy stored in the load is included in both. The mean is taken "
        f"over the eight cycles of {DRPROP} (four codes, two arrival orders) and over the four pulses "
        f"of {KIT}. The cycles run one after another, codes 00, 01, 10 and 11, each with A last and "
        "then with B last, so every cycle but the first starts with the charge that the one before "
        "left on the floating internal nodes.")
    leak = (
        "Leakage is vdd times the current drawn from VPWR and VPB at an operating point. A held state "
        f"of {DRPROP} has one input valid and the other in spacer, with the output in spacer or valid "
        "from the earlier code. In a valid state the rail that stays low is kept there only by its "
        f"keeper, so every output of {DRPROP} is tied to its level through a {hint_text} hint in "
        f"every state. A hint that carries more than {HINT_MAX_AMPS:g} A stops the run.")

    def paragraph(text):
        return textwrap.wrap(text, 90) + [""]

    lines = [
        first, "",
        "=" * len(title), title, "=" * len(title), "",
        "1 Conditions", "============", "",
        *paragraph(conditions),
        "2 Definitions", "=============", "",
        *paragraph(delay), *paragraph(energy), *paragraph(leak),
        "3 Results", "=========", "",
        *paragraph(f"The figures of both cells are listed below, with the ratio {DRPROP} to {KIT}."),
        *rst_table(["Figure", "Unit", "Corner", DRPROP, KIT, "Ratio"], summary), "",
        *paragraph("The cases that set the slowest and greatest figures are listed below."),
        *rst_table(["Figure", "Corner", DRPROP, KIT], cases), "",
        "4 Leakage by state", "==================", "",
        *paragraph(f"The leakage of {DRPROP} in pW is listed below for every state."),
        *rst_table(["State"] + corners, drprop_rows), "",
        *paragraph(f"The leakage of {KIT} in pW is listed below for every state."),
        *rst_table(["State"] + corners, kit_rows),
    ]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="tools/compare.py",
                                     description=f"{DRPROP} beside {KIT} in ngspice")
    parser.add_argument("--netlist", default=str(NETLIST), help=f"netlist of {DRPROP}")
    parser.add_argument("--kit", default=str(KIT_NETLIST), help=f"extracted netlist of {KIT}")
    parser.add_argument("--lef", help=f"LEF of {DRPROP} (build/lef, then lef), or none")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--runs", default=str(RUNS), help="folder of the ngspice runs")
    parser.add_argument("--out", default=str(OUT), help="table to write")
    options = parser.parse_args(argv)

    try:
        drprop_area = None if options.lef == "none" else lef_area(drprop_lef(options.lef), DRPROP)
        kit_area = lef_area(kit_lef(), KIT)
        results = compare(options.netlist, options.kit, options.corners, options.runs)
        text = write_doc(results, (drprop_area, kit_area), options.netlist, options.kit)
    except (CompareError, ngspice.SpiceError) as error:
        print(f"compare: error: {error}", file=sys.stderr)
        return 1
    Path(options.out).write_text(text)
    print(f"wrote {shown(options.out)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
