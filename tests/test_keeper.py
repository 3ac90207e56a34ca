# ----------------------------------------------------------------------------
# test_keeper.py    evaluating networks at least twice the keeper
# ----------------------------------------------------------------------------

import warnings
from concurrent.futures import ThreadPoolExecutor

import pytest

import drcarry
import keeper
import ngspice

ROOT      = ngspice.ROOT
CELLS     = sorted(path.parent.name for path in (ROOT / "cells").glob("*/*.keeper.toml"))
BINDING   = "ss_100C_1v60"
SKEWED    = ["sf_100C_1v60", "fs_100C_1v60"]
CASES     = ROOT / "tests" / "cases" / "keeper"
TOLERANCE = 0.05


def paths(cell):
    folder = ROOT / "cells" / cell
    return folder / f"{cell}.cdl", folder / f"{cell}.keeper.toml"


def report(cell, corner, trips, found):
    points = ", ".join(f"{node} {trip:.4f} V" for node, trip in trips.items())
    print(f"\n{cell} {corner}: trip point {points}")
    for name, ratio, drive, opposing in found:
        print(f"  {name:14s} ratio {ratio:10.4g}   network {abs(drive):.4g} A   keeper {abs(opposing):.4g} A")


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    folder = tmp_path_factory.mktemp("keeper")
    jobs   = [(cell, corner) for cell in CELLS for corner in [BINDING, *SKEWED]]
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {job: pool.submit(keeper.measure, job[0], *paths(job[0]), job[1],
                                    folder / f"{job[0]}_{job[1]}") for job in jobs}
        return {job: future.result() for job, future in futures.items()}


@pytest.mark.parametrize("cell", CELLS)
def test_ratio_at_slow_corner(measured, cell):
    trips, found = measured[(cell, BINDING)]
    report(cell, BINDING, trips, found)
    assert not keeper.misses(found), f"{cell} at {BINDING}: {keeper.misses(found)}"


@pytest.mark.parametrize("corner", SKEWED)
@pytest.mark.parametrize("cell", CELLS)
def test_ratio_at_skewed_corners(measured, cell, corner):
    """Printed; a miss here is listed as pending and does not fail."""
    trips, found = measured[(cell, corner)]
    report(cell, corner, trips, found)
    for name, ratio, _, _ in keeper.misses(found):
        warnings.warn(f"{cell} {name} at {corner}: ratio {ratio:.3g} under {keeper.MINIMUM}")


# ----------------------------------------------------------------------------
# second simulation: the pull-down against the keeper pfet, written apart
# ----------------------------------------------------------------------------

APART = """* vudra_c2r_1 pull-down stack and keeper pfet at the trip point
vpwr vpwr 0 {vdd}
vny ny 0 {trip}
vstack ny stack 0
xna stack vpwr n1 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xnb n1 vpwr f 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xnr f vpwr 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
vkeep keep ny 0
xpk keep 0 vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.55 l=1.00
xpo1 o1 ny vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=1.10 l=0.15
xpo2 y ny o1 vpwr sky130_fd_pr__pfet_01v8_hvt w=1.10 l=0.15
xno y ny 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.control
op
let stack = i(vstack)
let keeper = i(vkeep)
let output = v(y)
print stack keeper output
.endc
.end
"""


def test_pull_down_apart(measured, tmp_path):
    trips, found = measured[("vudra_c2r_1", BINDING)]
    trip = trips["NY"]
    (ratio,) = [entry[1] for entry in found if entry[0] == "pull-down"]
    text = ngspice.wrap(APART.replace("{trip}", f"{trip:.6f}"), BINDING, [])
    log  = ngspice.run(tmp_path, text)
    (stack,), (opposing,), (output,) = (ngspice.values(log, name) for name in ("stack", "keeper", "output"))
    apart = stack / opposing
    print(f"\npull-down at {BINDING}: test {ratio:.4f}, apart {apart:.4f} "
          f"({stack:.4g} A against {opposing:.4g} A, output stage at {output:.4f} V)")
    assert abs(output - trip) < 0.05, "trip point does not hold the output stage at its input level"
    assert stack > 0 and opposing > 0
    assert abs(ratio - apart) <= TOLERANCE * apart


# ----------------------------------------------------------------------------
# carry gate: legal inputs and one network written apart
# ----------------------------------------------------------------------------

CARRY = "vudra_drcarry_1"

