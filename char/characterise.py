# ----------------------------------------------------------------------------
# characterise.py    NLDM tables, capacitance, energy and leakage in ngspice
# ----------------------------------------------------------------------------
import argparse
import os
import sys
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import grid, liberty
from .cells import SUPPLIES, Cell, slowest
from .spice import HINT_MAX_AMPS, HINT_OHMS, CharError, model_section, read_subckt, run

ROOT = Path(__file__).resolve().parent.parent

# Capacitance and energy are read at one middle point of the grid.
MIDDLE = (2, 2)


def corners(limits=ROOT / "signoff" / "vudra_central.limits.toml"):
    with open(limits, "rb") as file:
        return {corner["name"]: corner for corner in tomllib.load(file)["corner"]}


# Set-up edges before the measured one, in ns, each given a slot to settle in.
# The measured edge's window is its input ramp, a second ramp and the same
# time again. The slowest edge of a built cell, the reset of vudra_c2r_1 at the
# largest load, takes 3.0 ns at ss and 1.9 ns at tt.
START      = 0.1
SETUP_RAMP = 0.1
SETTLE     = {"tt_025C_1v80": 3.0, "ss_100C_1v60": 4.0}

# an output counts as settled within this share of vdd from its rail
SETTLED = 0.1

# Largest solver step of a transient, ns. A transient whose fastest output edge
# spans fewer than EDGE_STEPS of them runs again with FINE_STEPS across that edge.
MAX_STEP   = 0.025
EDGE_STEPS = 5
FINE_STEPS = 10
FINEST     = 0.001


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def timing(slew, corner):
    if corner["name"] not in SETTLE:
        raise CharError(f"no settling time for corner {corner['name']}")
    ramp = slew * grid.RAMP_PER_SLEW
    settle = ramp + SETTLE[corner["name"]]
    step = min(ramp / 25, 0.002)
    return ramp, settle, step


def supply_name(supply):
    return supply.split("#")[0]


def runs_of(cell):
    """Measured edges, each the arc's input and its partners moving from one listed state.

    Arcs whose inputs switch together share a run when they start from the same
    state and drive the same output, and each measures from its own input."""
    runs = {}
    for a, arc in enumerate(cell.arcs):
        for t, transition in enumerate(cell.transitions(arc)):
            moving = frozenset((arc["from"], *transition["with"]))
            key = (tuple(transition["before"].items()), moving, arc["to"])
            runs.setdefault(key, []).append((a, t, arc["from"], transition))
    return [{"before": members[0][3]["before"], "after": members[0][3]["after"], "moving": moving,
             "sink": sink, "members": members} for (_, moving, sink), members in runs.items()]


def transients(cell):
    """Each run with its own set-up from a vector that forces every node.

    A walk from one run straight on to the next would save most set-up edges,
    but charge left on inner nodes by the runs before moved the carry gate's
    delays by up to 5 %, so every run starts afresh."""
    return [(cell.path(run["before"]), run) for run in runs_of(cell)]


def schedule(steps, run, ramp, settle, slot):
    """Input events of one transient, as (time, vector, ramp), then the measured edge and the end of its window."""
    events = []
    time = START
    for vector in steps[1:]:
        events.append((time, vector, SETUP_RAMP))
        time += slot
    vector = {pin: 1 - level if pin in run["moving"] else level for pin, level in steps[-1].items()}
    events.append((time, vector, ramp))
    return events, time, time + ramp + settle


def waves(cell, start, events, stop, vdd):
    """pwl points of every input from its starting level through every event."""
    points = {}
    for pin in cell.inputs:
        level = start[pin]
        wave = [(0.0, level)]
        for moment, vector, ramp in events:
            if vector[pin] != level:
                wave += [(moment, level), (moment + ramp, vector[pin])]
                level = vector[pin]
        wave.append((stop, level))
        points[pin] = " ".join(f"{moment:.6g}n {vdd * value:g}" for moment, value in wave)
    return points


