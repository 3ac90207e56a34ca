#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# chain8_count.py    exclusion and carry counts of the chain8 bench
# ----------------------------------------------------------------------------

import bisect
import math
import os
import re
import sys
from pathlib import Path

BITS      = 8
TAG       = "chain8"
DATA      = "chain8.data"
LOG       = "run.log"
TOLERANCE = 0.005

HEADER  = re.compile(rf"^{TAG} schedule operands (\d+) deadline (\S+) stop (\S+)$")
OPERAND = re.compile(rf"^{TAG} operand (\d+) a ([0-9a-f]{{2}}) b ([0-9a-f]{{2}}) ci ([01]) "
                     r"carries ([0-9a-f]{2}) start (\S+) ack (\S+) release (\S+) "
                     r"valid (\S+) spacer (\S+)( latency)?$")


class CountError(Exception):
    pass


# ----------------------------------------------------------------------------
# pairs
# ----------------------------------------------------------------------------

def bus(word, label):
    return [(f"{label}[{bit}]", f"{word}_t_{bit}", f"{word}_f_{bit}") for bit in range(BITS)]


INPUTS  = bus("a", "A") + bus("b", "B") + [("CI", "ci_t", "ci_f")]
LATCHED = bus("la", "la") + bus("lb", "lb") + [("lci", "lci_t", "lci_f")]
PROPAGATE = bus("p", "p")
OUTPUTS = bus("co", "CO")
PAIRS   = INPUTS + LATCHED + PROPAGATE + OUTPUTS


# ----------------------------------------------------------------------------
# inputs
# ----------------------------------------------------------------------------

def numeric(text, what):
    try:
        value = float(text)
    except ValueError:
        raise CountError(f"{what}: {text!r} is no number")
    if not math.isfinite(value):
        raise CountError(f"{what}: {text} is not finite")
    return value


def read_schedule(path):
    """Operands, deadline and stop time echoed by the deck, in ns."""
    if not path.is_file():
        raise CountError(f"{path} is missing")
    head, operands = None, []
    for line in path.read_text(errors="replace").splitlines():
        line = line.strip()
        if line.split(" ", 1)[0] != TAG:
            continue
        found = HEADER.match(line)
        if found:
            if head is not None:
                raise CountError(f"{path.name}: schedule header twice")
            head = found.groups()
            continue
        found = OPERAND.match(line)
        if not found:
            raise CountError(f"{path.name}: unparsed schedule line {line!r}")
        fields = found.groups()
        entry = {"number":  int(fields[0]),
                 "a":       int(fields[1], 16),
                 "b":       int(fields[2], 16),
                 "ci":      int(fields[3]),
                 "carries": [(int(fields[4], 16) >> bit) & 1 for bit in range(BITS)],
                 "latency": fields[10] is not None}
        for key, text in zip(("start", "ack", "release", "valid", "spacer"), fields[5:10]):
            entry[key] = numeric(text, f"{path.name} operand {entry['number']} {key}")
        operands.append(entry)

    if head is None:
        raise CountError(f"{path.name} holds no '{TAG} schedule' line")
    count = int(head[0])
    deadline = numeric(head[1], f"{path.name} deadline")
    stop = numeric(head[2], f"{path.name} stop")
    if [entry["number"] for entry in operands] != list(range(1, count + 1)):
        raise CountError(f"{path.name}: operands {[entry['number'] for entry in operands]}, "
                         f"not 1 to {count} in order")
    if sum(entry["latency"] for entry in operands) != 1:
        raise CountError(f"{path.name}: not exactly one latency operand")
    for entry in operands:
        where = f"{path.name} operand {entry['number']}"
        if not entry["start"] < entry["valid"] < entry["ack"] < entry["spacer"] < entry["release"] <= stop:
            raise CountError(f"{where}: times out of order")
        if entry["valid"] + deadline >= entry["ack"] or entry["spacer"] + deadline >= entry["release"]:
            raise CountError(f"{where}: a deadline falls after the ACK edge that ends it")
    return operands, deadline, stop


