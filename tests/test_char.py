# ----------------------------------------------------------------------------
# test_char.py    characteriser against independent ngspice runs
# ----------------------------------------------------------------------------

import itertools
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

import pending
import synthetic
from char import characterise, grid, liberty
from char import verilog as char_verilog
from char.cells import Cell, evaluate, slowest, verilog, when
from char.spice import CharError, model_section

ROOT    = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "extracted" / "vudra_inv_1.spice"
LIBERTY = ROOT / "lib" / "vudra__tt_025C_1v80.lib"
MODELS  = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
           / "libs.tech" / "combined" / "sky130.lib.spice")
NETS    = {"A": "a", "Y": "y", "VPWR": "vpwr", "VPB": "vpb", "VGND": "0", "VNB": "0"}
VALUE   = re.compile(r"^(\w+(?:#branch)?)\s*=\s*(\S+)", re.MULTILINE)
EPS_OX  = 3.9 * 8.854e-12

with open(ROOT / "signoff" / "vudra_central.limits.toml", "rb") as handle:
    TT = {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}["tt_025C_1v80"]


# ----------------------------------------------------------------------------
# Liberty reader and ngspice
# ----------------------------------------------------------------------------

def find(text, pattern):
    match = re.search(pattern, text, re.DOTALL | re.MULTILINE)
    assert match, f"no match for {pattern}"
    return match.group(1)


def numbers(text):
    return [float(value) for value in text.split(",")]


def liberty_cell(name):
    text = LIBERTY.read_text()
    return find(text, rf"\n  cell \({name}\) \{{(.*?)\n  \}}\n")


def liberty_table(cell, name):
    body = find(cell, rf"\b{name} \(vudra_delay\) \{{\s*values \((.*?)\);")
    return [numbers(row) for row in re.findall(r'"([^"]*)"', body)]


def simulate(folder, title, lines):
    ports = find(NETLIST.read_text(), r"^\.subckt vudra_inv_1 (.*?)$").split()
    deck = [f"* {title}", model_section(TT["process"]), f".temp {TT['temp']}", ".option gmin=1e-15",
            f'.include "{NETLIST}"', f"vpwr vpwr 0 {TT['vdd']}", f"vpb vpb 0 {TT['vdd']}",
            f"xdut {' '.join(NETS[port] for port in ports)} vudra_inv_1", *lines, ".end", ""]
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "deck.sp").write_text("\n".join(deck))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    problems = [line for line in log.splitlines() if re.search(r"error|fatal|failed", line, re.I)]
    assert result.returncode == 0 and not problems, f"ngspice exit {result.returncode}:\n" + "\n".join(problems)
    return {name: float(value) for name, value in VALUE.findall(log)}


# ----------------------------------------------------------------------------
# timing, capacitance and leakage of vudra_inv_1 at tt
# ----------------------------------------------------------------------------

def test_inverter_timing(tmp_path):
    slew, load = 0.12, 0.006
    slews, loads = (numbers(find(LIBERTY.read_text(), rf'index_{k} \("([^"]*)"\)')) for k in (1, 2))
    i, j = slews.index(slew), loads.index(load)
    vdd, ramp = TT["vdd"], slew / 0.6

    wave = f"0 0 0.1n 0 {0.1 + ramp}n {vdd} 3n {vdd} {3 + ramp}n 0"
    values = simulate(tmp_path, "vudra_inv_1 fall delay and rise transition", [
        f"va a 0 pwl({wave})", f"cload y 0 {load}p", ".tran 1p 6n",
        f".meas tran fall_delay trig v(a) val={vdd / 2} rise=1 targ v(y) val={vdd / 2} fall=1",
        f".meas tran rise_transition trig v(y) val={0.2 * vdd} rise=1 targ v(y) val={0.8 * vdd} rise=1"])

    # A factor of two, a swapped edge or a swapped sense all land far outside 2 %.
    cell = liberty_cell("vudra_inv_1")
    for name, table in (("fall_delay", "cell_fall"), ("rise_transition", "rise_transition")):
        expected = liberty_table(cell, table)[i][j]
        assert values[name] * 1e9 == pytest.approx(expected, rel=0.02), f"{name} against {table}"


def model_constants(model):
    text = (MODELS.parent / "continuous" / "models_fet.spice").read_text()
    start = re.search(rf"^\.subckt\s+{model}\s", text, re.MULTILINE)
    assert start, f"kit models hold no {model}"
    body = text[start.end():text.index(".ends", start.end())]
    constants = {}
    for name in ("toxe", "cgso", "cgdo"):
        found = set(re.findall(rf"\b{name}\s*=\s*(\{{[^}}]*\}}|[^\s{{]+)", body))
        assert len(found) == 1, f"{model}: {name} differs between bins: {found}"
        value, _, divisor = found.pop().strip("{}").partition("/")
        assert divisor in ("", "sw_func_tox_lv_ratio"), f"{model}: {name} scaled by {divisor}"
        constants[name] = float(value)
    return constants


def test_input_capacitance():
    # Every bin of both models carries one toxe, cgso and cgdo, so no bin is
    # picked. The overlap terms are divided by sw_func_tox_lv_ratio, which is
    # 1 at tt (nfet_01v8 4.148 nm and 0.245 fF/um, pfet_01v8_hvt 4.23 nm and
    # 0.059 fF/um).
    total = 0.0
    for line in NETLIST.read_text().splitlines():
        words = line.split()
        if words[:1] and words[0].startswith("X") and words[2] == "A":
            size = dict(word.split("=") for word in words[6:])
            width, length = float(size["w"]) * 1e-6, float(size["l"]) * 1e-6
            model = model_constants(words[5])
            total += EPS_OX / model["toxe"] * width * length + (model["cgso"] + model["cgdo"]) * width
        elif words[:1] and words[0].startswith("Cw") and "A" in words[1:3]:
            total += float(words[3])

    assert total > 0, f"no device gated by A in {NETLIST}"
    listed = float(find(liberty_cell("vudra_inv_1"), r"pin \(A\) \{[^}]*?\bcapacitance : (\S+);"))
    assert listed == pytest.approx(total * 1e12, rel=0.2)


def test_leakage_a_high(tmp_path):
    vdd = TT["vdd"]
    values = simulate(tmp_path, "vudra_inv_1 leakage with A high", [
        f"va a 0 {vdd}", ".control", "op", "print vpwr#branch vpb#branch", ".endc"])
    power = -vdd * (values["vpwr#branch"] + values["vpb#branch"]) * 1e12
    listed = float(find(liberty_cell("vudra_inv_1"), r'when : "A";\s*value : (\S+);'))
    assert power == pytest.approx(listed, rel=0.02)


# ----------------------------------------------------------------------------
# table picking and index grid
# ----------------------------------------------------------------------------

def test_slowest():
    assert slowest({"fast": 0.02, "slow": 0.05}) == "slow"
    assert slowest({"slow": 0.05, "fast": 0.02}) == "slow"
    with pytest.raises(CharError, match="no side state"):
        slowest({})


@pytest.mark.parametrize("slew, load", [
    (grid.SLEWS[-1] * 1.001, grid.LOADS[-1]), (grid.SLEWS[-1], grid.LOADS[-1] * 1.001),
    (grid.SLEWS[0] * 0.999, grid.LOADS[0]), (grid.SLEWS[0], grid.LOADS[0] * 0.999),
], ids=["slew_above", "load_above", "slew_below", "load_below"])
def test_grid_outside(slew, load):
    with pytest.raises(CharError, match="outside the table"):
        grid.check_point(slew, load)


def test_grid_ends():
    for slew in (grid.SLEWS[0], grid.SLEWS[-1]):
        for load in (grid.LOADS[0], grid.LOADS[-1]):
            assert grid.check_point(slew, load) == (slew, load)


# ----------------------------------------------------------------------------
# failures
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("change, message", [
    (None, r"extracted netlist .*absent\.spice is missing"),
    (("vudra_inv_1", "vudra_inv_2"), r"holds no subcircuit vudra_inv_1"),
    (("nfet_01v8 ", "nfet_01v8_garbled "), r"ngspice run .*nfet_01v8_garbled"),
    ((" A Y ", " A floating "), r"meas tran d_\w+ .* failed"),
], ids=["missing", "no_subckt", "garbled_model", "open_output"])
def test_characterise_fails(change, message, tmp_path):
    netlist = tmp_path / "absent.spice"
    if change:
        text = NETLIST.read_text()
        assert change[0] in text
        netlist = tmp_path / "changed.spice"
        netlist.write_text(text.replace(*change))
    with pytest.raises(CharError, match=message):
        characterise.characterise("vudra_inv_1", "tt_025C_1v80", netlist, tmp_path)


def test_liberty_zero_entry():
    with pytest.raises(CharError, match="cell_rise holds 0"):
        liberty.table("cell_rise", "vudra_delay", [[0.02, 0.03], [0.04, 0.0]], 8)


def test_main_missing_netlist(tmp_path, capsys):
    out = tmp_path / "lib"
    code = characterise.main(["--cells", "vudra_inv_1", "--extracted", str(tmp_path / "extracted"),
                              "--out", str(out), "--runs", str(tmp_path / "runs"), "--jobs", "1"])
    assert code == 1
    assert "is missing" in capsys.readouterr().err
    assert not list(out.glob("*.lib"))


# ----------------------------------------------------------------------------
# Function evaluation
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("function, state, expected", [
    ("A ^ B ^ C",   {"A": 1, "B": 0, "C": 1}, False),
    ("A ^ !B",      {"A": 1, "B": 1}, True),
    ("A | B ^ C",   {"A": 0, "B": 1, "C": 1}, False),
    ("A & (B | C)", {"A": 0, "B": 1, "C": 1}, False),
])
def test_function(function, state, expected):
    assert evaluate(function, state) is expected


@pytest.mark.parametrize("function", ["A &", "A + B", "(A | B", "D"])
def test_function_garbled(function):
    with pytest.raises(CharError):
        evaluate(function, {"A": 1, "B": 0})


