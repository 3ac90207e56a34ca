# ----------------------------------------------------------------------------
# dualrail.py    netlist reader and structure checks of dual-rail gates
# ----------------------------------------------------------------------------

import math
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

KIT_PREFIX    = "sky130_fd_pr__"
PULL_UP_MODEL = "sky130_fd_pr__pfet_01v8_hvt"
LONG_NM       = 1000
SUPPLIES      = ("VPWR", "VGND")


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name:   str
    drain:  str
    gate:   str
    source: str
    body:   str
    model:  str
    w_nm:   int
    l_nm:   int

    @property
    def kind(self):
        return "p" if "pfet" in self.model else "n"

    @property
    def ends(self):
        return frozenset((self.drain, self.source))

    def other(self, net):
        return self.source if net == self.drain else self.drain

    def nets(self):
        return (self.drain, self.gate, self.source)


@dataclass
class Netlist:
    cell:    str
    ports:   list
    devices: list

    def on(self, net):
        return [device for device in self.devices if net in device.nets()]


def um(nm):
    return f"{nm / 1000:.3f}"


# ----------------------------------------------------------------------------
# reader
# ----------------------------------------------------------------------------

def _size_nm(text, name, where):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value) or value <= 0:
        raise NetlistError(f"{where}: {name}={text} is not a positive size in um")
    nm = round(value * 1000)
    if abs(value * 1000 - nm) > 1e-6:
        raise NetlistError(f"{where}: {name}={text} is not a whole nanometre")
    return nm


def _device(fields, where):
    positional = [field for field in fields if "=" not in field]
    values = dict(field.split("=", 1) for field in fields if "=" in field)
    if len(positional) != 6 or fields[:6] != positional:
        raise NetlistError(f"{where}: expected name, drain, gate, source, body, model, w= and l=")
    name, drain, gate, source, body, model = positional
    if not model.startswith(KIT_PREFIX) or not ("nfet" in model or "pfet" in model):
        raise NetlistError(f"{where}: '{model}' is not a transistor of the kit")
    for key in ("w", "l"):
        if key not in values:
            raise NetlistError(f"{where}: {name} has no {key}=")
    return Device(name, drain, gate, source, body, model,
                  _size_nm(values["w"], "w", where), _size_nm(values["l"], "l", where))


def _lines(path):
    joined = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if line.startswith("+"):
            if not joined:
                raise NetlistError(f"{path.name} line {number}: continuation without a line before it")
            joined[-1][1] += " " + line[1:]
        else:
            joined.append([number, line])
    return joined


def read_netlist(path):
    path = Path(path)
    cell, ports, devices, ended = None, [], [], False

    for number, line in _lines(path):
        where = f"{path.name} line {number}"
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        key = fields[0].lower()
        if ended:
            raise NetlistError(f"{where}: '{line}' after .ENDS")

        if key == ".subckt":
            if cell is not None:
                raise NetlistError(f"{where}: a second .SUBCKT")
            if len(fields) < 2:
                raise NetlistError(f"{where}: .SUBCKT without a name")
            cell, ports = fields[1], fields[2:]
        elif key == ".ends":
            if cell is None:
                raise NetlistError(f"{where}: .ENDS without .SUBCKT")
            if len(fields) > 1 and fields[1] != cell:
                raise NetlistError(f"{where}: .ENDS {fields[1]} closes {cell}")
            ended = True
        elif key.startswith("x"):
            if cell is None:
                raise NetlistError(f"{where}: device outside a .SUBCKT")
            device = _device(fields, where)
            if any(other.name == device.name for other in devices):
                raise NetlistError(f"{where}: device {device.name} given twice")
            devices.append(device)
        else:
            raise NetlistError(f"{where}: cannot read '{line}'")

    if cell is None:
        raise NetlistError(f"{path.name}: no .SUBCKT")
    if not ended:
        raise NetlistError(f"{path.name}: {cell} has no .ENDS")
    if not devices:
        raise NetlistError(f"{path.name}: {cell} holds no devices")
    return Netlist(cell, ports, devices)


# ----------------------------------------------------------------------------
# device sizes
# ----------------------------------------------------------------------------

def unlisted_sizes(netlist, table):
    if not table:
        raise ValueError("the device table is empty")
    listed = {(row["model"], round(row["w_um"] * 1000), round(row["l_um"] * 1000)) for row in table}
    return [f"{device.name} {device.model} W {um(device.w_nm)} L {um(device.l_nm)} um"
            for device in netlist.devices
            if (device.model, device.w_nm, device.l_nm) not in listed]


# ----------------------------------------------------------------------------
# structure of one output rail
# ----------------------------------------------------------------------------

def _named(nets):
    return ", ".join(sorted(nets))


def _private(netlist, net, members):
    return {device.name for device in netlist.on(net)} == {device.name for device in members}


def _chains(netlist, node, depth):
    inner_forbidden = {*SUPPLIES, node, *netlist.ports}
    found = []

    def walk(net, path, seen):
        for device in netlist.devices:
            if device.model != PULL_UP_MODEL or device in path or net not in device.ends:
                continue
            after = device.other(net)
            if after == node:
                found.append(path + [device])
            elif after not in seen and after not in inner_forbidden and len(path) + 1 < depth:
                walk(after, path + [device], seen | {after})

    walk("VPWR", [], {"VPWR"})
    return found


