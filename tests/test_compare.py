# ----------------------------------------------------------------------------
# test_compare.py    kit comparison against runs measured apart
# ----------------------------------------------------------------------------

import importlib.util
import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

import ngspice

ROOT      = ngspice.ROOT
CASES     = ROOT / "tests" / "cases" / "compare"
SCHEMATIC = ROOT / "cells" / "vudra_drprop_1" / "vudra_drprop_1.cdl"
CORNER    = "tt_025C_1v80"
TOLERANCE = 0.02


def load_compare():
    spec   = importlib.util.spec_from_file_location("compare", ROOT / "tools" / "compare.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


compare = load_compare()


# ----------------------------------------------------------------------------
# kit schematic
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def kit_netlist(tmp_path_factory):
    """The kit's own schematic of xor2_1, so the tests need no extraction."""
    root    = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
    library = root / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    if not library.is_file():
        pytest.fail(f"no kit netlist at {library}", pytrace=False)
    lines, inside = [], False
    for line in library.read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", compare.KIT]:
            inside = True
        if inside:
            lines.append(line)
        if inside and words[:1] == [".ends"]:
            break
    if not lines or not lines[-1].startswith(".ends"):
        pytest.fail(f"{library} holds no complete {compare.KIT}", pytrace=False)
    path = tmp_path_factory.mktemp("kit") / f"{compare.KIT}.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


# ----------------------------------------------------------------------------
# runs measured apart
# ----------------------------------------------------------------------------

# One cycle of code A 0, B 0 with A last, and beside it one pulse of A on the
# kit cell with B low, so X rises and then falls. Both are also the first in
# the table run, which starts from the operating point. A later cycle starts
# with the charge that the one before left on the floating stack nodes, which
# moved the energy of code A 1, B 0 with B last by 1.5 %. The currents at
# time 0 are the operating point of the starting states.
SINGLE = """* one vudra_drprop_1 cycle and one xor2_1 pulse
vpwr vpwr 0 {vdd}
vpb vpb 0 {vdd}
vbf bf 0 pwl(0 0 1n 0 1.2n {vdd} 7n {vdd} 7.2n 0)
vaf af 0 pwl(0 0 3n 0 3.2n {vdd} 9n {vdd} 9.2n 0)
xcell af 0 bf 0 0 0 vpb vpwr pf pt vudra_drprop_1
cpt pt 0 6f
cpf pf 0 6f

vkpwr kpwr 0 {vdd}
vkpb kpb 0 {vdd}
vka ka 0 pwl(0 0 3n 0 3.2n {vdd} 9n {vdd} 9.2n 0)
vkb kb 0 0
xkit ka kb 0 0 kpb kpwr kx sky130_fd_sc_hd__xor2_1
ckx kx 0 6f
.control
tran 1p 14n 0 1p
set wr_singlescale
set numdgt=12
wrdata waves.txt v(af) v(pt) v(pf) v(ka) v(kx) i(vpwr) i(vpb) i(vkpwr) i(vkpb)
.endc
.end
"""

# A valid state with the low rail set by a nodeset instead of a hint
VALID = """* one vudra_drprop_1 with A 1 and B 0
vpwr vpwr 0 {vdd}
vpb vpb 0 {vdd}
vat at 0 {vdd}
vbf bf 0 {vdd}
xcell 0 at bf 0 0 0 vpb vpwr pf pt vudra_drprop_1
.nodeset v(pt)={vdd} v(pf)=0
.control
op
let drawn = -(i(vpwr) + i(vpb))
let high = v(pt)
let low = v(pf)
print drawn high low
.endc
.end
"""

COLUMNS = ("time", "af", "pt", "pf", "ka", "kx", "vpwr", "vpb", "kpwr", "kpb")


def read_waves(path):
    rows = [[float(word) for word in line.split()] for line in path.read_text().splitlines() if line.strip()]
    if not rows or any(len(row) != len(COLUMNS) for row in rows):
        raise ValueError(f"{path} is not {len(COLUMNS)} columns of numbers")
    return dict(zip(COLUMNS, zip(*rows)))


def crossing(times, values, level, rising, start=0.0):
    """First crossing of level in one direction after start, linearly interpolated."""
    points = list(zip(times, values))
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t1 > start and ((v0 < level <= v1) if rising else (v0 > level >= v1)):
            return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    raise ValueError(f"no {'rise' if rising else 'fall'} through {level:.4g} after {start:.4g} s")


def integral(times, values):
    return sum((t1 - t0) * (v0 + v1) / 2 for t0, t1, v0, v1 in zip(times, times[1:], values, values[1:]))


@pytest.fixture(scope="module")
def runs(tmp_path_factory, kit_netlist):
    folder  = tmp_path_factory.mktemp("compare")
    results = compare.compare(SCHEMATIC, kit_netlist, [CORNER], folder / "product")[CORNER]

    single = ngspice.wrap(SINGLE, CORNER, ["vudra_drprop_1"]).replace(
        "\n.control", f"\n.include {kit_netlist}\n.control", 1)
    valid  = ngspice.wrap(VALID, CORNER, ["vudra_drprop_1"])
    with ThreadPoolExecutor(max_workers=2) as pool:
        first  = pool.submit(ngspice.run, folder / "single", single)
        second = pool.submit(ngspice.run, folder / "valid", valid)
        first.result()
        log = second.result()
    return results, read_waves(folder / "single" / "waves.txt"), log


def test_drprop_delay_matches_single_run(runs):
    results, waves, _ = runs
    vdd   = ngspice.CORNERS[CORNER]["vdd"]
    start = crossing(waves["time"], waves["af"], vdd / 2, True, 2.9e-9)
    end   = crossing(waves["time"], waves["pf"], vdd / 2, True, start)
    alone = (end - start) * 1e9
    table = results["drprop_delay"][((0, 0), "A")]
    print(f"A 0, B 0, A last: table {table:.4f} ns, single run {alone:.4f} ns")
    assert abs(table - alone) <= TOLERANCE * alone


@pytest.mark.parametrize("rises, begin", [(True, 2.9e-9), (False, 8.9e-9)], ids=["a_rise", "a_fall"])
def test_kit_delay_matches_single_run(runs, rises, begin):
    results, waves, _ = runs
    vdd   = ngspice.CORNERS[CORNER]["vdd"]
    start = crossing(waves["time"], waves["ka"], vdd / 2, rises, begin)
    end   = crossing(waves["time"], waves["kx"], vdd / 2, rises, start)
    alone = (end - start) * 1e9
    table = results["kit_delay"][("A", rises, "B", 0, rises)]
    print(f"A {'rise' if rises else 'fall'} with B 0: table {table:.4f} ns, single run {alone:.4f} ns")
    assert abs(table - alone) <= TOLERANCE * alone


def cycle_energy(waves, supplies):
    """Charge from the supplies times vdd over the whole run, less the leakage of time 0, in fJ."""
    vdd    = ngspice.CORNERS[CORNER]["vdd"]
    times  = waves["time"]
    power  = [-vdd * sum(values) for values in zip(*(waves[name] for name in supplies))]
    return (integral(times, power) - power[0] * (times[-1] - times[0])) * 1e15


def test_drprop_energy_matches_single_run(runs):
    results, waves, _ = runs
    alone = cycle_energy(waves, ("vpwr", "vpb"))
    table = results["drprop_energy"][((0, 0), "A")]
    load  = 6e-15 * ngspice.CORNERS[CORNER]["vdd"] ** 2 * 1e15
    print(f"A 0, B 0, A last: table {table:.3f} fJ, single run {alone:.3f} fJ, load alone {load:.3f} fJ")
    assert abs(table - alone) <= TOLERANCE * alone
    assert table > load


def test_kit_energy_matches_single_run(runs):
    results, waves, _ = runs
    alone = cycle_energy(waves, ("kpwr", "kpb"))
    table = results["kit_energy"][((0, 0), "A")]
    print(f"A pulse with B 0: table {table:.3f} fJ, single run {alone:.3f} fJ")
    assert abs(table - alone) <= TOLERANCE * alone


def test_leakage_matches_operating_points(runs):
    results, waves, log = runs
    vdd = ngspice.CORNERS[CORNER]["vdd"]
    spacer = -vdd * (waves["vpwr"][0] + waves["vpb"][0]) * 1e12
    kit    = -vdd * (waves["kpwr"][0] + waves["kpb"][0]) * 1e12
    (high,), (low,) = ngspice.values(log, "high"), ngspice.values(log, "low")
    assert high > 0.9 * vdd and low < 0.1 * vdd, f"nodeset run settled at P_T {high:.3f} V, P_F {low:.3f} V"
    valid  = vdd * ngspice.values(log, "drawn")[0] * 1e12
    pairs  = [(results["drprop_leakage"][(None, None, None, False)], spacer, "spacer"),
              (results["drprop_leakage"][(1, 0, 1, False)], valid, "A 1, B 0 valid"),
              (results["kit_leakage"][(0, 0, 0)], kit, "xor2_1 A 0, B 0")]
    for table, alone, what in pairs:
        print(f"{what}: table {table:.4g} pW, apart {alone:.4g} pW")
        assert abs(table - alone) <= TOLERANCE * alone, what


def test_kit_area_by_hand():
    assert compare.lef_area(compare.kit_lef(), compare.KIT) == pytest.approx(3.22 * 2.72)


def test_every_case_measured(runs):
    results = runs[0]
    assert len(results["drprop_delay"]) == 8 and len(results["drprop_energy"]) == 8
    assert len(results["kit_delay"]) == 8 and len(results["kit_energy"]) == 4
    assert len(results["drprop_leakage"]) == 17 and len(results["kit_leakage"]) == 4


# ----------------------------------------------------------------------------
# picks and limits
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("figures, key", [({"a": 0.30, "b": 0.31}, "b"), ({"a": 0.31, "b": 0.30}, "a")])
def test_greatest_in_both_orders(figures, key):
    assert compare.greatest(figures, "delay") == (key, figures[key])


def test_greatest_of_nothing():
    with pytest.raises(compare.CompareError, match="no delay to pick from"):
        compare.greatest({}, "delay")


def flat_results():
    """Results of one corner with every figure at 1."""
    pulses = compare.pulses()
    keys = {"drprop_delay":   [(code, last) for code in compare.CODES for last in "AB"],
            "drprop_energy":  [(code, last) for code in compare.CODES for last in "AB"],
            "drprop_leakage": compare.drprop_states(),
            "kit_delay":      [(pulse["input"], edge["rises"], pulse["other"], pulse["other_level"], edge["x_rises"])
                               for pulse in pulses for edge in pulse["edges"]],
            "kit_energy":     [(pulse["state"], pulse["input"]) for pulse in pulses],
            "kit_leakage":    compare.kit_states()}
    return {kind: dict.fromkeys(found, 1.0) for kind, found in keys.items()}


@pytest.mark.parametrize("kind, figure, cases, row", [
    ("drprop_delay", "Delay, slowest", (((0, 1), "B"), ((1, 1), "A")), ("A 0, B 1, B last", "A 1, B 1, A last")),
    ("drprop_leakage", "Leakage, greatest", ((None, 1, None, True), (1, 0, 1, False)),
     ("A spacer, B 1, P spacer held", "A 1, B 0, P 1")),
    ("kit_delay", "Delay, slowest", (("A", False, "B", 1, True), ("B", True, "A", 0, True)),
     ("A fall, B 1, X rise", "B rise, A 0, X rise")),
])
@pytest.mark.parametrize("order", [0, 1], ids=["second_greater", "first_greater"])
def test_table_names_the_greater_case(kind, figure, cases, row, order):
    results = flat_results()
    values  = (1.40, 1.41) if order == 0 else (1.41, 1.40)
    for key, value in zip(cases, values):
        results[kind][key] = value
    text   = compare.write_doc({CORNER: results}, (None, 8.76), SCHEMATIC, compare.KIT_NETLIST)
    rows   = [re.split(r"\s{2,}", line) for line in text.splitlines() if line.startswith(figure)]
    ours   = kind.startswith("drprop")
    (summary,) = [row for row in rows if len(row) == 6]
    (case,)    = [row for row in rows if len(row) == 4]
    assert float(summary[3 if ours else 4]) == 1.41
    assert case[2 if ours else 3] == row[values.index(1.41)]


@pytest.mark.parametrize("value, expected, passes", [
    (0.179, 0, True), (0.181, 0, False), (1.621, 1, True), (1.619, 1, False)])
def test_level_limit(value, expected, passes):
    if passes:
        compare.check_level(value, expected, 1.8, "P_T")
    else:
        with pytest.raises(compare.CompareError, match="P_T is"):
            compare.check_level(value, expected, 1.8, "P_T")


@pytest.mark.parametrize("value, passes", [(0.99e-9, True), (-0.99e-9, True), (1.01e-9, False), (-1.01e-9, False)])
def test_hint_limit(value, passes):
    if passes:
        compare.check_hint(value, "P_F")
    else:
        with pytest.raises(compare.CompareError, match="P_F: its hint carries"):
            compare.check_hint(value, "P_F")


@pytest.mark.parametrize("value", [0.0, -1e-3])
def test_figure_not_positive(value):
    with pytest.raises(compare.CompareError, match="not a positive figure"):
        compare.positive(value, "cycle energy")


# ----------------------------------------------------------------------------
# missing and garbled inputs
# ----------------------------------------------------------------------------

def test_missing_kit_netlist_stops(capsys):
    code = compare.main(["--netlist", str(SCHEMATIC), "--kit", str(CASES / "absent.spice"),
                         "--lef", "none", "--out", os.devnull])
    assert code == 1
    assert "no netlist of sky130_fd_sc_hd__xor2_1 at tests/cases/compare/absent.spice; " \
           "run signoff extract" in capsys.readouterr().err


def test_missing_drprop_netlist():
    with pytest.raises(compare.CompareError, match="no netlist of vudra_drprop_1 .* run make extract"):
        compare.read_ports(CASES / "absent.spice", compare.DRPROP, compare.DRPROP_PORTS, "run make extract")


def test_continued_subckt_line():
    ports = compare.read_ports(CASES / "continued.spice", compare.KIT, compare.KIT_PORTS, "")
    assert ports == ["A", "B", "VGND", "VNB", "VPB", "VPWR", "X"]


@pytest.mark.parametrize("case, message", [
    ("wrong_ports.spice", "has ports A B VGND VNB VPB VPWR Y, not"),
    ("other_cell.spice",  "holds no subcircuit sky130_fd_sc_hd__xor2_1"),
])
def test_garbled_kit_netlist(case, message):
    with pytest.raises(compare.CompareError, match=message):
        compare.read_ports(CASES / case, compare.KIT, compare.KIT_PORTS, "")


def test_lef_area():
    assert compare.lef_area(CASES / "outline.lef", compare.DRPROP) == pytest.approx(7.2 * 3.33)


@pytest.mark.parametrize("case, message", [
    ("garbled_size.lef", "line 6: cannot read 'SIZE 7.2 3.33 ;'"),
    ("no_size.lef",      "gives no SIZE of vudra_drprop_1"),
    ("absent.lef",       "no LEF at tests/cases/compare/absent.lef"),
])
def test_garbled_lef(case, message):
    with pytest.raises(compare.CompareError, match=message):
        compare.lef_area(CASES / case, compare.DRPROP)


def test_unknown_kit(monkeypatch, capsys):
    monkeypatch.setenv("PDK", "nokit")
    assert compare.main(["--lef", "none", "--out", os.devnull]) == 1
    assert "nokit/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef" in capsys.readouterr().err


def test_unknown_corner(kit_netlist):
    with pytest.raises(compare.CompareError, match="unknown corner ff_n40C_1v95"):
        compare.compare(SCHEMATIC, kit_netlist, ["ff_n40C_1v95"])


@pytest.mark.parametrize("edges, message", [
    ([(1.0, 1), (1.1, 0)], "edge at 1.1 ns overlaps"),
    ([(1.0, 1), (2.0, 1)], "edge at 2.0 ns does not change"),
])
def test_garbled_edges(edges, message):
    with pytest.raises(compare.CompareError, match=message):
        compare.pwl(edges, 10.0, 1.8)


@pytest.mark.parametrize("log, message", [
    ("@t_d0 = 1e-10\n",                    "no value for t_d1"),
    ("@t_d0 = 1e-10\n@t_d1 = \n",          "t_d1 = '' is no number"),
    ("@t_d0 = 1e-10\n@t_d0 = 2e-10\n",     "t_d0 is printed twice"),
])
def test_garbled_log(log, message):
    with pytest.raises(compare.CompareError, match=message):
        compare.parse(log, ["t_d0", "t_d1"], "run.sp")


def test_failed_measure_stops(tmp_path):
    deck = """* a delay whose output never rises
v1 a 0 pwl(0 0 1n 0 1.2n 1)
r1 a b 1k
c1 b 0 1p
.control
tran 1p 3n 0 1p
meas tran t_never TRIG v(a) VAL=0.5 RISE=1 TARG v(b) VAL=2 RISE=1
echo "@t_never = $&t_never"
.endc
.end
"""
    with pytest.raises(compare.CompareError, match="meas tran t_never .* failed"):
        compare.simulate((tmp_path, deck, ["t_never"]))


# ----------------------------------------------------------------------------
# waveform helpers
# ----------------------------------------------------------------------------

def test_crossing_interpolates_in_one_direction():
    times, values = [0, 1, 2, 3, 4], [0.0, 1.0, 1.0, 0.0, 0.0]
    assert crossing(times, values, 0.5, True) == pytest.approx(0.5)
    assert crossing(times, values, 0.5, False) == pytest.approx(2.5)


def test_crossing_after_start():
    times, values = [0, 1, 2, 3], [0.0, 1.0, 0.0, 1.0]
    assert crossing(times, values, 0.5, True, start=1.5) == pytest.approx(2.5)
    with pytest.raises(ValueError, match="no fall"):
        crossing(times, values, 0.5, False, start=2.5)


def test_integral_of_a_ramp():
    assert integral([0, 1, 3], [0.0, 2.0, 2.0]) == pytest.approx(5.0)


def test_garbled_waves(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("0 1 2\n")
    with pytest.raises(ValueError, match="10 columns"):
        read_waves(path)
