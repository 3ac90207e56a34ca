# ----------------------------------------------------------------------------
# test_leakage_liberty.py    Liberty leakage against the leakage bench
# ----------------------------------------------------------------------------

from concurrent.futures import ThreadPoolExecutor

import pytest

import ngspice
from char.cells import Cell
from leakage_liberty import TableError, bench_states, compare, liberty_states

ROOT      = ngspice.ROOT
DECK      = ROOT / "benches" / "leakage_vudra_central.sp"
EXTRACTED = ROOT / "build" / "extracted"
CORNERS   = ("tt_025C_1v80", "ss_100C_1v60")


def deck_cells(text):
    return sorted({line.split()[-1] for line in text.splitlines() if line.lower().startswith("x")})


def extracted_deck(text, corner):
    """The committed deck on the extracted cells, which the Liberty was characterised from."""
    cells   = deck_cells(text)
    missing = [cell for cell in cells if not (EXTRACTED / f"{cell}.spice").is_file()]
    if missing:
        pytest.fail(f"no extracted netlist of {', '.join(missing)}; run make extract", pytrace=False)
    title, _, body = text.partition("\n")
    includes = "".join(f".include {EXTRACTED / cell}.spice\n" for cell in cells)
    return f"{title}\n{ngspice.header(corner)}{includes}{body}"


def keys(cells):
    """Pins of each cell's when: the inputs, and the outputs where a node holds state."""
    found = {}
    for name in cells:
        cell = Cell(ROOT, name)
        found[name] = cell.inputs + (list(cell.outputs) if cell.nodes else [])
    return found


@pytest.fixture(scope="module")
def bench_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("leakage_liberty")
    text   = DECK.read_text()
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {corner: pool.submit(ngspice.run, folder / corner, extracted_deck(text, corner))
                   for corner in CORNERS}
        return {corner: future.result() for corner, future in futures.items()}


@pytest.mark.parametrize("corner", CORNERS)
def test_liberty_leakage_matches_bench(bench_runs, corner):
    path    = ROOT / "lib" / f"vudra__{corner}.lib"
    library = liberty_states(path.read_text(), path.name)
    bench   = bench_states(bench_runs[corner])
    rows, problems = compare(library, bench, keys(set(library) | set(bench)))
    print(f"\n{corner}: {len(rows)} states")
    for cell, when, value, figure, difference in rows:
        print(f"  {cell:16s} {value:9.4f} {figure:9.4f} pW {100 * difference:+6.2f}%  {when}")
    if rows:
        cell, when, value, figure, difference = max(rows, key=lambda row: abs(row[4]))
        print(f"largest difference at {corner}: {100 * difference:+.2f}% ({cell} when \"{when}\")")
    assert rows and not problems, "\n".join(problems)


# ----------------------------------------------------------------------------
# comparison on made-up tables
# ----------------------------------------------------------------------------

LIBRARY = """library (made_up) {
  leakage_power_unit : "1pW";
  cell (vudra_c2r_1) {
    cell_leakage_power : 2.5;
    leakage_power () {
      when : "A & !B & RESET_B & Y";
      value : %s;
    }
    leakage_power () {
      when : "!A & !B & RESET_B & !Y";
      value : %s;
    }
  }
  cell (vudra_tapvpwrvgnd_1) {
    area : 1.5984;
  }
}
"""

BENCH = """Circuit: * made-up leakage bench
vudra_c2r_1 state 1: A 0, B 0, RESET_B 1, Y 0
c2r_1_pw = %s
vudra_c2r_1 state 2: A 1, B 0, RESET_B 1, Y 1 held
c2r_1_pw = %s
"""

KEYS = {"vudra_c2r_1": ["A", "B", "RESET_B", "Y"]}


def made_up(held=4.0, spacer=2.0, bench_held=4.0, bench_spacer=2.0):
    library = liberty_states(LIBRARY % (held, spacer))
    bench   = bench_states(BENCH % (bench_spacer, bench_held))
    return compare(library, bench, KEYS)


def test_equal_tables_pass():
    rows, problems = made_up()
    assert problems == [] and len(rows) == 2


@pytest.mark.parametrize("held, spacer, passes", [
    (4.0 * 1.0199, 2.0,          True),
    (4.0 * 1.0201, 2.0,          False),
    (4.0 * 0.9801, 2.0,          True),
    (4.0 * 0.9799, 2.0,          False),
    (4.0,          2.0 * 1.0201, False),
    (4.0,          2.0 * 0.9799, False),
])
def test_just_past_two_percent(held, spacer, passes):
    rows, problems = made_up(held=held, spacer=spacer)
    assert (problems == []) == passes, problems
    assert len(rows) == 2


def test_leakage_without_the_body_current():
    """A value 25% low, as one was with the VPB current left out of the characteriser's sum."""
    library = liberty_states(LIBRARY % (22.81, 2.0))
    _, problems = compare(library, bench_states(BENCH % (2.0, 30.31)), KEYS)
    assert len(problems) == 1 and "-24.74%" in problems[0]


