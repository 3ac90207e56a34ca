# ----------------------------------------------------------------------------
# keeper.py    evaluating networks against the keeper at the trip point
# ----------------------------------------------------------------------------

import math
import re
import tomllib
from pathlib import Path

import ngspice
from char.spice import HINT_MAX_AMPS, HINT_OHMS

SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
RAILS    = {port: ("vpwr" if level == "vdd" else "vgnd") for port, level in SUPPLIES.items()}
MINIMUM  = 2.0
SWEEP    = 0.001
RESULT   = re.compile(r"^(node_(\d+)_trip|network_(\d+)_(device|keeper|hint_\w+))\s*=\s*(\S+)\s*$")


class KeeperError(Exception):
    pass


# ----------------------------------------------------------------------------
# schematic
# ----------------------------------------------------------------------------

def read_cell(path, cell):
    """Ports and devices of one subcircuit, continuation lines joined."""
    path = Path(path)
    if not path.is_file():
        raise KeeperError(f"no schematic at {path}")
    lines = re.sub(r"\n\+", " ", path.read_text()).splitlines()
    ports, devices, inside = None, {}, False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            ports, inside = words[2:], True
        elif keyword == ".ends" and inside:
            break
        elif inside:
            if not keyword.startswith("x") or len(words) < 6:
                raise KeeperError(f"{path.name}: cannot read device line '{line.strip()}'")
            devices[words[0]] = {"nets":  words[1:5],
                                 "model": words[5],
                                 "sizes": words[6:]}
    if ports is None:
        raise KeeperError(f"{path.name} holds no subcircuit {cell}")
    return ports, devices


# ----------------------------------------------------------------------------
# description
# ----------------------------------------------------------------------------

def read_nodes(name, entries, ports, devices):
    """Each held node with the output its stage drives."""
    if not isinstance(entries, list) or not entries:
        raise KeeperError(f"{name}: no [[node]] entries")
    inner = {net for device in devices.values() for net in device["nets"]} - set(ports)
    nodes = {}
    for number, entry in enumerate(entries, 1):
        where = f"{name} node {number}"
        if not isinstance(entry, dict):
            raise KeeperError(f"{where} is not a table")
        unknown = set(entry) - {"name", "output"}
        if unknown:
            raise KeeperError(f"{where}: unknown keys {sorted(unknown)}")
        for key in ("name", "output"):
            if not isinstance(entry.get(key), str):
                raise KeeperError(f"{where}: {key} missing")
        node, output = entry["name"], entry["output"]
        if node in ports:
            raise KeeperError(f"{where}: node {node} is a port, not an inner net")
        if node not in inner:
            raise KeeperError(f"{where}: node {node} is no net of the cell")
        if node in nodes:
            raise KeeperError(f"{where}: node {node} is named twice")
        if output not in ports:
            raise KeeperError(f"{where}: output {output} is no port")
        if output in nodes.values():
            raise KeeperError(f"{where}: output {output} is named for two nodes")
        driven = {net for device in devices.values() if device["nets"][1] == node
                  for net in (device["nets"][0], device["nets"][2])}
        if output not in driven:
            raise KeeperError(f"{where}: output {output} is not driven by a device gated by {node}")
        nodes[node] = output
    return nodes


