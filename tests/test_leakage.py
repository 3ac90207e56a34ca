# ----------------------------------------------------------------------------
# test_leakage.py    leakage deck writer and a plain operating point
# ----------------------------------------------------------------------------

import re
import shutil
import tomllib
from concurrent.futures import ThreadPoolExecutor

import pytest

import drcarry
import ngspice
import scripts
from char.cells import Cell
from leakage_liberty import label_levels

ROOT      = ngspice.ROOT
CONFIG    = ROOT / "signoff" / "vudra_central.toml"
DECK      = ROOT / "benches" / "leakage_vudra_central.sp"
CASES     = ROOT / "tests" / "cases" / "leakage"
TOLERANCE = 0.02
CELLS     = ["vudra_inv_1", "vudra_c2r_1", "vudra_drprop_1", "vudra_drcarry_1"]


writer = scripts.load("benches/write_leakage.py")


def cells_copy(folder, cell=None, changes=(), case=None):
    """A copy of cells/ with text changes to one description, or a case's descriptions over it."""
    shutil.copytree(ROOT / "cells", folder / "cells")
    if cell:
        path = folder / "cells" / cell / f"{cell}.char.toml"
        text = path.read_text()
        for old, new in changes:
            assert old in text, f"{cell} description no longer holds {old!r}"
            text = text.replace(old, new, 1)
        path.write_text(text)
    if case:
        for description in (CASES / case).glob("*.char.toml"):
            name = description.name.removesuffix(".char.toml")
            shutil.copy(description, folder / "cells" / name / description.name)
    return folder


def deck_states(text):
    """Pin levels and held flag of every state label of a deck, by cell."""
    found = {}
    for match in re.finditer(r'^echo "(vudra_\w+) state (\d+): (.*)"$', text, re.M):
        cell, number, label = match.groups()
        found.setdefault(cell, []).append(label_levels(label, f"{cell} state {number}"))
    return found


# ----------------------------------------------------------------------------
# writer
# ----------------------------------------------------------------------------

def test_committed_deck_is_fresh():
    assert DECK.read_text() == writer.write(CONFIG), \
        f"{DECK.name} differs from a fresh write; run make benches and copy the deck from build/benches/"


def test_deck_holds_only_configuration_cells():
    cells, _ = writer.read_config(CONFIG)
    named = {line.split()[-1] for line in DECK.read_text().splitlines() if line.lower().startswith("x")}
    assert named and named <= set(cells)


def test_deck_states_are_the_descriptions():
    """Each cell's deck states are its stable states, held exactly where the inputs force no node."""
    cells, _ = writer.read_config(CONFIG)
    listed   = deck_states(DECK.read_text())
    for name in cells:
        cell = Cell(ROOT, name)
        if cell.physical:
            assert name not in listed
            continue
        stable = [(dict(cell.vector(state), **cell.levels(state)), cell.forced(cell.vector(state)) is None)
                  for state in cell.states()]
        assert len(listed[name]) == len(stable) == len(cell.states())
        assert sorted(map(repr, listed[name])) == sorted(map(repr, stable)), name
    assert sorted(listed) == sorted(CELLS)


@pytest.mark.parametrize("cell, state, held", [
    ("vudra_inv_1",    {"A": 1},                                                               False),
    ("vudra_c2r_1",    {"A": 0, "B": 0, "RESET_B": 1, "IQ": 0},                                False),
    ("vudra_c2r_1",    {"A": 1, "B": 0, "RESET_B": 1, "IQ": 1},                                True),
    ("vudra_c2r_1",    {"A": 1, "B": 0, "RESET_B": 0, "IQ": 0},                                False),
    ("vudra_drprop_1", {"A_T": 1, "A_F": 0, "B_T": 0, "B_F": 1, "IP_T": 1, "IP_F": 0},         True),
    ("vudra_drprop_1", {"A_T": 0, "A_F": 0, "B_T": 0, "B_F": 0, "IP_T": 0, "IP_F": 0},         False),
])
def test_held_where_the_inputs_force_no_node(cell, state, held):
    description = Cell(ROOT, cell)
    assert description.held(state) == held


C2R_FIRST = "{ A = 0, B = 0, RESET_B = 1, IQ = 0 },"
C2R_HELD  = "{ A = 1, B = 0, RESET_B = 1, IQ = 1 },"


