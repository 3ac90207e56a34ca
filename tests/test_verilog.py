# ----------------------------------------------------------------------------
# test_verilog.py    cell models written from the Liberty file
# ----------------------------------------------------------------------------

import re
import shutil
import subprocess
import sys
from decimal import ROUND_HALF_UP, Decimal
from pathlib import Path

import pytest

import specify
import synthetic
from char import verilog as char_verilog
from char.cells import Cell, evaluate, verilog
from char.spice import CharError

ROOT    = Path(__file__).resolve().parents[1]
LIBERTY = ROOT / "lib" / "vudra__tt_025C_1v80.lib"
CELLS   = ("vudra_inv_1", "vudra_tapvpwrvgnd_1")
EVERY   = sorted(folder.name for folder in (ROOT / "cells").iterdir() if folder.is_dir())
SLEW    = 0.04
LOAD    = 0.002


def generate(liberty, out, cells=CELLS):
    return subprocess.run([sys.executable, "-m", "char.verilog", "--lib", str(liberty), "--cells", *cells,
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
    assert len(EVERY) >= 5, EVERY
    result = generate(LIBERTY, tmp_path, EVERY)
    assert result.returncode == 0, result.stderr
    missing = [cell for cell in EVERY if not (ROOT / "cells" / cell / f"{cell}.v").is_file()]
    assert not missing, f"no committed model of {', '.join(missing)}"
    stale = [cell for cell in EVERY
             if (tmp_path / f"{cell}.v").read_text() != (ROOT / "cells" / cell / f"{cell}.v").read_text()]
    assert not stale, f"committed models differ from a fresh write: {', '.join(stale)}"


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
# specify paths of the committed models against the committed Liberty
# ----------------------------------------------------------------------------

def committed(cell):
    return ROOT / "cells" / cell / f"{cell}.v"


def edited(tmp_path, cell, old, new):
    """A copy of a committed model with one text replaced."""
    text = committed(cell).read_text()
    assert text.count(old) == 1, old
    copy = tmp_path / f"{cell}.v"
    copy.write_text(text.replace(old, new))
    return copy


def shifted(line, position, units):
    """A specify line with one of its delays moved by whole units of the last digit."""
    delays = re.findall(r"\d+\.\d{4}", line)
    delays[position] = f"{float(delays[position]) + units * 0.0001:.4f}"
    value = delays[0] if len(delays) == 1 else f"({', '.join(delays)})"
    return line[:line.rindex(" = ") + 3] + value + ";"


@pytest.mark.parametrize("cell", EVERY)
def test_specify_matches_liberty(cell):
    assert specify.compare(committed(cell), ROOT / "lib") == []


def test_specify_covers_both_edges():
    paths = [path for cell in EVERY for path in specify.read_model(committed(cell).read_text())[2]]
    assert any(len(path["delays"]) == 2 for path in paths)
    assert any(path["edge"] for path in paths)
    assert {path["to"] for path in paths} >= {"Y", "P_T", "P_F", "CO_T", "CO_F"}


@pytest.mark.parametrize("cell, old, new, message", [
    ("vudra_c2r_1", "if (A ^ B) (RESET_B => Y)", "if (A | B) (RESET_B => Y)",
     r"RESET_B -> Y when A \^ B: 0 specify paths"),
    ("vudra_c2r_1", "if (~B & RESET_B) (A => Y)", "if (B & RESET_B) (A => Y)", r"A -> Y when !B & RESET_B: 0 specify"),
    ("vudra_drcarry_1", "if (~A_F) (posedge P_F", "if (~A_T) (posedge P_F", r"P_F -> CO_T when !A_F: 0 specify"),
    ("vudra_drcarry_1", "(posedge A_T => (CO_T +: A_T))", "(negedge A_T => (CO_T +: A_T))",
     r"A_T -> CO_T when !P_T & !CI_T & !CI_F: a negedge path for rise"),
], ids=["c2r_reset", "c2r_negation", "carry", "carry_input_edge"])
def test_specify_condition_refused(cell, old, new, message, tmp_path):
    problems = specify.compare(edited(tmp_path, cell, old, new), ROOT / "lib")
    assert any(re.search(message, problem) for problem in problems), problems


@pytest.mark.parametrize("cell, start, position, units", [
    ("vudra_c2r_1", "if (A & B) (RESET_B => Y)", 0, 1), ("vudra_c2r_1", "if (A & B) (RESET_B => Y)", 0, -1),
    ("vudra_c2r_1", "if (A & B) (RESET_B => Y)", 1, 1), ("vudra_c2r_1", "if (A & B) (RESET_B => Y)", 1, -1),
    ("vudra_c2r_1", "if (A ^ B) (RESET_B => Y)", 0, 1), ("vudra_inv_1", "(A => Y)", 1, -1),
    ("vudra_drcarry_1", "if (~CI_T & ~CI_F) (negedge A_F", 0, 1),
], ids=["reset_rise_up", "reset_rise_down", "reset_fall_up", "reset_fall_down", "held_reset_up", "inverter_fall",
        "carry_spacer"])
def test_specify_delay_refused(cell, start, position, units, tmp_path):
    line = next(line.strip() for line in committed(cell).read_text().splitlines() if line.strip().startswith(start))
    problems = specify.compare(edited(tmp_path, cell, line, shifted(line, position, units)), ROOT / "lib")
    assert len(problems) == 1 and "specify gives" in problems[0], problems


@pytest.mark.parametrize("cell, start", [
    ("vudra_c2r_1", "if (A ^ B) (RESET_B => Y)"), ("vudra_inv_1", "(A => Y)"),
    ("vudra_drcarry_1", "if (~CI_T & ~CI_F) (negedge P_F => (CO_F"),
], ids=["c2r", "inverter", "carry"])
def test_specify_path_missing(cell, start, tmp_path):
    line = next(line for line in committed(cell).read_text().splitlines(keepends=True) if line.strip().startswith(start))
    problems = specify.compare(edited(tmp_path, cell, line, ""), ROOT / "lib")
    assert len(problems) == 1 and "0 specify paths" in problems[0], problems


def test_specify_path_without_arc(tmp_path):
    line = "        if (A & B) (RESET_B => Y)"
    model = edited(tmp_path, "vudra_c2r_1", line, "        if (~A & ~B) (RESET_B => Y) = 0.1000;\n" + line)
    assert specify.compare(model, ROOT / "lib") == ["vudra_c2r_1: 'if (~A & ~B) (RESET_B => Y) = 0.1000;' "
                                                   "has no timing group of its own"]


@pytest.mark.parametrize("old, new, message", [
    ("if (A & B) (RESET_B => Y) = (", "if (A & B) (RESET_B => Y) = 0.5 + (", r"cannot read specify line"),
    ("if (A ^ B) (RESET_B => Y)", "if (A ^ B)) (RESET_B => Y)", r"cannot read"),
    ("if (A ^ B) (RESET_B => Y)", "if (A ^ B (RESET_B => Y)", r"unbalanced"),
    ("    // cell_rise and cell_fall at", "    // delays at", r"no comment names the table point"),
    ("    endspecify\n", "", r"1 specify and 0 endspecify"),
    ("from vudra__tt_025C_1v80.lib;", "from vudra__tt_025C_1v80.lib", r"does not name the Liberty file"),
    ("from vudra__tt_025C_1v80.lib;", "from nokit.lib;", r"no Liberty file .*nokit.lib"),
    ("at input slew 0.04 ns", "at input slew 0.05 ns", r"no entry at slew 0.05 ns"),
], ids=["delay", "condition", "parenthesis", "point", "end", "header", "liberty", "slew"])
def test_specify_garbled_model_refused(old, new, message, tmp_path):
    with pytest.raises(specify.ModelError, match=message):
        specify.compare(edited(tmp_path, "vudra_c2r_1", old, new), ROOT / "lib")


@pytest.mark.parametrize("old, new, message", [
    ("  cell (vudra_c2r_1) {", "  cell (vudra_c2r_2) {", r"no cell vudra_c2r_1"),
    ('        related_pin : "RESET_B";', "", r"no related_pin"),
    ("    index_2 (\"0.0005, 0.002,", "    index_2 (\"0.0005, 0.002x,", r"is not a list of numbers"),
], ids=["cell", "related_pin", "index"])
def test_specify_garbled_liberty_refused(old, new, message, tmp_path):
    text = LIBERTY.read_text()
    assert old in text, old
    (tmp_path / LIBERTY.name).write_text(text.replace(old, new))
    with pytest.raises(specify.ModelError, match=message):
        specify.compare(committed("vudra_c2r_1"), tmp_path)


# ----------------------------------------------------------------------------
# one enabled path per input, output and input edge
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cell", EVERY)
def test_one_path_enabled(cell):
    described = Cell(ROOT, cell)
    _, _, paths = specify.read_model(committed(cell).read_text())
    assert bool(paths) != described.physical
    assert specify.overlaps(described, paths) == []


def test_overlapping_reset_paths_found(tmp_path):
    # the reset paths as they stood before the reset arc took both edges
    model = edited(tmp_path, C2R, "if (A ^ B) (RESET_B => Y)", "if (A | B) (RESET_B => Y)")
    found = specify.overlaps(Cell(ROOT, C2R), specify.read_model(model.read_text())[2])
    assert sorted((state["RESET_B"], state["IQ"], source, moving) for state, source, _, moving, _ in found) == [
        (0, 0, "RESET_B", "posedge"), (0, 1, "RESET_B", "posedge"),
        (1, 0, "RESET_B", "negedge"), (1, 1, "RESET_B", "negedge")]
    assert all(state["A"] == state["B"] == 1 for state, *_ in found)


def test_overlapping_edge_paths_found(tmp_path):
    model = edited(tmp_path, CARRY, "(negedge A_T => (CO_T +: A_T))", "(A_T => CO_T)")
    found = specify.overlaps(Cell(ROOT, CARRY), specify.read_model(model.read_text())[2])
    assert found and {(source, sink, moving) for _, source, sink, moving, _ in found} == {("A_T", "CO_T", "posedge")}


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
    """cell_rise and cell_fall at the model's point of every conditional timing group of vudra_c2r_1."""
    cell = re.search(r"\n  cell \(vudra_c2r_1\) \{(.*?)\n  \}\n", text, re.DOTALL).group(1)
    found = {}
    for group in re.findall(r"timing \(\) \{(.*?)\n      \}", cell, re.DOTALL):
        source = re.search(r'related_pin : "(\w+)"', group).group(1)
        condition = re.search(r'sdf_cond : "([^"]*)"', group).group(1)
        kinds = re.findall(r"\b(cell_rise|cell_fall) \(", group)
        found[(source, condition)] = [liberty_entry(text, kind, within=group) for kind in kinds]
    return found


def c2r_paths(text):
    """Delays of each conditional path to Y by input and condition, one per output edge it gives."""
    return {(source, condition): [float(value) for value in re.findall(r"[\d.]+", delays)] for condition, source, delays
            in re.findall(r"^        if \((.*?)\) \((\w+) => Y\) = ([\d.]+|\([\d.]+, [\d.]+\));$", text, re.MULTILINE)}


def test_c2r_specify_entries(tmp_path):
    result, model, liberty = c2r_model(tmp_path)
    assert result.returncode == 0, result.stderr
    text = model.read_text()

    paths = c2r_paths(text)
    assert list(paths) == [
        ("A", "B & RESET_B"), ("A", "~B & RESET_B"), ("B", "A & RESET_B"), ("B", "~A & RESET_B"),
        ("RESET_B", "A & B"), ("RESET_B", "A ^ B")]
    assert "if (A & B) (RESET_B => Y) = (" in text
    entries = condition_entries(liberty.read_text())
    for key, values in paths.items():
        assert values == [round(entry, 4) for entry in entries[key]], key
    delays = [value for values in paths.values() for value in values]
    assert len(set(delays)) == len(delays) == 7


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
    assert len(steps) == 22, printed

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
    paths = c2r_paths(model.read_text())
    vectors = [{"A": int(a), "B": int(b), "RESET_B": int(reset_b), "IQ": int(y)} for a, b, reset_b, y in steps]
    used = set()
    for level, time in edges:
        k = int(float(time) // 5)
        if k == 0:
            continue
        before, after = vectors[k - 1], vectors[k]
        moved = [pin for pin in ("A", "B", "RESET_B") if before[pin] != after[pin]]
        assert len(moved) == 1 and after["IQ"] == int(level)
        edge = "rise" if int(level) else "fall"
        arcs = [arc for arc in cell.arcs if arc["from"] == moved[0] and arc["edge"] in (None, edge)
                and evaluate(arc["when"], before)]
        assert len(arcs) == 1, (moved, level, before)
        key = (moved[0], verilog(arcs[0]["when"], cell.inputs))
        delays = paths[key]
        delay = delays[("rise", "fall").index(edge)] if len(delays) == 2 else delays[0]
        assert elapsed_ps(time, k) == icarus_ps(delay), (moved, level, time)
        used.add((key, edge))
    assert used == {((arc["from"], verilog(arc["when"], cell.inputs)), edge) for arc in cell.arcs
                    for edge in ([arc["edge"]] if arc["edge"] else ["rise", "fall"])}


def icarus_ps(delay):
    """A model delay in ns as Icarus schedules it, rounded to the 1 ps precision of the models."""
    return int(Decimal(f"{delay:.4f}").scaleb(3).quantize(Decimal(1), rounding=ROUND_HALF_UP))


def elapsed_ps(time, step):
    """Time of an edge after the start of its 5 ns bench step, in whole ps."""
    return round((Decimal(time) - 5 * step) * 1000)


def test_icarus_rounding():
    assert [icarus_ps(value) for value in (0.3905, 0.3904, 1.5783, 0.4394)] == [391, 390, 1578, 439]
    assert elapsed_ps("80.391", 16) == 391


def test_c2r_reset_takes_liberty_delays_in_icarus(tmp_path):
    # The committed model in the bench: every edge of Y must come after the
    # delay of the one Liberty arc whose when holds before its input moved.
    model = committed(C2R)
    source, point, _ = specify.read_model(model.read_text())
    inputs, arcs = specify.liberty_arcs((ROOT / "lib" / source).read_text(), C2R, point)
    steps, edges, printed = icarus(tmp_path, BENCH, model)
    assert len(steps) == 22, printed

    vectors = [{"A": int(a), "B": int(b), "RESET_B": int(reset_b), "Y": int(y)} for a, b, reset_b, y in steps]
    taken = {}
    for level, time in edges:
        k = int(float(time) // 5)
        if k == 0:
            continue
        before, after = vectors[k - 1], vectors[k]
        moved = [pin for pin in inputs if before[pin] != after[pin]]
        edge = "rise" if level == "1" else "fall"
        assert len(moved) == 1 and after["Y"] == int(level), (before, after)
        chosen = [arc for arc in arcs if arc["from"] == moved[0] and edge in arc["delays"]
                  and (arc["when"] is None or evaluate(arc["when"], {pin: before[pin] for pin in inputs}))]
        assert len(chosen) == 1, (moved, edge, before)
        expected = round(chosen[0]["delays"][edge], 4)
        assert elapsed_ps(time, k) == icarus_ps(expected), (moved, edge, before, time)
        taken.setdefault((moved[0], edge, before["A"], before["B"]), set()).add(chosen[0]["when"])

    # reset from both inputs high and from each held high state, on their own tables
    assert taken[("RESET_B", "fall", 1, 1)] == {"A & B"}
    assert taken[("RESET_B", "rise", 1, 1)] == {"A & B"}
    assert taken[("RESET_B", "fall", 1, 0)] == taken[("RESET_B", "fall", 0, 1)] == {"A ^ B"}
    falls = {arc["when"]: arc["delays"]["fall"] for arc in arcs if arc["from"] == "RESET_B"}
    assert abs(falls["A & B"] - falls["A ^ B"]) > 0.002, falls


@pytest.mark.parametrize("change, message", [
    (('table : "- - L : - : L, H H H : - : H,', 'table : "- - L : - : L, H H - : - : H,'), r"statetable of IQ differs"),
    (('sdf_cond : "~B & RESET_B";', 'sdf_cond : "B & RESET_B";'), r"sdf_cond 'B & RESET_B' is not '~B & RESET_B'"),
    (('when : "A ^ B";\n        sdf_cond', 'when : "A & B";\n        sdf_cond'), r"more than one arc RESET_B -> Y when A & B"),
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
    dropped = [group for group in groups if 'when : "A ^ B"' in group.group(0)]
    assert len(dropped) == 1
    liberty = tmp_path / "dropped.lib"
    liberty.write_text(text[:dropped[0].start()] + text[dropped[0].end():])
    result = subprocess.run([sys.executable, "-m", "char.verilog", "--lib", str(liberty), "--cells", C2R,
                             "--out", str(tmp_path / "out")], cwd=ROOT, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    assert result.returncode == 1
    assert "no timing arc RESET_B -> Y when A^B" in result.stderr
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


def test_carry_udp_in_icarus(tmp_path):
    result, model, _ = carry_model(tmp_path)
    assert result.returncode == 0, result.stderr
    steps, edges, printed = icarus(tmp_path, CARRY_BENCH, model)
    assert len(steps) == 49, printed

    # both rails against the statetable, x for an illegal pair
    cell = Cell(ROOT, CARRY)
    table = cell.tables[0]
    state = None
    vectors = []
    for *levels, co_t, co_f in steps:
        vector = dict(zip(CARRY_RAILS, map(int, levels)))
        state = dict(vector, ICO_T="X", ICO_F="X") if state is None else dict(state, **vector)
        for _ in range(3):
            state.update(table.next(state))
        expected = [str(state[node]).lower() for node in ("ICO_T", "ICO_F")]
        assert [co_t, co_f] == expected, f"{vector}: CO_T {co_t}, CO_F {co_f}"
        vectors.append(dict(vector, CO_T=co_t, CO_F=co_f))
    assert ["1", "1"] in [[vector["CO_T"], vector["CO_F"]] for vector in vectors]
    assert sum(vector["CO_T"] == vector["CO_F"] == "x" for vector in vectors) == 3

    # Every edge between known levels comes one path delay after its inputs. A
    # and P move in one step, so the simulator takes the smaller of their paths.
    paths = carry_paths(model.read_text())
    used = set()
    for rail, level, time in edges:
        k = int(float(time) // 5)
        if k == 0 or level == "x" or vectors[k - 1][rail] == "x":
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
