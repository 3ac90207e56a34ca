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
CORNER    = "tt_025C_1v80"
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

def liberty(corner):
    return ROOT / "lib" / f"vudra__{corner}.lib"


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


def arc(path, cell, pin, related, slew, load):
    """Rise delay and rise transition of one arc."""
    text = Path(path).read_text()
    template = group(text, r"lu_table_template \(vudra_delay\)")
    slews, loads = (numbers(f'"{axis}"')[0] for axis in re.findall(r'index_\d \("([^"]*)"\)', template))
    body = group(group(text, rf"cell \({cell}\)"), rf"pin \({pin}\)")
    timing = [part for part in re.split(r"timing \(\)", body)[1:] if f'related_pin : "{related}"' in part]
    if not timing:
        raise ValueError(f"{cell} {pin} has no timing from {related}")
    delay = numbers(group(timing[0], r"cell_rise \(vudra_delay\)"))
    transition = numbers(group(timing[0], r"rise_transition \(vudra_delay\)"))
    return lookup(delay, slews, loads, slew, load), lookup(transition, slews, loads, slew, load)


def pin_capacitance(path, cell, pin):
    body = group(group(Path(path).read_text(), rf"cell \({cell}\)"), rf"pin \({pin}\)")
    found = re.search(r"\brise_capacitance : ([0-9.e-]+);", body)
    if not found:
        raise ValueError(f"{cell} {pin} has no rise_capacitance")
    return float(found.group(1))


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
    pin = pin_capacitance(liberty(corner), carry, "CI_T")
    forward, slew = arc(liberty(corner), "vudra_c2r_1", "Y", "A", INPUT, wiring(paths, "lci_t") + pin)
    steps = []
    for bit in range(BITS):
        load = wiring(paths, f"CO_T[{bit}]") + (pin if bit < BITS - 1 else LOAD)
        delay, slew = arc(liberty(corner), carry, "CO_T", "CI_T", slew, load)
        steps.append(delay)
        forward += delay
    return sum(steps[1:]) / (BITS - 1), forward


# ----------------------------------------------------------------------------
# readers
# ----------------------------------------------------------------------------

# A decoy arc from A_T comes first, and every table entry differs, so a
# swapped axis, table or related pin reads another value.
SMALL = """library (small) {
  lu_table_template (vudra_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.3");
    index_2 ("0.002, 0.006");
  }
  cell (vudra_drcarry_1) {
    pin (CI_T) {
      direction : input;
      capacitance : 0.005;
      rise_capacitance : 0.004;
      fall_capacitance : 0.006;
    }
    pin (CO_T) {
      direction : output;
      timing () {
        related_pin : "A_T";
        cell_rise (vudra_delay) {
          values ("9.1, 9.2", "9.3, 9.4");
        }
        rise_transition (vudra_delay) {
          values ("8.1, 8.2", "8.3, 8.4");
        }
      }
      timing () {
        related_pin : "CI_T";
        cell_fall (vudra_delay) {
          values ("7.1, 7.2", "7.3, 7.4");
        }
        cell_rise (vudra_delay) {
          values ("0.2, 0.4", "0.3, 0.7");
        }
        rise_transition (vudra_delay) {
          values ("0.05, 0.09", "0.06, 0.11");
        }
      }
    }
  }
}
"""


@pytest.fixture
def small(tmp_path):
    path = tmp_path / "small.lib"
    path.write_text(SMALL)
    return path


def test_liberty_reader(small):
    # a quarter along the slews and half along the loads
    delay, transition = arc(small, "vudra_drcarry_1", "CO_T", "CI_T", 0.15, 0.004)
    assert delay == pytest.approx(0.75 * 0.3 + 0.25 * 0.5)
    assert transition == pytest.approx(0.75 * 0.07 + 0.25 * 0.085)
    assert arc(small, "vudra_drcarry_1", "CO_T", "CI_T", 0.3, 0.002) == (pytest.approx(0.3), pytest.approx(0.06))
    assert pin_capacitance(small, "vudra_drcarry_1", "CI_T") == pytest.approx(0.004)