def test_function_in_verilog():
    # Verilog binds & tighter than ^, so every operation is bracketed
    assert verilog("A & B ^ C", ["A", "B", "C"]) == "A & (B ^ C)"
    assert verilog("!(A | B)", ["A", "B"]) == "~(A | B)"
    assert verilog("1", []) == "1'b1"


# ----------------------------------------------------------------------------
# vudra_c2r_1 description
# ----------------------------------------------------------------------------

C2R_NAME        = "vudra_c2r_1"
C2R_DESCRIPTION = ROOT / "cells" / C2R_NAME / f"{C2R_NAME}.char.toml"
C2R_NETLIST     = ROOT / "build" / "extracted" / f"{C2R_NAME}.spice"
C2R_ROWS        = "- - L : - : L, H H H : - : H, L L H : - : L, H L H : - : N, L H H : - : N"


def c2r_next(a, b, reset_b, y):
    """The C-element written out as a function, apart from any statetable reader."""
    if not reset_b:
        return 0
    return a if a == b else y


def described(tmp_path, change=None, name=C2R_NAME):
    text = (ROOT / "cells" / name / f"{name}.char.toml").read_text()
    if change:
        assert text.count(change[0]) == 1, f"'{change[0]}' is not found once in the description"
        text = text.replace(*change)
    folder = tmp_path / "cells" / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.char.toml").write_text(text)
    return Cell(tmp_path, name)


def test_c2r_statetable_follows_the_c_element():
    cell = Cell(ROOT, C2R_NAME)
    assert cell.tables[0].text() == C2R_ROWS
    for a, b, reset_b, y in itertools.product((0, 1), repeat=4):
        state = {"A": a, "B": b, "RESET_B": reset_b, "IQ": y}
        assert cell.settle(state)["IQ"] == c2r_next(a, b, reset_b, y), when(state)


def test_c2r_stable_states():
    cell = Cell(ROOT, C2R_NAME)
    expected = [{"A": a, "B": b, "RESET_B": reset_b, "IQ": y}
                for a, b, reset_b, y in itertools.product((0, 1), repeat=4) if c2r_next(a, b, reset_b, y) == y]
    assert sorted(map(when, cell.states())) == sorted(map(when, expected))
    assert len(expected) == 10


def test_c2r_side_states():
    cell = Cell(ROOT, C2R_NAME)
    found = {}
    for arc in cell.arcs:
        for item in cell.transitions(arc):
            found.setdefault((arc["from"], arc["when"], item["edge"]), []).append(when(item["before"]))
    assert found[("A", "B & RESET_B", "rise")] == ["!A & B & RESET_B & !IQ"]
    assert found[("A", "!B & RESET_B", "fall")] == ["A & !B & RESET_B & IQ"]
    assert found[("RESET_B", "A & B", "rise")] == ["A & B & !RESET_B & !IQ"]
    assert found[("RESET_B", "A & B", "fall")] == ["A & B & RESET_B & IQ"]
    assert sorted(found[("RESET_B", "A ^ B", "fall")]) == sorted(["A & !B & RESET_B & IQ", "!A & B & RESET_B & IQ"])
    assert ("RESET_B", "A ^ B", "rise") not in found


def test_c2r_set_up_starts_forced():
    # Every transient starts from a vector that sets IQ whatever it held, and
    # moves one input at a time to the state before the measured edge.
    cell = Cell(ROOT, C2R_NAME)
    for arc in cell.arcs:
        for item in cell.transitions(arc):
            steps = cell.path(item["before"])
            assert cell.forced(steps[0]) is not None
            assert steps[-1] == cell.vector(item["before"])
            for earlier, later in zip(steps, steps[1:]):
                assert sum(earlier[pin] != later[pin] for pin in cell.inputs) == 1


@pytest.mark.parametrize("change, message", [
    (('"H  H  H  :  -  :  H",', '"H  H  :  -  :  H",'), r"has 2 inputs columns, not 3"),
    (('"L  L  H  :  -  :  L",', '"L  L  Q  :  -  :  L",'), r"holds 'Q' among its inputs"),
    (('"L  L  H  :  -  :  L",', '"L  L  H  :  -  :  Z",'), r"holds 'Z' among its next state"),
    (('"L  L  H  :  -  :  L",', '"L  L  H  -  :  L",'), r"is not 'inputs : current : next'"),
    (('"L  L  H  :  -  :  L",\n', ''), r"no row covers state !A & !B & RESET_B"),
    (('"L  L  H  :  -  :  L",', '"L  L  H  :  -  :  L", "-  -  -  :  H  :  H",'), r"rows disagree in state"),
    (('{ A = 1, B = 0, RESET_B = 0, IQ = 0 },', '{ A = 1, B = 0, RESET_B = 0, IQ = 1 },'), r"is not stable"),
    (('    { A = 1, B = 0, RESET_B = 1, IQ = 1 },\n', ''), r"reaches A & !B & RESET_B & IQ, which is not listed"),
    (('{ A = 0, B = 0, RESET_B = 1, IQ = 0 },', '{ A = 0, B = 0, RESET_B = 1, IQ = 2 },'), r"as 0 or 1"),
    (('{ A = 0, B = 0, RESET_B = 1, IQ = 0 },', '{ A = 0, B = 0, RESET_B = 1 },'), r"must give exactly A, B, RESET_B, IQ"),
    (('{ A = 0, B = 0, RESET_B = 1, IQ = 0 },', '{ A = 0, B = 0, RESET_B = 1, IQ = 0 }, { A = 0, B = 0, RESET_B = 1, IQ = 0 },'),
     r"listed twice"),
    (('stable = [', 'unstable = ['), r"unknown entries unstable"),
    (('when  = "B & RESET_B"', 'when  = "B & RESET"'), r"names RESET, which is no input"),
    (('when  = "B & RESET_B"', 'when  = "A & B & RESET_B"'), r"names A, which is no input"),
    (('when  = "B & RESET_B"', 'when  = "!B & RESET_B"'), r"input A never moves Y to rise"),
    (('when  = "A ^ B"', 'when  = "A & B"'), r"RESET_B moving in state A & !B & RESET_B & IQ makes Y fall, which no arc"),
    (('edge  = "rise"\nwhen  = "B & RESET_B"', 'edge  = "up"\nwhen  = "B & RESET_B"'), r"edge 'up', not rise or fall"),
    (('edge  = "rise"\nwhen  = "B & RESET_B"', 'when  = "B & RESET_B"'), r"Y only rises, so the arc must name that edge"),
    (('sense = "positive_unate"\nedge  = "rise"\nwhen  = "B & RESET_B"',
      'sense = "negative_unate"\nedge  = "rise"\nwhen  = "B & RESET_B"'), r"is negative_unate, but A rising"),
    (('sense = "positive_unate"\nedge  = "rise"\nwhen  = "B & RESET_B"', 'edge  = "rise"\nwhen  = "B & RESET_B"'),
     r"missing or malformed entry 'sense'"),
    (('function = "IQ"', 'function = "Q"'), r"output Y: function 'Q' names Q, which is no input"),
    (('nodes  = ["IQ"]', 'nodes  = ["Y"]'), r"Y named more than once"),
    (('    { A = 0, B = 0, RESET_B = 0, IQ = 0 },\n', ''), r"!A & !B & !RESET_B & !IQ is set by its inputs but not listed"),
    (('nodes  = ["IQ"]', 'nodes  = ["IQ"'), r"vudra_c2r_1.char.toml: "),
], ids=["short_row", "input_letter", "next_letter", "two_parts", "row_missing", "rows_disagree",
        "listed_unstable", "stable_missing", "level_two", "node_missing", "listed_twice", "stable_misnamed",
        "when_unknown_pin", "when_own_pin", "when_never_moves", "arc_missing", "edge_garbled", "edge_missing",
        "sense_wrong", "sense_missing", "function_unknown", "node_named_as_pin", "reset_state_missing",
        "toml_garbled"])
def test_c2r_description_refused(change, message, tmp_path):
    with pytest.raises(CharError, match=message):
        described(tmp_path, change)


def stand_in(cell, vdd, order, reset_fall, hint=1e-13):
    """Figures in place of ngspice, differing only where the test looks."""
    def figures(text, folder, name):
        values = {}
        for tag in re.findall(r'echo "@(\w+) =', text):
            kind, _, rest = tag.partition("_")
            found = re.match(r"(?:(\w+)_)?a(\d+)_t(\d+)_\d+_\d+$", rest)
            if kind in ("l0", "l1"):
                pin, a, t = found.group(1), int(found.group(2)), int(found.group(3))
                item = cell.transitions(cell.arcs[a])[t]
                values[tag] = vdd * cell.levels(item["before" if kind == "l0" else "after"])[pin]
            elif kind == "l":
                pin, k = rest.rsplit("_", 1)
                values[tag] = vdd * cell.levels(cell.states()[int(k)])[pin]
            elif kind in ("d", "t"):
                a, t = int(found.group(2)), int(found.group(3))
                values[tag] = (order[t] if a == reset_fall else 1.0) * 1e-10
            else:
                values[tag] = {"e": -1e-15, "q": 1e-15, "i": -1e-12, "h": hint}[kind]
        return values
    return figures


@pytest.mark.parametrize("order", [(3.0, 1.0), (1.0, 3.0)], ids=["first", "last"])
def test_c2r_slowest_side_state(order, monkeypatch, tmp_path):
    # RESET_B -> Y falls from two held states; ngspice is stood in for by
    # figures that differ only there, so the listed delay must be the larger.
    cell = Cell(ROOT, C2R_NAME)
    corner = characterise.corners()["tt_025C_1v80"]
    reset_fall = next(k for k, arc in enumerate(cell.arcs) if arc["when"] == "A ^ B")

    monkeypatch.setattr(characterise, "run", stand_in(cell, corner["vdd"], order, reset_fall))
    point = [(2, 2, (grid.SLEWS[2], grid.LOADS[2]))]
    result = characterise.characterise(C2R_NAME, "tt_025C_1v80", C2R_NETLIST, tmp_path, points=point)
    tables = result["arcs"][reset_fall]["edges"]["fall"]
    assert tables["delay"][(2, 2)] == pytest.approx(0.3)
    assert tables["transition"][(2, 2)] == pytest.approx(0.3)
    assert result["arcs"][0]["edges"]["rise"]["delay"][(2, 2)] == pytest.approx(0.1)