def _inner_nets(chain):
    nets, net = [], "VPWR"
    for device in chain[:-1]:
        net = device.other(net)
        nets.append(net)
    return nets


def check_pull_up(netlist, inputs, node):
    part = f"spacer-sensing pull-up of {node}"
    chains = _chains(netlist, node, len(inputs) + 1)
    if not chains:
        return [f"{part}: no {PULL_UP_MODEL} chain from VPWR to {node}"]

    matching = [chain for chain in chains if Counter(d.gate for d in chain) == Counter(inputs)]
    if not matching:
        seen = "; ".join(" ".join(device.gate for device in chain) for chain in chains)
        return [f"{part}: no {PULL_UP_MODEL} chain from VPWR to {node} is gated by "
                f"{_named(inputs)} once each (found {seen})"]

    problems = []
    for chain in matching:
        shared = [net for net, pair in zip(_inner_nets(chain), zip(chain, chain[1:]))
                  if not _private(netlist, net, pair)]
        if not shared:
            return []
        problems.append(f"{part}: inner net {_named(shared)} of the chain also reaches other devices")
    return problems[:1]


def check_hold_valid(netlist, inputs, output, node):
    part = f"hold-valid keeper of {node}"
    keepers = [device for device in netlist.devices
               if device.kind == "n" and device.gate == output and node in device.ends
               and device.other(node) not in (*SUPPLIES, node)]
    long = [device for device in keepers if device.l_nm >= LONG_NM]
    if not long:
        short = "".join(f" ({device.name} has L {um(device.l_nm)} um)" for device in keepers)
        return [f"{part}: no nfet of L >= {um(LONG_NM)} um gated by {output} from {node} "
                f"to a foot net{short}"]

    problems = []
    for keeper in long:
        foot = keeper.other(node)
        feet = [device for device in netlist.devices if device.ends == {foot, "VGND"}]
        gates = Counter(device.gate for device in feet if device.kind == "n")
        if gates == Counter(inputs) and all(device.kind == "n" for device in feet):
            return []
        problems.append(f"{part}: foot {foot} reaches VGND through nfets gated by "
                        f"{_named(gates.elements()) or 'nothing'}, not by {_named(inputs)} once each")
    return problems[:1]


def check_hold_spacer(netlist, output, node):
    keepers = [device for device in netlist.devices
               if device.kind == "p" and device.gate == output and device.ends == {"VPWR", node}]
    if any(device.l_nm >= LONG_NM for device in keepers):
        return []
    short = "".join(f" ({device.name} has L {um(device.l_nm)} um)" for device in keepers)
    return [f"hold-spacer keeper of {node}: no pfet of L >= {um(LONG_NM)} um gated by {output} "
            f"from VPWR to {node}{short}"]


def check_output(netlist, output, node):
    part = f"output stage of {output}"
    problems = []
    if not any(device.kind == "n" and device.gate == node and device.ends == {output, "VGND"}
               for device in netlist.devices):
        problems.append(f"{part}: no nfet gated by {node} from {output} to VGND")

    pfets = [device for device in netlist.devices if device.kind == "p" and device.gate == node]
    forbidden = {*SUPPLIES, node, output, *netlist.ports}
    stacked = False
    for upper in pfets:
        middle = upper.other("VPWR") if "VPWR" in upper.ends else None
        if middle is None or middle in forbidden:
            continue
        for lower in pfets:
            if lower is not upper and lower.ends == {middle, output} and _private(netlist, middle, (upper, lower)):
                stacked = True
    if not stacked:
        problems.append(f"{part}: no two pfets gated by {node} in series from VPWR to {output}")

    for device in pfets:
        if device.ends == {"VPWR", output}:
            problems.append(f"{part}: {device.name} joins VPWR to {output} in one pfet, not a stack")
    return problems


def check_rail(netlist, inputs, output, node):
    return [*check_pull_up(netlist, inputs, node),
            *check_hold_valid(netlist, inputs, output, node),
            *check_hold_spacer(netlist, output, node),
            *check_output(netlist, output, node)]


# ----------------------------------------------------------------------------
# whole gate
# ----------------------------------------------------------------------------

def check_gate(netlist, inputs, rails):
    """rails maps every output rail to its inverting node"""
    inputs = list(inputs)
    if not inputs or len(set(inputs)) != len(inputs):
        raise ValueError(f"input rails {inputs} must be given, each once")
    if not rails:
        raise ValueError("no output rails given")
    nodes = list(rails.values())
    if len(set(nodes)) != len(nodes):
        raise ValueError(f"output rails share a node: {rails}")

    problems = [f"{net} is no port of {netlist.cell}"
                for net in (*inputs, *rails, *SUPPLIES) if net not in netlist.ports]
    problems += [f"node {node} is a port of {netlist.cell}" for node in nodes if node in netlist.ports]
    for output, node in rails.items():
        problems += check_rail(netlist, inputs, output, node)
    return problems