def deck(cell, corner, netlist, points=None, finer=None):
    """The transients and leakage states of a cell, or with finer only the
    transients that it names by (transient, i, j), each at its own maximum step."""
    vdd = corner["vdd"]
    points = grid.points(cell.loads) if points is None else points
    ports = read_subckt(netlist, cell.name)
    for pin in list(cell.inputs) + list(cell.outputs):
        if pin not in ports:
            raise CharError(f"{netlist}: {cell.name} has no port {pin}")

    lines = [
        f"* {cell.name} at {corner['name']}",
        model_section(corner["process"]),
        f".temp {corner['temp']}",
        ".option gmin=1e-15",
        f'.include "{Path(netlist).resolve()}"',
    ]
    for port in ports:
        if port in SUPPLIES:
            lines.append(f"v{port.lower()} {port} 0 {vdd if SUPPLIES[port] == 'vdd' else 0}")
    for pin in cell.inputs:
        lines.append(f"vin_{pin} {pin} 0 dc 0 pwl(0 0 1n 0)")
    for pin in cell.outputs:
        lines.append(f"cload_{pin} {pin} 0 {cell.loads[0]}p")
    lines.append(f"xdut {' '.join(ports)} {cell.name}")
    lines.append(".control")

    supplies = [f"v{port.lower()}#branch" for port in ports if SUPPLIES.get(port) == "vdd"]
    names = []
    saved = [f"v({pin})" for pin in list(cell.inputs) + list(cell.outputs)]
    saved += supplies + [f"vin_{pin}#branch" for pin in cell.inputs]
    lines.append(f"save {' '.join(saved)}")

    def measure(name, text):
        lines.append(f"meas tran {name} {text}")
        lines.append(f'echo "@{name} = $&{name}"')
        names.append(name)

    # transients, each one run from its own set-up
    for w, (path, run) in enumerate(transients(cell)):
        sink = run["sink"]
        for i, j, (slew, load) in points:
            if finer is not None and (w, i, j) not in finer:
                continue
            largest = MAX_STEP if finer is None else finer[(w, i, j)]
            ramp, settle, step = timing(slew, corner)
            events, edge_time, stop = schedule(path, run, ramp, settle, SETTLE[corner["name"]])
            for pin, wave in waves(cell, path[0], events, stop, vdd).items():
                lines.append(f"alter @vin_{pin}[pwl] = [ {wave} ]")
            for pin in cell.outputs:
                lines.append(f"alter cload_{pin} c={load if pin == sink else cell.loads[0]}p")
            # A FIND at the very last time point can fail, so the run goes a few steps
            # past it. Points are written at the fine step, but the solver may take up
            # to the largest step through the set-up, where nothing moves.
            lines.append(f"tran {step}n {stop + 5 * step:.6g}n 0 {largest:.6g}n")

            after = f"TD={edge_time:.6g}n"
            half, low, high = vdd / 2, 0.2 * vdd, 0.8 * vdd
            for a, t, source, transition in run["members"]:
                tag = f"a{a}_t{t}_{i}_{j}"
                trigger = "RISE" if transition["input_rises"] else "FALL"
                direction = transition["edge"].upper()
                measure(f"d_{tag}", f"TRIG v({source}) VAL={half} {after} {trigger}=1 "
                                    f"TARG v({sink}) VAL={half} {after} {direction}=1")
                first, second = (low, high) if direction == "RISE" else (high, low)
                measure(f"t_{tag}", f"TRIG v({sink}) VAL={first} {after} {direction}=1 "
                                    f"TARG v({sink}) VAL={second} {after} {direction}=1")
                for supply in supplies:
                    measure(f"e_{supply_name(supply)}_{tag}",
                            f"INTEG i({supply_name(supply)}) FROM={edge_time:.6g}n TO={stop:.6g}n")
                if (i, j) == MIDDLE:
                    measure(f"q_{tag}", f"INTEG i(vin_{source}) FROM={edge_time:.6g}n TO={stop:.6g}n")
                for pin in cell.outputs:
                    measure(f"l0_{pin}_{tag}", f"FIND v({pin}) AT={edge_time:.6g}n")
                    measure(f"l1_{pin}_{tag}", f"FIND v({pin}) AT={stop:.6g}n")

    # leakage of the states that the inputs force
    for k, state in enumerate(cell.states() if finer is None else []):
        if cell.held(state):
            continue
        for pin in cell.inputs:
            level = vdd * state[pin]
            lines.append(f"alter @vin_{pin}[pwl] = [ 0 {level} 1n {level} ]")
            lines.append(f"alter vin_{pin} dc = {level}")
        lines.append("op")
        values = [(f"i_{supply_name(supply)}_{k}", supply) for supply in supplies]
        values += [(f"l_{pin}_{k}", f"v({pin})") for pin in cell.outputs]
        for name, vector in values:
            lines.append(f"let {name} = {vector}")
            lines.append(f'echo "@{name} = $&{name}"')
            names.append(name)

    lines += [".endc", ".end", ""]
    return "\n".join(lines), names, supplies