@pytest.mark.parametrize("hint, holds", [(0.99e-9, True), (1.01e-9, False), (-1.01e-9, False)],
                         ids=["inside", "past", "past_negative"])
def test_c2r_hint_of_held_state(hint, holds, monkeypatch, tmp_path):
    # a held output whose hint carries more than 1 nA is a state the cell cannot hold
    cell = Cell(ROOT, C2R_NAME)
    corner = characterise.corners()["tt_025C_1v80"]
    monkeypatch.setattr(characterise, "run", stand_in(cell, corner["vdd"], (1.0, 1.0, 1.0), -1, hint))
    point = [(2, 2, (grid.SLEWS[2], grid.LOADS[2]))]
    if holds:
        characterise.characterise(C2R_NAME, "tt_025C_1v80", C2R_NETLIST, tmp_path, points=point)
    else:
        with pytest.raises(CharError, match="does not hold Y"):
            characterise.characterise(C2R_NAME, "tt_025C_1v80", C2R_NETLIST, tmp_path, points=point)


@pytest.mark.parametrize("value, expected, holds", [
    (0.179, 0, True), (0.181, 0, False), (1.621, 1, True), (1.619, 1, False), (-0.181, 0, False), (1.981, 1, False),
], ids=["low_inside", "low_past", "high_inside", "high_past", "below_ground", "above_vdd"])
def test_settled_level(value, expected, holds):
    if holds:
        characterise.check_level(value, expected, 1.8, "Y")
    else:
        with pytest.raises(CharError, match=r"Y is .* V, not (high|low)"):
            characterise.check_level(value, expected, 1.8, "Y")


def test_c2r_value_missing(monkeypatch, tmp_path):
    def figures(text, folder, name):
        return {tag: 1e-10 for tag in re.findall(r'echo "@(\w+) =', text) if not tag.startswith("d_a5_t1_")}

    monkeypatch.setattr(characterise, "run", figures)
    point = [(2, 2, (grid.SLEWS[2], grid.LOADS[2]))]
    with pytest.raises(CharError, match=r"no value for d_a5_t1_2_2"):
        characterise.characterise(C2R_NAME, "tt_025C_1v80", C2R_NETLIST, tmp_path, points=point)


def test_c2r_description_missing(tmp_path):
    with pytest.raises(CharError, match=r"no description .*vudra_c2r_1.char.toml"):
        Cell(tmp_path, C2R_NAME)


def test_c2r_description_unchanged_reads(tmp_path):
    assert [arc["when"] for arc in described(tmp_path).arcs] == [arc["when"] for arc in Cell(ROOT, C2R_NAME).arcs]


# ----------------------------------------------------------------------------
# vudra_c2r_1 Liberty text
# ----------------------------------------------------------------------------

def test_c2r_liberty_groups(tmp_path):
    path = synthetic.write_library(tmp_path / "c2r.lib", ROOT, [C2R_NAME])
    cell = find(path.read_text(), r"\n  cell \(vudra_c2r_1\) \{(.*?)\n  \}\n")
    assert f'statetable ("A B RESET_B", "IQ") {{\n      table : "{C2R_ROWS}";' in cell
    assert 'pin (IQ) {\n      direction : internal;\n      internal_node : "IQ";' in cell
    assert re.search(r'pin \(Y\) \{\s*direction : output;\s*function : "IQ";', cell)

    # one timing group per arc, its when and sdf_cond, and only the tables of its edge
    groups = re.findall(r"timing \(\) \{(.*?)\n      \}", cell, re.DOTALL)
    found = []
    for group in groups:
        tables = re.findall(r"\b(cell_rise|cell_fall|rise_transition|fall_transition) \(", group)
        found.append((find(group, r'related_pin : "(\w+)"'), find(group, r'when : "([^"]*)"'),
                      find(group, r'sdf_cond : "([^"]*)"'), tables))
    assert found == [
        ("A", "B & RESET_B", "B & RESET_B", ["cell_rise", "rise_transition"]),
        ("A", "!B & RESET_B", "~B & RESET_B", ["cell_fall", "fall_transition"]),
        ("B", "A & RESET_B", "A & RESET_B", ["cell_rise", "rise_transition"]),
        ("B", "!A & RESET_B", "~A & RESET_B", ["cell_fall", "fall_transition"]),
        ("RESET_B", "A & B", "A & B", ["cell_rise", "rise_transition", "cell_fall", "fall_transition"]),
        ("RESET_B", "A ^ B", "A ^ B", ["cell_fall", "fall_transition"]),
    ]
    powers = re.findall(r"internal_power \(\) \{(.*?)\n      \}", cell, re.DOTALL)
    assert [(find(group, r'when : "([^"]*)"'), re.findall(r"\b(rise_power|fall_power) \(", group))
            for group in powers] == [(when, [table.replace("cell_", "") + "_power" for table in tables[::2]])
                                     for _, when, _, tables in found]

    # leakage in every stable state, named by inputs and output
    leakage = re.findall(r'when : "([^"]*)";\s*value : ([\d.]+);', cell)
    assert [text for text, _ in leakage] == [
        "!A & !B & RESET_B & !Y", "A & B & RESET_B & Y", "A & !B & RESET_B & !Y", "!A & B & RESET_B & !Y",
        "A & !B & RESET_B & Y", "!A & B & RESET_B & Y", "!A & !B & !RESET_B & !Y", "A & !B & !RESET_B & !Y",
        "!A & B & !RESET_B & !Y", "A & B & !RESET_B & !Y"]


def test_liberty_incomplete_table():
    entries = {(i, j): 0.01 for i, j, _ in grid.points() if (i, j) != (4, 4)}
    with pytest.raises(CharError, match=r"cell_rise has no value at grid points \[\(4, 4\)\]"):
        liberty.rows("cell_rise", entries)


def test_liberty_read_without_warning(tmp_path):
    # the writer's statetables, internal pins and conditional arcs, in both readers
    path = synthetic.write_library(tmp_path / "all.lib", ROOT, ["vudra_inv_1", C2R_NAME, PROP_NAME])
    for tool in ("sta", "yosys"):
        assert shutil.which(tool), f"{tool} is not on PATH"

    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nreport_lib_cell vudra__tt_025C_1v80/vudra_c2r_1\n"
                      f"report_lib_cell vudra__tt_025C_1v80/vudra_drprop_1\nputs \"arcs read\"\nexit\n")
    sta = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                         stdin=subprocess.DEVNULL)
    log = sta.stdout + sta.stderr
    assert sta.returncode == 0 and "arcs read" in log, log
    assert not re.search(r"warning|error", log, re.I), log
    assert re.findall(r"^ (\w+) -> Y$", log, re.MULTILINE) == ["A", "A", "B", "B", "RESET_B", "RESET_B"], log
    rails = re.findall(r"^ (\w+) -> (P_T|P_F)\n  combinational\n  when (.*)\n  (\^ -> \^|v -> v)$", log, re.MULTILINE)
    assert [(source, sink, edge) for source, sink, _, edge in rails] == [
        (source, sink, edge) for sink in ("P_T", "P_F") for edge in ("^ -> ^", "v -> v") for source in PROP_RAILS], log

    yosys = subprocess.run(["yosys", "-p", f"read_liberty -lib {path}"], capture_output=True, text=True,
                           stdin=subprocess.DEVNULL)
    log = yosys.stdout + yosys.stderr
    assert yosys.returncode == 0 and "Imported 3 cell types" in log, log
    assert not re.search(r"warning|error", log, re.I), log


# ----------------------------------------------------------------------------
# vudra_c2r_1 against independent ngspice runs
# ----------------------------------------------------------------------------

C2R_SLEW, C2R_LOAD = grid.SLEWS[2], grid.LOADS[2]
C2R_HELD = [
    {"A": 1, "B": 0, "RESET_B": 1, "Y": 0}, {"A": 0, "B": 1, "RESET_B": 1, "Y": 0},
    {"A": 1, "B": 0, "RESET_B": 1, "Y": 1}, {"A": 0, "B": 1, "RESET_B": 1, "Y": 1},
]


@pytest.fixture(scope="module")
def c2r_tt(tmp_path_factory):
    if not C2R_NETLIST.is_file():
        pytest.fail(f"{C2R_NETLIST} is missing; run signoff extract first", pytrace=False)
    point = [(i, j, (slew, load)) for i, j, (slew, load) in grid.points() if (slew, load) == (C2R_SLEW, C2R_LOAD)]
    folder = tmp_path_factory.mktemp("c2r_tt")
    return characterise.characterise(C2R_NAME, "tt_025C_1v80", C2R_NETLIST, folder, points=point)


def c2r_deck(folder, title, lines):
    ports = find(C2R_NETLIST.read_text(), r"^\.(?i:subckt) vudra_c2r_1 (.*?)$").split()
    nets = {"VGND": "0", "VNB": "0", "VPWR": "vpwr", "VPB": "vpb"}
    deck = [f"* {title}", model_section(TT["process"]), f".temp {TT['temp']}", ".option gmin=1e-15",
            f'.include "{C2R_NETLIST}"', f"vpwr vpwr 0 {TT['vdd']}", f"vpb vpb 0 {TT['vdd']}",
            f"xdut {' '.join(nets.get(port, port.lower()) for port in ports)} vudra_c2r_1", *lines, ".end", ""]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    (folder / "deck.sp").write_text("\n".join(deck))
    return folder


