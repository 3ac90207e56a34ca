# ----------------------------------------------------------------------------
# test_verilog.py    cell models written from the Liberty file
# ----------------------------------------------------------------------------

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import synthetic
from char import verilog as char_verilog
from char.cells import Cell, evaluate, verilog
from char.spice import CharError

ROOT    = Path(__file__).resolve().parents[1]
LIBERTY = ROOT / "lib" / "vudra__tt_025C_1v80.lib"
CELLS   = ("vudra_inv_1", "vudra_tapvpwrvgnd_1")
SLEW    = 0.04
LOAD    = 0.002


def generate(liberty, out):
    return subprocess.run([sys.executable, "-m", "char.verilog", "--lib", str(liberty), "--cells", *CELLS,
                           "--out", str(out)], cwd=ROOT, stdin=subprocess.DEVNULL, capture_output=True, text=True)


def liberty_entry(text, table, within=None):
    template = re.search(r"lu_table_template \(vudra_delay\) \{(.*?)\}", text, re.DOTALL).group(1)
    slews = [float(v) for v in re.search(r'index_1 \("([^"]*)"\)', template).group(1).split(",")]
    loads = [float(v) for v in re.search(r'index_2 \("([^"]*)"\)', template).group(1).split(",")]
    body = re.search(table + r" \(vudra_delay\) \{\s*values \((.*?)\);", within or text, re.DOTALL).group(1)
    rows = [[float(v) for v in row.split(",")] for row in re.findall(r'"([^"]*)"', body)]
    return rows[slews.index(SLEW)][loads.index(LOAD)]


def cell_group(text, cell):
    match = re.search(rf"\n  cell \({cell}\) \{{.*?\n  \}}\n", text, re.DOTALL)
    assert match, f"no cell {cell} in the Liberty file"
    return match.group(0)


# ----------------------------------------------------------------------------
# delays
# ----------------------------------------------------------------------------

def test_specify_delay_matches_liberty(tmp_path):
    result = generate(LIBERTY, tmp_path)
    assert result.returncode == 0, result.stderr

    model = (tmp_path / "vudra_inv_1.v").read_text()
    assert model.startswith(f"// Written by char/verilog.py from {LIBERTY.name}; do not edit.\n")
    path = re.search(r"\(A => Y\) = \(([\d.]+), ([\d.]+)\);", model)
    assert path, model

    text = LIBERTY.read_text()
    inverter = cell_group(text, "vudra_inv_1")
    assert float(path.group(1)) == round(liberty_entry(text, "cell_rise", inverter), 4)
    assert float(path.group(2)) == round(liberty_entry(text, "cell_fall", inverter), 4)
    assert "specify" not in (tmp_path / "vudra_tapvpwrvgnd_1.v").read_text()


def test_committed_models_are_current(tmp_path):
    result = generate(LIBERTY, tmp_path)
    assert result.returncode == 0, result.stderr
    for cell in CELLS:
        assert (tmp_path / f"{cell}.v").read_text() == (ROOT / "cells" / cell / f"{cell}.v").read_text(), cell


# ----------------------------------------------------------------------------
# refusals
# ----------------------------------------------------------------------------

def test_missing_cell_rise_writes_nothing(tmp_path):
    text = LIBERTY.read_text()
    inverter = cell_group(text, "vudra_inv_1")
    changed, count = re.subn(r"\s*cell_rise \(vudra_delay\) \{.*?\}", "", inverter, flags=re.DOTALL)
    assert count == 1
    broken = text.replace(inverter, changed)
    liberty = tmp_path / LIBERTY.name
    liberty.write_text(broken)

    result = generate(liberty, tmp_path / "out")
    assert result.returncode == 1
    assert "char.verilog: error:" in result.stderr and "cell_rise" in result.stderr
    assert not (tmp_path / "out").exists()


def test_missing_liberty_writes_nothing(tmp_path):
    result = generate(tmp_path / "absent.lib", tmp_path / "out")
    assert result.returncode == 1
    assert "char.verilog: error:" in result.stderr and "absent.lib" in result.stderr
    assert not (tmp_path / "out").exists()