def finer_steps(cell, values, points):
    """Transients whose fastest measured output edge spans fewer than EDGE_STEPS
    maximum steps, each with a step of that edge over FINE_STEPS."""
    found = {}
    for w, (_, run) in enumerate(transients(cell)):
        for i, j, _ in points:
            tags = [f"t_a{a}_t{t}_{i}_{j}" for a, t, _, _ in run["members"]]
            measured = [values[tag] * 1e9 for tag in tags if tag in values]
            if measured and min(measured) < EDGE_STEPS * MAX_STEP:
                found[(w, i, j)] = max(min(measured) / FINE_STEPS, FINEST)
    return found


def held_deck(cell, corner, netlist):
    """Held states, one instance each, in a circuit of their own.

    ngbehavior=hsa solves every point of a DC sweep afresh and no control
    command sets a node, so each output gets the hint of char/spice.py.
    """
    vdd = corner["vdd"]
    ports = read_subckt(netlist, cell.name)
    held = [(k, state) for k, state in enumerate(cell.states()) if cell.held(state)]
    if not held:
        return None, []
    lines = [
        f"* held states of {cell.name} at {corner['name']}",
        model_section(corner["process"]),
        f".temp {corner['temp']}",
        ".option gmin=1e-15",
        f'.include "{Path(netlist).resolve()}"',
    ]
    names = []
    control = [".control", "op"]
    for k, state in held:
        nets = []
        for port in ports:
            if SUPPLIES.get(port) == "vdd":
                lines.append(f"v{port.lower()}_{k} {port.lower()}_{k} 0 {vdd}")
                control.append(f"let i_v{port.lower()}_{k} = v{port.lower()}_{k}#branch")
                names.append(f"i_v{port.lower()}_{k}")
                nets.append(f"{port.lower()}_{k}")
            elif port in SUPPLIES:
                nets.append("0")
            else:
                nets.append(f"{port.lower()}_{k}")
        for pin in cell.inputs:
            lines.append(f"vin_{pin}_{k} {pin.lower()}_{k} 0 {vdd * state[pin]}")
        lines.append(f"x{k} {' '.join(nets)} {cell.name}")
        for pin, level in cell.levels(state).items():
            net = f"{pin.lower()}_{k}"
            rail = f"vpwr_{k}" if level else "0"
            lines += [f"vhint_{net} {net} hint_{net} 0", f"rhint_{net} hint_{net} {rail} {HINT_OHMS}"]
            control.append(f"let l_{pin}_{k} = v({net})")
            control.append(f"let h_{pin}_{k} = i(vhint_{net})")
            names += [f"l_{pin}_{k}", f"h_{pin}_{k}"]
    for name in names:
        control.append(f'echo "@{name} = $&{name}"')
    return "\n".join(lines + control + [".endc", ".end", ""]), names


# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

def positive(value, what):
    if not value > 0:
        raise CharError(f"{what} is {value}, not a positive figure")
    return value


def nonzero(value, what):
    if value == 0:
        raise CharError(f"{what} is exactly zero")
    return value


def check_level(value, expected, vdd, what):
    if abs(value - vdd * expected) > SETTLED * vdd:
        raise CharError(f"{what} is {value:.3g} V, not {'high' if expected else 'low'}")


def characterise(cell_name, corner_name, netlist, folder, root=ROOT, points=None):
    cell = Cell(root, cell_name)
    corner = corners()[corner_name]
    vdd = corner["vdd"]
    points = grid.points(cell.loads) if points is None else points
    text, names, supplies = deck(cell, corner, netlist, points)
    held_text, held_names = held_deck(cell, corner, netlist)
    values = run(text, folder, f"{cell_name}.{corner_name}")
    finer = finer_steps(cell, values, points)
    if finer:
        fine_text, _, _ = deck(cell, corner, netlist, points, finer)
        values.update(run(fine_text, folder, f"{cell_name}.{corner_name}.fine"))
    if held_text:
        values.update(run(held_text, folder, f"{cell_name}.{corner_name}.held"))
        names += held_names
    missing = [name for name in names if name not in values]
    if missing:
        raise CharError(f"{cell_name} at {corner_name}: no value for {', '.join(missing[:5])}")

    # leakage
    leakage = []
    for k, state in enumerate(cell.states()):
        label = cell.label(state)
        for pin, level in cell.levels(state).items():
            check_level(values[f"l_{pin}_{k}"], level, vdd, f"{pin} of {cell_name} in state {label}")
            hint = values.get(f"h_{pin}_{k}", 0.0)
            if abs(hint) > HINT_MAX_AMPS:
                raise CharError(f"{cell_name} does not hold {pin} in state {label}: its hint carries {hint:.3g} A")
        current = -sum(values[f"i_{supply_name(supply)}_{k}"] for supply in supplies)
        leakage.append((state, positive(current * vdd * 1e12, f"leakage of {cell_name} in state {label}")))
    leak_of = {tuple(state.items()): power * 1e-12 for state, power in leakage}

    # arcs, each figure the largest over the allowed states at every point
    result = {"cell": cell, "corner": corner, "leakage": leakage, "arcs": [], "capacitance": {}}
    charges = {}
    for a, arc in enumerate(cell.arcs):
        source, sink = arc["from"], arc["to"]
        label = f"{cell_name} {source}->{sink}" + (f" when {arc['when']}" if arc["when"] else "")
        transitions = cell.transitions(arc)
        edges = {}
        for edge in sorted({transition["edge"] for transition in transitions}, key=("rise", "fall").index):
            chosen = [(t, item) for t, item in enumerate(transitions) if item["edge"] == edge]
            tables = {"delay": {}, "transition": {}, "energy": {}}
            for i, j, (slew, load) in points:
                figures = {"delay": {}, "transition": {}, "energy": {}}
                for t, transition in chosen:
                    tag = f"a{a}_t{t}_{i}_{j}"
                    for pin, level in cell.levels(transition["before"]).items():
                        check_level(values[f"l0_{pin}_{tag}"], level, vdd, f"{pin} of {label} before the edge at {tag}")
                    for pin, level in cell.levels(transition["after"]).items():
                        check_level(values[f"l1_{pin}_{tag}"], level, vdd, f"{pin} of {label} after the edge at {tag}")
                    ramp, settle, _ = timing(slew, corner)
                    window = (ramp + settle) * 1e-9
                    supplied = -vdd * sum(values[f"e_{supply_name(supply)}_{tag}"] for supply in supplies)
                    stored = load * 1e-12 * vdd * vdd if edge == "rise" else 0.0
                    leaked = leak_of[tuple(transition["after"].items())] * window
                    figures["delay"][t] = nonzero(values[f"d_{tag}"] * 1e9, f"{edge} delay of {label}")
                    figures["transition"][t] = positive(values[f"t_{tag}"] * 1e9, f"{edge} transition of {label}")
                    figures["energy"][t] = (supplied - leaked - stored) * 1e12
                    if (i, j) == MIDDLE:
                        direction = "rise" if transition["input_rises"] else "fall"
                        charges.setdefault((source, direction), {})[(a, t)] = abs(values[f"q_{tag}"])
                for kind, per_state in figures.items():
                    tables[kind][(i, j)] = per_state[slowest(per_state)]
            edges[edge] = tables
        result["arcs"].append({"from": source, "to": sink, "sense": arc["sense"], "when": arc["when"], "edges": edges})

    # capacitance from the charge of each input edge
    for (pin, direction), per_edge in charges.items():
        charge = per_edge[slowest(per_edge)]
        result["capacitance"].setdefault(pin, {})[direction] = positive(charge / vdd * 1e12, f"{direction} capacitance of {pin}")
    return result


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def lef_area(path):
    if not Path(path).is_file():
        raise CharError(f"no LEF {path} to take the cell area from")
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words[:1] == ["SIZE"] and len(words) >= 4:
            return float(words[1]) * float(words[3])
    raise CharError(f"{path} gives no SIZE")