def read_data(path, names):
    """Columns of a wrdata file by name, times in ns."""
    if not path.is_file():
        raise CountError(f"{path} is missing")
    lines = path.read_text(errors="replace").rstrip().splitlines()
    if not lines:
        raise CountError(f"{path.name} is empty")
    header = [re.sub(r"^v\((.*)\)$", r"\1", word.lower()) for word in lines[0].split()]
    if not header or header[0] != "time":
        raise CountError(f"{path.name}: the header does not start with time")
    if len(set(header)) != len(header):
        raise CountError(f"{path.name}: a column is named twice")
    missing = [name for name in names if name not in header]
    if missing:
        raise CountError(f"{path.name} has no column {', '.join(missing)}")

    wanted  = [header.index(name) for name in names]
    columns = [[] for _ in names]
    for row, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(header):
            raise CountError(f"{path.name} line {row}: {len(words)} values, not {len(header)}")
        for column, index in zip(columns, wanted):
            column.append(numeric(words[index], f"{path.name} line {row}"))
    data  = dict(zip(names, columns))
    times = data["time"] = [time * 1e9 for time in data["time"]]
    if len(times) < 2:
        raise CountError(f"{path.name} holds fewer than two rows")
    for row, (before, after) in enumerate(zip(times, times[1:]), 3):
        if after <= before:
            raise CountError(f"{path.name} line {row}: time does not increase")
    return data


def supply(data):
    text = os.environ.get("SIGNOFF_VDD")
    if text:
        vdd = numeric(text, "SIGNOFF_VDD")
    else:
        levels = data["vpwr"]
        vdd = levels[0]
        if max(levels) - min(levels) > 0.01 * abs(vdd):
            raise CountError("vpwr is not constant, so it gives no vdd")
    if vdd <= 0:
        raise CountError(f"vdd = {vdd} is not positive")
    return vdd


# ----------------------------------------------------------------------------
# waveform reads
# ----------------------------------------------------------------------------

def level_at(times, values, when):
    if not times[0] <= when <= times[-1]:
        raise CountError(f"{when:.3f} ns lies outside the waveform")
    index = min(bisect.bisect_right(times, when), len(times) - 1)
    t0, t1 = times[index - 1], times[index]
    v0, v1 = values[index - 1], values[index]
    return v0 + (v1 - v0) * (when - t0) / (t1 - t0)


def crossings(times, values, level, start, end, rising):
    """Times in [start, end) where values pass level upward or downward."""
    found = []
    first = max(bisect.bisect_left(times, start) - 1, 0)
    last  = min(bisect.bisect_right(times, end), len(times) - 1)
    for index in range(first, last):
        v0, v1 = values[index], values[index + 1]
        if (v0 <= level < v1) if rising else (v0 >= level > v1):
            t0, t1 = times[index], times[index + 1]
            when = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
            if start <= when < end:
                found.append(when)
    return found


def both_high(times, true, false, level):
    """Start of every maximal interval with both rails above level.

    Between samples the rails are taken as straight lines, so a rail that
    rises through the level ahead of the other falling through it opens an
    interval that no sample lies in."""
    starts = []
    before = False
    for index in range(len(times)):
        now = true[index] > level and false[index] > level
        if index and not before:
            t0, t1 = times[index - 1], times[index]
            ups = [t0 + (level - rail[index - 1]) * (t1 - t0) / (rail[index] - rail[index - 1])
                   for rail in (true, false) if rail[index - 1] <= level < rail[index]]
            downs = [t0 + (level - rail[index - 1]) * (t1 - t0) / (rail[index] - rail[index - 1])
                     for rail in (true, false) if rail[index - 1] > level >= rail[index]]
            if now:
                starts.append(max(ups))
            elif ups and downs and ups[0] < downs[0]:
                starts.append(ups[0])
        elif now and not index:
            starts.append(times[0])
        before = now
    return starts


# ----------------------------------------------------------------------------
# counts
# ----------------------------------------------------------------------------

def last_edge(data, operand, level, rising):
    """Latest crossing of any input rail in the operand's window."""
    start, end = (operand["start"], operand["ack"]) if rising else (operand["ack"], operand["release"])
    edges = []
    for _, true, false in INPUTS:
        for name in (true, false):
            edges += [(when, name) for when in crossings(data["time"], data[name], level, start, end, rising)]
    if not edges:
        raise CountError(f"operand {operand['number']}: no input {'rises' if rising else 'falls'} "
                         f"from {start:g} to {end:g} ns")
    return max(edges)


def input_value(operand, label):
    word, _, bit = label.partition("[")
    value = {"A": operand["a"], "B": operand["b"], "CI": operand["ci"]}[word]
    return (value >> int(bit.rstrip("]"))) & 1 if bit else value


