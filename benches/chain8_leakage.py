#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# chain8_leakage.py    spacer leakage of vudra_chain8 beside fa_1
# ----------------------------------------------------------------------------

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT        = Path(__file__).resolve().parents[1]
BLOCK       = "vudra_chain8"
KIT         = "sky130_fd_sc_hd__fa_1"
KIT_NETLIST = ROOT / "build" / "extracted" / f"{KIT}.spice"
KIT_PORTS   = ("A", "B", "CIN", "VGND", "VNB", "VPB", "VPWR", "COUT", "SUM")
BITS        = 8
LOW_MAX     = 0.1
HIGH_MIN    = 0.9

# VPWR and VGND of one circuit must carry the same current, since its inputs
# drive gates only. The operating point leaves about 1 % between them in the
# block at tt, within the default abstol of 1 pA per device.
GROUND_SHARE = 0.05
GROUND_FLOOR = 0.05

# The chain state is chosen from a first run of the single cells and checked
# against the second, whose figures differ from the first by about 2e-5.
CHOICE_SHARE = 1e-3

PROBLEMS = re.compile(r"^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|timestep too small|"
                      r"no such vector|could not find|singular matrix|unknown subckt|unable to open|"
                      r"^too (few|many) parameters|is not a valid .* line", re.IGNORECASE)
RAW      = re.compile(r"^\s*(raw_\w+)\s*=\s*(\S+)\s*$")
STATES   = tuple((a, b, c) for a in (0, 1) for b in (0, 1) for c in (0, 1))


class ChainLeakageError(Exception):
    pass


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def carry(a, b, c):
    return int(a + b + c >= 2)


def state_name(state):
    return "".join(map(str, state))


# ----------------------------------------------------------------------------
# worst chain state
# ----------------------------------------------------------------------------

def worst_chain(leakage, bits=BITS):
    """Operands and carry-in that give a ripple chain its largest leakage.

    Each cell leaks by its own A, B and CIN, and its CIN is the carry of the
    cell below, so the sum is maximised over the carry from the top bit down.
    Returns (a, b, ci, total) with bit i of a and b for cell i."""
    missing = [state_name(state) for state in STATES if state not in leakage]
    if missing:
        raise ChainLeakageError(f"no leakage of {KIT} in states {missing} (A B CIN)")

    # best[i][c]: largest sum of cells i and above with carry c into cell i
    best   = [[0.0, 0.0] for _ in range(bits + 1)]
    choice = [[None, None] for _ in range(bits)]
    for bit in reversed(range(bits)):
        for c in (0, 1):
            for a, b in ((0, 0), (0, 1), (1, 0), (1, 1)):
                total = leakage[(a, b, c)] + best[bit + 1][carry(a, b, c)]
                if choice[bit][c] is None or total > best[bit][c]:
                    best[bit][c], choice[bit][c] = total, (a, b)

    ci = 0 if best[0][0] >= best[0][1] else 1
    a_word = b_word = 0
    c = ci
    for bit in range(bits):
        a, b = choice[bit][c]
        a_word |= a << bit
        b_word |= b << bit
        c = carry(a, b, c)
    return a_word, b_word, ci, best[0][ci]


def confirm_worst(leakage, a_word, b_word, ci, where):
    """The chosen chain state still leaks the most, or within CHOICE_SHARE of it."""
    chosen = sum(leakage[state] for state in chain_states(a_word, b_word, ci))
    a_best, b_best, ci_best, best = worst_chain(leakage)
    if chosen < best * (1 - CHOICE_SHARE):
        raise ChainLeakageError(f"{where}: A {a_word} B {b_word} CI {ci} sums to {chosen:.4g} pW, "
                                f"below A {a_best} B {b_best} CI {ci_best} at {best:.4g} pW")
    return chosen


def chain_states(a_word, b_word, ci, bits=BITS):
    """(A, B, CIN) of each cell, bit 0 first."""
    states, c = [], ci
    for bit in range(bits):
        a, b = a_word >> bit & 1, b_word >> bit & 1
        states.append((a, b, c))
        c = carry(a, b, c)
    return states