@pytest.mark.parametrize("cell, changes, message", [
    ("vudra_c2r_1", [(C2R_FIRST, "{ A = 2, B = 0, RESET_B = 1, IQ = 0 },")], "must give every level as 0 or 1"),
    ("vudra_c2r_1", [(C2R_FIRST, '{ A = "0", B = 0, RESET_B = 1, IQ = 0 },')], "must give every level as 0 or 1"),
    ("vudra_c2r_1", [(C2R_FIRST, "{ A = 0, B = 0, RESET_B = 1, IQ = 0, C = 1 },")],
     "must give exactly A, B, RESET_B, IQ"),
    ("vudra_c2r_1", [(C2R_FIRST, "{ A = 0, B = 0, IQ = 0 },")], "must give exactly A, B, RESET_B, IQ"),
    ("vudra_c2r_1", [(C2R_FIRST, "7,")], "stable state 7 must give exactly"),
    ("vudra_c2r_1", [(C2R_HELD, C2R_FIRST)], "stable state !A & !B & RESET_B & !IQ is listed twice"),
    ("vudra_c2r_1", [(C2R_HELD, "")], "reaches A & !B & RESET_B & IQ, which is not listed as stable"),
    ("vudra_c2r_1", [(C2R_FIRST, "")], "state !A & !B & RESET_B & !IQ is set by its inputs but not listed"),
    ("vudra_c2r_1", [(C2R_HELD, "{ A = 1, B = 1, RESET_B = 1, IQ = 0 },")], "is not stable"),
    ("vudra_c2r_1", [("stable = [", "unstable = [")], "unknown entries unstable"),
    ("vudra_c2r_1", [(C2R_FIRST, "{ A = 0, B = 0, RESET_B = ")], "vudra_c2r_1.char.toml: "),
    ("vudra_drcarry_1", [("{ A_T = 0, A_F = 0, CI_T = 0, CI_F = 0, P_T = 0, P_F = 0, ICO_T = 0, ICO_F = 0 },",
                          "{ A_T = 0, A_F = 0, CI_T = 0, CI_F = 0, P_T = 0, P_F = 0, ICO_T = 0 },")],
     "must give exactly"),
    ("vudra_inv_1", [('name = "A"', 'name = "B"'), ('"!A"', '"!B"'), ('from  = "A"', 'from  = "B"')],
     r"the description has inputs \['B'\] and outputs \['Y'\], the schematic \['A'\] and \['Y'\]"),
], ids=["level_two", "level_text", "unknown_port", "unset_input", "not_table", "repeated_state",
        "missing_held_state", "missing_forced_state", "unstable_state", "no_list", "broken",
        "drcarry_unset_node", "schematic_pins"])
def test_garbled_description(tmp_path, cell, changes, message):
    root = cells_copy(tmp_path, cell, changes)
    with pytest.raises(writer.LeakageError, match=f"^{cell}: .*{message}"):
        writer.write(CONFIG, root)


def test_stable_states_missing(tmp_path):
    path = ROOT / "cells" / "vudra_c2r_1" / "vudra_c2r_1.char.toml"
    text = path.read_text()
    start, end = text.index("stable = ["), text.index("]\n", text.index("stable = [")) + 2
    root = cells_copy(tmp_path, "vudra_c2r_1", [(text[start:end], "")])
    with pytest.raises(writer.LeakageError, match="^vudra_c2r_1: .*must list its stable states"):
        writer.write(CONFIG, root)


def test_description_missing(tmp_path):
    root = cells_copy(tmp_path)
    (root / "cells" / "vudra_drprop_1" / "vudra_drprop_1.char.toml").unlink()
    with pytest.raises(writer.LeakageError, match="^vudra_drprop_1: no description"):
        writer.write(CONFIG, root)


def test_schematic_missing(tmp_path):
    root = cells_copy(tmp_path)
    (root / "cells" / "vudra_inv_1" / "vudra_inv_1.cdl").unlink()
    with pytest.raises(writer.LeakageError, match="^vudra_inv_1: no schematic"):
        writer.write(CONFIG, root)


def test_schematic_port_of_no_direction(tmp_path):
    root = cells_copy(tmp_path)
    path = root / "cells" / "vudra_inv_1" / "vudra_inv_1.cdl"
    path.write_text(path.read_text().replace("Y:O", "Y:B"))
    with pytest.raises(writer.LeakageError, match="^vudra_inv_1: every signal port of the schematic must be"):
        writer.write(CONFIG, root)


