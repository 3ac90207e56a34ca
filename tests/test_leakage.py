# ----------------------------------------------------------------------------
# test_leakage.py    leakage deck writer and a plain operating point
# ----------------------------------------------------------------------------

import tomllib
from concurrent.futures import ThreadPoolExecutor

import pytest

import drcarry
import ngspice
import scripts

ROOT      = ngspice.ROOT
CONFIG    = ROOT / "signoff" / "vudra_central.toml"
DECK      = ROOT / "benches" / "leakage_vudra_central.sp"
CASES     = ROOT / "tests" / "cases" / "leakage"
TOLERANCE = 0.02


writer = scripts.load("benches/write_leakage.py")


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
    cells  = ["vudra_inv_1", "vudra_c2r_1", "vudra_drprop_1", "vudra_drcarry_1"]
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
        ngspice.run(tmp_path, ngspice.wrap(deck, "tt_025C_1v80", ["vudra_inv_1", "vudra_c2r_1", "vudra_drprop_1", "vudra_drcarry_1"]))
    assert "vudra_inv_1 state 1 settled with Y at" in (tmp_path / "run.log").read_text()


def test_state_that_cannot_hold_stops_the_deck(tmp_path):
    deck = writer.write(CONFIG, CASES / "cannot_hold.toml")
    with pytest.raises(ngspice.SpiceError, match="exit 1"):
        ngspice.run(tmp_path, ngspice.wrap(deck, "tt_025C_1v80", ["vudra_inv_1", "vudra_c2r_1", "vudra_drprop_1", "vudra_drcarry_1"]))
    assert "vudra_c2r_1 state 1 does not hold Y" in (tmp_path / "run.log").read_text()


# ----------------------------------------------------------------------------
# states of the carry gate
# ----------------------------------------------------------------------------

CARRY        = "vudra_drcarry_1"
CARRY_CONFIG = CASES / "drcarry_config.toml"
LIBRARY      = ROOT / "signoff" / "vudra.limits.toml"
CARRY_HELD   = {"A_F": 0, "A_T": 0, "CI_F": 1, "CI_T": 0, "P_F": 0, "P_T": 0, "CO_F": 0, "CO_T": 1}


def listed_states(path=writer.STATES):
    return writer.read_states(path)[CARRY]["states"]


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
    driven = [state for state in listed_states() if not state.get("held")]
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