@pytest.mark.parametrize("slew, load, value", [(0.5, 0.25, 2.375), (0.25, 0.5, 2.125)])
def test_lookup_axes(slew, load, value):
    assert lookup([[1.0, 2.0], [3.0, 5.0]], [0.0, 1.0], [0.0, 1.0], slew, load) == pytest.approx(value)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace('"CI_T";', '"CI_F";'),          "no timing from CI_T"),
    (lambda text: text.replace("cell_rise", "cell_rose"),      r"no group cell_rise"),
    (lambda text: text.replace("0.3, 0.7", "0.3, O.7"),        "could not convert"),
    (lambda text: text.replace("lu_table_template", "table"),  "no group lu_table_template"),
    (lambda text: text[:text.rindex("rise_transition")],       "is not closed"),
], ids=["related", "table", "number", "template", "cut"])
def test_liberty_reader_refuses(small, edit, message):
    small.write_text(edit(SMALL))
    with pytest.raises(ValueError, match=message):
        arc(small, "vudra_drcarry_1", "CO_T", "CI_T", 0.15, 0.004)


def test_pin_without_rise_capacitance(small):
    small.write_text(SMALL.replace("rise_capacitance", "max_capacitance"))
    with pytest.raises(ValueError, match="CI_T has no rise_capacitance"):
        pin_capacitance(small, "vudra_drcarry_1", "CI_T")


def test_committed_liberty_entry():
    """The first corner of the tt CI_T to CO_T tables, found line by line."""
    lines = iter(liberty(CORNER).read_text().splitlines())

    def after(pattern):
        return next(line for line in lines if re.search(pattern, line))

    def first(line):
        return float(re.search(r'\("\s*([^,"]+)', line).group(1))

    slew, load = first(after(r"index_1 \(")), first(after(r"index_2 \("))
    after(r"cell \(vudra_drcarry_1\)")
    after(r"pin \(CO_T\)")
    after(r'related_pin : "CI_T"')
    after(r"cell_rise \(")
    delay = first(after(r"values \("))
    after(r"rise_transition \(")
    transition = first(after(r"values \("))
    found = arc(liberty(CORNER), "vudra_drcarry_1", "CO_T", "CI_T", slew, load)
    assert found == (pytest.approx(delay, rel=1e-9), pytest.approx(transition, rel=1e-9))


def test_wiring_reader(tmp_path):
    path = tmp_path / "wires.spice"
    path.write_text("C1 CO_T[3] VGND 1.5e-15\nC2 CO_T[4] CO_T[3] 2f\nC3 CO_T[4] VGND 1f\nX1 CO_T[3] a b c\n")
    assert wiring([path], "CO_T[3]") == pytest.approx(0.0035)


def test_wiring_refuses_a_garbled_value(tmp_path):
    path = tmp_path / "wires.spice"
    path.write_text("C1 CO_T[3] VGND 1.5e-15\nC2 CO_T[3] VGND 2x\n")
    with pytest.raises(ValueError, match="capacitor C2 has value 2x"):
        wiring([path], "CO_T[3]")


# ----------------------------------------------------------------------------
# one operand, measured in the bench run and in a fine run
# ----------------------------------------------------------------------------

HALF    = ".csparam half = {vdd / 2}\n"
FORWARD = """meas tran ci_up when v(ci_t)=half rise=1
meas tran first when v(co_t_0)=half rise=1
meas tran last when v(co_t_7)=half rise=1
let forward = (last - ci_up) * 1e9
let step = (last - first) * 1e9 / 7
echo "meas_forward_ns = $&forward"
echo "meas_per_bit_ns = $&step"
"""
SPACER  = """meas tran home when v(co_t_7)=half fall=1
let back = home * 1e9
echo "meas_co7_spacer_ns = $&back"
"""