CARRY_APART = """* vudra_drcarry_1 early path P_F.A_T and hold-spacer pfet at the trip point
vpwr vpwr 0 {vdd}
vnode nco_t 0 {trip}
vpath nco_t path 0
xnat path vpwr xf 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xnpf xf vpwr 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
vkeep keep nco_t 0
xpkt keep 0 vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.00
xpo1 o1 nco_t vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=1.10 l=0.15
xpo2 co_t nco_t o1 vpwr sky130_fd_pr__pfet_01v8_hvt w=1.10 l=0.15
xno co_t nco_t 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.control
op
let path = i(vpath)
let keeper = i(vkeep)
let output = v(co_t)
print path keeper output
.endc
.end
"""


def illegal_networks(description):
    """Networks whose input levels break the protocol of the carry chain."""
    return [(network["name"], reasons) for network in description["networks"]
            if (reasons := drcarry.illegal(network["inputs"]))]


def carry_description(path=None):
    schematic, description = paths(CARRY)
    ports, devices = keeper.read_cell(schematic, CARRY)
    return keeper.read_description(path or description, ports, devices)


def test_carry_networks():
    description = carry_description()
    assert description["nodes"] == {"NCO_T": "CO_T", "NCO_F": "CO_F"}
    assert description["inputs"] == list(drcarry.INPUTS)
    found = {(network["node"], network["device"], network["keeper"]) for network in description["networks"]}
    assert found == {("NCO_T", "XMPT4", "XMNKT"), ("NCO_T", "XMNCT", "XMPKT"), ("NCO_T", "XMNAT", "XMPKT"),
                     ("NCO_F", "XMPF4", "XMNKF"), ("NCO_F", "XMNCF", "XMPKF"), ("NCO_F", "XMNAF", "XMPKF")}
    assert not illegal_networks(description)


def test_carry_network_with_a_without_p():
    description = carry_description(CASES / "carry_a_without_p.toml")
    assert illegal_networks(description) == [("NCO_T P_F.A_T", ["A valid without P"])]


def test_carry_early_path_apart(measured, tmp_path):
    trips, found = measured[(CARRY, BINDING)]
    trip = trips["NCO_T"]
    (ratio,) = [entry[1] for entry in found if entry[0] == "NCO_T P_F.A_T"]
    text = ngspice.wrap(CARRY_APART.replace("{trip}", f"{trip:.6f}"), BINDING, [])
    log  = ngspice.run(tmp_path, text)
    (path,), (opposing,), (output,) = (ngspice.values(log, name) for name in ("path", "keeper", "output"))
    apart = path / opposing
    print(f"\nNCO_T P_F.A_T at {BINDING}: test {ratio:.4f}, apart {apart:.4f} "
          f"({path:.4g} A against {opposing:.4g} A, output stage at {output:.4f} V)")
    assert abs(output - trip) < 0.05, "trip point does not hold the output stage at its input level"
    assert path > 0 and opposing > 0
    assert abs(ratio - apart) <= TOLERANCE * apart


def long_channel(cell):
    _, devices = keeper.read_cell(ROOT / "cells" / cell / f"{cell}.cdl", cell)
    lengths = [float(size.split("=", 1)[1]) for device in devices.values()
               for size in device["sizes"] if size.lower().startswith("l=")]
    return any(length >= 1.0 for length in lengths)


def test_every_keeper_cell_described():
    """Keepers are the only devices of L 1 um or more besides the reset pfet."""
    cells = sorted(path.parent.name for path in (ROOT / "cells").glob("*/*.cdl"))
    long  = [cell for cell in cells if long_channel(cell)]
    assert "vudra_c2r_1" in long
    assert not set(long) - set(CELLS), f"no keeper description for {sorted(set(long) - set(CELLS))}"


# ----------------------------------------------------------------------------
# judging
# ----------------------------------------------------------------------------

def test_ratio_just_under_minimum_fails():
    assert keeper.misses([("pull-down", 1.999, 2e-5, -1e-5)])
    assert not keeper.misses([("pull-down", 2.0, 2e-5, -1e-5)])


def test_weakest_in_either_order():
    strong = ("pull-up", 8.0, -8e-5, 1e-5)
    weak   = ("pull-down", 2.5, 2.5e-5, -1e-5)
    assert keeper.weakest([strong, weak]) == keeper.weakest([weak, strong]) == weak


def test_not_a_number_fails():
    assert keeper.misses([("pull-down", float("nan"), 0.0, 0.0)])


def test_no_ratios():
    with pytest.raises(keeper.KeeperError, match="no ratios"):
        keeper.weakest([])


