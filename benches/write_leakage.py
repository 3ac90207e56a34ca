#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# write_leakage.py    leakage deck of one configuration
# ----------------------------------------------------------------------------

import argparse
import re
import sys
import tomllib
from pathlib import Path

ROOT     = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from char.cells import Cell                                 # noqa: E402
from char.spice import HINT_MAX_AMPS, HINT_OHMS, CharError  # noqa: E402

POWER    = ("VPWR", "VPB")
GROUND   = ("VGND", "VNB")
PREFIX   = "vudra_"
LOW_MAX  = 0.1
HIGH_MIN = 0.9


class LeakageError(Exception):
    pass


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


# ----------------------------------------------------------------------------
# inputs
# ----------------------------------------------------------------------------

def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise LeakageError(f"{shown(path)} is missing")
    except tomllib.TOMLDecodeError as error:
        raise LeakageError(f"{shown(path)}: {error}")


def read_config(path):
    library = read_toml(path).get("library")
    if not isinstance(library, dict) or "cells" not in library or "schematic" not in library:
        raise LeakageError(f"{shown(path)} has no [library] cells and schematic")
    return library["cells"], library["schematic"]


def read_pins(path, cell):
    """Ports in .SUBCKT order and their PININFO directions."""
    if not Path(path).is_file():
        raise LeakageError(f"{cell}: no schematic at {shown(path)}")
    text  = re.sub(r"\n\+", " ", Path(path).read_text())
    ports = directions = None
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            ports = words[2:]
        elif words and words[0].lower() == "*.pininfo" and ports is not None and directions is None:
            directions = dict(word.rsplit(":", 1) for word in words[1:])
    if ports is None:
        raise LeakageError(f"{shown(path)} holds no subcircuit {cell}")
    if directions is None or set(directions) != set(ports):
        raise LeakageError(f"{shown(path)}: the PININFO of {cell} does not name exactly its ports")
    return ports, directions


def read_cell(root, cell):
    try:
        return Cell(root, cell)
    except CharError as error:
        raise LeakageError(f"{cell}: {error}")


def check_pins(cell, directions):
    """The description's pins against the schematic's signal ports."""
    signals = {port: kind for port, kind in directions.items() if port not in POWER + GROUND}
    inputs  = sorted(port for port, kind in signals.items() if kind == "I")
    outputs = sorted(port for port, kind in signals.items() if kind == "O")
    if len(inputs) + len(outputs) != len(signals):
        raise LeakageError(f"{cell.name}: every signal port of the schematic must be an input or an output")
    if inputs != sorted(cell.inputs) or outputs != sorted(cell.outputs):
        raise LeakageError(f"{cell.name}: the description has inputs {sorted(cell.inputs)} and outputs "
                           f"{sorted(cell.outputs)}, the schematic {inputs} and {outputs}")


def entries(cell):
    """Each stable state as its pin levels, and whether a keeper holds it."""
    found = []
    for number, state in enumerate(cell.states(), 1):
        levels = dict(cell.vector(state), **cell.levels(state))
        if any(levels == earlier for earlier, _ in found):
            raise LeakageError(f"{cell.name}: stable state {number} has the pin levels of an earlier one")
        try:
            found.append((levels, cell.held(state)))
        except CharError as error:
            raise LeakageError(f"{cell.name}: {error}")
    return found


# ----------------------------------------------------------------------------
# deck
# ----------------------------------------------------------------------------

def instance_lines(short, number, ports, inputs, outputs, state, held):
    tag   = f"{short}_{number}"
    power = f"pwr_{tag}"
    nets  = []
    for port in ports:
        if port in POWER:
            nets.append(power)
        elif port in GROUND:
            nets.append("vgnd")
        elif port in inputs:
            nets.append("vhigh" if state[port] else "vgnd")
        else:
            nets.append(f"{tag}_{port.lower()}")
    lines = [f"vpwr_{tag} {power} 0 {{vdd}}",
             f"x{tag} {' '.join(nets)} {PREFIX}{short}"]
    if held:
        for port in outputs:
            net = f"{tag}_{port.lower()}"
            rail = power if state[port] else "vgnd"
            lines += [f"vhint_{net} {net} hint_{net} 0",
                      f"rhint_{net} hint_{net} {rail} {HINT_OHMS}"]
    return lines


