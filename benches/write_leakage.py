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

from char.spice import HINT_MAX_AMPS, HINT_OHMS  # noqa: E402

STATES   = ROOT / "benches" / "leakage_states.toml"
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


def read_states(path):
    cells = {}
    for entry in read_toml(path).get("cell", []):
        name = entry.get("name")
        if not isinstance(name, str) or not isinstance(entry.get("states"), list):
            raise LeakageError(f"{shown(path)}: a [[cell]] lacks a name or a states list")
        if name in cells:
            raise LeakageError(f"{shown(path)}: {name} is listed twice")
        unknown = set(entry) - {"name", "states", "reason"}
        if unknown:
            raise LeakageError(f"{shown(path)}: {name} has unknown keys {sorted(unknown)}")
        if not entry["states"] and not entry.get("reason"):
            raise LeakageError(f"{shown(path)}: {name} has no states and no reason")
        cells[name] = entry
    if not cells:
        raise LeakageError(f"{shown(path)} lists no cells")
    return cells


def check_state(cell, number, state, inputs, outputs):
    where = f"{cell} state {number}"
    if not isinstance(state, dict):
        raise LeakageError(f"{where} is not a table")
    unknown = set(state) - set(inputs) - set(outputs) - {"held"}
    if unknown:
        raise LeakageError(f"{where} names {sorted(unknown)}, which are no signal ports")
    missing = [port for port in inputs + outputs if port not in state]
    if missing:
        raise LeakageError(f"{where} does not set {missing}")
    for port in inputs + outputs:
        value = state[port]
        if type(value) is not int or value not in (0, 1):
            raise LeakageError(f"{where}: {port} = {value!r}, not 0 or 1")
    if type(state.get("held", False)) is not bool:
        raise LeakageError(f"{where}: held = {state['held']!r}, not true or false")


# ----------------------------------------------------------------------------
# deck
# ----------------------------------------------------------------------------

def instance_lines(short, number, ports, inputs, outputs, state):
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
    if state.get("held"):
        for port in outputs:
            net = f"{tag}_{port.lower()}"
            rail = power if state[port] else "vgnd"
            lines += [f"vhint_{net} {net} hint_{net} 0",
                      f"rhint_{net} hint_{net} {rail} {HINT_OHMS}"]
    return lines


def control_lines(cell, short, number, outputs, state, label):
    tag   = f"{short}_{number}"
    lines = [f"* {cell} state {number}: {label}"]
    for port in outputs:
        test = f"level gt {LOW_MAX}" if state[port] == 0 else f"level lt {HIGH_MIN}"
        lines += [f"let level = v({tag}_{port.lower()}) / supply",
                  f"if {test}",
                  f'  echo "Error: {cell} state {number} settled with {port} at $&level of vdd"',
                  "  quit 1",
                  "end"]
        if state.get("held"):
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


def write(config, states=STATES):
    cells, pattern = read_config(config)
    listed = read_states(states)

    missing = [cell for cell in cells if cell not in listed]
    if missing:
        raise LeakageError(f"{shown(states)} does not list {missing} of {shown(config)}")
    for cell in listed:
        if not cell.startswith(PREFIX):
            raise LeakageError(f"{shown(states)}: {cell} is not a {PREFIX} cell")
        read_pins(ROOT / pattern.format(cell=cell), cell)

    title = (f"* leakage: written by benches/write_leakage.py from {shown(states)} "
             f"for {shown(config)}, do not edit")
    netlist = ["* rails and input levels",
               "vgnd vgnd 0 0",
               "vhigh vhigh 0 {vdd}",
               ".csparam supply = {vdd}",
               ""]
    control = [".control", "op", ""]

    for cell in cells:
        entry = listed[cell]
        if not entry["states"]:
            continue
        ports, directions = read_pins(ROOT / pattern.format(cell=cell), cell)
        signals = [port for port in ports if port not in POWER + GROUND]
        inputs  = [port for port in signals if directions[port] == "I"]
        outputs = [port for port in signals if directions[port] == "O"]
        if not outputs or len(inputs) + len(outputs) != len(signals):
            raise LeakageError(f"{cell}: every signal port must be an input or an output, and one an output")

        short = cell[len(PREFIX):]
        seen  = set()
        netlist.append(f"* {cell}")
        for number, state in enumerate(entry["states"], 1):
            check_state(cell, number, state, inputs, outputs)
            key = tuple(sorted(state.items()))
            if key in seen:
                raise LeakageError(f"{cell} state {number} repeats an earlier state")
            seen.add(key)
            label = ", ".join(f"{port} {state[port]}" for port in inputs + outputs)
            label += " held" if state.get("held") else ""
            netlist += instance_lines(short, number, ports, inputs, outputs, state)
            control += control_lines(cell, short, number, outputs, state, label)
        netlist.append("")

    banner = "* " + "-" * 76
    head   = [title, banner, f"* leakage_{Path(config).stem}.sp    leakage of each cell in each state", banner, ""]
    return "\n".join(head + netlist + control + [".endc", ".end"]) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(description="write the leakage deck of one configuration")
    parser.add_argument("config", help="signoff configuration, e.g. signoff/vudra_central.toml")
    parser.add_argument("--states", default=str(STATES), help="cell and state list")
    parser.add_argument("--out", help="deck to write; standard output if left out")
    options = parser.parse_args(arguments)
    try:
        deck = write(options.config, options.states)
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