# The fine run steps by 20 ps, a tenth of the bench's step, and stops at
# 16 ns, about 2 ns after CO_T[7] rises at tt, because a fine run to the
# bench's stop at 55 ns took 185 s. A later CO_T[7] leaves the measure
# without a crossing, and ngspice then reports an error.
FINE = "tran 20p 16n 0 20p"


def decks(folder):
    """The bench's deck of the latency operand with measures added to its
    own run, and a run at 20 ps with the same measures."""
    text = writer.write(operands=[(0xFF, 0x00, 1)], latency=0)
    title, _, body = text.partition("\n")
    includes = "".join(f".include {path}\n" for path in netlist(folder))
    bench = f"{title}\n{ngspice.header(CORNER)}{includes}{body}"
    control = re.search(r"^\.control\n.*?^\.endc\n", bench, flags=re.M | re.S)
    if not control:
        raise ValueError("the chain8 deck has no .control block")
    before, after = bench[:control.start()], bench[control.end():]
    return {"bench": before + HALF + control.group(0)[:-len(".endc\n")] + FORWARD + SPACER + ".endc\n" + after,
            "fine":  before + HALF + f".control\n{FINE}\n" + FORWARD + ".endc\n" + after}


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("chain8_latency")
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {name: pool.submit(ngspice.run, folder / name, deck, "run") for name, deck in decks(folder).items()}
        logs = {name: job.result() for name, job in jobs.items()}

    os.environ.pop("SIGNOFF_VDD", None)
    figures = dict(counter.count(folder / "bench", out=io.StringIO()))
    for name, kinds in (("bench", ("forward", "per_bit", "co7_spacer")), ("fine", ("forward", "per_bit"))):
        for kind in kinds:
            figures[f"{name}_{kind}_ns"] = ngspice.values(logs[name], f"meas_{kind}_ns")[0]
    operands, _, _ = counter.read_schedule(folder / "bench" / counter.LOG)
    figures["spacer_edge_ns"] = operands[0]["spacer"]
    figures["netlist"] = netlist(folder)

    step, forward = hand(CORNER, figures["netlist"])
    print(f"\n{CORNER} on {figures['netlist'][-1].name}, CI to CO[7] and per bit in ns:"
          f"\n  counter       {figures['ci_to_co7_ns']:.4f}  {figures['per_bit_ns']:.4f}"
          f"\n  meas          {figures['bench_forward_ns']:.4f}  {figures['bench_per_bit_ns']:.4f}"
          f"\n  meas, 20 ps   {figures['fine_forward_ns']:.4f}  {figures['fine_per_bit_ns']:.4f}"
          f"\n  Liberty       {forward:.4f}  {step:.4f}")
    return figures


def test_counter_agrees_with_meas(runs):
    assert runs["ci_to_co7_ns"] == pytest.approx(runs["bench_forward_ns"], rel=AGREE)
    assert runs["per_bit_ns"] == pytest.approx(runs["bench_per_bit_ns"], rel=AGREE)


# CI is the last input and CO[7] the last carry of the ripple, both ways
def test_settle_agrees_with_meas(runs):
    assert runs["valid_settle_ns"] == pytest.approx(runs["bench_forward_ns"], rel=AGREE)
    spacer = runs["bench_co7_spacer_ns"] - runs["spacer_edge_ns"]
    assert runs["spacer_settle_ns"] == pytest.approx(spacer, rel=AGREE)


# The bench's step of 0.2 ns read the schematic stand-in up to 8 % slow at
# tt, and the extracted block up to 2 %.
def test_step_near_fine_run(runs):
    assert runs["ci_to_co7_ns"] == pytest.approx(runs["fine_forward_ns"], rel=STEP)
    assert runs["per_bit_ns"] == pytest.approx(runs["fine_per_bit_ns"], rel=STEP)


def test_latency_near_liberty(runs):
    step, forward = hand(CORNER, runs["netlist"])
    assert 1 / FACTOR < runs["per_bit_ns"] / step < FACTOR
    assert 1 / FACTOR < runs["ci_to_co7_ns"] / forward < FACTOR