def test_unknown_cell():
    with pytest.raises(writer.LeakageError, match="^vudra_nand9_1: no description"):
        writer.write(CASES / "unknown_cell.toml")


def test_foreign_cell():
    with pytest.raises(writer.LeakageError, match="nokit_inv_1 is not a vudra_ cell"):
        writer.write(CASES / "foreign_cell.toml")


def test_configuration_without_library():
    with pytest.raises(writer.LeakageError, match="no \\[library\\] cells and schematic"):
        writer.write(CASES / "no_library.toml")


def test_states_with_equal_pins():
    class Twin:
        name    = "vudra_twin_1"
        inputs  = ["A"]
        outputs = {"Y": "IQ"}

        def states(self):
            return [{"A": 0, "IQ": 0, "IK": 0}, {"A": 0, "IQ": 0, "IK": 1}]

        def vector(self, state):
            return {"A": state["A"]}

        def levels(self, state):
            return {"Y": state["IQ"]}

        def held(self, state):
            return True

    with pytest.raises(writer.LeakageError, match="vudra_twin_1: stable state 2 has the pin levels of an earlier one"):
        writer.entries(Twin())


def test_command_fails_on_garbled_description(tmp_path, capsys):
    root = cells_copy(tmp_path, "vudra_c2r_1", [(C2R_FIRST, "{ A = 2, B = 0, RESET_B = 1, IQ = 0 },")])
    assert writer.main([str(CONFIG), "--root", str(root), "--out", str(tmp_path / "deck.sp")]) == 1
    assert "write_leakage: vudra_c2r_1: " in capsys.readouterr().err
    assert not (tmp_path / "deck.sp").exists()


def test_command_writes_the_deck(tmp_path):
    assert writer.main([str(CONFIG), "--out", str(tmp_path / "deck.sp")]) == 0
    assert (tmp_path / "deck.sp").read_text() == DECK.read_text()


# ----------------------------------------------------------------------------
# simulation
# ----------------------------------------------------------------------------

HELD_HIGH = """* one vudra_c2r_1 held high with A low and B high
vpwr vpwr 0 {vdd}
vpb vpb 0 {vdd}
vgnd vgnd 0 0
va a 0 0
vb b 0 {vdd}
vreset reset_b 0 {vdd}
xcell a b reset_b vgnd vgnd vpb vpwr y vudra_c2r_1
.nodeset v(y)={vdd}
.control
op
let drawn = -(i(vpwr) + i(vpb))
let out = v(y)
print drawn out
.endc
.end
"""

INVERTER_HIGH = """* one vudra_inv_1 with A high
vpwr vpwr 0 {vdd}
vpb vpb 0 {vdd}
vgnd vgnd 0 0
va a 0 {vdd}
xcell a vgnd vgnd vpb vpwr y vudra_inv_1
.control
op
let drawn = -(i(vpwr) + i(vpb))
let out = v(y)
print drawn out
.endc
.end
"""


@pytest.fixture(scope="module")
def tt_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("leakage")
    corner = "tt_025C_1v80"
    decks  = {"bench":     ngspice.wrap(DECK.read_text(), corner, CELLS),
              "held_high": ngspice.wrap(HELD_HIGH, corner, CELLS),
              "inverter":  ngspice.wrap(INVERTER_HIGH, corner, CELLS)}
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(ngspice.run, folder / name, deck) for name, deck in decks.items()}
        return {name: future.result() for name, future in futures.items()}


def plain_pw(log):
    vdd   = ngspice.CORNERS["tt_025C_1v80"]["vdd"]
    (out,) = ngspice.values(log, "out")
    (drawn,) = ngspice.values(log, "drawn")
    return out / vdd, vdd * drawn * 1e12


@pytest.mark.parametrize("run, cell, levels, level", [
    ("held_high", "vudra_c2r_1", {"A": 0, "B": 1, "RESET_B": 1, "Y": 1}, 1),
    ("inverter",  "vudra_inv_1", {"A": 1, "Y": 0},                       0),
], ids=["c2r_1_held_high", "inv_1_a_high"])
def test_bench_matches_plain_op(tt_runs, run, cell, levels, level):
    figure = f"{cell.removeprefix(writer.PREFIX)}_pw"
    state  = [listed for listed, _ in deck_states(DECK.read_text())[cell]].index(levels)
    bench  = ngspice.values(tt_runs["bench"], figure)[state]
    out, plain = plain_pw(tt_runs[run])
    print(f"{figure} state {state + 1}: bench {bench:.4g} pW, plain .op {plain:.4g} pW")
    assert abs(out - level) < 0.1, f"plain run settled at {out:.3f} of vdd"
    assert abs(bench - plain) <= TOLERANCE * abs(plain)