# ----------------------------------------------------------------------------
# netlists
# ----------------------------------------------------------------------------

def subckt_ports(path, name):
    if not Path(path).is_file():
        raise ChainLeakageError(f"{shown(path)} is missing")
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            return [word for word in words[2:] if "=" not in word]
    raise ChainLeakageError(f"{shown(path)} holds no subcircuit {name}")


def block_nodes(ports):
    """Top-level node of each block port: every input pair spacer, ACK low, RESET_B high."""
    inputs  = {f"{pair}[{bit}]" for pair in ("A_T", "A_F", "B_T", "B_F") for bit in range(BITS)}
    inputs |= {"CI_T", "CI_F", "ACK"}
    outputs = {f"{pair}[{bit}]": f"{pair.lower()}_{bit}" for pair in ("CO_T", "CO_F") for bit in range(BITS)}
    fixed   = {"RESET_B": "high", "VPWR": "pwr_block", "VGND": "gnd_block"}
    expected = inputs | set(outputs) | set(fixed)
    if set(ports) != expected or len(ports) != len(expected):
        extra   = sorted(set(ports) - expected)
        missing = sorted(expected - set(ports))
        raise ChainLeakageError(f"{BLOCK} ports differ from the block's: extra {extra}, missing {missing}")
    return [("low" if port in inputs else outputs.get(port) or fixed[port]) for port in ports]


LATCHES = ([f"{rail}_{bit}" for rail in ("la_t", "la_f", "lb_t", "lb_f") for bit in range(BITS)]
           + ["lci_t", "lci_f"])
INNER   = LATCHES + [f"{rail}_{bit}" for rail in ("p_t", "p_f") for bit in range(BITS)]
OUTPUTS = [f"{rail}_{bit}" for rail in ("co_t", "co_f") for bit in range(BITS)]


def supply_lines(tag):
    return [f"vpwr_{tag} pwr_{tag} 0 {{vdd}}",
            f"vgnd_{tag} gnd_{tag} 0 0"]


def kit_instance(name, a, b, cin, tag, cout, total):
    nodes = {"A": a, "B": b, "CIN": cin, "VGND": f"gnd_{tag}", "VNB": f"gnd_{tag}",
             "VPB": f"pwr_{tag}", "VPWR": f"pwr_{tag}", "COUT": cout, "SUM": total}
    return f"{name} {' '.join(nodes[port] for port in KIT_PORTS)} {KIT}"


def level(bit):
    return "high" if bit else "low"


def singles_lines():
    lines = [f"* {KIT} alone in each state of A, B and CIN"]
    for state in STATES:
        tag = f"s{state_name(state)}"
        lines += supply_lines(tag)
        lines.append(kit_instance(f"x{tag}", *map(level, state), tag, f"{tag}_cout", f"{tag}_sum"))
    return lines


def chain_lines(a_word, b_word, ci):
    lines = [f"* eight {KIT} in a ripple chain", *supply_lines("chain")]
    carry_in = level(ci)
    for bit in range(BITS):
        carry_out = f"chain_c{bit + 1}"
        lines.append(kit_instance(f"xchain{bit}", level(a_word >> bit & 1), level(b_word >> bit & 1),
                                  carry_in, "chain", carry_out, f"chain_s{bit}"))
        carry_in = carry_out
    return lines


def block_lines(ports):
    """The block idle between operands: RESET_B high, ACK low, inputs spacer.

    Reset is asserted only at start-up. After the inputs return to spacer the
    environment lowers ACK, so en is high and the latches are open and low,
    which is where the block waits for the next operand.

    Every latch is bistable with its data low and en high, and without a
    guide the operating point settles with the latches halfway. Each net of
    the block therefore starts at its spacer level, and the levels that it
    settles at are checked."""
    lines = [f"* {BLOCK} in spacer with its latches open", *supply_lines("block"),
             f"xdut {' '.join(block_nodes(ports))} {BLOCK}"]
    lines += [f".nodeset v(xdut.{net})=0" for net in INNER]
    lines += [f".nodeset v({net})=0" for net in OUTPUTS]
    lines += [".nodeset v(xdut.en)={vdd}"]
    return lines