def test_worst_is_found_in_either_order():
    for held, spacer in ((4.0 * 1.03, 2.0 * 1.01), (4.0 * 1.01, 2.0 * 1.03)):
        rows, problems = made_up(held=held, spacer=spacer)
        assert len(problems) == 1 and "+3.00%" in problems[0]
        worst = max(rows, key=lambda row: abs(row[4]))
        assert worst[4] == pytest.approx(0.03)


def test_liberty_state_without_bench_figure():
    library = liberty_states(LIBRARY % (4.0, 2.0))
    bench   = bench_states(BENCH.split("vudra_c2r_1 state 2")[0] % 2.0)
    _, problems = compare(library, bench, KEYS)
    assert problems == ['vudra_c2r_1: Liberty when "A & !B & RESET_B & Y" has no bench figure']


def test_bench_state_without_liberty_value():
    text    = LIBRARY.replace('when : "A & !B & RESET_B & Y";\n      value : %s;', 'when : "A & B & RESET_B & Y";\n      value : %s;')
    library = liberty_states(text % (4.0, 2.0))
    bench   = bench_states(BENCH % (2.0, 4.0))
    _, problems = compare(library, bench, KEYS)
    assert sorted(problems) == ['vudra_c2r_1: Liberty when "A & B & RESET_B & Y" has no bench figure',
                                "vudra_c2r_1: bench state A & !B & RESET_B & Y has no Liberty leakage_power"]


def test_cell_missing_on_one_side():
    library = liberty_states(LIBRARY % (4.0, 2.0))
    bench   = bench_states((BENCH % (2.0, 4.0)).replace("vudra_c2r_1", "vudra_inv_1").replace("c2r_1_pw", "inv_1_pw"))
    _, problems = compare(library, bench, dict(KEYS, vudra_inv_1=["A"]))
    assert len(problems) == 4 and sum("has no bench figure" in problem for problem in problems) == 2


def test_when_without_outputs_of_a_cell_holding_state():
    library = liberty_states((LIBRARY % (4.0, 2.0)).replace(" & Y", "").replace(" & !Y", ""))
    _, problems = compare(library, bench_states(BENCH % (2.0, 4.0)), KEYS)
    assert sum("names ['A', 'B', 'RESET_B'], not" in problem for problem in problems) == 2


@pytest.mark.parametrize("text, message", [
    (LIBRARY % ("4.0x", 2.0),                                        "'4.0x' is no number"),
    (LIBRARY % ("nan", 2.0),                                         "nan is not finite"),
    ((LIBRARY % (4.0, 2.0)).replace("value : 2.0;", "value : 2.0"),  "no closing semicolon"),
    ((LIBRARY % (4.0, 2.0)).replace('when : "A & !B', 'when : A & !B'), "is not quoted"),
    ((LIBRARY % (4.0, 2.0)).replace("value : 2.0;", ""),             "not when and value"),
    ((LIBRARY % (4.0, 2.0)).replace("value : 2.0;", "value : 2.0; { }"), "cannot be read"),
    ((LIBRARY % (4.0, 2.0)).replace('"1pW"', '"1kW"'),               "no leakage_power_unit"),
    ((LIBRARY % (4.0, 2.0)).replace("!A & !B & RESET_B & !Y", "A & !B & RESET_B & Y"), "is given twice"),
    ("library (empty) {\n  leakage_power_unit : \"1pW\";\n}\n",      "no cell"),
])
def test_garbled_liberty(text, message):
    with pytest.raises(TableError, match=message):
        liberty_states(text)


def test_unreadable_when_is_a_problem():
    library = liberty_states((LIBRARY % (4.0, 2.0)).replace("A & !B & RESET_B & Y", "A & (!B | RESET_B) & Y"))
    _, problems = compare(library, bench_states(BENCH % (2.0, 4.0)), KEYS)
    assert any("cannot read when" in problem for problem in problems)


@pytest.mark.parametrize("text, message", [
    (BENCH % ("2.0x", 4.0),                                     "'2.0x' is no number"),
    (BENCH % ("inf", 4.0),                                      "inf is not finite"),
    ((BENCH % (2.0, 4.0)).replace("Y 1 held", "Y 2 held"),      "cannot read 'Y 2'"),
    ((BENCH % (2.0, 4.0)).replace("B 0, RESET_B 1, Y 1", "B 0 RESET_B 1, Y 1"), "cannot read"),
    ((BENCH % (2.0, 4.0)).replace("c2r_1_pw = 4.0", "inv_1_pw = 4.0"), "not c2r_1_pw = value"),
    ((BENCH % (2.0, 4.0)).replace("state 2:", "state two:"),    "2 leakage figures for 1 state labels"),
    ((BENCH % (2.0, 4.0)).rsplit("\n", 2)[0] + "\n",            "followed by ''"),
    ("Circuit: * made-up leakage bench\n",                      "no state label"),
])
def test_garbled_bench(text, message):
    with pytest.raises(TableError, match=message):
        bench_states(text)
