#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# block_cdl.py    schematic of a block from its Verilog netlist
# ----------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# Supply pins of a row cell and the block net that feeds each
SUPPLIES = {"VPWR": "VPWR", "VPB": "VPWR", "VGND": "VGND", "VNB": "VGND"}


class NetlistError(Exception):
    pass


# ----------------------------------------------------------------------------
# Verilog reading
# ----------------------------------------------------------------------------

DECLARATION = re.compile(r"^(input|output|wire)\s+(?:\[(\d+):(\d+)\]\s+)?(\w+(?:\s*,\s*\w+)*)$")
INSTANCE    = re.compile(r"^(\w+)\s+(\w+)\s*\((.*)\)$", re.S)
CONNECTION  = re.compile(r"^\.(\w+)\((\w+)(?:\[(\d+)\])?\)$")


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def read_verilog(text):
    """Ports in module order, widths of every signal, and the instances."""
    text = strip_comments(text)
    found = re.search(r"\bmodule\s+(\w+)\s*\(([^)]*)\)\s*;(.*?)\bendmodule\b", text, re.S)
    if not found:
        raise NetlistError("no module ... endmodule")
    name, port_list, body = found.groups()
    ports = [port.strip() for port in port_list.split(",") if port.strip()]

    statements = body.split(";")
    if statements[-1].strip():
        raise NetlistError(f"unread statement: {' '.join(statements[-1].split())}")
    widths, directions, instances = {}, {}, []
    for statement in statements:
        statement = " ".join(statement.split())
        if not statement:
            continue
        declared = DECLARATION.match(statement)
        if declared:
            kind, high, low, names = declared.groups()
            for signal in re.split(r"\s*,\s*", names):
                if signal in widths:
                    raise NetlistError(f"{signal} declared twice")
                widths[signal] = None if high is None else (int(high), int(low))
                directions[signal] = kind
            continue
        placed = INSTANCE.match(statement)
        if not placed:
            raise NetlistError(f"unread statement: {statement}")
        master, instance, connections = placed.groups()
        pins = {}
        for connection in re.split(r"\s*,\s*", connections.strip()):
            joined = CONNECTION.match(connection)
            if not joined:
                raise NetlistError(f"{instance}: unread connection {connection}")
            pin, signal, bit = joined.groups()
            if pin in pins:
                raise NetlistError(f"{instance}: pin {pin} connected twice")
            pins[pin] = (signal, None if bit is None else int(bit))
        instances.append((master, instance, pins))

    for port in ports:
        if directions.get(port) not in ("input", "output"):
            raise NetlistError(f"port {port} has no direction")
    return name, ports, widths, directions, instances


# ----------------------------------------------------------------------------
# Net names
# ----------------------------------------------------------------------------

def bits(widths, signal):
    width = widths[signal]
    if width is None:
        return [None]
    high, low = width
    return list(range(min(high, low), max(high, low) + 1))


def net_name(widths, ports, signal, bit):
    """Port bits keep the brackets of the layout's pin labels; inner bits do not."""
    if signal not in widths:
        raise NetlistError(f"undeclared signal {signal}")
    width = widths[signal]
    if (width is None) != (bit is None):
        raise NetlistError(f"{signal} used with the wrong width")
    if bit is None:
        return signal
    if bit not in bits(widths, signal):
        raise NetlistError(f"{signal}[{bit}] is out of range")
    return f"{signal}[{bit}]" if signal in ports else f"{signal}_{bit}"


def cell_ports(master):
    schematic = ROOT / "cells" / master / f"{master}.cdl"
    if not schematic.is_file():
        raise NetlistError(f"no schematic for {master}: {schematic}")
    for line in schematic.read_text().splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].upper() == ".SUBCKT" and fields[1] == master:
            return fields[2:]
    raise NetlistError(f"no .SUBCKT {master} in {schematic}")


# ----------------------------------------------------------------------------
# CDL writing
# ----------------------------------------------------------------------------

def block_ports(ports, widths, directions):
    inputs  = [port for port in ports if directions[port] == "input"]
    outputs = [port for port in ports if directions[port] == "output"]
    names = []
    for port in inputs:
        names += [net_name(widths, ports, port, bit) for bit in bits(widths, port)]
    names += ["VGND", "VPWR"]
    for port in outputs:
        names += [net_name(widths, ports, port, bit) for bit in bits(widths, port)]
    return names


def write_cdl(verilog_text, source_name, port_ports=cell_ports):
    name, ports, widths, directions, instances = read_verilog(verilog_text)
    names = block_ports(ports, widths, directions)

    lines = [
        f"* written by tools/block_cdl.py from {source_name}",
        f".SUBCKT {name} {' '.join(names)}",
    ]
    for master, instance, pins in instances:
        nodes = []
        for pin in port_ports(master):
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
                continue
            if pin not in pins:
                raise NetlistError(f"{instance}: pin {pin} of {master} is not connected")
            nodes.append(net_name(widths, ports, *pins[pin]))
        unknown = set(pins) - set(port_ports(master))
        if unknown:
            raise NetlistError(f"{instance}: {master} has no pin {sorted(unknown)[0]}")
        lines.append(f"X{instance} {' '.join(nodes)} {master}")
    lines.append(f".ENDS {name}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="write the CDL of a block from its Verilog netlist")
    parser.add_argument("verilog", type=Path)
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args()
    try:
        text = write_cdl(args.verilog.read_text(), args.verilog.name)
    except (NetlistError, OSError) as error:
        sys.exit(f"block_cdl: {error}")
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)


if __name__ == "__main__":
    main()
