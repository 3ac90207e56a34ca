#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# write_chain8.py    operand deck of the eight-bit carry chain
# ----------------------------------------------------------------------------

import argparse
import random
import sys
from pathlib import Path

BITS     = 8
SEED     = 8
SKEW_MAX = 2.0
RAMP     = 0.2
STEP     = 0.2
LOAD     = "5f"
DATA     = "chain8.data"
TAG      = "chain8"

# times in ns from the start of the run
RESET_UP = 2.0
FIRST    = 5.0

# times in ns from the start of each operand
PERIOD   = 50.0
ACK_UP   = 23.0
RETURN   = 25.0
ACK_DOWN = 48.0
DEADLINE = 20.0

# A, B, CI and the longest carry run of each operand. The all-propagate
# operand with CI last gives the forward latency.
OPERANDS = [
    (0x00, 0x00, 0),    # 0
    (0x55, 0xAA, 0),    # 0, CO false through all eight bits
    (0x10, 0x10, 0),    # 1
    (0x06, 0x02, 0),    # 2
    (0x07, 0x00, 1),    # 3
    (0x78, 0x08, 0),    # 4
    (0x1F, 0x01, 0),    # 5
    (0xFC, 0x04, 0),    # 6
    (0x7F, 0x00, 1),    # 7
    (0xFF, 0x00, 1),    # 8, CI last
    (0x00, 0xFF, 1),    # 8
    (0xFF, 0x01, 0),    # 8
    (0x5A, 0x3C, 1),    # 3
    (0xAA, 0x55, 1),    # 8
    (0xFF, 0xFF, 1),    # 1 in every bit
    (0x80, 0x80, 0),    # 1
]
LATENCY  = 9


class ChainError(Exception):
    pass


# ----------------------------------------------------------------------------
# operands
# ----------------------------------------------------------------------------

def carries(a, b, ci):
    """Carry out of each bit, least significant first."""
    found, carry = [], ci
    for bit in range(BITS):
        x, y  = (a >> bit) & 1, (b >> bit) & 1
        carry = (x & y) | (x & carry) | (y & carry)
        found.append(carry)
    return found


def pairs():
    """Input pairs in the order their skews are drawn."""
    return [("a", bit) for bit in range(BITS)] + [("b", bit) for bit in range(BITS)] + [("ci", None)]


def rail(pair, operand):
    """The rail of an input pair that goes high for one operand."""
    word, bit = pair
    value = dict(zip(("a", "b", "ci"), operand))[word]
    if bit is None:
        return f"{word}_{'t' if value else 'f'}"
    return f"{word}_{'t' if (value >> bit) & 1 else 'f'}_{bit}"


def schedule(operands=OPERANDS, latency=LATENCY, seed=SEED):
    """Rail edges, ACK edges and expected carries of every operand, in ns."""
    for a, b, ci in operands:
        if not (0 <= a < 1 << BITS and 0 <= b < 1 << BITS and ci in (0, 1)):
            raise ChainError(f"operand {a:#x} + {b:#x} + {ci} is out of range")
    generator = random.Random(seed)
    entries = []
    for number, operand in enumerate(operands):
        start = FIRST + number * PERIOD
        rises, falls = {}, {}
        for pair in pairs():
            name = rail(pair, operand)
            rises[name] = start + round(generator.uniform(0, SKEW_MAX), 3)
            falls[name] = start + RETURN + round(generator.uniform(0, SKEW_MAX), 3)

        # CI is moved to the end of the skew range, after every other rail
        if number == latency:
            ci = rail(pairs()[-1], operand)
            rises[ci] = start + SKEW_MAX
            if any(time >= rises[ci] for name, time in rises.items() if name != ci):
                raise ChainError(f"operand {number + 1}: CI is not the last input to arrive")

        entries.append({"number":  number + 1,
                        "operand": operand,
                        "carries": carries(*operand),
                        "start":   start,
                        "ack":     start + ACK_UP,
                        "release": start + ACK_DOWN,
                        "rises":   rises,
                        "falls":   falls,
                        "valid":   max(rises.values()) + RAMP / 2,
                        "spacer":  max(falls.values()) + RAMP / 2,
                        "latency": number == latency})
    return entries


# ----------------------------------------------------------------------------
# deck
# ----------------------------------------------------------------------------

def ns(time):
    return f"{time:.3f}".rstrip("0").rstrip(".") + "n"


def pwl(node, edges):
    """A source from (time, rising) edges of one ramp each."""
    if not edges:
        return [f"v{node} {node} 0 0"]
    lines = [f"v{node} {node} 0 pwl(0 0"]
    for time, rising in sorted(edges):
        low, high = ("0", "{vdd}") if rising else ("{vdd}", "0")
        lines.append(f"+ {ns(time)} {low} {ns(time + RAMP)} {high}")
    lines[-1] += ")"
    return lines