def check_inputs(data, operand, when, level, valid):
    times = data["time"]
    for label, true, false in INPUTS:
        high = [level_at(times, data[name], when) > level for name in (true, false)]
        expected = [bool(input_value(operand, label)), not input_value(operand, label)] if valid else [False, False]
        if high != expected:
            state = "the scheduled value" if valid else "spacer"
            raise CountError(f"operand {operand['number']}: input {label} is not {state} at {when:.3f} ns")


def count(folder, out=sys.stdout):
    """Figures of one run folder as (name, value) pairs."""
    folder = Path(folder)
    operands, deadline, stop = read_schedule(folder / LOG)
    names = ["time"] + [name for _, true, false in PAIRS for name in (true, false)]
    if not os.environ.get("SIGNOFF_VDD"):
        names.append("vpwr")
    data  = read_data(folder / DATA, names)
    times = data["time"]
    if times[-1] < stop - TOLERANCE:
        raise CountError(f"{DATA} ends at {times[-1]:.3f} ns, before the stop at {stop:g} ns")
    vdd  = supply(data)
    half = vdd / 2

    # both rails high
    events = 0
    for label, true, false in PAIRS:
        for when in both_high(times, data[true], data[false], half):
            print(f"both high: {label} at {when:.3f} ns", file=out)
            events += 1

    # carries at the deadlines
    wrong, latency = 0, None
    settle = {"valid": 0.0, "spacer": 0.0}
    for operand in operands:
        which = operand["number"]
        for rising, key in ((True, "valid"), (False, "spacer")):
            when, name = last_edge(data, operand, half, rising)
            if abs(when - operand[key]) > TOLERANCE:
                raise CountError(f"operand {which}: last input {key} edge {name} at {when:.3f} ns, "
                                 f"the schedule says {operand[key]:.3f} ns")
            operand[f"{key}_rail"] = name
            operand[f"{key}_edge"] = when

        for key in ("valid", "spacer"):
            sample = operand[f"{key}_edge"] + deadline
            check_inputs(data, operand, sample, half, key == "valid")
            settle[key] = max(settle[key], last_output_edge(data, operand[f"{key}_edge"], sample, half)
                              - operand[f"{key}_edge"])
            for bit, (label, true, false) in enumerate(OUTPUTS):
                level_t = level_at(times, data[true], sample)
                level_f = level_at(times, data[false], sample)
                if key == "valid":
                    expected = operand["carries"][bit]
                    rail, other = (level_t, level_f) if expected else (level_f, level_t)
                    good = rail > half and other < half
                    state = f"valid {expected}"
                else:
                    good = level_t < half and level_f < half
                    state = "spacer"
                if not good:
                    print(f"wrong: operand {which} {label} not {state} at {sample:.3f} ns "
                          f"(T {level_t:.3f} V, F {level_f:.3f} V)", file=out)
                    wrong += 1

        if operand["latency"]:
            latency = operand

    figures = [("both_high_count", events), ("wrong_count", wrong), ("operand_count", len(operands)),
               ("valid_settle_ns", settle["valid"]), ("spacer_settle_ns", settle["spacer"])]
    return figures + forward(data, latency, half)


def last_output_edge(data, start, end, level):
    """Latest crossing of any carry rail from start to end, or start if none."""
    latest = start
    for _, true, false in OUTPUTS:
        for name in (true, false):
            for rising in (True, False):
                latest = max([latest] + crossings(data["time"], data[name], level, start, end, rising))
    return latest


def forward(data, operand, level):
    """CI to CO[7] and the mean step from CO[0] to CO[7], all carries 1."""
    where = f"latency operand {operand['number']}"
    if operand["carries"] != [1] * BITS:
        raise CountError(f"{where} does not carry through every bit")
    if operand["valid_rail"] != "ci_t":
        raise CountError(f"{where}: the last input to arrive is {operand['valid_rail']}, not CI_T")
    times, start, end = data["time"], operand["valid_edge"], operand["ack"]
    found = {}
    for bit in (0, BITS - 1):
        edges = crossings(times, data[f"co_t_{bit}"], level, start, end, True)
        if not edges:
            raise CountError(f"{where}: CO_T[{bit}] does not rise between CI and ACK")
        found[bit] = edges[0]
    return [("ci_to_co7_ns", found[BITS - 1] - start),
            ("per_bit_ns", (found[BITS - 1] - found[0]) / (BITS - 1))]


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    folder = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR")
    if len(arguments) > 1 or not folder:
        print("usage: chain8_count.py [FOLDER], or SIGNOFF_DIR set", file=sys.stderr)
        return 2
    try:
        figures = count(folder)
    except CountError as error:
        print(f"chain8_count: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
