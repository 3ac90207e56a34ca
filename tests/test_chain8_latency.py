# ----------------------------------------------------------------------------
# test_chain8_latency.py    forward carry latency against meas and Liberty
# ----------------------------------------------------------------------------

import io
import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

import chain8_standin
import ngspice
import scripts

ROOT      = ngspice.ROOT
EXTRACTED = ROOT / "build" / "extracted" / "vudra_chain8.spice"
CORNERS   = ("tt_025C_1v80", "ss_100C_1v60")
BITS      = 8
INPUT     = 0.12
AGREE     = 0.005
STEP      = 0.1
FACTOR    = 1.5
LOAD      = 0.005


writer  = scripts.load("benches/write_chain8.py")
counter = scripts.load("benches/chain8_count.py")


def netlist(folder):
    """The extracted block, or the stand-in until it is extracted."""
    chosen = os.environ.get("CHAIN8_NETLIST")
    if chosen:
        return [Path(chosen)]
    if EXTRACTED.is_file():
        return [EXTRACTED]
    path = Path(folder) / "vudra_chain8.standin.spice"
    return [chain8_standin.write(path, [ngspice.schematic(cell) for cell in chain8_standin.CELLS])]


# ----------------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------------

def group(text, header):
    """Body of the first group whose header matches, braces balanced."""
    found = re.search(header, text)
    if not found:
        raise ValueError(f"no group {header}")
    depth, start = 0, text.index("{", found.start())
    for index in range(start, len(text)):
        depth += {"{": 1, "}": -1}.get(text[index], 0)
        if depth == 0:
            return text[start + 1:index]
    raise ValueError(f"group {header} is not closed")


def numbers(text):
    return [[float(word) for word in row.split(",")] for row in re.findall(r'"([^"]*)"', text)]


def lookup(rows, slews, loads, slew, load):
    """Bilinear interpolation in a table of slew rows and load columns."""
    def bracket(axis, value):
        index = max(0, min(len(axis) - 2, sum(point <= value for point in axis) - 1))
        return index, (value - axis[index]) / (axis[index + 1] - axis[index])
    i, u = bracket(slews, slew)
    j, v = bracket(loads, load)
    return ((1 - u) * (1 - v) * rows[i][j] + u * (1 - v) * rows[i + 1][j]
            + (1 - u) * v * rows[i][j + 1] + u * v * rows[i + 1][j + 1])


def arc(corner, cell, pin, related, slew, load):
    """Rise delay and rise transition of one arc."""
    text = (ROOT / "lib" / f"vudra__{corner}.lib").read_text()
    template = group(text, r"lu_table_template \(vudra_delay\)")
    slews, loads = (numbers(f'"{axis}"')[0] for axis in re.findall(r'index_\d \("([^"]*)"\)', template))
    body = group(group(text, rf"cell \({cell}\)"), rf"pin \({pin}\)")
    timing = next(part for part in re.split(r"timing \(\)", body)[1:] if f'related_pin : "{related}"' in part)
    delay = numbers(group(timing, r"cell_rise \(vudra_delay\)"))
    transition = numbers(group(timing, r"rise_transition \(vudra_delay\)"))
    return lookup(delay, slews, loads, slew, load), lookup(transition, slews, loads, slew, load)


def pin_capacitance(corner, cell, pin):
    text = (ROOT / "lib" / f"vudra__{corner}.lib").read_text()
    body = group(group(text, rf"cell \({cell}\)"), rf"pin \({pin}\)")
    return float(re.search(r"\brise_capacitance : ([0-9.e-]+);", body).group(1))


SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18}


def wiring(paths, net):
    """Capacitance in pF of the netlists' capacitors on one net."""
    total = 0.0
    for path in paths:
        for line in Path(path).read_text().splitlines():
            words = line.split()
            if len(words) >= 4 and words[0][0] in "Cc" and net in words[1:3]:
                value = re.fullmatch(r"([0-9.eE+-]+)([afpn]?)", words[3].lower())
                if not value:
                    raise ValueError(f"{path}: capacitor {words[0]} has value {words[3]}")
                total += float(value.group(1)) * SCALE[value.group(2)] * 1e12
    return total


def hand(corner, paths):
    """CO[0] to CO[7] per bit and CI to CO[7] from the Liberty tables.

    The CI latch sees the bench's input ramp, and each carry gate the slew
    of the one ahead. Each gate drives the next one's CI_T and its wires
    in the netlist; the last drives the bench's load."""
    carry = "vudra_drcarry_1"
    pin = pin_capacitance(corner, carry, "CI_T")
    forward, slew = arc(corner, "vudra_c2r_1", "Y", "A", INPUT, wiring(paths, "lci_t") + pin)
    steps = []
    for bit in range(BITS):
        load = wiring(paths, f"CO_T[{bit}]") + (pin if bit < BITS - 1 else LOAD)
        delay, slew = arc(corner, carry, "CO_T", "CI_T", slew, load)
        steps.append(delay)
        forward += delay
    return sum(steps[1:]) / (BITS - 1), forward


def test_wiring_reader(tmp_path):
    path = tmp_path / "wires.spice"
    path.write_text("C1 CO_T[3] VGND 1.5e-15\nC2 CO_T[4] CO_T[3] 2f\nC3 CO_T[4] VGND 1f\nX1 CO_T[3] a b c\n")
    assert wiring([path], "CO_T[3]") == pytest.approx(0.0035)