def input_rails():
    names = []
    for word in ("a", "b"):
        names += [f"{word}_{sense}_{bit}" for sense in ("f", "t") for bit in range(BITS)]
    return names + ["ci_f", "ci_t"]


def inner_rails():
    names = []
    for word in ("la", "lb"):
        names += [f"{word}_{sense}_{bit}" for bit in range(BITS) for sense in ("t", "f")]
    names += ["lci_t", "lci_f"]
    return names + [f"p_{sense}_{bit}" for bit in range(BITS) for sense in ("t", "f")]


def output_rails():
    return [f"co_{sense}_{bit}" for bit in range(BITS) for sense in ("t", "f")]


def carry_word(bits):
    return f"{sum(bit << place for place, bit in enumerate(bits)):02x}"


def schedule_lines(entries, stop):
    lines = [f'echo "{TAG} schedule operands {len(entries)} deadline {DEADLINE:g} stop {stop:g}"']
    for entry in entries:
        a, b, ci = entry["operand"]
        words = [TAG, "operand", entry["number"], "a", f"{a:02x}", "b", f"{b:02x}", "ci", ci,
                 "carries", carry_word(entry["carries"]),
                 "start", f"{entry['start']:g}", "ack", f"{entry['ack']:g}",
                 "release", f"{entry['release']:g}",
                 "valid", f"{entry['valid']:.3f}", "spacer", f"{entry['spacer']:.3f}"]
        if entry["latency"]:
            words.append("latency")
        lines.append(f'echo "{" ".join(map(str, words))}"')
    return lines


def write(operands=OPERANDS, latency=LATENCY, seed=SEED):
    entries = schedule(operands, latency, seed)
    stop    = entries[-1]["release"] + 2.0

    banner = "* " + "-" * 76
    lines  = [f"* {TAG}: written by benches/write_chain8.py (seed {seed}), do not edit",
              banner,
              f"* {TAG}.sp    vudra_chain8 over the operand set with skewed inputs",
              banner,
              "",
              f"* Each operand goes valid with every rail delayed by up to {SKEW_MAX:g} ns, and ACK",
              f"* rises {ACK_UP:g} ns after the operand starts. The inputs return with new skews",
              f"* {RETURN:g} ns after the start, and ACK falls at {ACK_DOWN:g} ns. The carries are read",
              f"* by benches/{TAG}_count.py from {DATA} and the schedule echoed below.",
              "",
              ".option klu",
              "",
              "* supplies",
              "vpwr vpwr 0 {vdd}",
              "vgnd vgnd 0 0",
              "",
              "* reset and acknowledge"]
    lines += pwl("reset_b", [(RESET_UP, True)])
    lines += pwl("ack", [(edge, rising) for entry in entries
                         for edge, rising in ((entry["ack"], True), (entry["release"], False))])

    lines += ["", "* input rails"]
    for node in input_rails():
        edges = []
        for entry in entries:
            if node in entry["rises"]:
                edges += [(entry["rises"][node], True), (entry["falls"][node], False)]
        lines += pwl(node, edges)

    ports = ([f"a_f_{bit}" for bit in range(BITS)] + [f"a_t_{bit}" for bit in range(BITS)]
             + [f"b_f_{bit}" for bit in range(BITS)] + [f"b_t_{bit}" for bit in range(BITS)]
             + ["ci_f", "ci_t", "ack", "reset_b", "vgnd", "vpwr"]
             + [f"co_f_{bit}" for bit in range(BITS)] + [f"co_t_{bit}" for bit in range(BITS)])
    lines += ["", "* block and load"]
    lines.append("xdut " + " ".join(ports[:36]))
    lines.append("+ " + " ".join(ports[36:]) + " vudra_chain8")
    lines += [f"c{node} {node} 0 {LOAD}" for node in output_rails()]

    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=10",
              f"tran {ns(STEP)} {ns(stop)} 0 {ns(STEP)}", ""]
    lines.append("* inner pairs under names of their own")
    lines += [f"let {node} = v(xdut.{node})" for node in inner_rails()]
    columns = ([f"v({node})" for node in ["vpwr", "ack", "reset_b"] + input_rails()]
               + inner_rails() + [f"v({node})" for node in output_rails()])
    lines += ["", f"wrdata {DATA} " + " ".join(columns), "", "* schedule for the counter"]
    lines += schedule_lines(entries, stop)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(description="write the operand deck of vudra_chain8")
    parser.add_argument("--out", help="deck to write; standard output if left out")
    options = parser.parse_args(arguments)
    try:
        deck = write()
    except ChainError as error:
        print(f"write_chain8: {error}", file=sys.stderr)
        return 1
    if options.out:
        Path(options.out).write_text(deck)
    else:
        sys.stdout.write(deck)
    return 0


if __name__ == "__main__":
    sys.exit(main())