# ----------------------------------------------------------------------------
# state-holding model of vudra_c2r_1
# ----------------------------------------------------------------------------

C2R   = "vudra_c2r_1"
BENCH = ROOT / "tests" / "cases" / "vudra_c2r_1_bench.v"


def c2r_model(tmp_path, change=None):
    liberty = synthetic.write_library(tmp_path / LIBERTY.name, ROOT, ["vudra_inv_1", C2R])
    if change:
        text = liberty.read_text()
        assert text.count(change[0]) == 1, change[0]
        liberty.write_text(text.replace(*change))
    out = tmp_path / "models"
    result = subprocess.run([sys.executable, "-m", "char.verilog", "--lib", str(liberty), "--cells", C2R,
                             "--out", str(out)], cwd=ROOT, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    return result, out / f"{C2R}.v", liberty


def condition_entries(text):
    """cell_rise or cell_fall at the model's point of every conditional timing group of vudra_c2r_1."""
    cell = re.search(r"\n  cell \(vudra_c2r_1\) \{(.*?)\n  \}\n", text, re.DOTALL).group(1)
    found = {}
    for group in re.findall(r"timing \(\) \{(.*?)\n      \}", cell, re.DOTALL):
        source = re.search(r'related_pin : "(\w+)"', group).group(1)
        condition = re.search(r'sdf_cond : "([^"]*)"', group).group(1)
        kind = re.search(r"\b(cell_rise|cell_fall) \(", group).group(1)
        found[(source, condition)] = liberty_entry(text, kind, within=group)
    return found


def test_c2r_specify_entries(tmp_path):
    result, model, liberty = c2r_model(tmp_path)
    assert result.returncode == 0, result.stderr
    text = model.read_text()

    paths = re.findall(r"^        if \((.*?)\) \((\w+) => Y\) = ([\d.]+);$", text, re.MULTILINE)
    assert [(source, condition) for condition, source, _ in paths] == [
        ("A", "B & RESET_B"), ("A", "~B & RESET_B"), ("B", "A & RESET_B"), ("B", "~A & RESET_B"),
        ("RESET_B", "A & B"), ("RESET_B", "A | B")]
    entries = condition_entries(liberty.read_text())
    for condition, source, value in paths:
        assert float(value) == round(entries[(source, condition)], 4), (source, condition)
    assert len(set(value for _, _, value in paths)) == len(paths)


def test_c2r_primitive_follows_statetable(tmp_path):
    result, model, _ = c2r_model(tmp_path)
    assert result.returncode == 0, result.stderr
    table = re.search(r"primitive vudra_c2r_1_IQ \(IQ, A, B, RESET_B\);.*?table\n(.*?)\n    endtable", model.read_text(),
                      re.DOTALL).group(1)
    rows = [line.split() for line in table.splitlines() if not line.strip().startswith("//")]
    assert rows == [["?", "?", "0", ":", "?", ":", "0", ";"], ["1", "1", "1", ":", "?", ":", "1", ";"],
                    ["0", "0", "1", ":", "?", ":", "0", ";"], ["1", "0", "1", ":", "?", ":", "-", ";"],
                    ["0", "1", "1", ":", "?", ":", "-", ";"]]


def icarus(tmp_path, bench, model):
    """Steps and edges that a bench prints with one model."""
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    build = subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(tmp_path / "bench"), str(bench), str(model)],
                           capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert build.returncode == 0 and not build.stderr.strip(), build.stderr
    run = subprocess.run(["vvp", "-n", str(tmp_path / "bench")], capture_output=True, text=True,
                         stdin=subprocess.DEVNULL)
    assert run.returncode == 0, run.stderr
    steps = [line.split()[1:] for line in run.stdout.splitlines() if line.startswith("step ")]
    edges = [line.split()[1:] for line in run.stdout.splitlines() if line.startswith("edge ")]
    return steps, edges, run.stdout