def ngspice(folders):
    """Runs the decks two at a time and reads every 'name = value' line."""
    def one(folder):
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                              env=dict(os.environ, OMP_NUM_THREADS="1"))
        log = done.stdout + done.stderr
        (folder / "ngspice.log").write_text(log)
        problems = [line for line in log.splitlines() if re.search(r"error|fatal|failed", line, re.I)]
        assert done.returncode == 0 and not problems, f"{folder}: exit {done.returncode}:\n" + "\n".join(problems)
        return {name: float(value) for name, value in VALUE.findall(log)}

    with ThreadPoolExecutor(max_workers=2) as pool:
        return list(pool.map(one, folders))


def test_c2r_held_leakage(c2r_tt, tmp_path):
    vdd = TT["vdd"]
    folders = [c2r_deck(tmp_path / f"held{k}", f"vudra_c2r_1 held with Y at {state['Y']}", [
        *(f"v{pin.lower()} {pin.lower()} 0 {vdd * state[pin]}" for pin in ("A", "B", "RESET_B")),
        f".nodeset v(y)={vdd * state['Y']}",
        ".control", "op", "print y vpwr#branch vpb#branch", ".endc"]) for k, state in enumerate(C2R_HELD)]

    listed = {when(c2r_tt["cell"].vector(state) | c2r_tt["cell"].levels(state)): power
              for state, power in c2r_tt["leakage"]}
    for state, values in zip(C2R_HELD, ngspice(folders)):
        assert abs(values["y"] - vdd * state["Y"]) < 0.01, f"{when(state)}: Y at {values['y']} V"
        power = -vdd * (values["vpwr#branch"] + values["vpb#branch"]) * 1e12
        assert listed[when(state)] == pytest.approx(power, rel=0.02), when(state)


@pytest.fixture(scope="module")
def c2r_walk(tmp_path_factory):
    # Reset first, then a walk through set, hold and clear that is not the
    # characteriser's own: each measured edge is 4 ns after the one before.
    vdd, ramp = TT["vdd"], C2R_SLEW / 0.6
    events = [("RESET_B", 1), ("B", 1), ("A", 1), ("B", 0), ("A", 0), ("A", 1), ("B", 1), ("RESET_B", 0),
              ("RESET_B", 1), ("B", 0), ("RESET_B", 0), ("RESET_B", 1), ("B", 1), ("A", 0), ("RESET_B", 0)]
    levels = {"A": 0, "B": 0, "RESET_B": 0}
    waves = {pin: [f"0 {vdd * level}"] for pin, level in levels.items()}
    times = []
    for k, (pin, level) in enumerate(events):
        start = 2.0 + 4.0 * k
        waves[pin] += [f"{start}n {vdd * levels[pin]}", f"{start + ramp}n {vdd * level}"]
        levels[pin] = level
        times.append(start)

    def delay(name, k, edge):
        pin, level = events[k]
        trigger = "RISE" if level else "FALL"
        return (f".meas tran {name} trig v({pin.lower()}) val={vdd / 2} td={times[k] - 0.5}n {trigger}=1 "
                f"targ v(y) val={vdd / 2} td={times[k] - 0.5}n {edge}=1")

    folder = tmp_path_factory.mktemp("c2r_walk")
    walk = c2r_deck(folder / "walk", "vudra_c2r_1 delays at one grid point", [
        *(f"v{pin.lower()} {pin.lower()} 0 pwl({' '.join(points)})" for pin, points in waves.items()),
        f"cload y 0 {C2R_LOAD}p", f".tran 1p {times[-1] + 6}n",
        delay("a_rise", 2, "RISE"), delay("a_fall", 4, "FALL"),
        delay("reset_11", 7, "FALL"), delay("release_11", 8, "RISE"), delay("reset_10", 10, "FALL"),
        delay("reset_01", 14, "FALL")])

    # RESET_B rising with A and B high from the operating point, as the
    # characteriser starts every transient
    rest = c2r_deck(folder / "rest", "vudra_c2r_1 release from rest", [
        f"va a 0 {vdd}", f"vb b 0 {vdd}", f"vreset_b reset_b 0 pwl(0 0 2n 0 {2 + ramp}n {vdd})",
        f"cload y 0 {C2R_LOAD}p", ".tran 1p 8n",
        f".meas tran release_rest trig v(reset_b) val={vdd / 2} td=1.5n RISE=1 targ v(y) val={vdd / 2} td=1.5n RISE=1"])
    first, second = ngspice([walk, rest])
    return {name: value * 1e9 for name, value in {**first, **second}.items()}


def c2r_entry(c2r_tt, source, condition, edge):
    tables = {(arc["from"], arc["when"]): arc["edges"] for arc in c2r_tt["arcs"]}
    middle = (grid.SLEWS.index(C2R_SLEW), grid.LOADS.index(C2R_LOAD))
    return tables[(source, condition)][edge]["delay"][middle]


def test_c2r_delays(c2r_tt, c2r_walk):
    # A -> Y rises with B high and falls with B low. RESET_B -> Y rises and
    # falls with A and B high, and falls from two held states, of which the
    # slower must be listed.
    rise = c2r_entry(c2r_tt, "A", "B & RESET_B", "rise")
    fall = c2r_entry(c2r_tt, "A", "!B & RESET_B", "fall")
    release = c2r_entry(c2r_tt, "RESET_B", "A & B", "rise")
    reset = c2r_entry(c2r_tt, "RESET_B", "A & B", "fall")
    held = c2r_entry(c2r_tt, "RESET_B", "A ^ B", "fall")

    assert abs(rise - fall) > 0.05 * fall, "rise and fall too close to tell a swapped edge"
    assert abs(release - reset) > 0.05 * reset, "reset rise and fall too close to tell a swapped edge"
    assert rise == pytest.approx(c2r_walk["a_rise"], rel=0.02)
    assert fall == pytest.approx(c2r_walk["a_fall"], rel=0.02)
    assert reset == pytest.approx(c2r_walk["reset_11"], rel=0.02)
    assert held == pytest.approx(max(c2r_walk["reset_10"], c2r_walk["reset_01"]), rel=0.02)
    assert release == pytest.approx(c2r_walk["release_rest"], rel=0.02)


def test_c2r_release_after_reset(c2r_tt, c2r_walk):
    # RESET_B rising with A and B high, 4 ns after a reset from Y high
    release = c2r_entry(c2r_tt, "RESET_B", "A & B", "rise")
    measured = c2r_walk["release_11"]
    failure = None
    if release != pytest.approx(measured, rel=0.02):
        failure = f"Liberty {release:.4f} ns against {measured:.4f} ns in ngspice, {release / measured - 1:+.1%}"
    pending.miss("test:c2r_release_after_reset", failure)


# ----------------------------------------------------------------------------
# legal condition on the and-or test cell
# ----------------------------------------------------------------------------

CASES         = ROOT / "tests" / "cases" / "legal"
ANDOR         = "case_andor"
ANDOR_NETLIST = CASES / f"{ANDOR}.spice"


def pwl_level(wave, moment):
    """Level of a pwl list of 'time value' pairs at a moment, by straight lines."""
    words = wave.split()
    points = [(float(words[k].rstrip("n")), float(words[k + 1])) for k in range(0, len(words), 2)]
    for (start, low), (end, high) in zip(points, points[1:]):
        if start <= moment <= end:
            return low if end == start else low + (high - low) * (moment - start) / (end - start)
    return points[-1][1]


def driven_vectors(text, vdd):
    """Every input vector that the deck drives, at each pwl corner of every transient and at each op."""
    found = []
    waves, levels = {}, {}
    for line in text.splitlines():
        wave = re.match(r"alter @vin_(\w+)\[pwl\] = \[ (.*) \]$", line)
        level = re.match(r"alter vin_(\w+) dc = (\S+)$", line)
        if wave:
            waves[wave.group(1)] = wave.group(2)
        elif level:
            levels[level.group(1)] = float(level.group(2))
        elif line.startswith("tran "):
            moments = sorted({float(word.rstrip("n")) for wave in waves.values() for word in wave.split()[::2]})
            found += [{pin: int(pwl_level(wave, moment) > vdd / 2) for pin, wave in waves.items()} for moment in moments]
        elif line == "op":
            found.append({pin: int(value > vdd / 2) for pin, value in levels.items()})
    return found


def test_legal_side_states():
    cell = Cell(CASES, ANDOR)
    assert sorted(map(when, cell.states())) == sorted(["!A & !B & !C", "!A & !B & C", "!A & B & !C",
                                                       "A & !B & !C", "A & !B & C", "A & B & !C"])
    found = [(when(item["before"]), item["edge"]) for item in cell.transitions(cell.arcs[0])]
    assert found == [("!A & !B & C", "rise"), ("!A & B & !C", "rise"), ("A & !B & C", "fall"), ("A & B & !C", "fall")]


@pytest.mark.parametrize("order", [(1.0, 3.0, 4.0, 2.0), (3.0, 1.0, 2.0, 4.0)], ids=["later", "earlier"])
def test_legal_slowest_of_two(order, monkeypatch, tmp_path):
    # A -> Y has two legal side states for each edge; B and C high together is
    # never driven, in a transient or in a leakage state.
    cell = Cell(CASES, ANDOR)
    vdd = TT["vdd"]
    decks = []
    figures = stand_in(cell, vdd, order, 0)

    def run(text, folder, name):
        decks.append(text)
        return figures(text, folder, name)

    monkeypatch.setattr(characterise, "run", run)
    point = [(2, 2, (grid.SLEWS[2], grid.LOADS[2]))]
    result = characterise.characterise(ANDOR, "tt_025C_1v80", ANDOR_NETLIST, tmp_path, root=CASES, points=point)
    edges = result["arcs"][0]["edges"]
    assert edges["rise"]["delay"][(2, 2)] == pytest.approx(0.3)
    assert edges["fall"]["delay"][(2, 2)] == pytest.approx(0.4)
    assert edges["fall"]["transition"][(2, 2)] == pytest.approx(0.4)
    assert result["arcs"][1]["edges"]["rise"]["delay"][(2, 2)] == pytest.approx(0.1)

    # where the stand-in's 0.1 ns edges span fewer than EDGE_STEPS steps, a finer
    # deck of transients alone follows the first
    finer = 0.1 < characterise.EDGE_STEPS * characterise.MAX_STEP
    assert len(decks) == 1 + finer and "\nop\n" in decks[0] and "\nop\n" not in "".join(decks[1:])
    vectors = [vector for text in decks for vector in driven_vectors(text, vdd)]
    assert len(vectors) > 6 and all(set(vector) == {"A", "B", "C"} for vector in vectors)
    assert not [vector for vector in vectors if vector["B"] and vector["C"]]
    assert sorted(map(when, (state for state, _ in result["leakage"]))) == sorted(map(when, cell.states()))


