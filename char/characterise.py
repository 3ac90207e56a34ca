# ----------------------------------------------------------------------------
# characterise.py    NLDM tables, capacitance, energy and leakage in ngspice
# ----------------------------------------------------------------------------
import argparse
import os
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import grid, liberty
from .cells import SUPPLIES, Cell, slowest, when
from .spice import CharError, models_path, read_subckt, run

ROOT = Path(__file__).resolve().parent.parent

# Capacitance and energy are read at one middle point of the grid.
MIDDLE = (2, 2)


def corners(limits=ROOT / "signoff" / "vudra_central.limits.toml"):
    with open(limits, "rb") as file:
        return {corner["name"]: corner for corner in tomllib.load(file)["corner"]}


def timing(slew):
    ramp = slew * grid.RAMP_PER_SLEW
    settle = 3 * ramp + 4.0
    start = 0.1
    step = min(ramp / 25, 0.002)
    return ramp, settle, start, step


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def deck(cell, corner, netlist):
    vdd = corner["vdd"]
    ports = read_subckt(netlist, cell.name)
    for pin in list(cell.inputs) + list(cell.outputs):
        if pin not in ports:
            raise CharError(f"{netlist}: {cell.name} has no port {pin}")

    lines = [
        f"* {cell.name} at {corner['name']}",
        f'.lib "{models_path()}" {corner["process"]}',
        f".temp {corner['temp']}",
        ".option gmin=1e-15",
        f'.include "{Path(netlist).resolve()}"',
    ]
    for port in ports:
        if port in SUPPLIES:
            lines.append(f"v{port.lower()} {port} 0 {vdd if SUPPLIES[port] == 'vdd' else 0}")
    for pin in cell.inputs:
        lines.append(f"vin_{pin} {pin} 0 dc 0 pulse(0 0 0 1n 1n 1 2)")
    for pin in cell.outputs:
        lines.append(f"cload_{pin} {pin} 0 {grid.LOADS[0]}p")
    lines.append(f"xdut {' '.join(ports)} {cell.name}")
    lines.append(".control")

    supplies = [f"v{port.lower()}#branch" for port in ports if SUPPLIES.get(port) == "vdd"]
    names = []

    def measure(name, text):
        lines.append(f"meas tran {name} {text}")
        lines.append(f'echo "@{name} = ${name}"'.replace("$", "$&"))
        names.append(name)

    # transients
    for a, arc in enumerate(cell.arcs):
        source, sink = arc["from"], arc["to"]
        for s, side in enumerate(cell.side_states(arc)):
            for i, j, (slew, load) in grid.points():
                ramp, settle, start, step = timing(slew)
                period = 2 * (ramp + settle)
                for pin in cell.inputs:
                    if pin == source:
                        wave = f"0 {vdd} {start}n {ramp}n {ramp}n {settle}n {period}n"
                    else:
                        level = vdd if side[pin] else 0
                        wave = f"{level} {level} 0 1n 1n 1 2"
                    lines.append(f"alter @vin_{pin}[pulse] = [ {wave} ]")
                for pin in cell.outputs:
                    lines.append(f"alter cload_{pin} c={load if pin == sink else grid.LOADS[0]}p")
                lines.append(f"tran {step}n {start + period}n")

                rise_out = cell.output(sink, dict(side, **{source: 1}))
                first, second = ("RISE", "FALL") if rise_out else ("FALL", "RISE")
                half = vdd / 2
                low, high = 0.2 * vdd, 0.8 * vdd
                tag = f"a{a}_s{s}_{i}_{j}"
                edge1 = (start, start + ramp + settle)
                edge2 = (edge1[1], edge1[1] + ramp + settle)
                for edge, (direction, window) in enumerate(((first, edge1), (second, edge2)), start=1):
                    trigger = "RISE" if edge == 1 else "FALL"
                    measure(f"d{edge}_{tag}", f"TRIG v({source}) VAL={half} {trigger}=1 TARG v({sink}) VAL={half} {direction}=1")
                    a0, a1 = (low, high) if direction == "RISE" else (high, low)
                    measure(f"t{edge}_{tag}", f"TRIG v({sink}) VAL={a0} {direction}=1 TARG v({sink}) VAL={a1} {direction}=1")
                    for supply in supplies:
                        measure(f"e_{supply.split('#')[0]}{edge}_{tag}", f"INTEG i({supply.split('#')[0]}) FROM={window[0]}n TO={window[1]}n")
                    if (i, j) == MIDDLE:
                        measure(f"q{edge}_{tag}", f"INTEG i(vin_{source}) FROM={window[0]}n TO={window[1]}n")

    # leakage
    for k, state in enumerate(cell.states()):
        for pin in cell.inputs:
            level = vdd if state[pin] else 0
            lines.append(f"alter @vin_{pin}[pulse] = [ {level} {level} 0 1n 1n 1 2 ]")
            lines.append(f"alter vin_{pin} dc = {level}")
        lines.append("op")
        for supply in supplies:
            name = f"i_{supply.split('#')[0]}_{k}"
            lines.append(f"let {name} = {supply}")
            lines.append(f'echo "@{name} = $&{name}"')
            names.append(name)

    lines += [".endc", ".end", ""]
    return "\n".join(lines), names, supplies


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