def test_liberty_reader():
    # the first value of the tt CI_T to CO_T rise table
    delay, transition = arc("tt_025C_1v80", "vudra_drcarry_1", "CO_T", "CI_T", 0.01, 0.0005)
    assert (delay, transition) == (pytest.approx(0.31081), pytest.approx(0.177929))
    assert lookup([[1.0, 2.0], [3.0, 4.0]], [0.0, 1.0], [0.0, 1.0], 0.5, 0.5) == pytest.approx(2.5)


# ----------------------------------------------------------------------------
# one operand, measured twice
# ----------------------------------------------------------------------------

MEASURE = """.csparam half = {vdd / 2}
.control
TRAN
meas tran ci_up when v(ci_t)=half rise=1
meas tran first when v(co_t_0)=half rise=1
meas tran last when v(co_t_7)=half rise=1
meas tran home when v(co_t_7)=half fall=1
let forward = (last - ci_up) * 1e9
let step = (last - first) * 1e9 / 7
let back = home * 1e9
echo "meas_forward_ns = $&forward"
echo "meas_per_bit_ns = $&step"
echo "meas_co7_spacer_ns = $&back"
.endc
"""
FINE = "tran 10p 55n 0 10p"


def decks(folder, corner):
    """The bench's deck of the latency operand alone, and two runs that
    measure it with meas: one at the bench's step, one at 10 ps."""
    text = writer.write(operands=[(0xFF, 0x00, 1)], latency=0)
    title, _, body = text.partition("\n")
    includes = "".join(f".include {path}\n" for path in netlist(folder))
    bench = f"{title}\n{ngspice.header(corner)}{includes}{body}"
    tran = re.search(r"^tran .*$", bench, flags=re.M).group(0)
    found = {"bench": bench}
    for name, line in (("same", tran), ("fine", FINE)):
        found[name] = re.sub(r"\n\.control\n.*\.endc\n", lambda _: "\n" + MEASURE.replace("TRAN", line),
                             bench, flags=re.S)
        assert found[name] != bench
    return found


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("chain8_latency")
    jobs = {}
    with ThreadPoolExecutor(max_workers=2) as pool:
        for corner in CORNERS:
            for name, deck in decks(folder, corner).items():
                jobs[corner, name] = pool.submit(ngspice.run, folder / corner / name, deck, "run")
        logs = {key: job.result() for key, job in jobs.items()}

    found = {"netlist": netlist(folder)}
    for corner in CORNERS:
        os.environ.pop("SIGNOFF_VDD", None)
        figures = dict(counter.count(folder / corner / "bench", out=io.StringIO()))
        for name in ("same", "fine"):
            for figure in ("forward", "per_bit", "co7_spacer"):
                figures[f"{name}_{figure}_ns"] = ngspice.values(logs[corner, name], f"meas_{figure}_ns")[0]
        operands, _, _ = counter.read_schedule(folder / corner / "bench" / counter.LOG)
        figures["spacer_edge_ns"] = operands[0]["spacer"]
        found[corner] = figures
        step, forward = hand(corner, found["netlist"])
        print(f"\n{corner} on {found['netlist'][-1].name}, CI to CO[7] and per bit in ns:"
              f"\n  counter       {figures['ci_to_co7_ns']:.4f}  {figures['per_bit_ns']:.4f}"
              f"\n  meas          {figures['same_forward_ns']:.4f}  {figures['same_per_bit_ns']:.4f}"
              f"\n  meas, 10 ps   {figures['fine_forward_ns']:.4f}  {figures['fine_per_bit_ns']:.4f}"
              f"\n  Liberty       {forward:.4f}  {step:.4f}")
    return found


@pytest.mark.parametrize("corner", CORNERS)
def test_counter_agrees_with_meas(runs, corner):
    figures = runs[corner]
    assert figures["ci_to_co7_ns"] == pytest.approx(figures["same_forward_ns"], rel=AGREE)
    assert figures["per_bit_ns"] == pytest.approx(figures["same_per_bit_ns"], rel=AGREE)


# CI is the last input and CO[7] the last carry of the ripple, both ways
@pytest.mark.parametrize("corner", CORNERS)
def test_settle_agrees_with_meas(runs, corner):
    figures = runs[corner]
    assert figures["valid_settle_ns"] == pytest.approx(figures["same_forward_ns"], rel=AGREE)
    spacer = figures["same_co7_spacer_ns"] - figures["spacer_edge_ns"]
    assert figures["spacer_settle_ns"] == pytest.approx(spacer, rel=AGREE)


# The bench's step of 0.2 ns read the schematic stand-in up to 8 % slow at
# tt, and the extracted block up to 2 %.
@pytest.mark.parametrize("corner", CORNERS)
def test_step_near_fine_run(runs, corner):
    figures = runs[corner]
    assert figures["ci_to_co7_ns"] == pytest.approx(figures["fine_forward_ns"], rel=STEP)
    assert figures["per_bit_ns"] == pytest.approx(figures["fine_per_bit_ns"], rel=STEP)


@pytest.mark.parametrize("corner", CORNERS)
def test_latency_near_liberty(runs, corner):
    step, forward = hand(corner, runs["netlist"])
    figures = runs[corner]
    assert 1 / FACTOR < figures["per_bit_ns"] / step < FACTOR
    assert 1 / FACTOR < figures["ci_to_co7_ns"] / forward < FACTOR