def workers():
    """One ngspice process for each CPU that this process may run on."""
    return len(os.sched_getaffinity(0))


def cost(cell, corner):
    """Simulated time of a cell's transients at one corner, in ns, to start the longest first."""
    total = 0.0
    for path, run in transients(cell):
        for slew in grid.SLEWS:
            ramp, settle, _ = timing(slew, corner)
            total += len(cell.loads) * schedule(path, run, ramp, settle, SETTLE[corner["name"]])[2]
    return total


def job(arguments):
    cell_name, corner_name, netlist, folder = arguments
    began = time.monotonic()
    result = characterise(cell_name, corner_name, netlist, folder)
    return cell_name, corner_name, result, time.monotonic() - began


def arguments():
    parser = argparse.ArgumentParser(prog="python3 -m char.characterise")
    parser.add_argument("--cells", nargs="+", required=True)
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--lef", default="lef")
    parser.add_argument("--runs", default="build/char")
    parser.add_argument("--out", default="build/lib")
    parser.add_argument("--jobs", type=int, default=workers())
    return parser


def main(argv=None):
    options = arguments().parse_args(argv)

    try:
        described = {name: Cell(ROOT, name) for name in options.cells}
        areas = {name: lef_area(f"{options.lef}/{name}.lef") for name in described}
        ports = {name: read_subckt(f"{options.extracted}/{name}.spice", name) for name in described}
        every = corners()
        longest = sorted(((name, corner) for name, cell in described.items() if not cell.physical for corner in every),
                         key=lambda job: -cost(described[job[0]], every[job[1]]))
        jobs = [(name, corner, f"{options.extracted}/{name}.spice", f"{options.runs}/{name}.{corner}")
                for name, corner in longest]
        results = {}
        with ProcessPoolExecutor(max_workers=options.jobs) as pool:
            for name, corner, result, seconds in pool.map(job, jobs):
                results[(name, corner)] = result
                print(f"characterised {name} at {corner} in {seconds:.0f} s")

        texts = {}
        for corner_name, corner in corners().items():
            text = liberty.header(corner)
            for name, cell in described.items():
                if cell.physical:
                    text += liberty.physical_cell(name, areas[name], ports[name])
                else:
                    text += liberty.cell_text(results[(name, corner_name)], areas[name], ports[name])
            texts[corner_name] = text + "}\n"
    except CharError as error:
        print(f"char: error: {error}", file=sys.stderr)
        return 1

    Path(options.out).mkdir(parents=True, exist_ok=True)
    for corner_name, text in texts.items():
        path = Path(options.out) / f"vudra__{corner_name}.lib"
        path.write_text(text)
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