def read_description(path, ports, devices):
    path = Path(path)
    if not path.is_file():
        raise KeeperError(f"no keeper description at {path}")
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise KeeperError(f"{path.name}: {error}")

    unknown = set(data) - {"node", "network"}
    if unknown:
        raise KeeperError(f"{path.name}: unknown keys {sorted(unknown)}")
    nodes  = read_nodes(path.name, data.get("node"), ports, devices)
    inputs = [port for port in ports if port not in SUPPLIES and port not in nodes.values()]

    networks = data.get("network")
    if not isinstance(networks, list) or not networks:
        raise KeeperError(f"{path.name}: no [[network]] entries")
    names = set()
    for number, network in enumerate(networks, 1):
        where = f"{path.name} network {number}"
        if not isinstance(network, dict):
            raise KeeperError(f"{where} is not a table")
        unknown = set(network) - {"name", "node", "device", "keeper", "inputs", "held", "other_outputs"}
        if unknown:
            raise KeeperError(f"{where}: unknown keys {sorted(unknown)}")
        for key in ("name", "node", "device", "keeper"):
            if not isinstance(network.get(key), str):
                raise KeeperError(f"{where}: {key} missing")
        if network["name"] in names:
            raise KeeperError(f"{where}: name {network['name']} is used twice")
        names.add(network["name"])
        node = network["node"]
        if node not in nodes:
            raise KeeperError(f"{where}: node {node} is not among the [[node]] entries")
        for key in ("device", "keeper"):
            name = network[key]
            if name not in devices:
                raise KeeperError(f"{where}: {key} {name} is no device of the cell")
            drain, gate, source, _ = devices[name]["nets"]
            if node not in (drain, source):
                raise KeeperError(f"{where}: {key} {name} has no drain or source on {node}")
        if network["device"] == network["keeper"]:
            raise KeeperError(f"{where}: {network['device']} is named as both network and keeper")
        levels = network.get("inputs")
        if not isinstance(levels, dict) or set(levels) != set(inputs):
            raise KeeperError(f"{where}: inputs must set exactly {inputs}")
        others = network.setdefault("other_outputs", {})
        outputs = [output for held_node, output in nodes.items() if held_node != node]
        if not isinstance(others, dict) or set(others) != set(outputs):
            raise KeeperError(f"{where}: other_outputs must set exactly {outputs}")
        settings = list(levels.items()) + list(others.items()) + [("held", network.get("held"))]
        for port, value in settings:
            if type(value) is not int or value not in (0, 1):
                raise KeeperError(f"{where}: {port} = {value!r}, not 0 or 1")
    return {"nodes": nodes, "inputs": inputs, "networks": networks}


# ----------------------------------------------------------------------------
# deck
# ----------------------------------------------------------------------------

def copy_lines(prefix, devices, nets_of_ports, split=(), node=None):
    """Flattened devices; each device in split meets the node through a 0 V source."""
    lines, probes = [], {}
    for name, device in devices.items():
        nets = []
        for net in device["nets"]:
            outer = nets_of_ports.get(net, f"{prefix}_{net.lower()}")
            if name in split and net == node:
                outer = f"{prefix}_{net.lower()}_{name.lower()}"
                probes[name] = f"v{prefix}_{name.lower()}"
                lines.append(f"{probes[name]} {prefix}_{net.lower()} {outer} 0")
            nets.append(outer)
        lines.append(f"{name}_{prefix} {' '.join(nets)} {device['model']} {' '.join(device['sizes'])}")
    return lines, probes


def stage_deck(cell, devices, description):
    """Output stage of each node alone, swept for its trip point."""
    lines = [f"* trip points of {cell}",
             "vpwr vpwr 0 {vdd}",
             "vgnd vgnd 0 0",
             ".csparam supply = {vdd}",
             ""]
    control = [".control"]
    for index, (node, output) in enumerate(description["nodes"].items(), 1):
        prefix = f"stage{index}"
        stage  = {name: device for name, device in devices.items() if device["nets"][1] == node}
        if not stage:
            raise KeeperError(f"{cell}: no device is gated by {node}")
        body, _ = copy_lines(prefix, stage, dict(RAILS, **{output: f"{prefix}_out"}))
        lines += [f"* output stage of {node}", f"v{prefix} {prefix}_{node.lower()} 0 0", *body, ""]
        control += [f"dc v{prefix} 0 $&supply {SWEEP}",
                    f"meas dc trip when v({prefix}_out)=v({prefix}_{node.lower()})",
                    f'echo "node_{index}_trip = $&trip"']
    return "\n".join(lines + control + [".endc", ".end"]) + "\n"


def network_deck(cell, devices, description, trips):
    """Every network in a copy of its own, its node held at the trip point."""
    lines = [f"* keeper ratios of {cell}",
             "vpwr vpwr 0 {vdd}",
             "vgnd vgnd 0 0",
             "vhigh vhigh 0 {vdd}",
             ""]
    control = [".control", "op"]
    nodes   = list(description["nodes"])
    for number, network in enumerate(description["networks"], 1):
        prefix, node = f"n{number}", network["node"]
        nets = dict(RAILS)
        for port, level in network["inputs"].items():
            nets[port] = "vhigh" if level else "vgnd"
        nets[description["nodes"][node]] = f"{prefix}_out"
        body, probes = copy_lines(prefix, devices, nets,
                                  split=(network["device"], network["keeper"]), node=node)
        trip = trips[nodes.index(node) + 1]
        lines += [f"* {network['name']}",
                  f"vnode_{prefix} {prefix}_{node.lower()} 0 {trip!r}",
                  f"vout_{prefix} {prefix}_out 0 " + ("{vdd}" if network["held"] else "0")]
        reads = [(part, probes[network[part]]) for part in ("device", "keeper")]
        for port, level in network["other_outputs"].items():
            net = f"{prefix}_{port.lower()}"
            lines += [f"vhint_{net} {net} hint_{net} 0",
                      f"rhint_{net} hint_{net} {'vpwr' if level else 'vgnd'} {HINT_OHMS}"]
            reads.append((f"hint_{port}", f"vhint_{net}"))
        lines += [*body, ""]
        for part, probe in reads:
            control += [f"let current = i({probe})",
                        f'echo "network_{number}_{part} = $&current"']
    return "\n".join(lines + control + [".endc", ".end"]) + "\n"


