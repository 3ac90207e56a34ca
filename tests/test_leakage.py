# ----------------------------------------------------------------------------
# test_leakage.py    leakage deck writer and a plain operating point
# ----------------------------------------------------------------------------

import importlib.util
from concurrent.futures import ThreadPoolExecutor

import pytest

import ngspice

ROOT      = ngspice.ROOT
CONFIG    = ROOT / "signoff" / "vudra_central.toml"
DECK      = ROOT / "benches" / "leakage_vudra_central.sp"
CASES     = ROOT / "tests" / "cases" / "leakage"
TOLERANCE = 0.02


def load_writer():
    spec   = importlib.util.spec_from_file_location("write_leakage", ROOT / "benches" / "write_leakage.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


writer = load_writer()


# ----------------------------------------------------------------------------
# writer
# ----------------------------------------------------------------------------

def test_committed_deck_is_fresh():
    assert DECK.read_text() == writer.write(CONFIG), \
        f"{DECK.name} differs from a fresh write; run benches/write_leakage.py {CONFIG.relative_to(ROOT)} --out ..."


def test_deck_holds_only_configuration_cells():
    cells, _ = writer.read_config(CONFIG)
    named = {line.split()[-1] for line in DECK.read_text().splitlines() if line.lower().startswith("x")}
    assert named and named <= set(cells)


@pytest.mark.parametrize("case, message", [
    ("unknown_cell",   "vudra_nand9_1: no schematic"),
    ("missing_cell",   r"does not list \['vudra_c2r_1'\]"),
    ("level_two",      "A = 2, not 0 or 1"),
    ("level_text",     "A = '1', not 0 or 1"),
    ("unknown_port",   r"names \['C'\], which are no signal ports"),
    ("unset_input",    r"does not set \['RESET_B'\]"),
    ("held_text",      "held = 'yes', not true or false"),
    ("repeated_state", "state 2 repeats an earlier state"),
    ("no_reason",      "vudra_tapvpwrvgnd_1 has no states and no reason"),
    ("broken",         "broken.toml: "),
])
def test_garbled_states(case, message):
    with pytest.raises(writer.LeakageError, match=message):
        writer.write(CONFIG, CASES / f"{case}.toml")


def test_missing_states():
    with pytest.raises(writer.LeakageError, match="absent.toml is missing"):
        writer.write(CONFIG, CASES / "absent.toml")


def test_configuration_without_library():
    with pytest.raises(writer.LeakageError, match="no \\[library\\] cells and schematic"):
        writer.write(CASES / "no_library.toml")


def test_command_fails_on_garbled_states(capsys):
    assert writer.main([str(CONFIG), "--states", str(CASES / "level_two.toml")]) == 1
    assert "not 0 or 1" in capsys.readouterr().err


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
    cells  = ["vudra_inv_1", "vudra_c2r_1", "vudra_drprop_1"]
    decks  = {"bench":     ngspice.wrap(DECK.read_text(), corner, cells),
              "held_high": ngspice.wrap(HELD_HIGH, corner, cells),
              "inverter":  ngspice.wrap(INVERTER_HIGH, corner, cells)}
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(ngspice.run, folder / name, deck) for name, deck in decks.items()}
        return {name: future.result() for name, future in futures.items()}


def plain_pw(log):
    vdd   = ngspice.CORNERS["tt_025C_1v80"]["vdd"]
    (out,) = ngspice.values(log, "out")
    (drawn,) = ngspice.values(log, "drawn")
    return out / vdd, vdd * drawn * 1e12


@pytest.mark.parametrize("run, figure, state, level", [
    ("held_high", "c2r_1_pw", 5, 1),
    ("inverter",  "inv_1_pw", 1, 0),
], ids=["c2r_1_held_high", "inv_1_a_high"])
def test_bench_matches_plain_op(tt_runs, run, figure, state, level):
    bench = ngspice.values(tt_runs["bench"], figure)[state]
    out, plain = plain_pw(tt_runs[run])
    print(f"{figure} state {state + 1}: bench {bench:.4g} pW, plain .op {plain:.4g} pW")
    assert abs(out - level) < 0.1, f"plain run settled at {out:.3f} of vdd"
    assert abs(bench - plain) <= TOLERANCE * abs(plain)


def test_wrong_level_stops_the_deck(tmp_path):
    deck = writer.write(CONFIG, CASES / "wrong_level.toml")
    with pytest.raises(ngspice.SpiceError, match="exit 1"):
        ngspice.run(tmp_path, ngspice.wrap(deck, "tt_025C_1v80", ["vudra_inv_1", "vudra_c2r_1", "vudra_drprop_1"]))
    assert "vudra_inv_1 state 1 settled with Y at" in (tmp_path / "run.log").read_text()


def test_state_that_cannot_hold_stops_the_deck(tmp_path):
    deck = writer.write(CONFIG, CASES / "cannot_hold.toml")
    with pytest.raises(ngspice.SpiceError, match="exit 1"):
        ngspice.run(tmp_path, ngspice.wrap(deck, "tt_025C_1v80", ["vudra_inv_1", "vudra_c2r_1", "vudra_drprop_1"]))
    assert "vudra_c2r_1 state 1 does not hold Y" in (tmp_path / "run.log").read_text()
