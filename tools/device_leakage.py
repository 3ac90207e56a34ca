#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# device_leakage.py    off-state leakage of every device-table entry
# ----------------------------------------------------------------------------

import argparse
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT     = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "tests")]

import ngspice  # noqa: E402
import tables   # noqa: E402

DEVICES  = tables.DEVICES
RUNS     = ROOT / "build" / "device_leakage"
WORKERS  = 2


class LeakageError(Exception):
    pass


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


# ----------------------------------------------------------------------------
# inputs
# ----------------------------------------------------------------------------

def read_devices(path=DEVICES):
    try:
        devices = tables.read_devices(path)
    except FileNotFoundError:
        raise LeakageError(f"{shown(path)} is missing")
    except ValueError as error:
        raise LeakageError(str(error))
    if not devices:
        raise LeakageError(f"{shown(path)} lists no devices")
    for device in devices:
        polarity(device["model"])
    return devices


def read_corners(path=ngspice.LIMITS):
    try:
        with open(path, "rb") as handle:
            corners = tomllib.load(handle).get("corner", [])
    except FileNotFoundError:
        raise LeakageError(f"{shown(path)} is missing")
    except tomllib.TOMLDecodeError as error:
        raise LeakageError(f"{shown(path)}: {error}")
    names = [corner.get("name") for corner in corners]
    if not names or not all(isinstance(name, str) for name in names):
        raise LeakageError(f"{shown(path)} has no named [[corner]] tables")
    return names


def polarity(model):
    kinds = [kind for kind in ("nfet", "pfet") if kind in model]
    if len(kinds) != 1:
        raise LeakageError(f"{model} is neither an nfet nor a pfet")
    return kinds[0]


# ----------------------------------------------------------------------------
# deck
# ----------------------------------------------------------------------------

# Each device has its own 0 V sources at source and body, placed so that the
# leakage from the vdd side to the ground side reads positive for both kinds.
def device_lines(number, device):
    size  = f"{device['model']} w={device['w_um']:g} l={device['l_um']:g}"
    source, body = f"s{number}", f"b{number}"
    if polarity(device["model"]) == "pfet":
        return [f"x{number} 0 vdd {source} {body} {size}",
                f"vchannel{number} vdd {source} 0",
                f"vbody{number} vdd {body} 0"]
    return [f"x{number} vdd 0 {source} {body} {size}",
            f"vchannel{number} {source} 0 0",
            f"vbody{number} {body} 0 0"]


def deck(corner, devices):
    netlist = [f"* device leakage at {corner}: written by tools/device_leakage.py",
               ngspice.header(corner).rstrip(),
               "",
               "vdd vdd 0 {vdd}"]
    control = [".control", "op"]
    for number, device in enumerate(devices):
        netlist += device_lines(number, device)
        control += [f"let body_{number} = i(vbody{number}) * 1e12",
                    f"let channel_{number} = i(vchannel{number}) * 1e12",
                    f"print body_{number} channel_{number}"]
    return "\n".join(netlist + control + [".endc", ".end"]) + "\n"


# ----------------------------------------------------------------------------
# run and parse
# ----------------------------------------------------------------------------

def currents(log, count):
    found = {}
    for name, value in ngspice.figures(log):
        if name in found:
            raise LeakageError(f"figure {name} printed twice")
        found[name] = value

    result = []
    for number in range(count):
        names = (f"body_{number}", f"channel_{number}")
        missing = [name for name in names if name not in found]
        if missing:
            raise LeakageError(f"no figure {', '.join(missing)} printed")
        result.append({"body": found[names[0]], "channel": found[names[1]]})
    extra = set(found) - {f"{kind}_{number}" for number in range(count) for kind in ("body", "channel")}
    if extra:
        raise LeakageError(f"unexpected figures {sorted(extra)} printed")
    return result


def measure(corner, devices, folder):
    try:
        log = ngspice.run(Path(folder) / corner, deck(corner, devices), name="devices")
    except FileNotFoundError as error:
        raise LeakageError(f"cannot start ngspice: {error}")
    return currents(log, len(devices))


def measure_all(corners, devices, folder):
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {corner: pool.submit(measure, corner, devices, folder) for corner in corners}
        return {corner: future.result() for corner, future in futures.items()}


# ----------------------------------------------------------------------------
# table
# ----------------------------------------------------------------------------

def table(devices, corners, results, source=DEVICES):
    processes = {corner: ngspice.CORNERS[corner]["process"] for corner in corners}
    heading   = ["Model", "W (um)", "L (um)"]
    for corner in corners:
        heading += [f"{processes[corner]} body", f"{processes[corner]} channel"]

    rows = []
    for number, device in enumerate(devices):
        row = [device["model"], f"{device['w_um']:.2f}", f"{device['l_um']:.2f}"]
        for corner in corners:
            measured = results[corner][number]
            row += [f"{measured['body']:.3g}", f"{measured['channel']:.3g}"]
        rows.append(row)

    widths = [max(len(row[column]) for row in [heading] + rows) for column in range(len(heading))]
    border = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    named = " and ".join(f"{corner} ({processes[corner]})" for corner in corners)
    text  = [f".. Written by tools/device_leakage.py from {shown(source)}; do not edit.",
             "",
             "Device leakage",
             "==============",
             "",
             "Every device is biased off with full drain voltage, a pfet with gate, source",
             "and body at vdd and drain at 0 V, and an nfet with gate, source and body at",
             "0 V and drain at vdd. The body columns give the drain-to-body current",
             "measured at the body terminal, which for a pfet is gate-induced drain",
             "leakage, and the channel columns give the current measured at the source",
             f"terminal, in pA at {named}.",
             "",
             border, line(heading), border]
    text += [line(row) for row in rows]
    text += [border]
    return "\n".join(text) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(description="write the off-state leakage table of the device table")
    parser.add_argument("--devices", default=str(DEVICES), help="device table")
    parser.add_argument("--runs", default=str(RUNS), help="folder for the ngspice decks and logs")
    parser.add_argument("--out", help="table to write; standard output if left out")
    options = parser.parse_args(arguments)
    try:
        devices = read_devices(options.devices)
        corners = read_corners()
        results = measure_all(corners, devices, options.runs)
        text    = table(devices, corners, results, options.devices)
    except (LeakageError, ngspice.SpiceError) as error:
        print(f"device_leakage: {error}", file=sys.stderr)
        return 1
    if options.out:
        Path(options.out).parent.mkdir(parents=True, exist_ok=True)
        Path(options.out).write_text(text)
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