def test_c2r_udp_in_icarus(tmp_path):
    result, model, _ = c2r_model(tmp_path)
    assert result.returncode == 0, result.stderr
    steps, edges, printed = icarus(tmp_path, BENCH, model)
    assert len(steps) == 16, printed

    # Y against the statetable, from the first reset on
    cell = Cell(ROOT, C2R)
    state = None
    for a, b, reset_b, y in steps:
        vector = {"A": int(a), "B": int(b), "RESET_B": int(reset_b)}
        if state is None:
            assert cell.forced(vector) is not None, "the bench must start with a vector that sets Y"
            state = dict(vector, **cell.forced(vector))
        else:
            state = cell.settle(dict(state, **vector))
        assert y == str(cell.levels(state)["Y"]), f"{vector}: Y is {y}"
    assert {y for *_, y in steps} == {"0", "1"}

    # every edge of Y after the first vector comes one conditional path delay after its input
    paths = {(source, condition): float(value) for condition, source, value
             in re.findall(r"if \((.*?)\) \((\w+) => Y\) = ([\d.]+);", model.read_text())}
    vectors = [{"A": int(a), "B": int(b), "RESET_B": int(reset_b), "IQ": int(y)} for a, b, reset_b, y in steps]
    checked = 0
    for level, time in edges:
        k = int(float(time) // 5)
        if k == 0:
            continue
        before, after = vectors[k - 1], vectors[k]
        moved = [pin for pin in ("A", "B", "RESET_B") if before[pin] != after[pin]]
        assert len(moved) == 1 and after["IQ"] == int(level)
        arcs = [arc for arc in cell.arcs if arc["from"] == moved[0] and arc["edge"] == ("rise" if int(level) else "fall")
                and evaluate(arc["when"], before)]
        assert len(arcs) == 1, (moved, level, before)
        delay = paths[(moved[0], verilog(arcs[0]["when"], cell.inputs))]
        assert float(time) - 5 * k == pytest.approx(delay, abs=0.0005), (moved, level, time)
        checked += 1
    assert checked >= 6


@pytest.mark.parametrize("change, message", [
    (('table : "- - L : - : L, H H H : - : H,', 'table : "- - L : - : L, H H - : - : H,'), r"statetable of IQ differs"),
    (('sdf_cond : "~B & RESET_B";', 'sdf_cond : "B & RESET_B";'), r"sdf_cond 'B & RESET_B' is not '~B & RESET_B'"),
    (('when : "A | B";\n        sdf_cond', 'when : "A & B";\n        sdf_cond'), r"more than one arc RESET_B -> Y when A & B"),
    (('when : "!A & RESET_B";\n        sdf_cond', 'when : "A & RESET_B";\n        sdf_cond'), r"more than one arc B -> Y"),
    (('internal_node : "IQ";', 'internal_node : "Q";'), r"internal pin IQ does not name internal_node IQ"),
    (('function : "IQ";', 'function : "A";'), r"pin Y has function 'A'"),
], ids=["statetable", "sdf_cond", "when_doubled", "when_changed", "internal_node", "function"])
def test_c2r_refused(change, message, tmp_path):
    result, model, _ = c2r_model(tmp_path, change)
    assert result.returncode == 1
    assert "char.verilog: error:" in result.stderr
    assert re.search(message, result.stderr), result.stderr
    assert not model.exists()


def test_c2r_arc_missing(tmp_path):
    text = synthetic.write_library(tmp_path / "full.lib", ROOT, [C2R]).read_text()
    groups = list(re.finditer(r"\n      timing \(\) \{.*?\n      \}", text, re.DOTALL))
    dropped = [group for group in groups if 'when : "A | B"' in group.group(0)]
    assert len(dropped) == 1
    liberty = tmp_path / "dropped.lib"
    liberty.write_text(text[:dropped[0].start()] + text[dropped[0].end():])
    result = subprocess.run([sys.executable, "-m", "char.verilog", "--lib", str(liberty), "--cells", C2R,
                             "--out", str(tmp_path / "out")], cwd=ROOT, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    assert result.returncode == 1
    assert "no timing arc RESET_B -> Y when A|B" in result.stderr
    assert not (tmp_path / "out").exists()


# ----------------------------------------------------------------------------
# two-rail model of vudra_drprop_1
# ----------------------------------------------------------------------------

PROP       = "vudra_drprop_1"
PROP_BENCH = ROOT / "tests" / "cases" / "vudra_drprop_1_bench.v"
PROP_RAILS = ("A_T", "A_F", "B_T", "B_F")

# rows of each rail's UDP as inputs : current : next
PROP_UDP = {
    "IP_T": ["0000:?:0", "1001:?:1", "0110:?:1", "1010:?:-", "0101:?:-", "1000:?:-", "0100:?:-", "0010:?:-",
             "0001:?:-", "11??:?:x", "??11:?:x"],
    "IP_F": ["0000:?:0", "1001:?:-", "0110:?:-", "1010:?:1", "0101:?:1", "1000:?:-", "0100:?:-", "0010:?:-",
             "0001:?:-", "11??:?:x", "??11:?:x"],
}


def prop_model(tmp_path, change=None):
    liberty = synthetic.write_library(tmp_path / LIBERTY.name, ROOT, [PROP])
    if change:
        text = liberty.read_text()
        assert text.count(change[0]) == 1, change[0]
        liberty.write_text(text.replace(*change))
    out = tmp_path / "models"
    result = subprocess.run([sys.executable, "-m", "char.verilog", "--lib", str(liberty), "--cells", PROP,
                             "--out", str(out)], cwd=ROOT, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    return result, out / f"{PROP}.v", liberty


def prop_paths(text):
    return {(source, condition, sink): float(value) for condition, source, sink, value
            in re.findall(r"^        if \((.*?)\) \((\w+) => (P_T|P_F)\) = ([\d.]+);$", text, re.MULTILINE)}


def test_prop_primitives_follow_statetable(tmp_path):
    result, model, _ = prop_model(tmp_path)
    assert result.returncode == 0, result.stderr
    text = model.read_text()
    for node, expected in PROP_UDP.items():
        table = re.search(rf"primitive vudra_drprop_1_{node} \({node}, A_T, A_F, B_T, B_F\);.*?table\n(.*?)\n    endtable",
                          text, re.DOTALL)
        assert table, f"no UDP of {node} reading the four rails alone"
        rows = ["".join(line.split()).rstrip(";") for line in table.group(1).splitlines()
                if not line.strip().startswith("//")]
        assert rows == expected, node
    assert "vudra_drprop_1_IP_T node_IP_T (IP_T, A_T, A_F, B_T, B_F);" in text
    assert "vudra_drprop_1_IP_F node_IP_F (IP_F, A_T, A_F, B_T, B_F);" in text
    assert "assign P_T = IP_T;" in text and "assign P_F = IP_F;" in text


def test_prop_specify_entries(tmp_path):
    result, model, liberty = prop_model(tmp_path)
    assert result.returncode == 0, result.stderr
    paths = prop_paths(model.read_text())

    cell = re.search(r"\n  cell \(vudra_drprop_1\) \{(.*?)\n  \}\n", liberty.read_text(), re.DOTALL).group(1)
    entries = {}
    for rail, body in re.findall(r"\n    pin \((P_T|P_F)\) \{(.*?)\n    \}", cell, re.DOTALL):
        for group in re.findall(r"timing \(\) \{(.*?)\n      \}", body, re.DOTALL):
            source = re.search(r'related_pin : "(\w+)"', group).group(1)
            condition = re.search(r'sdf_cond : "([^"]*)"', group).group(1)
            kind = re.search(r"\b(cell_rise|cell_fall) \(", group).group(1)
            entries[(source, condition, rail)] = liberty_entry(liberty.read_text(), kind, within=group)
    assert len(paths) == 16 and set(paths) == set(entries)
    for key, value in paths.items():
        assert value == round(entries[key], 4), key
    assert len(set(paths.values())) == 16


def test_prop_udp_in_icarus(tmp_path):
    result, model, _ = prop_model(tmp_path)
    assert result.returncode == 0, result.stderr
    steps, edges, printed = icarus(tmp_path, PROP_BENCH, model)
    assert len(steps) == 45, printed

    # both rails against the statetable, x for an illegal pair
    cell = Cell(ROOT, PROP)
    table = cell.tables[0]
    state = None
    vectors = []
    for *levels, p_t, p_f in steps:
        vector = dict(zip(PROP_RAILS, map(int, levels)))
        state = dict(vector, IP_T="X", IP_F="X") if state is None else dict(state, **vector)
        for _ in range(3):
            state.update(table.next(state))
        expected = [str(state[node]).lower() for node in ("IP_T", "IP_F")]
        assert [p_t, p_f] == expected, f"{vector}: P_T {p_t}, P_F {p_f}"
        vectors.append(dict(vector, P_T=p_t, P_F=p_f))
    assert ["1", "1"] in [[vector["P_T"], vector["P_F"]] for vector in vectors]
    assert sum(vector["P_T"] == "x" for vector in vectors) == 2

    # every edge between known levels comes one conditional path delay after its input
    paths = prop_paths(model.read_text())
    used = set()
    for rail, level, time in edges:
        k = int(float(time) // 5)
        if k == 0 or level == "x" or vectors[k - 1][rail] == "x":
            continue
        before, after = vectors[k - 1], vectors[k]
        moved = [pin for pin in PROP_RAILS if before[pin] != after[pin]]
        assert len(moved) == 1 and after[rail] == level, (rail, level, time)
        edge = "rise" if level == "1" else "fall"
        arcs = [arc for arc in cell.arcs if arc["from"] == moved[0] and arc["to"] == rail and arc["edge"] == edge
                and evaluate(arc["when"], before)]
        assert len(arcs) == 1, (moved, rail, level, before)
        key = (moved[0], verilog(arcs[0]["when"], cell.inputs), rail)
        assert float(time) - 5 * k == pytest.approx(paths[key], abs=0.0005), (key, time)
        used.add(key)
    assert used == set(paths)


@pytest.mark.parametrize("change, message", [
    (("L L L H : - - : N N, H H - - : - - : X X", "L L L H : - - : N N, H H - - : - - : N X"),
     r"statetable of IP_T IP_F differs"),
    (('function : "IP_F";', 'function : "IP_T";'), r"pin P_F has function 'IP_T'"),
    (('internal_node : "IP_F";', 'internal_node : "IP_T";'), r"internal pin IP_F does not name internal_node IP_F"),
    (('when : "A_F";\n        sdf_cond : "A_F";\n        cell_rise (vudra_delay) {\n          values ("0.3, 0.301',
      'when : "A_F";\n        sdf_cond : "A_T";\n        cell_rise (vudra_delay) {\n          values ("0.3, 0.301'),
     r"arc B_T -> P_T when A_F: sdf_cond 'A_T' is not 'A_F'"),
], ids=["statetable", "function", "internal_node", "sdf_cond"])
def test_prop_refused(change, message, tmp_path):
    result, model, _ = prop_model(tmp_path, change)
    assert result.returncode == 1
    assert "char.verilog: error:" in result.stderr
    assert re.search(message, result.stderr), result.stderr
    assert not model.exists()


# ----------------------------------------------------------------------------
# two-rail model of vudra_drcarry_1
# ----------------------------------------------------------------------------

CARRY       = "vudra_drcarry_1"
CARRY_BENCH = ROOT / "tests" / "cases" / "vudra_drcarry_1_bench.v"
CARRY_RAILS = ("A_T", "A_F", "CI_T", "CI_F", "P_T", "P_F")
PATH        = re.compile(r"^        if \((.*?)\) \((?:(posedge|negedge) )?(\w+) => \(?(CO_T|CO_F)(?: \+: \w+\))?\) = ([\d.]+);$",
                         re.MULTILINE)

# arcs written edge-sensitive: the A and P arcs whose rise and fall conditions overlap
EARLY       = "!P_T & !CI_T & !CI_F"
SPACER      = "!CI_T & !CI_F"
CARRY_EDGES = {
    ("A_T", "CO_T", EARLY): "posedge", ("P_F", "CO_T", "!A_F"): "posedge",
    ("P_F", "CO_T", SPACER): "negedge", ("A_T", "CO_T", SPACER): "negedge",
    ("A_F", "CO_F", EARLY): "posedge", ("P_F", "CO_F", "!A_T"): "posedge",
    ("P_F", "CO_F", SPACER): "negedge", ("A_F", "CO_F", SPACER): "negedge",
}


def carry_model(tmp_path):
    liberty = synthetic.write_library(tmp_path / LIBERTY.name, ROOT, [CARRY])
    out = tmp_path / "models"
    result = subprocess.run([sys.executable, "-m", "char.verilog", "--lib", str(liberty), "--cells", CARRY,
                             "--out", str(out)], cwd=ROOT, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    return result, out / f"{CARRY}.v", liberty


def carry_paths(text):
    return {(source, condition, sink): (edge, float(value)) for condition, edge, source, sink, value in PATH.findall(text)}


def test_carry_primitives_follow_statetable(tmp_path):
    result, model, _ = carry_model(tmp_path)
    assert result.returncode == 0, result.stderr
    text = model.read_text()
    table = Cell(ROOT, CARRY).tables[0]
    letters = {"L": "0", "H": "1", "-": "?", "N": "-", "X": "x"}
    for k, node in enumerate(("ICO_T", "ICO_F")):
        found = re.search(rf"primitive vudra_drcarry_1_{node} \({node}, {', '.join(CARRY_RAILS)}\);.*?table\n(.*?)\n    endtable",
                          text, re.DOTALL)
        assert found, f"no UDP of {node} reading the six rails alone"
        rows = ["".join(line.split()).rstrip(";") for line in found.group(1).splitlines()
                if not line.strip().startswith("//")]
        assert rows == ["".join(letters[letter] for letter in inputs) + f":?:{letters[following[k]]}"
                        for inputs, _, following in table.rows], node
        assert len(rows) == 30


def test_carry_specify_entries(tmp_path):
    result, model, liberty = carry_model(tmp_path)
    assert result.returncode == 0, result.stderr
    paths = carry_paths(model.read_text())
    cell = Cell(ROOT, CARRY)
    assert len(paths) == 24

    text = liberty.read_text()
    group = re.search(r"\n  cell \(vudra_drcarry_1\) \{(.*?)\n  \}\n", text, re.DOTALL).group(1)
    for arc in cell.arcs:
        key = (arc["from"], verilog(arc["when"], cell.inputs), arc["to"])
        edge, value = paths[key]
        assert edge == CARRY_EDGES.get((arc["from"], arc["to"], arc["when"]), ""), key
        body = re.search(rf"\n    pin \({arc['to']}\) \{{(.*?)\n    \}}", group, re.DOTALL).group(1)
        timing = next(found for found in re.findall(r"timing \(\) \{(.*?)\n      \}", body, re.DOTALL)
                      if f'related_pin : "{arc["from"]}"' in found and f'when : "{arc["when"]}"' in found)
        assert value == round(liberty_entry(text, f"cell_{arc['edge']}", within=timing), 4), key
    assert len({value for _, value in paths.values()}) == 24


def both_high(vector):
    return any(vector[rail] and vector[partner] for rail, partner in (("A_T", "A_F"), ("CI_T", "CI_F"), ("P_T", "P_F")))


def test_carry_udp_in_icarus(tmp_path):
    result, model, _ = carry_model(tmp_path)
    assert result.returncode == 0, result.stderr
    steps, edges, printed = icarus(tmp_path, CARRY_BENCH, model)
    assert len(steps) == 49, printed

    # Both rails against the statetable. A vector with both rails of a pair
    # high reaches the primitives one rail at a time, so what it leaves depends
    # on the simulator's order; it is not judged, and the next spacer must
    # clear it.
    cell = Cell(ROOT, CARRY)
    table = cell.tables[0]
    state = None
    vectors = []
    unjudged = 0
    for *levels, co_t, co_f in steps:
        vector = dict(zip(CARRY_RAILS, map(int, levels)))
        state = dict(vector, ICO_T="X", ICO_F="X") if state is None else dict(state, **vector)
        if both_high(vector):
            state.update(ICO_T=int(co_t), ICO_F=int(co_f))
            unjudged += 1
        else:
            for _ in range(3):
                state.update(table.next(state))
            expected = [str(state[node]).lower() for node in ("ICO_T", "ICO_F")]
            assert [co_t, co_f] == expected, f"{vector}: CO_T {co_t}, CO_F {co_f}"
        vectors.append(dict(vector, CO_T=co_t, CO_F=co_f))
    assert ["1", "1"] in [[vector["CO_T"], vector["CO_F"]] for vector in vectors]
    assert unjudged == 3
    assert not any("x" in (vector["CO_T"], vector["CO_F"]) for vector in vectors)

    # Every edge between known levels comes one path delay after its inputs. A
    # and P move in one step, so the simulator takes the smaller of their paths.
    paths = carry_paths(model.read_text())
    used = set()
    for rail, level, time in edges:
        k = int(float(time) // 5)
        if k == 0 or level == "x" or vectors[k - 1][rail] == "x" or both_high(vectors[k]) or both_high(vectors[k - 1]):
            continue
        before, after = vectors[k - 1], vectors[k]
        moved = [pin for pin in CARRY_RAILS if before[pin] != after[pin]]
        assert after[rail] == level and len(moved) in (1, 2), (rail, level, time)
        edge = "rise" if level == "1" else "fall"
        arcs = [arc for arc in cell.arcs if arc["from"] in moved and arc["to"] == rail and arc["edge"] == edge
                and evaluate(arc["when"], before) and not set(moved) & set(re.findall(r"\w+", arc["when"]))]
        assert arcs, (moved, rail, level, before)
        keys = [(arc["from"], verilog(arc["when"], cell.inputs), rail) for arc in arcs]
        assert float(time) - 5 * k == pytest.approx(min(paths[key][1] for key in keys), abs=0.0005), (keys, time)
        used.update(keys)
    assert used == set(paths)


def test_committed_dual_rail_models_are_current(tmp_path):
    # the edge-sensitive paths of the carry gate leave the other state-holding models as written
    cells = ("vudra_c2r_1", "vudra_drprop_1")
    result = subprocess.run([sys.executable, "-m", "char.verilog", "--lib", str(LIBERTY), "--cells", *cells,
                             "--out", str(tmp_path)], cwd=ROOT, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    for cell in cells:
        assert (tmp_path / f"{cell}.v").read_text() == (ROOT / "cells" / cell / f"{cell}.v").read_text(), cell


@pytest.mark.parametrize("first, second, expected", [
    ("B_F", "!B_T & !B_F", False), ("!B_T & !B_F", "B_F", False),
    ("A & B", "A | B", True), ("A | B", "A & B", True), (None, "A", True),
], ids=["disjoint", "disjoint_reversed", "overlap", "overlap_reversed", "no_condition"])
def test_condition_overlap(first, second, expected):
    assert char_verilog.overlap(first, second, ["A", "B", "B_T", "B_F"]) is expected


def test_carry_non_unate_overlap_refused(tmp_path):
    # a non_unate arc gives no input edge for its edge-sensitive path
    text = (ROOT / "cells" / CARRY / f"{CARRY}.char.toml").read_text()
    early = 'from  = "A_T"\nto    = "CO_T"\nsense = "positive_unate"\nedge  = "rise"\nwhen  = "!P_T & !CI_T & !CI_F"'
    assert text.count(early) == 1
    folder = tmp_path / "cells" / CARRY
    folder.mkdir(parents=True)
    (folder / f"{CARRY}.char.toml").write_text(text.replace(early, early.replace("positive_unate", "non_unate")))
    liberty = synthetic.write_library(tmp_path / LIBERTY.name, tmp_path, [CARRY])
    library, templates = char_verilog.read_library(liberty)
    with pytest.raises(CharError, match=r"arc A_T -> CO_T when !P_T & !CI_T & !CI_F overlaps its opposite edge "
                                        r"but is non_unate"):
        char_verilog.model(library, templates, Cell(tmp_path, CARRY), liberty)
