# ----------------------------------------------------------------------------
# test_char.py    characteriser against independent ngspice runs
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from char import characterise, grid, liberty
from char.cells import evaluate, slowest, verilog
from char.spice import CharError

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
    deck = [f"* {title}", f'.lib "{MODELS}" {TT["process"]}', f".temp {TT['temp']}", ".option gmin=1e-15",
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
    ((" A Y ", " A floating "), r"meas tran d1_\w+ .* failed"),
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