def test_weakest_across_rails_in_either_order():
    rail_t = ("NP_T A_T.B_F", 9.47, 4.77e-5, -5.03e-6)
    rail_f = ("NP_F A_F.B_F", 9.46, 4.76e-5, -5.03e-6)
    assert keeper.weakest([rail_t, rail_f]) == keeper.weakest([rail_f, rail_t]) == rail_f


NETWORKS = [{"name": "pull-up", "device": "XMPB", "keeper": "XMNK", "held": 1, "other_outputs": {}},
            {"name": "pull-down", "device": "XMNA", "keeper": "XMPK", "held": 0, "other_outputs": {}}]


def test_ratios_read_senses():
    currents = {(1, "device"): -4e-5, (1, "keeper"): 1e-5,
                (2, "device"): 3e-5, (2, "keeper"): -1e-5}
    found = keeper.ratios(NETWORKS, currents)
    assert [round(entry[1], 6) for entry in found] == [4.0, 3.0]


def test_network_driving_the_wrong_way():
    currents = {(1, "device"): 4e-5, (1, "keeper"): 1e-5,
                (2, "device"): 3e-5, (2, "keeper"): -1e-5}
    with pytest.raises(keeper.KeeperError, match="pull-up: XMPB does not drive"):
        keeper.ratios(NETWORKS, currents)


def test_keeper_helping_is_no_fight():
    currents = {(1, "device"): -4e-5, (1, "keeper"): -1e-9,
                (2, "device"): 3e-5, (2, "keeper"): -1e-5}
    assert keeper.ratios(NETWORKS, currents)[0][1] == float("inf")


# ----------------------------------------------------------------------------
# hint on the other rail
# ----------------------------------------------------------------------------

RAILS = [{"name": "NP_T pull-up", "other_outputs": {"P_F": 0}},
         {"name": "NP_F pull-up", "other_outputs": {"P_T": 0}}]


@pytest.mark.parametrize("current", [keeper.HINT_MAX_AMPS, -keeper.HINT_MAX_AMPS])
def test_hint_at_limit_holds(current):
    keeper.check_hints(RAILS, {(1, "hint_P_F"): current, (2, "hint_P_T"): 1e-12})


@pytest.mark.parametrize("current", [1.001 * keeper.HINT_MAX_AMPS, -1.001 * keeper.HINT_MAX_AMPS])
def test_hint_just_past_limit_fails(current):
    with pytest.raises(keeper.KeeperError, match="NP_F pull-up: the cell does not hold P_T at 0"):
        keeper.check_hints(RAILS, {(1, "hint_P_F"): 1e-12, (2, "hint_P_T"): current})


def test_hint_not_a_number_fails():
    with pytest.raises(keeper.KeeperError, match="does not hold P_F"):
        keeper.check_hints(RAILS, {(1, "hint_P_F"): float("nan"), (2, "hint_P_T"): 0.0})


# ----------------------------------------------------------------------------
# description and results
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cell, case, message", [
    ("vudra_c2r_1",    "unknown_device",       "device XMPZ is no device"),
    ("vudra_c2r_1",    "device_off_node",      "device XMPA has no drain or source on NY"),
    ("vudra_c2r_1",    "unset_input",          r"inputs must set exactly \['A', 'B', 'RESET_B'\]"),
    ("vudra_c2r_1",    "held_two",             "held = 2, not 0 or 1"),
    ("vudra_c2r_1",    "no_keeper",            "keeper missing"),
    ("vudra_c2r_1",    "no_networks",          r"no \[\[network\]\] entries"),
    ("vudra_c2r_1",    "node_is_port",         "node 1: node Y is a port"),
    ("vudra_c2r_1",    "broken",               "broken.toml: "),
    ("vudra_c2r_1",    "same_device",          "XMNA is named as both network and keeper"),
    ("vudra_drprop_1", "no_nodes",             r"no \[\[node\]\] entries"),
    ("vudra_drprop_1", "top_level_node",       r"unknown keys \['output'\]"),
    ("vudra_drprop_1", "node_not_listed",      r"network 1: node NP_Q is not among the \[\[node\]\] entries"),
    ("vudra_drprop_1", "network_without_node", "network 1: node missing"),
    ("vudra_drprop_1", "node_not_in_cell",     "node 2: node NP_Q is no net of the cell"),
    ("vudra_drprop_1", "node_without_output",  "node 1: output missing"),
    ("vudra_drprop_1", "node_twice",           "node 2: node NP_T is named twice"),
    ("vudra_drprop_1", "output_not_port",      "node 1: output OT is no port"),
    ("vudra_drprop_1", "output_twice",         "node 2: output P_T is named for two nodes"),
    ("vudra_drprop_1", "outputs_swapped",      "node 1: output P_F is not driven by a device gated by NP_T"),
    ("vudra_drprop_1", "device_on_other_rail", "device XMNTF has no drain or source on NP_F"),
    ("vudra_drprop_1", "keeper_on_other_rail", "keeper XMNKF has no drain or source on NP_T"),
    ("vudra_drprop_1", "other_output_unset",   r"other_outputs must set exactly \['P_F'\]"),
    ("vudra_drprop_1", "other_output_two",     "P_F = 2, not 0 or 1"),
    ("vudra_drprop_1", "name_twice",           "network 2: name NP_T pull-up is used twice"),
])
def test_garbled_description(cell, case, message):
    ports, devices = keeper.read_cell(paths(cell)[0], cell)
    with pytest.raises(keeper.KeeperError, match=message):
        keeper.read_description(CASES / f"{case}.toml", ports, devices)