@pytest.mark.parametrize("case, message", [
    ("wrong_level", "vudra_inv_1 state 1 settled with Y at"),
    ("cannot_hold", "vudra_c2r_1 state 1 does not hold Y"),
])
def test_description_the_schematic_breaks_stops_the_deck(tmp_path, case, message):
    deck = writer.write(CONFIG, cells_copy(tmp_path / "root", case=case))
    with pytest.raises(ngspice.SpiceError, match="exit 1"):
        ngspice.run(tmp_path / "run", ngspice.wrap(deck, "tt_025C_1v80", CELLS))
    assert message in (tmp_path / "run" / "run.log").read_text()


# ----------------------------------------------------------------------------
# states of the carry gate
# ----------------------------------------------------------------------------

CARRY        = "vudra_drcarry_1"
CARRY_CONFIG = CASES / "drcarry_config.toml"
LIBRARY      = ROOT / "signoff" / "vudra.limits.toml"
CARRY_HELD   = {"A_F": 0, "A_T": 0, "CI_F": 1, "CI_T": 0, "P_F": 0, "P_T": 0, "CO_F": 0, "CO_T": 1}


def listed_states():
    return [dict(levels, held=held) for levels, held in writer.entries(Cell(ROOT, CARRY))]


def unlisted(listed, reachable):
    """Reachable states left out, and listed states the protocol never reaches."""
    key = lambda state: tuple(sorted((port, state[port]) for port in drcarry.INPUTS + drcarry.OUTPUTS))
    listed_keys    = {key(state) for state in listed}
    reachable_keys = {key(state) for state in reachable}
    return (sorted(reachable_keys - listed_keys), sorted(listed_keys - reachable_keys))


def test_carry_states_are_the_reachable_ones():
    listed = listed_states()
    for state in listed:
        assert not drcarry.illegal(state), state
    assert unlisted(listed, drcarry.reachable()) == ([], [])
    assert len(listed) == 23


def test_carry_only_the_spacer_is_driven():
    driven = [levels for levels, held in writer.entries(Cell(ROOT, CARRY)) if not held]
    assert driven == [dict.fromkeys(drcarry.INPUTS + drcarry.OUTPUTS, 0)]


def test_carry_state_left_out_and_state_never_reached():
    reachable = drcarry.reachable()
    listed    = [state for state in reachable if state != dict(CARRY_HELD)]
    extra     = dict.fromkeys(drcarry.INPUTS + drcarry.OUTPUTS, 0) | {"CO_T": 1}
    missing, never = unlisted([*listed, extra], reachable)
    assert len(missing) == 1 and dict(missing[0]) == CARRY_HELD
    assert len(never) == 1 and dict(never[0]) == extra


def test_carry_states_garbled():
    state = dict(CARRY_HELD, CI_F=2)
    with pytest.raises(drcarry.ProtocolError, match="CI_F = 2, not 0 or 1"):
        drcarry.illegal(state)
    with pytest.raises(drcarry.ProtocolError, match=r"do not set \['P_T'\]"):
        drcarry.illegal({port: 0 for port in drcarry.INPUTS if port != "P_T"})


@pytest.mark.parametrize("change, reason", [
    ({"A_T": 1},              "A valid without P"),
    ({"P_F": 1},              "P valid without A"),
    ({"CI_T": 1},             "CI_T and CI_F both high"),
    ({"CO_F": 1},             "CO_T and CO_F both high"),
    ({"A_T": 1, "A_F": 1, "P_T": 1}, "A_T and A_F both high"),
])
def test_carry_illegal_just_past(change, reason):
    assert drcarry.illegal(dict(CARRY_HELD, **change)) == [reason]


def test_carry_settle():
    spacer = dict.fromkeys(drcarry.INPUTS, 0)
    early  = dict(spacer, P_F=1, A_T=1)
    assert drcarry.settle(early, 0, 0) == (1, 0)
    assert drcarry.settle(dict(spacer, CI_F=1), 1, 0) == (1, 0)
    assert drcarry.settle(dict(spacer, CI_F=1), 0, 0) == (0, 0)
    assert drcarry.settle(spacer, 1, 0) == (0, 0)
    assert drcarry.settle(dict(spacer, P_T=1, A_F=1), 0, 0) == (0, 0)
    assert drcarry.settle(dict(spacer, P_T=1, A_F=1, CI_T=1), 0, 0) == (1, 0)