def test_legal_netlist_missing(tmp_path):
    with pytest.raises(CharError, match=r"extracted netlist .*absent\.spice is missing"):
        characterise.characterise(ANDOR, "tt_025C_1v80", tmp_path / "absent.spice", tmp_path, root=CASES)


# ----------------------------------------------------------------------------
# vudra_drprop_1 description
# ----------------------------------------------------------------------------

PROP_NAME  = "vudra_drprop_1"
PROP_RAILS = ("A_T", "A_F", "B_T", "B_F")
PROP_ROWS  = ("L L L L : - - : L L, H L L H : - - : H N, L H H L : - - : H N, H L H L : - - : N H, "
              "L H L H : - - : N H, H L L L : - - : N N, L H L L : - - : N N, L L H L : - - : N N, "
              "L L L H : - - : N N, H H - - : - - : X X, - - H H : - - : X X")


def prop_legal(a_t, a_f, b_t, b_f, ip_t, ip_f):
    return not (a_t and a_f) and not (b_t and b_f) and not (ip_t and ip_f)


def prop_next(a_t, a_f, b_t, b_f, ip_t, ip_f):
    """The gate written out apart from any statetable reader: each rail set by its code, cleared by the spacer."""
    if not (a_t or a_f or b_t or b_f):
        return 0, 0
    valid = (a_t or a_f) and (b_t or b_f)
    true = valid and ((a_t and b_f) or (a_f and b_t))
    false = valid and ((a_t and b_t) or (a_f and b_f))
    return int(bool(true) or ip_t), int(bool(false) or ip_f)


def prop_states():
    for values in itertools.product((0, 1), repeat=6):
        yield dict(zip(PROP_RAILS + ("IP_T", "IP_F"), values)), values


def test_prop_statetable_follows_the_rails():
    cell = Cell(ROOT, PROP_NAME)
    assert cell.nodes == ["IP_T", "IP_F"] and cell.outputs == {"P_T": "IP_T", "P_F": "IP_F"}
    assert cell.tables[0].text() == PROP_ROWS
    checked = 0
    for state, values in prop_states():
        if not prop_legal(*values[:4], 0, 0):
            assert cell.tables[0].next(state) == {"IP_T": "X", "IP_F": "X"}, when(state)
        elif prop_legal(*values):
            following = cell.settle(state)
            assert (following["IP_T"], following["IP_F"]) == prop_next(*values), when(state)
            checked += 1
    assert checked == 27


def test_prop_stable_states():
    cell = Cell(ROOT, PROP_NAME)
    expected = [state for state, values in prop_states() if prop_legal(*values) and prop_next(*values) == values[4:]]
    assert sorted(map(when, cell.states())) == sorted(map(when, expected))
    assert len(expected) == 17
    assert [when(state) for state in cell.states() if cell.forced(cell.vector(state)) is not None] == [
        "!A_T & !A_F & !B_T & !B_F & !IP_T & !IP_F"]


def test_prop_side_states():
    # a rail rises from the state in which only its partner rail is high, and
    # falls from the held state in which only the moving rail is high
    cell = Cell(ROOT, PROP_NAME)
    partners = {"P_T": {"A_T": "B_F", "A_F": "B_T", "B_T": "A_F", "B_F": "A_T"},
                "P_F": {"A_T": "B_T", "A_F": "B_F", "B_T": "A_T", "B_F": "A_F"}}
    found = set()
    for arc in cell.arcs:
        source, sink = arc["from"], arc["to"]
        items = cell.transitions(arc)
        assert len(items) == 1, (source, sink, arc["edge"])
        before = items[0]["before"]
        high = partners[sink][source] if arc["edge"] == "rise" else source
        node = "I" + sink
        assert before == dict({rail: int(rail == high) for rail in PROP_RAILS},
                              IP_T=int(arc["edge"] == "fall" and node == "IP_T"),
                              IP_F=int(arc["edge"] == "fall" and node == "IP_F")), (source, sink, arc["edge"])
        found.add((source, sink, arc["edge"]))
    assert len(found) == 16


def test_prop_set_up_stays_legal():
    # every vector of a set-up and every state it passes through is legal
    cell = Cell(ROOT, PROP_NAME)
    for arc in cell.arcs:
        for item in cell.transitions(arc):
            steps = cell.path(item["before"])
            state = dict(steps[0], **cell.forced(steps[0]))
            assert steps[0] == dict.fromkeys(PROP_RAILS, 0)
            for vector in steps[1:]:
                assert prop_legal(*vector.values(), 0, 0), vector
                state = cell.settle(dict(state, **vector))
                assert prop_legal(*(state[name] for name in PROP_RAILS + ("IP_T", "IP_F"))), when(state)
            assert state == item["before"]
            assert prop_legal(*(item["after"][name] for name in PROP_RAILS + ("IP_T", "IP_F")))


PROP_ARC_A_T_RISE = 'from  = "A_T"\nto    = "P_T"\nsense = "positive_unate"\nedge  = "rise"\nwhen  = "B_F"'
PROP_LEGAL        = 'legal = "!(A_T & A_F) & !(B_T & B_F) & !(IP_T & IP_F)"'
PROP_HELD_F       = "{ A_T = 1, A_F = 0, B_T = 0, B_F = 0, IP_T = 0, IP_F = 1 },"


@pytest.mark.parametrize("change, message", [
    ((PROP_LEGAL, 'legal = "!(A_T & A_F) & !(B_T & B_F & !(IP_T & IP_F)"'), r"legal: cannot read function"),
    ((PROP_LEGAL, 'legal = "!(A_T & A_F) & !(B_T & B_X) & !(IP_T & IP_F)"'), r"legal: function .* names B_X, which is no input"),
    ((PROP_LEGAL, "legal = 1"), r"legal must be a Liberty expression in quotes"),
    ((PROP_LEGAL, 'legal = "A_T & !A_T"'), r"legal 'A_T & !A_T' holds in no state"),
    ((PROP_LEGAL, 'legal = "!(A_T & A_F) & !(IP_T & IP_F)"'),
     r"leaves IP_T, IP_F unknown in state !A_T & !A_F & B_T & B_F & !IP_T & !IP_F, which is legal"),
    ((PROP_LEGAL + "\n", ""), r"leaves IP_T, IP_F unknown in state !A_T & !A_F & B_T & B_F & !IP_T & !IP_F, which is legal"),
    (('"H  L  L  L  :  -  -  :  N  N",', '"H  L  L  L  :  -  -  :  X  N",'),
     r"leaves IP_T unknown in state A_T & !A_F & !B_T & !B_F & !IP_T & !IP_F, which is legal"),
    ((PROP_HELD_F, "{ A_T = 1, A_F = 0, B_T = 0, B_F = 0, IP_T = 1, IP_F = 1 },"),
     r"stable state A_T & !A_F & !B_T & !B_F & IP_T & IP_F is not legal"),
    ((PROP_HELD_F, ""), r"B_T moving in state A_T & !A_F & B_T & !B_F & !IP_T & IP_F reaches A_T & !A_F & !B_T & !B_F "
                        r"& !IP_T & IP_F, which is not listed"),
    ((PROP_ARC_A_T_RISE, PROP_ARC_A_T_RISE.replace('"B_F"', '"A_F & B_F"')),
     r"input A_T never moves P_T to rise; 1 of its moves that when allows leave the legal states"),
    ((PROP_ARC_A_T_RISE, PROP_ARC_A_T_RISE.replace('"B_F"', '"B_T & B_F"')), r"when holds in no legal stable state"),
    ((PROP_ARC_A_T_RISE, PROP_ARC_A_T_RISE.replace('"B_F"', '"B_T"')),
     r"input A_T never moves P_T to rise; 2 of its moves that when allows leave the legal states"),
], ids=["legal_garbled", "legal_unknown_pin", "legal_number", "legal_never", "legal_without_b", "legal_missing",
        "unknown_in_legal_state", "stable_illegal", "held_state_missing", "when_illegal_only", "when_never_legal",
        "when_wrong_code"])
def test_prop_description_refused(change, message, tmp_path):
    with pytest.raises(CharError, match=message):
        described(tmp_path, change, PROP_NAME)


def test_prop_description_unchanged_reads(tmp_path):
    assert [when(state) for state in described(tmp_path, name=PROP_NAME).states()] == \
        [when(state) for state in Cell(ROOT, PROP_NAME).states()]


# ----------------------------------------------------------------------------
# vudra_drprop_1 Liberty text
# ----------------------------------------------------------------------------