def characterise(cell_name, corner_name, netlist, folder, root=ROOT):
    cell = Cell(root, cell_name)
    corner = corners()[corner_name]
    vdd = corner["vdd"]
    text, names, supplies = deck(cell, corner, netlist)
    values = run(text, folder, f"{cell_name}.{corner_name}")
    missing = [name for name in names if name not in values]
    if missing:
        raise CharError(f"{cell_name} at {corner_name}: no value for {', '.join(missing[:5])}")

    states = list(cell.states())
    leakage = []
    for k, state in enumerate(states):
        current = -sum(values[f"i_{supply.split('#')[0]}_{k}"] for supply in supplies)
        leakage.append((state, positive(current * vdd * 1e12, f"leakage of {cell_name} in state {when(state)}")))

    result = {"cell": cell, "corner": corner, "leakage": leakage, "arcs": [], "capacitance": {}}
    for a, arc in enumerate(cell.arcs):
        source, sink = arc["from"], arc["to"]
        sides = cell.side_states(arc)
        tables = {}
        for key in ("d1", "t1", "d2", "t2"):
            table = []
            for i, _ in enumerate(grid.SLEWS):
                row = []
                for j, _ in enumerate(grid.LOADS):
                    per_side = {s: values[f"{key}_a{a}_s{s}_{i}_{j}"] for s in range(len(sides))}
                    pick = slowest(per_side)
                    value = per_side[pick] * 1e9
                    what = f"{key} of {cell_name} {source}->{sink}"
                    row.append(positive(value, what) if key.startswith("t") else nonzero(value, what))
                table.append(row)
            tables[key] = table

        rise_out = cell.output(sink, dict(sides[0], **{source: 1}))
        leak_of = dict((when(state), power * 1e-12) for state, power in leakage)
        energy = {1: [], 2: []}
        for edge in (1, 2):
            after = dict(sides[0], **{source: 1 if edge == 1 else 0})
            out_rises = rise_out if edge == 1 else not rise_out
            for i, slew in enumerate(grid.SLEWS):
                row = []
                for j, load in enumerate(grid.LOADS):
                    ramp, settle, _, _ = timing(slew)
                    window = (ramp + settle) * 1e-9
                    tag = f"a{a}_s0_{i}_{j}"
                    supplied = -vdd * sum(values[f"e_{supply.split('#')[0]}{edge}_{tag}"] for supply in supplies)
                    stored = load * 1e-12 * vdd * vdd if out_rises else 0.0
                    row.append((supplied - leak_of[when(after)] * window - stored) * 1e12)
                energy[edge].append(row)
        i, j = MIDDLE
        charge = {edge: abs(values[f"q{edge}_a{a}_s0_{i}_{j}"]) for edge in (1, 2)}

        first = "rise" if rise_out else "fall"
        second = "fall" if rise_out else "rise"
        result["arcs"].append({
            "from": source, "to": sink, "sense": arc["sense"],
            f"cell_{first}": tables["d1"], f"{first}_transition": tables["t1"],
            f"cell_{second}": tables["d2"], f"{second}_transition": tables["t2"],
            f"{first}_energy": energy[1], f"{second}_energy": energy[2],
        })
        # the input rises at edge 1 and falls at edge 2
        result["capacitance"][source] = {
            "rise": positive(charge[1] / vdd * 1e12, f"rise capacitance of {source}"),
            "fall": positive(charge[2] / vdd * 1e12, f"fall capacitance of {source}"),
        }
    return result


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def lef_area(path):
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words[:1] == ["SIZE"] and len(words) >= 4:
            return float(words[1]) * float(words[3])
    raise CharError(f"{path} gives no SIZE")


def job(arguments):
    cell_name, corner_name, netlist, folder = arguments
    return cell_name, corner_name, characterise(cell_name, corner_name, netlist, folder)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m char.characterise")
    parser.add_argument("--cells", nargs="+", required=True)
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--lef", default="lef")
    parser.add_argument("--runs", default="build/char")
    parser.add_argument("--out", default="build/lib")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    options = parser.parse_args(argv)

    try:
        described = {name: Cell(ROOT, name) for name in options.cells}
        jobs = [(name, corner, f"{options.extracted}/{name}.spice", f"{options.runs}/{name}.{corner}")
                for corner in corners() for name, cell in described.items() if not cell.physical]
        with ProcessPoolExecutor(max_workers=options.jobs) as pool:
            results = {(name, corner): result for name, corner, result in pool.map(job, jobs)}

        Path(options.out).mkdir(parents=True, exist_ok=True)
        for corner_name, corner in corners().items():
            text = liberty.header(corner)
            for name, cell in described.items():
                area = lef_area(f"{options.lef}/{name}.lef")
                ports = read_subckt(f"{options.extracted}/{name}.spice", name)
                if cell.physical:
                    text += liberty.physical_cell(name, area, ports)
                else:
                    text += liberty.cell_text(results[(name, corner_name)], area, ports)
            path = Path(options.out) / f"vudra__{corner_name}.lib"
            path.write_text(text + "}\n")
            print(f"wrote {path}")
    except CharError as error:
        print(f"char: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