# ----------------------------------------------------------------------------
# results
# ----------------------------------------------------------------------------

def read_figures(log):
    """Trip points by node number and currents by network number and part."""
    trips, currents = {}, {}
    for line in log.splitlines():
        match = RESULT.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group(5))
        except ValueError:
            raise KeeperError(f"'{line.strip()}' holds no number")
        if not math.isfinite(value):
            raise KeeperError(f"'{line.strip()}' is not finite")
        if match.group(2):
            trips[int(match.group(2))] = value
        else:
            currents[(int(match.group(3)), match.group(4))] = value
    return trips, currents


def read_trips(log, count):
    trips, _ = read_figures(log)
    missing = [index for index in range(1, count + 1) if index not in trips]
    if missing:
        raise KeeperError(f"no trip point printed for nodes {missing}")
    return trips


def expected(description):
    """Every current the network deck prints, by network number and part."""
    return [(number, part) for number, network in enumerate(description["networks"], 1)
            for part in ["device", "keeper", *(f"hint_{port}" for port in network["other_outputs"])]]


def read_currents(log, parts):
    """Current from the node into each probed device, and through each hint."""
    _, currents = read_figures(log)
    missing = [part for part in parts if part not in currents]
    if missing:
        raise KeeperError(f"currents missing for {missing}")
    return currents


def ratios(networks, currents):
    """Network current over opposing keeper current, with the senses checked.

    Held high means the node sits low, so the network must drive current into
    the node and the keeper draws it out; held low is the reverse."""
    found = []
    for number, network in enumerate(networks, 1):
        drive  = currents[(number, "device")]
        keeper = currents[(number, "keeper")]
        sense  = -1 if network["held"] else 1
        if sense * drive <= 0:
            raise KeeperError(f"{network['name']}: {network['device']} does not drive the node "
                              f"({drive:.3e} A out of the node)")
        if sense * keeper >= 0:
            found.append((network["name"], math.inf, drive, keeper))
        else:
            found.append((network["name"], abs(drive) / abs(keeper), drive, keeper))
    return found


def check_hints(networks, currents):
    """Other outputs must sit at their levels without the hint's help."""
    for number, network in enumerate(networks, 1):
        for port, level in network["other_outputs"].items():
            current = currents[(number, f"hint_{port}")]
            if not abs(current) <= HINT_MAX_AMPS:
                raise KeeperError(f"{network['name']}: the cell does not hold {port} at {level}, "
                                  f"its hint carries {abs(current):.3e} A")


def weakest(found):
    if not found:
        raise KeeperError("no ratios to judge")
    return min(found, key=lambda entry: (entry[1], entry[0]))


def misses(found, minimum=MINIMUM):
    return [entry for entry in found if not entry[1] >= minimum]


def measure(cell, schematic, description_path, corner, folder):
    """Trip point of each node by name, and the ratio of each network."""
    ports, devices = read_cell(schematic, cell)
    description    = read_description(description_path, ports, devices)
    nodes = list(description["nodes"])

    # The sweep runs apart from the networks because ngspice solves every
    # copy at every point of it, which took 100 s for vudra_drprop_1.
    text  = ngspice.wrap(stage_deck(cell, devices, description), corner, [])
    trips = read_trips(ngspice.run(folder, text, "stages"), len(nodes))

    text     = ngspice.wrap(network_deck(cell, devices, description, trips), corner, [])
    currents = read_currents(ngspice.run(folder, text, "networks"), expected(description))
    check_hints(description["networks"], currents)
    return ({node: trips[index] for index, node in enumerate(nodes, 1)},
            ratios(description["networks"], currents))