def control_lines(cell, short, number, outputs, state, held, label):
    tag   = f"{short}_{number}"
    lines = [f"* {cell} state {number}: {label}"]
    for port in outputs:
        test = f"level gt {LOW_MAX}" if state[port] == 0 else f"level lt {HIGH_MIN}"
        lines += [f"let level = v({tag}_{port.lower()}) / supply",
                  f"if {test}",
                  f'  echo "Error: {cell} state {number} settled with {port} at $&level of vdd"',
                  "  quit 1",
                  "end"]
        if held:
            net = f"{tag}_{port.lower()}"
            lines += [f"let hint = abs(i(vhint_{net}))",
                      f"if hint gt {HINT_MAX_AMPS}",
                      f'  echo "Error: {cell} state {number} does not hold {port}; its hint carries $&hint A"',
                      "  quit 1",
                      "end"]
    lines += [f"let leakage = -supply * i(vpwr_{tag}) * 1e12",
              f'echo "{cell} state {number}: {label}"',
              f'echo "{short}_pw = $&leakage"',
              ""]
    return lines


def write(config, root=ROOT):
    cells, pattern = read_config(config)
    root = Path(root)

    described = {}
    for cell in cells:
        if not cell.startswith(PREFIX):
            raise LeakageError(f"{shown(config)}: {cell} is not a {PREFIX} cell")
        described[cell] = read_cell(root, cell)
        _, directions = read_pins(root / pattern.format(cell=cell), cell)
        if not described[cell].physical:
            check_pins(described[cell], directions)

    title = (f"* leakage: written by benches/write_leakage.py from the cell descriptions cells/*/*.char.toml "
             f"for {shown(config)}, do not edit")
    netlist = ["* rails and input levels",
               "vgnd vgnd 0 0",
               "vhigh vhigh 0 {vdd}",
               ".csparam supply = {vdd}",
               ""]
    control = [".control", "op", ""]

    for cell in cells:
        description = described[cell]
        if description.physical:
            netlist += [f"* {cell} is a physical cell and has no stable states", ""]
            continue
        ports, _ = read_pins(root / pattern.format(cell=cell), cell)
        inputs   = description.inputs
        outputs  = list(description.outputs)

        short = cell[len(PREFIX):]
        netlist.append(f"* {cell}")
        for number, (levels, held) in enumerate(entries(description), 1):
            label = ", ".join(f"{port} {levels[port]}" for port in inputs + outputs)
            label += " held" if held else ""
            netlist += instance_lines(short, number, ports, inputs, outputs, levels, held)
            control += control_lines(cell, short, number, outputs, levels, held, label)
        netlist.append("")

    banner = "* " + "-" * 76
    head   = [title, banner, f"* leakage_{Path(config).stem}.sp    leakage of each cell in each state", banner, ""]
    return "\n".join(head + netlist + control + [".endc", ".end"]) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(description="write the leakage deck of one configuration")
    parser.add_argument("config", help="signoff configuration, e.g. signoff/vudra_central.toml")
    parser.add_argument("--root", default=str(ROOT), help="folder holding cells/ and the schematics")
    parser.add_argument("--out", help="deck to write; standard output if left out")
    options = parser.parse_args(arguments)
    try:
        deck = write(options.config, options.root)
    except LeakageError as error:
        print(f"write_leakage: {error}", file=sys.stderr)
        return 1
    if options.out:
        Path(options.out).write_text(deck)
    else:
        sys.stdout.write(deck)
    return 0


if __name__ == "__main__":
    sys.exit(main())