def probes(tags, block, chain):
    lines = ["let raw_supply = v(high)"]
    for tag in tags:
        lines += [f"let raw_{tag}_pwr = -i(vpwr_{tag})",
                  f"let raw_{tag}_gnd = i(vgnd_{tag})"]
    for state in STATES:
        tag = f"s{state_name(state)}"
        lines += [f"let raw_{tag}_cout = v({tag}_cout)", f"let raw_{tag}_sum = v({tag}_sum)"]
    if block:
        lines += [f"let raw_block_{net} = v(xdut.{net})" for net in INNER + ["en"]]
        lines += [f"let raw_block_{net} = v({net})" for net in OUTPUTS]
    if chain:
        for bit in range(BITS):
            lines += [f"let raw_chain_c{bit + 1} = v(chain_c{bit + 1})", f"let raw_chain_s{bit} = v(chain_s{bit})"]
    names = [line.split()[1] for line in lines]
    return lines + [f"print {name}" for name in names]


def deck(title, header, includes, body, probe_lines):
    lines = [f"* chain8_leakage: {title}",
             f".include {Path(header).resolve()}",
             *(f".include {Path(path).resolve()}" for path in includes),
             "",
             "* input levels",
             "vhigh high 0 {vdd}",
             "vlow low 0 0",
             "",
             *body,
             "",
             ".control",
             "op",
             *probe_lines,
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def states_deck(header, kit):
    return deck(f"{KIT} in each input state", header, [kit], singles_lines(),
                probes([f"s{state_name(state)}" for state in STATES], block=False, chain=False))


def full_deck(header, netlist, kit, ports, a_word, b_word, ci):
    body = block_lines(ports) + [""] + chain_lines(a_word, b_word, ci) + [""] + singles_lines()
    tags = ["block", "chain"] + [f"s{state_name(state)}" for state in STATES]
    return deck(f"{BLOCK} in spacer beside eight {KIT}", header, [netlist, kit], body,
                probes(tags, block=True, chain=True))


# ----------------------------------------------------------------------------
# runs
# ----------------------------------------------------------------------------

def run(folder, name, text):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")

    # signoff points SPICE_USERINIT_DIR at its own start-up file, which a
    # .spiceinit in the run folder would override.
    if "SPICE_USERINIT_DIR" not in environment:
        (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10\n")

    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    problems = [line.strip() for line in log.splitlines() if PROBLEMS.search(line)]
    if done.returncode != 0 or problems:
        raise ChainLeakageError(f"ngspice {shown(folder / name)}.sp exit {done.returncode}: "
                                + "; ".join(problems[:3]))
    return log


def raw_values(log, names, where):
    found = {}
    for line in log.splitlines():
        match = RAW.match(line)
        if match:
            try:
                found[match[1].lower()] = float(match[2])
            except ValueError:
                raise ChainLeakageError(f"{where}: {match[1]} = {match[2]!r} is no number")
    missing = [name for name in names if name not in found]
    if missing:
        raise ChainLeakageError(f"{where} printed no {', '.join(missing[:4])}")
    return found


def leakage_pw(values, tag, where):
    """vdd times the current from VPWR, after checking VGND returns it."""
    supply = values["raw_supply"]
    power  = supply * values[f"raw_{tag}_pwr"] * 1e12
    ground = supply * values[f"raw_{tag}_gnd"] * 1e12
    if power <= 0:
        raise ChainLeakageError(f"{where}: {tag} draws {power:.4g} pW from VPWR")
    if abs(power - ground) > GROUND_SHARE * power + GROUND_FLOOR:
        raise ChainLeakageError(f"{where}: {tag} draws {power:.4g} pW from VPWR but {ground:.4g} pW into VGND")
    return power


def check_level(values, name, high, where):
    share = values[name] / values["raw_supply"]
    if (high and share < HIGH_MIN) or (not high and share > LOW_MAX):
        raise ChainLeakageError(f"{where}: {name[4:]} settled at {share:.3f} of vdd, not {'high' if high else 'low'}")


def single_leakages(values, where):
    leakage = {}
    for state in STATES:
        tag = f"s{state_name(state)}"
        check_level(values, f"raw_{tag}_cout", carry(*state), where)
        check_level(values, f"raw_{tag}_sum", sum(state) % 2, where)
        leakage[state] = leakage_pw(values, tag, where)
    return leakage


def state_names(block, chain):
    names = ["raw_supply"]
    for tag in (["block", "chain"] if block else []) + [f"s{state_name(state)}" for state in STATES]:
        names += [f"raw_{tag}_pwr", f"raw_{tag}_gnd"]
    names += [f"raw_s{state_name(state)}_{pin}" for state in STATES for pin in ("cout", "sum")]
    if block:
        names += [f"raw_block_{net}" for net in INNER + ["en"] + OUTPUTS]
    if chain:
        names += [f"raw_chain_c{bit + 1}" for bit in range(BITS)] + [f"raw_chain_s{bit}" for bit in range(BITS)]
    return names


def evaluate(values, a_word, b_word, ci, where):
    """Figures of the full run, after checking every level it settled at."""
    for net in INNER + OUTPUTS:
        check_level(values, f"raw_block_{net}", 0, where)
    check_level(values, "raw_block_en", 1, where)

    for bit, (a, b, c) in enumerate(chain_states(a_word, b_word, ci)):
        check_level(values, f"raw_chain_c{bit + 1}", carry(a, b, c), where)
        check_level(values, f"raw_chain_s{bit}", (a + b + c) % 2, where)

    singles = single_leakages(values, where)
    total   = confirm_worst(singles, a_word, b_word, ci, where)

    block = leakage_pw(values, "block", where)
    chain = leakage_pw(values, "chain", where)
    figures = [("block_pw", block),
               ("fa1_chain_pw", chain),
               ("ratio", block / chain),
               ("fa1_sum_pw", total),
               ("worst_a", a_word),
               ("worst_b", b_word),
               ("worst_ci", ci),
               ("worst_code", a_word | b_word << BITS | ci << 2 * BITS)]
    figures += [(f"fa1_state_{state_name(state)}_pw", singles[state]) for state in STATES]
    return figures


def measure(header, netlist, kit, folder):
    for path, what in ((header, "model header"), (netlist, f"{BLOCK} netlist"), (kit, f"extracted {KIT}")):
        if not Path(path).is_file():
            hint = f"; run signoff extract signoff/vudra_central.toml {KIT}" if path == kit else ""
            raise ChainLeakageError(f"the {what} {shown(path)} is missing{hint}")
    if tuple(subckt_ports(kit, KIT)) != KIT_PORTS:
        raise ChainLeakageError(f"{shown(kit)}: {KIT} ports are not {' '.join(KIT_PORTS)}")
    ports = subckt_ports(netlist, BLOCK)
    block_nodes(ports)

    folder = Path(folder)
    where  = shown(folder / "states")
    log    = run(folder / "states", "states", states_deck(header, kit))
    first  = single_leakages(raw_values(log, state_names(False, False), where), where)
    a_word, b_word, ci, _ = worst_chain(first)

    where = shown(folder / "chain")
    log   = run(folder / "chain", "chain", full_deck(header, netlist, kit, ports, a_word, b_word, ci))
    return evaluate(raw_values(log, state_names(True, True), where), a_word, b_word, ci, where)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=f"spacer leakage of {BLOCK} over eight {KIT} at their worst state")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"), help="models, corner and options")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"), help=f"netlist holding {BLOCK}")
    parser.add_argument("--kit", default=str(KIT_NETLIST), help=f"extracted {KIT}")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder")
    options = parser.parse_args(arguments)
    unset = [name for name in ("header", "netlist", "dir") if not getattr(options, name)]
    if unset:
        print(f"chain8_leakage: give --{' --'.join(unset)} or run under signoff", file=sys.stderr)
        return 1

    try:
        figures = measure(options.header, options.netlist, options.kit, options.dir)
    except ChainLeakageError as error:
        print(f"chain8_leakage: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"chain8_leakage: ngspice used {used.ru_utime + used.ru_stime:.2f} s of CPU", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