def test_prop_liberty_groups(tmp_path):
    path = synthetic.write_library(tmp_path / "prop.lib", ROOT, [PROP_NAME])
    cell = find(path.read_text(), r"\n  cell \(vudra_drprop_1\) \{(.*?)\n  \}\n")
    assert f'statetable ("A_T A_F B_T B_F", "IP_T IP_F") {{\n      table : "{PROP_ROWS}";' in cell
    for node in ("IP_T", "IP_F"):
        assert f'pin ({node}) {{\n      direction : internal;\n      internal_node : "{node}";' in cell
    for rail in ("P_T", "P_F"):
        assert re.search(rf'pin \({rail}\) \{{\s*direction : output;\s*function : "I{rail}";', cell)

    # one timing group per arc under its own output, rise with the partner rail, fall at the spacer
    found = []
    for rail, body in re.findall(r"\n    pin \((P_T|P_F)\) \{(.*?)\n    \}", cell, re.DOTALL):
        for group in re.findall(r"timing \(\) \{(.*?)\n      \}", body, re.DOTALL):
            tables = re.findall(r"\b(cell_rise|cell_fall|rise_transition|fall_transition) \(", group)
            found.append((find(group, r'related_pin : "(\w+)"'), rail, find(group, r'when : "([^"]*)"'),
                          find(group, r'sdf_cond : "([^"]*)"'), tables))
    rise, fall = ["cell_rise", "rise_transition"], ["cell_fall", "fall_transition"]
    spacer = {"A": ("!B_T & !B_F", "~B_T & ~B_F"), "B": ("!A_T & !A_F", "~A_T & ~A_F")}
    assert found == [
        ("A_T", "P_T", "B_F", "B_F", rise), ("A_F", "P_T", "B_T", "B_T", rise),
        ("B_T", "P_T", "A_F", "A_F", rise), ("B_F", "P_T", "A_T", "A_T", rise),
        *((source, "P_T", *spacer[source[0]], fall) for source in PROP_RAILS),
        ("A_T", "P_F", "B_T", "B_T", rise), ("A_F", "P_F", "B_F", "B_F", rise),
        ("B_T", "P_F", "A_T", "A_T", rise), ("B_F", "P_F", "A_F", "A_F", rise),
        *((source, "P_F", *spacer[source[0]], fall) for source in PROP_RAILS),
    ]

    # leakage in spacer, the four valid states and the twelve held states
    leakage = [text for text, _ in re.findall(r'when : "([^"]*)";\s*value : ([\d.]+);', cell)]
    assert len(leakage) == 17 and len(set(leakage)) == 17
    assert leakage[:5] == ["!A_T & !A_F & !B_T & !B_F & !P_T & !P_F", "A_T & !A_F & !B_T & B_F & P_T & !P_F",
                           "!A_T & A_F & B_T & !B_F & P_T & !P_F", "A_T & !A_F & B_T & !B_F & !P_T & P_F",
                           "!A_T & A_F & !B_T & B_F & !P_T & P_F"]


# ----------------------------------------------------------------------------
# vudra_drcarry_1 description
# ----------------------------------------------------------------------------

CARRY_NAME    = "vudra_drcarry_1"
CARRY_PORTS   = CASES / f"{CARRY_NAME}_ports.spice"
CARRY_RAILS   = ("A_T", "A_F", "CI_T", "CI_F", "P_T", "P_F")
CARRY_NODES   = ("ICO_T", "ICO_F")


def carry_state(a, ci, p, co):
    """A state from the code of each pair: T, F or - for spacer."""
    state = {}
    for name, code in (("A", a), ("CI", ci), ("P", p), ("ICO", co)):
        state.update({f"{name}_T": int(code == "T"), f"{name}_F": int(code == "F")})
    return {name: state[name] for name in CARRY_RAILS + CARRY_NODES}


def carry_legal(a_t, a_f, ci_t, ci_f, p_t, p_f, co_t=0, co_f=0):
    exclusive = not (a_t and a_f) and not (ci_t and ci_f) and not (p_t and p_f) and not (co_t and co_f)
    return exclusive and bool(p_t or p_f) == bool(a_t or a_f)


def carry_next(a_t, a_f, ci_t, ci_f, p_t, p_f, co_t, co_f):
    """The gate written out apart from any statetable reader: a rail set by its term, cleared when P and CI are spacer."""
    if not (ci_t or ci_f or p_t or p_f):
        return 0, 0
    true = (p_t and ci_t) or (p_f and a_t)
    false = (p_t and ci_f) or (p_f and a_f)
    return int(bool(true) or co_t), int(bool(false) or co_f)


def carry_states():
    for values in itertools.product((0, 1), repeat=8):
        yield dict(zip(CARRY_RAILS + CARRY_NODES, values)), values


# A valid with P and CI spacer lasts only an instant while A and P move
# together, so the table holds there; a Verilog simulator that takes the moves
# one by one then keeps the state. Both rails of a pair high gives X.
def test_carry_statetable_follows_the_rails():
    cell = Cell(ROOT, CARRY_NAME)
    assert cell.nodes == list(CARRY_NODES) and cell.outputs == {"CO_T": "ICO_T", "CO_F": "ICO_F"}
    table = cell.tables[0]
    checked = held = unknown = 0
    for state, values in carry_states():
        a_t, a_f, ci_t, ci_f, p_t, p_f, co_t, co_f = values
        following = table.next(state)
        if any(values[k] and values[k + 1] for k in (0, 2, 4)):
            assert following == {"ICO_T": "X", "ICO_F": "X"}, when(state)
            unknown += 1
        elif (a_t or a_f) and not (ci_t or ci_f or p_t or p_f):
            assert following == {"ICO_T": co_t, "ICO_F": co_f}, when(state)
            held += 1
        else:
            assert (following["ICO_T"], following["ICO_F"]) == carry_next(*values), when(state)
            checked += 1
    assert checked == 27 * 4 - 2 * 4 and held == 2 * 4 and unknown == 256 - 27 * 4


def test_carry_stable_states():
    cell = Cell(ROOT, CARRY_NAME)
    expected = [state for state, values in carry_states() if carry_legal(*values) and carry_next(*values) == values[6:]]
    assert sorted(map(when, cell.states())) == sorted(map(when, expected))
    assert len(expected) == 23
    assert [when(state) for state in cell.states() if cell.forced(cell.vector(state)) is not None] == [
        when(carry_state("-", "-", "-", "-"))]


def test_carry_side_states():
    cell = Cell(ROOT, CARRY_NAME)
    found = {(arc["from"], arc["to"], arc["edge"], arc["when"]):
             [(item["before"], item["with"]) for item in cell.transitions(arc)] for arc in cell.arcs}
    assert len(found) == 24 and sum(map(len, found.values())) == 40

    # carry from CI under P true, early from A under P false while CI is spacer
    assert found[("CI_T", "CO_T", "rise", "P_T")] == [(carry_state("T", "-", "T", "-"), ()),
                                                      (carry_state("F", "-", "T", "-"), ())]
    assert found[("A_T", "CO_T", "rise", "!P_T & !CI_T & !CI_F")] == [(carry_state("-", "-", "-", "-"), ("P_F",))]
    assert found[("A_F", "CO_F", "rise", "!P_T & !CI_T & !CI_F")] == [(carry_state("-", "-", "-", "-"), ("P_F",))]
    assert found[("P_F", "CO_T", "rise", "!A_F")] == [(carry_state("-", ci, "-", "-"), ("A_T",)) for ci in "-TF"]
    assert found[("P_T", "CO_F", "rise", "CI_F")] == [(carry_state("-", "F", "-", "-"), (rail,)) for rail in ("A_T", "A_F")]

    # falls from the last of P and CI, the other already spacer
    for (source, sink, edge, condition), items in found.items():
        if edge == "fall":
            last = "CI" if source.startswith("CI") else "P"
            for before, partners in items:
                rail = source if last == "CI" else next(name for name in ("P_T", "P_F") if before[name])
                spacer = ("P_T", "P_F", "A_T", "A_F") if last == "CI" else ("CI_T", "CI_F")
                assert before[rail] and before["I" + sink] and not any(before[name] for name in spacer)

    # the rail that moves along is never one the when names
    for (source, _, _, condition), items in found.items():
        for _, partners in items:
            assert not set(partners) & set(re.findall(r"\w+", condition)), (source, condition, partners)


def test_carry_set_up_stays_legal():
    # every vector of a set-up, every state it passes through and every
    # measured edge keep P valid exactly when A is
    cell = Cell(ROOT, CARRY_NAME)
    for arc in cell.arcs:
        for item in cell.transitions(arc):
            steps = cell.path(item["before"])
            state = dict(steps[0], **cell.forced(steps[0]))
            assert steps[0] == dict.fromkeys(CARRY_RAILS, 0)
            for earlier, vector in zip(steps, steps[1:]):
                moved = [pin for pin in CARRY_RAILS if earlier[pin] != vector[pin]]
                assert len({vector[pin] for pin in moved}) == 1 and len(moved) in (1, 2), moved
                assert len(moved) == 1 or {pin[0] for pin in moved} == {"A", "P"}, moved
                assert carry_legal(*vector.values()), vector
                state = cell.settle(dict(state, **vector))
                assert carry_legal(*(state[name] for name in CARRY_RAILS + CARRY_NODES)), when(state)
            assert state == item["before"]
            assert carry_legal(*(item["after"][name] for name in CARRY_RAILS + CARRY_NODES))


# ----------------------------------------------------------------------------
# vudra_drcarry_1 transients
# ----------------------------------------------------------------------------

def carry_run(cell, order, slow_arc, monkeypatch, tmp_path):
    """characterise at one grid point with figures in place of ngspice; the decks it wrote."""
    decks = []
    figures = stand_in(cell, TT["vdd"], order, slow_arc)

    def run(text, folder, name):
        decks.append(text)
        return figures(text, folder, name)

    monkeypatch.setattr(characterise, "run", run)
    point = [(2, 2, (grid.SLEWS[2], grid.LOADS[2]))]
    result = characterise.characterise(CARRY_NAME, "tt_025C_1v80", CARRY_PORTS, tmp_path, points=point)
    return result, decks