def test_missing_description():
    ports, devices = keeper.read_cell(paths("vudra_c2r_1")[0], "vudra_c2r_1")
    with pytest.raises(keeper.KeeperError, match="no keeper description"):
        keeper.read_description(CASES / "absent.toml", ports, devices)


def test_missing_schematic():
    with pytest.raises(keeper.KeeperError, match="no schematic"):
        keeper.read_cell(CASES / "absent.cdl", "vudra_c2r_1")


def test_every_current_expected():
    ports, devices = keeper.read_cell(paths("vudra_drprop_1")[0], "vudra_drprop_1")
    description = keeper.read_description(paths("vudra_drprop_1")[1], ports, devices)
    assert description["nodes"] == {"NP_T": "P_T", "NP_F": "P_F"}
    assert description["inputs"] == ["A_F", "A_T", "B_F", "B_T"]
    assert keeper.expected(description)[:4] == [(1, "device"), (1, "keeper"), (1, "hint_P_F"), (2, "device")]
    assert len(keeper.expected(description)) == 18


ONE_NETWORK = [(1, "device"), (1, "keeper")]


def test_currents_missing_current():
    with pytest.raises(keeper.KeeperError, match=r"currents missing for \[\(1, 'keeper'\)\]"):
        keeper.read_currents("network_1_device = -1e-5\n", ONE_NETWORK)


def test_currents_missing_hint():
    log = "network_1_device = -1e-5\nnetwork_1_keeper = 1e-5\n"
    with pytest.raises(keeper.KeeperError, match=r"currents missing for \[\(1, 'hint_P_F'\)\]"):
        keeper.read_currents(log, ONE_NETWORK + [(1, "hint_P_F")])


def test_currents_garbled():
    log = "network_1_device = -1e-5\nnetwork_1_keeper = 1e-5x\n"
    with pytest.raises(keeper.KeeperError, match="holds no number"):
        keeper.read_currents(log, ONE_NETWORK)


def test_currents_read():
    log = "network_1_device = -1e-5\nnetwork_1_keeper = 1e-12\nnetwork_1_hint_P_F = 2e-12\n"
    currents = keeper.read_currents(log, ONE_NETWORK + [(1, "hint_P_F")])
    assert currents == {(1, "device"): -1e-5, (1, "keeper"): 1e-12, (1, "hint_P_F"): 2e-12}


def test_trip_not_finite():
    with pytest.raises(keeper.KeeperError, match="is not finite"):
        keeper.read_trips("node_1_trip = nan\n", 1)


def test_no_trip():
    with pytest.raises(keeper.KeeperError, match=r"no trip point printed for nodes \[1\]"):
        keeper.read_trips("network_1_device = -1e-5\n", 1)


def test_no_second_trip():
    with pytest.raises(keeper.KeeperError, match=r"no trip point printed for nodes \[2\]"):
        keeper.read_trips("node_1_trip = 0.738\n", 2)


def test_trips_in_either_order():
    assert keeper.read_trips("node_2_trip = 0.61\nnode_1_trip = 0.74\n", 2) == {1: 0.74, 2: 0.61}
    assert keeper.read_trips("node_1_trip = 0.74\nnode_2_trip = 0.61\n", 2) == {1: 0.74, 2: 0.61}