# ----------------------------------------------------------------------------
# leakage of the carry gate, from its schematic
# ----------------------------------------------------------------------------

CARRY_PLAIN = """* one vudra_drcarry_1 holding CO_T valid with CI_F high, P and A spacer
vpwr vpwr 0 {vdd}
vpb vpb 0 {vdd}
vgnd vgnd 0 0
vci_f ci_f 0 {vdd}
xcell 0 0 ci_f 0 0 0 vgnd vgnd vpb vpwr co_f co_t vudra_drcarry_1
.nodeset v(co_t)={vdd} v(co_f)=0
.control
op
let drawn = -(i(vpwr) + i(vpb))
let out = v(co_t)
let other = v(co_f)
print drawn out other
.endc
.end
"""


def ceiling(corner, path=LIBRARY):
    """Library maximum of the carry gate's leakage at one corner, in pW."""
    with open(path, "rb") as handle:
        rows = [row for row in tomllib.load(handle)["spec"]
                if row.get("figure") == "leakage.drcarry_1_pw" and corner in row.get("corners", [])]
    if len(rows) != 1 or not isinstance(rows[0].get("max"), (int, float)):
        raise ValueError(f"{path.name} has {len(rows)} leakage rows of {CARRY} with a maximum at {corner}")
    return rows[0]["max"]


def over(figures, maximum):
    return [(number, value) for number, value in enumerate(figures, 1) if not value <= maximum]


@pytest.fixture(scope="module")
def carry_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("carry_leakage")
    deck   = writer.write(CARRY_CONFIG)
    decks  = {corner: ngspice.wrap(deck, corner, [CARRY]) for corner in ("tt_025C_1v80", "ss_100C_1v60")}
    decks["plain"] = ngspice.wrap(CARRY_PLAIN, "ss_100C_1v60", [CARRY])
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(ngspice.run, folder / name, text) for name, text in decks.items()}
        return {name: future.result() for name, future in futures.items()}


@pytest.mark.parametrize("corner", ["tt_025C_1v80", "ss_100C_1v60"])
def test_carry_leakage(carry_runs, corner):
    log     = carry_runs[corner]
    labels  = [line.split(": ", 1)[1] for line in log.splitlines() if line.startswith(f"{CARRY} state ")]
    figures = ngspice.values(log, "drcarry_1_pw")
    maximum = ceiling(corner)
    print(f"\n{CARRY} {corner}, library maximum {maximum} pW")
    for number, (label, value) in enumerate(zip(labels, figures), 1):
        print(f"  {number:2d}  {value:7.3f} pW  {label}")
    assert len(figures) == len(labels) == len(listed_states())
    assert not over(figures, maximum)


def test_carry_bench_matches_plain_op(carry_runs):
    vdd    = ngspice.CORNERS["ss_100C_1v60"]["vdd"]
    number = next(number for number, state in enumerate(listed_states(), 1)
                  if {port: state[port] for port in CARRY_HELD} == CARRY_HELD)
    bench  = ngspice.values(carry_runs["ss_100C_1v60"], "drcarry_1_pw")[number - 1]
    (drawn,), (out,), (other,) = (ngspice.values(carry_runs["plain"], name) for name in ("drawn", "out", "other"))
    plain  = vdd * drawn * 1e12
    print(f"drcarry_1_pw state {number}: bench {bench:.4g} pW, plain .op {plain:.4g} pW")
    assert out / vdd > 0.9 and other / vdd < 0.1, f"plain run settled at CO_T {out:.3f} V, CO_F {other:.3f} V"
    assert abs(bench - plain) <= TOLERANCE * abs(plain)


def test_leakage_just_past_ceiling():
    assert over([4.5, 20.0, 6.9], 20) == []
    assert over([4.5, 20.001, 6.9], 20) == [(2, 20.001)]
    assert over([20.001, 4.5], 20) == [(1, 20.001)]
    assert len(over([float("nan")], 20)) == 1


def test_ceiling_of_unknown_corner():
    with pytest.raises(ValueError, match="0 leakage rows of vudra_drcarry_1 with a maximum at nokit"):
        ceiling("nokit")