def test_carry_relation_never_driven(monkeypatch, tmp_path):
    # no transient or leakage state drives P valid with A spacer, or the reverse,
    # and the rail that moves along ramps with the arc's input
    cell = Cell(ROOT, CARRY_NAME)
    result, decks = carry_run(cell, (1.0, 1.0, 1.0), -1, monkeypatch, tmp_path)
    vdd = TT["vdd"]
    vectors = driven_vectors(decks[0], vdd)
    assert len(vectors) > 40 and all(set(vector) == set(CARRY_RAILS) for vector in vectors)
    assert not [vector for vector in vectors if not carry_legal(*(vector[name] for name in CARRY_RAILS))]
    assert sorted(map(when, (state for state, _ in result["leakage"]))) == sorted(map(when, cell.states()))

    # arcs that switch the same rails from the same state onto the same output share a transient
    assert decks[0].count("\ntran ") == 24
    early = next(a for a, arc in enumerate(cell.arcs) if arc["when"] == "!P_T & !CI_T & !CI_F" and arc["to"] == "CO_T")
    ahead = decks[0][:decks[0].index(f"meas tran d_a{early}_t0_2_2 ")]
    own = ahead.rindex("\ntran ")
    alters = ahead[ahead.rfind("\ntran ", 0, own) + 1:own]
    waves = dict(re.findall(r"alter @vin_(\w+)\[pwl\] = \[ (.*) \]", alters))
    assert waves["A_T"] == waves["P_F"] != waves["P_T"]


@pytest.mark.parametrize("order", [(1.0, 3.0, 2.0), (3.0, 2.0, 1.0), (2.0, 1.0, 3.0)], ids=["middle", "first", "last"])
def test_carry_slowest_side_state(order, monkeypatch, tmp_path):
    # A_T -> CO_T with CI valid rises from three states, two of them in
    # transients shared with other arcs; the listed delay must be the largest
    cell = Cell(ROOT, CARRY_NAME)
    late = next(a for a, arc in enumerate(cell.arcs) if arc["when"] == "CI_T | CI_F" and arc["to"] == "CO_T")
    assert len(cell.transitions(cell.arcs[late])) == 3
    result, _ = carry_run(cell, order, late, monkeypatch, tmp_path)
    tables = result["arcs"][late]["edges"]["rise"]
    assert tables["delay"][(2, 2)] == pytest.approx(0.3)
    assert tables["transition"][(2, 2)] == pytest.approx(0.3)
    shared = next(a for a, arc in enumerate(cell.arcs) if arc["from"] == "P_F" and arc["to"] == "CO_T")
    assert result["arcs"][shared]["edges"]["rise"]["delay"][(2, 2)] == pytest.approx(0.1)


CARRY_LEGAL = ('legal = "!(A_T & A_F) & !(CI_T & CI_F) & !(P_T & P_F) & !((P_T | P_F) ^ (A_T | A_F)) '
               '& !(ICO_T & ICO_F)"')
CARRY_EARLY = 'from  = "A_T"\nto    = "CO_T"\nsense = "positive_unate"\nedge  = "rise"\nwhen  = "!P_T & !CI_T & !CI_F"'
CARRY_P_T   = "    { A_T = 1, A_F = 0, CI_T = 0, CI_F = 0, P_T = 1, P_F = 0, ICO_T = 0, ICO_F = 0 },"


@pytest.mark.parametrize("change, message", [
    ((CARRY_LEGAL, CARRY_LEGAL.replace("^ (A_T | A_F))", "^ (A_T | A_F)")), r"legal: cannot read function"),
    ((CARRY_LEGAL, CARRY_LEGAL.replace("(A_T | A_F))", "(A_T | A_X))")), r"legal: function .* names A_X, which is no input"),
    ((CARRY_LEGAL, CARRY_LEGAL.replace(" & !((P_T | P_F) ^ (A_T | A_F))", "")),
     r"A_T moving in state !A_T & !A_F & !CI_T & !CI_F & !P_T & !P_F & !ICO_T & !ICO_F reaches "
     r"A_T & !A_F & !CI_T & !CI_F & !P_T & !P_F & !ICO_T & !ICO_F, which is not listed as stable"),
    ((CARRY_LEGAL, CARRY_LEGAL.replace(" & !(ICO_T & ICO_F)", "")),
     r"CI_F moving in state A_T & !A_F & !CI_T & !CI_F & P_T & !P_F & ICO_T & !ICO_F reaches .* ICO_T & ICO_F, "
     r"which is not listed"),
    ((CARRY_P_T, CARRY_P_T.replace("A_T = 1", "A_T = 0")),
     r"stable state !A_T & !A_F & !CI_T & !CI_F & P_T & !P_F & !ICO_T & !ICO_F is not legal"),
    (("[[arc]]\n" + CARRY_EARLY + "\n", ""),
     r"A_T with P_F moving in state !A_T & !A_F & !CI_T & !CI_F & !P_T & !P_F & !ICO_T & !ICO_F makes CO_T rise, "
     r"which no arc describes"),
    ((CARRY_EARLY, CARRY_EARLY.replace('"!P_T & !CI_T', '"P_F & !CI_T')),
     r"input A_T never moves CO_T to rise; 1 of its moves that when allows leave the legal states"),
    ((CARRY_EARLY, CARRY_EARLY.replace('"!P_T & !CI_T', '"!P_T & !P_F & !CI_T')),
     r"arc A_T -> CO_T when !P_T & !P_F & !CI_T & !CI_F: input A_T never moves CO_T to rise$"),
], ids=["legal_garbled", "legal_unknown_pin", "legal_without_relation", "legal_without_output_term",
        "stable_p_without_a", "early_arc_missing", "when_partner_valid", "when_holds_partner"])
def test_carry_description_refused(change, message, tmp_path):
    with pytest.raises(CharError, match=message):
        described(tmp_path, change, CARRY_NAME)


def test_carry_netlist_missing(tmp_path):
    with pytest.raises(CharError, match=r"extracted netlist .*absent\.spice is missing"):
        characterise.characterise(CARRY_NAME, "tt_025C_1v80", tmp_path / "absent.spice", tmp_path)


# ----------------------------------------------------------------------------
# vudra_drcarry_1 Liberty text
# ----------------------------------------------------------------------------

def test_carry_liberty_read_without_warning(tmp_path):
    path = synthetic.write_library(tmp_path / "carry.lib", ROOT, [CARRY_NAME])
    cell = find(path.read_text(), r"\n  cell \(vudra_drcarry_1\) \{(.*?)\n  \}\n")
    assert 'statetable ("A_T A_F CI_T CI_F P_T P_F", "ICO_T ICO_F") {' in cell
    assert len(re.findall(r"\n      timing \(\) \{", cell)) == 24

    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nreport_lib_cell vudra__tt_025C_1v80/vudra_drcarry_1\n"
                      "puts \"arcs read\"\nexit\n")
    sta = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                         stdin=subprocess.DEVNULL)
    log = sta.stdout + sta.stderr
    assert sta.returncode == 0 and "arcs read" in log, log
    assert not re.search(r"warning|error", log, re.I), log
    arcs = re.findall(r"^ (\w+) -> (CO_T|CO_F)\n  combinational\n  when (.*)\n  (\^ -> \^|v -> v)$", log, re.MULTILINE)
    described = Cell(ROOT, CARRY_NAME).arcs
    assert [(source, sink, edge) for source, sink, _, edge in arcs] == [
        (arc["from"], arc["to"], "^ -> ^" if arc["edge"] == "rise" else "v -> v") for arc in described], log
    assert arcs[2][2] == "(!P_T*!CI_T)*!CI_F", log

    yosys = subprocess.run(["yosys", "-p", f"read_liberty -lib {path}"], capture_output=True, text=True,
                           stdin=subprocess.DEVNULL)
    log = yosys.stdout + yosys.stderr
    assert yosys.returncode == 0 and "Imported 1 cell types" in log, log
    assert not re.search(r"warning|error", log, re.I), log


# ----------------------------------------------------------------------------
# inputs that switch together
# ----------------------------------------------------------------------------

TRIPLE = "case_triple"


def test_moves_least_partners():
    # the three inputs of the test cell need two partners, the carry gate's A needs one
    triple = Cell(CASES, TRIPLE)
    assert triple.moves({"A": 0, "B": 0, "C": 0}, "A") == [(("B", "C"), {"A": 1, "B": 1, "C": 1})]
    assert triple.moves({"A": 1, "B": 1, "C": 1}, "C") == [(("A", "B"), {"A": 0, "B": 0, "C": 0})]

    carry = Cell(ROOT, CARRY_NAME)
    spacer = carry_state("-", "-", "-", "-")
    assert [partners for partners, _ in carry.moves(spacer, "A_T")] == [("P_T",), ("P_F",)]
    assert [partners for partners, _ in carry.moves(spacer, "P_F")] == [("A_T",), ("A_F",)]
    assert carry.moves(spacer, "CI_T") == [((), carry_state("-", "T", "-", "-"))]


def test_moves_same_way_only():
    # From CO_F set early by A_F, a swap of A rails would restore the legal
    # condition, but a four-phase input never changes code without a spacer.
    carry = Cell(ROOT, CARRY_NAME)
    early = carry_state("F", "-", "F", "F")
    assert carry.moves(early, "A_T") == []
    assert carry.moves(early, "P_T") == []
    assert carry.moves(early, "A_F") == [(("P_F",), carry_state("-", "-", "-", "-"))]



# ----------------------------------------------------------------------------
# pool and load index
# ----------------------------------------------------------------------------

def test_pool_follows_affinity(monkeypatch):
    for allowed in ({3, 5}, set(range(8))):
        monkeypatch.setattr(characterise.os, "sched_getaffinity", lambda pid, allowed=allowed: allowed)
        assert characterise.arguments().parse_args(["--cells", "vudra_inv_1"]).jobs == len(allowed)
    assert characterise.arguments().parse_args(["--cells", "vudra_inv_1", "--jobs", "1"]).jobs == 1


