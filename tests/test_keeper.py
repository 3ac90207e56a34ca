# ----------------------------------------------------------------------------
# test_keeper.py    evaluating networks at least twice the keeper
# ----------------------------------------------------------------------------

import warnings
from concurrent.futures import ThreadPoolExecutor

import pytest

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


def report(cell, corner, trip, found):
    print(f"\n{cell} {corner}: trip point {trip:.4f} V")
    for name, ratio, drive, opposing in found:
        print(f"  {name:10s} ratio {ratio:10.4g}   network {abs(drive):.4g} A   keeper {abs(opposing):.4g} A")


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
    trip, found = measured[(cell, BINDING)]
    report(cell, BINDING, trip, found)
    assert not keeper.misses(found), f"{cell} at {BINDING}: {keeper.misses(found)}"


@pytest.mark.parametrize("corner", SKEWED)
@pytest.mark.parametrize("cell", CELLS)
def test_ratio_at_skewed_corners(measured, cell, corner):
    """Printed; a miss here is listed as pending and does not fail."""
    trip, found = measured[(cell, corner)]
    report(cell, corner, trip, found)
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
    trip, found = measured[("vudra_c2r_1", BINDING)]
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


NETWORKS = [{"name": "pull-up", "device": "XMPB", "keeper": "XMNK", "held": 1},
            {"name": "pull-down", "device": "XMNA", "keeper": "XMPK", "held": 0}]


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
# description and results
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case, message", [
    ("unknown_device",  "device XMPZ is no device"),
    ("device_off_node", "device XMPA has no drain or source on NY"),
    ("unset_input",     r"inputs must set exactly \['A', 'B', 'RESET_B'\]"),
    ("held_two",        "held = 2, not 0 or 1"),
    ("no_keeper",       "keeper missing"),
    ("no_networks",     "no \\[\\[network\\]\\] entries"),
    ("node_is_port",    "node Y is no inner net"),
    ("broken",          "broken.toml: "),
    ("same_device",     "XMNA is named as both network and keeper"),
])
def test_garbled_description(case, message):
    ports, devices = keeper.read_cell(paths("vudra_c2r_1")[0], "vudra_c2r_1")
    with pytest.raises(keeper.KeeperError, match=message):
        keeper.read_description(CASES / f"{case}.toml", ports, devices)


def test_missing_description():
    ports, devices = keeper.read_cell(paths("vudra_c2r_1")[0], "vudra_c2r_1")
    with pytest.raises(keeper.KeeperError, match="no keeper description"):
        keeper.read_description(CASES / "absent.toml", ports, devices)


def test_missing_schematic():
    with pytest.raises(keeper.KeeperError, match="no schematic"):
        keeper.read_cell(CASES / "absent.cdl", "vudra_c2r_1")


def test_results_missing_current():
    log = "trip_v = 0.738\nnetwork_1_device = -1e-5\n"
    with pytest.raises(keeper.KeeperError, match=r"currents missing for \[\(1, 'keeper'\)\]"):
        keeper.read_results(log, 1)


def test_results_garbled_current():
    log = "trip_v = 0.738\nnetwork_1_device = -1e-5\nnetwork_1_keeper = 1e-5x\n"
    with pytest.raises(keeper.KeeperError, match="holds no number"):
        keeper.read_results(log, 1)


def test_results_without_trip():
    with pytest.raises(keeper.KeeperError, match="no trip point"):
        keeper.read_results("network_1_device = -1e-5\nnetwork_1_keeper = 1e-5\n", 1)
