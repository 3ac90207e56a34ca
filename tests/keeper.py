# ----------------------------------------------------------------------------
# keeper.py    evaluating networks against the keeper at the trip point
# ----------------------------------------------------------------------------

import math
import re
import tomllib
from pathlib import Path

import ngspice

SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
MINIMUM  = 2.0
SWEEP    = 0.001
RESULT   = re.compile(r"^(trip_v|network_(\d+)_(device|keeper))\s*=\s*(\S+)\s*$")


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

def read_description(path, ports, devices):
    path = Path(path)
    if not path.is_file():
        raise KeeperError(f"no keeper description at {path}")
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise KeeperError(f"{path.name}: {error}")

    node, output = data.get("node"), data.get("output")
    if not isinstance(node, str) or not isinstance(output, str):
        raise KeeperError(f"{path.name}: node and output must be named")
    if output not in ports:
        raise KeeperError(f"{path.name}: output {output} is no port")
    inner = {net for device in devices.values() for net in device["nets"]}
    if node in ports or node not in inner:
        raise KeeperError(f"{path.name}: node {node} is no inner net")

    inputs   = [port for port in ports if port not in SUPPLIES and port != output]
    networks = data.get("network")
    if not isinstance(networks, list) or not networks:
        raise KeeperError(f"{path.name}: no [[network]] entries")
    for number, network in enumerate(networks, 1):
        where = f"{path.name} network {number}"
        if not isinstance(network, dict):
            raise KeeperError(f"{where} is not a table")
        unknown = set(network) - {"name", "device", "keeper", "inputs", "held"}
        if unknown:
            raise KeeperError(f"{where}: unknown keys {sorted(unknown)}")
        for key in ("name", "device", "keeper"):
            if not isinstance(network.get(key), str):
                raise KeeperError(f"{where}: {key} missing")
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
        for port, value in list(levels.items()) + [("held", network.get("held"))]:
            if type(value) is not int or value not in (0, 1):
                raise KeeperError(f"{where}: {port} = {value!r}, not 0 or 1")
    return {"node": node, "output": output, "inputs": inputs, "networks": networks}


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


def deck(cell, devices, description):
    node, output = description["node"], description["output"]
    supplies = {port: ("vpwr" if level == "vdd" else "vgnd") for port, level in SUPPLIES.items()}
    lines = [f"* keeper ratios of {cell}",
             "vpwr vpwr 0 {vdd}",
             "vgnd vgnd 0 0",
             "vhigh vhigh 0 {vdd}",
             ".csparam supply = {vdd}",
             ""]

    # output stage alone, swept for its trip point
    stage = {name: device for name, device in devices.items() if device["nets"][1] == node}
    if not stage:
        raise KeeperError(f"{cell}: no device is gated by {node}")
    stage_ports = dict(supplies, **{output: "stage_out"})
    body, _ = copy_lines("stage", stage, stage_ports)
    lines += ["* output stage", f"vstage stage_{node.lower()} 0 0", *body, ""]

    reads   = []
    control = [".control",
               f"dc vstage 0 $&supply {SWEEP}",
               f"meas dc trip when v(stage_out)=v(stage_{node.lower()})",
               'echo "trip_v = $&trip"']

    for number, network in enumerate(description["networks"], 1):
        prefix = f"n{number}"
        nets   = dict(supplies)
        for port, level in network["inputs"].items():
            nets[port] = "vhigh" if level else "vgnd"
        nets[output] = f"{prefix}_out"
        body, probes = copy_lines(prefix, devices, nets,
                                  split=(network["device"], network["keeper"]), node=node)
        lines += [f"* {network['name']}",
                  f"vnode_{prefix} {prefix}_{node.lower()} 0 0",
                  f"vout_{prefix} {prefix}_out 0 " + ("{vdd}" if network["held"] else "0"),
                  *body, ""]
        control += [f"alter vnode_{prefix} dc = $&trip"]
        for part in ("device", "keeper"):
            reads.append((number, part, probes[network[part]]))

    control += ["op"]
    for number, part, probe in reads:
        control += [f"let current = i({probe})",
                    f'echo "network_{number}_{part} = $&current"']
    return "\n".join(lines + control + [".endc", ".end"]) + "\n"


# ----------------------------------------------------------------------------
# results
# ----------------------------------------------------------------------------

def read_results(log, count):
    """Trip point and the current from the node into each probed device."""
    trip, currents = None, {}
    for line in log.splitlines():
        match = RESULT.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group(4))
        except ValueError:
            raise KeeperError(f"'{line.strip()}' holds no number")
        if not math.isfinite(value):
            raise KeeperError(f"'{line.strip()}' is not finite")
        if match.group(1) == "trip_v":
            trip = value
        else:
            currents[(int(match.group(2)), match.group(3))] = value
    if trip is None:
        raise KeeperError("no trip point printed")
    missing = [(number, part) for number in range(1, count + 1) for part in ("device", "keeper")
               if (number, part) not in currents]
    if missing:
        raise KeeperError(f"currents missing for {missing}")
    return trip, currents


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


def weakest(found):
    if not found:
        raise KeeperError("no ratios to judge")
    return min(found, key=lambda entry: (entry[1], entry[0]))


def misses(found, minimum=MINIMUM):
    return [entry for entry in found if not entry[1] >= minimum]


def measure(cell, schematic, description_path, corner, folder):
    ports, devices = read_cell(schematic, cell)
    description    = read_description(description_path, ports, devices)
    text = ngspice.wrap(deck(cell, devices, description), corner, [])
    trip, currents = read_results(ngspice.run(folder, text), len(description["networks"]))
    return trip, ratios(description["networks"], currents)