def test_pool_under_taskset():
    # a process pinned to one CPU runs one ngspice at a time
    assert shutil.which("taskset"), "taskset is not on PATH"
    done = subprocess.run(["taskset", "-c", str(min(os.sched_getaffinity(0))), sys.executable, "-c",
                           "from char.characterise import workers; print(workers())"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() == "1"


INV_LOADS = "loads = [0.0005, 0.002, 0.006, 0.016, 0.04]"


@pytest.mark.parametrize("change, message", [
    ((INV_LOADS + "\n", ""), r"a logic cell needs its load index, loads"),
    ((INV_LOADS, "loads = [0.0005, 0.002, 0.006, 0.016]"), r"loads must list 5 loads in pF"),
    ((INV_LOADS, "loads = [0.0005, 0.002, 0.006, 0.04, 0.016]"), r"do not increase"),
    ((INV_LOADS, "loads = [0.0005, 0.002, 0.002, 0.016, 0.04]"), r"do not increase"),
    ((INV_LOADS, "loads = [0, 0.002, 0.006, 0.016, 0.04]"), r"load 0 is not a positive number"),
    ((INV_LOADS, 'loads = ["0.0005", 0.002, 0.006, 0.016, 0.04]'), r"load '0.0005' is not a positive number"),
    ((INV_LOADS, "loads = 0.04"), r"loads must list 5 loads in pF"),
], ids=["missing", "four", "decreasing", "repeated", "zero", "text", "single"])
def test_load_index_refused(change, message, tmp_path):
    with pytest.raises(CharError, match=message):
        described(tmp_path, change, "vudra_inv_1")


def test_physical_cell_has_no_load_index(tmp_path):
    text = (ROOT / "cells" / "vudra_tapvpwrvgnd_1" / "vudra_tapvpwrvgnd_1.char.toml").read_text()
    folder = tmp_path / "cells" / "vudra_tapvpwrvgnd_1"
    folder.mkdir(parents=True)
    (folder / "vudra_tapvpwrvgnd_1.char.toml").write_text(INV_LOADS + "\n" + text)
    with pytest.raises(CharError, match=r"a physical cell has no pins, statetables, arcs, loads"):
        Cell(tmp_path, "vudra_tapvpwrvgnd_1")


def test_own_load_index(tmp_path):
    # a cell tabled to larger loads than the template writes its own index into
    # every table, is simulated at those loads and is limited to the last
    loads = (0.001, 0.01, 0.05, 0.2, 0.6)
    cell = described(tmp_path, (INV_LOADS, f"loads = {list(loads)}"), "vudra_inv_1")
    assert cell.loads == loads

    text, _, _ = characterise.deck(cell, characterise.corners()["tt_025C_1v80"], NETLIST)
    loaded = set(re.findall(r"alter cload_Y c=(\S+)p", text))
    assert loaded == {f"{load}" for load in loads}

    body = liberty.cell_text(synthetic.result(tmp_path, "vudra_inv_1"), 10.0, synthetic.PORTS["vudra_inv_1"])
    tables = re.findall(r"\b(cell_rise|cell_fall|rise_transition|fall_transition|rise_power|fall_power) \("
                        r"\w+\) \{\n\s*index_2 \(\"([^\"]*)\"\);", body)
    assert len(tables) == 6
    assert {index for _, index in tables} == {", ".join(f"{load:g}" for load in loads)}
    assert "max_capacitance : 0.6;" in body

    library = tmp_path / "own.lib"
    library.write_text(liberty.header(characterise.corners()["tt_025C_1v80"]) + body + "}\n")
    group, templates = char_verilog.read_library(library)
    timing = group.children("cell", "vudra_inv_1")[0].children("pin", "Y")[0].children("timing")[0]
    assert char_verilog.delay_table(timing, "cell_rise", templates, "own")[2] == loads[char_verilog.TABLE_POINT[1]]


def test_template_index_not_repeated():
    # cells on the template's own index write no index into their tables
    assert "index_2" not in re.sub(r"lu_table_template.*?\}|power_lut_template.*?\}", "", LIBERTY.read_text(),
                                   flags=re.DOTALL)


# ----------------------------------------------------------------------------
# time steps and set-up
# ----------------------------------------------------------------------------

def test_schedule_of_one_run():
    cell = Cell(ROOT, "vudra_drcarry_1")
    path, run = max(characterise.transients(cell), key=lambda item: len(item[0]))
    assert len(path) > 2
    corner = characterise.corners()["ss_100C_1v60"]
    slot = characterise.SETTLE[corner["name"]]
    ramp, settle, _ = characterise.timing(grid.SLEWS[3], corner)
    assert settle == pytest.approx(ramp + slot)
    events, edge, stop = characterise.schedule(path, run, ramp, settle, slot)
    times = [moment for moment, _, _ in events]
    assert times == [characterise.START + k * slot for k in range(len(path))]
    assert [vector for _, vector, _ in events[:-1]] == path[1:]
    assert [width for _, _, width in events] == [characterise.SETUP_RAMP] * (len(path) - 1) + [ramp]
    assert events[-1][1] == cell.vector(run["after"])
    assert (edge, stop) == (times[-1], times[-1] + ramp + settle)


def test_settling_time_of_each_corner():
    # the faster corner settles sooner, and a corner without a settling time is refused
    corners = characterise.corners()
    assert set(characterise.SETTLE) == set(corners)
    assert characterise.SETTLE["tt_025C_1v80"] < characterise.SETTLE["ss_100C_1v60"]
    with pytest.raises(CharError, match="no settling time for corner ff_100C_1v95"):
        characterise.timing(grid.SLEWS[0], dict(corners["ss_100C_1v60"], name="ff_100C_1v95"))


def test_every_run_starts_afresh():
    # each measured edge follows its own shortest set-up from a forcing vector
    for name in ("vudra_c2r_1", "vudra_drprop_1", "vudra_drcarry_1"):
        cell = Cell(ROOT, name)
        found = characterise.transients(cell)
        assert len(found) == len(characterise.runs_of(cell))
        for path, run in found:
            assert cell.forced(path[0]) is not None
            assert path == cell.path(run["before"])


def fast_values(cell, edges):
    """Transition figures in s: the given ones by tag, 1 ns elsewhere."""
    values = {}
    for _, run in characterise.transients(cell):
        for a, t, _, _ in run["members"]:
            for i, j, _ in grid.points(cell.loads):
                values[f"t_a{a}_t{t}_{i}_{j}"] = 1e-9
    values.update({tag: seconds * 1e-12 for tag, seconds in edges.items()})
    return values


def test_finer_steps_follow_the_fastest_edge():
    cell = Cell(ROOT, "vudra_inv_1")
    points = grid.points(cell.loads)
    limit = characterise.EDGE_STEPS * characterise.MAX_STEP * 1e3
    assert characterise.finer_steps(cell, fast_values(cell, {}), points) == {}

    # just under the limit runs again, just over does not
    found = characterise.finer_steps(cell, fast_values(cell, {"t_a0_t0_1_2": limit - 1}), points)
    assert found == {(0, 1, 2): pytest.approx((limit - 1) * 1e-3 / characterise.FINE_STEPS)}
    assert characterise.finer_steps(cell, fast_values(cell, {"t_a0_t0_1_2": limit + 1}), points) == {}

    # the step goes no finer than FINEST
    w = next(w for w, (_, run) in enumerate(characterise.transients(cell)) if run["members"][0][:2] == (0, 1))
    found = characterise.finer_steps(cell, fast_values(cell, {"t_a0_t1_0_0": 0.5}), points)
    assert found == {(w, 0, 0): characterise.FINEST}


@pytest.mark.parametrize("order", [(30.0, 60.0), (60.0, 30.0)], ids=["first", "second"])
def test_finer_steps_take_the_faster_member(order):
    # two arcs measured in one transient: the faster edge sets the step
    cell = Cell(ROOT, "vudra_drcarry_1")
    w, run = next((w, run) for w, (_, run) in enumerate(characterise.transients(cell)) if len(run["members"]) > 1)
    edges = {f"t_a{a}_t{t}_2_3": value for (a, t, _, _), value in zip(run["members"], order)}
    found = characterise.finer_steps(cell, fast_values(cell, edges), grid.points(cell.loads))
    assert found == {(w, 2, 3): pytest.approx(0.03 / characterise.FINE_STEPS)}


def test_finer_deck_holds_only_named_transients():
    cell = Cell(ROOT, "vudra_inv_1")
    corner = characterise.corners()["tt_025C_1v80"]
    text, names, _ = characterise.deck(cell, corner, NETLIST, finer={(1, 0, 4): 0.0031})
    assert re.findall(r"^tran .*$", text, flags=re.MULTILINE) == [
        line for line in re.findall(r"^tran .*$", text, flags=re.MULTILINE) if line.endswith(" 0 0.0031n")]
    assert len(re.findall(r"^tran ", text, flags=re.MULTILINE)) == 1
    assert "\nop\n" not in text
    _, run = characterise.transients(cell)[1]
    tags = {f"a{a}_t{t}_0_4" for a, t, _, _ in run["members"]}
    assert names and {re.search(r"a\d+_t\d+_\d_\d$", name).group(0) for name in names} == tags


def test_fast_edges_run_again(monkeypatch, tmp_path):
    # the inverter's fastest edges come back from a second deck at a finer step
    cell = Cell(ROOT, "vudra_inv_1")
    vdd = characterise.corners()["tt_025C_1v80"]["vdd"]
    decks = []
    figures = stand_in(cell, vdd, (1.0,), -1)

    def run(text, folder, name):
        decks.append(name)
        values = figures(text, folder, name)
        fast = 2e-11 if name.endswith(".fine") else 3e-11
        values.update({tag: fast for tag in values if tag.startswith(("d_", "t_"))})
        return values

    monkeypatch.setattr(characterise, "run", run)
    point = [(0, 0, (grid.SLEWS[0], cell.loads[0]))]
    result = characterise.characterise("vudra_inv_1", "tt_025C_1v80", NETLIST, tmp_path, points=point)
    assert decks == ["vudra_inv_1.tt_025C_1v80", "vudra_inv_1.tt_025C_1v80.fine"]
    assert result["arcs"][0]["edges"]["rise"]["delay"][(0, 0)] == pytest.approx(0.02)
