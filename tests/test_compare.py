# ----------------------------------------------------------------------------
# test_compare.py    kit comparison against runs measured apart
# ----------------------------------------------------------------------------

import dataclasses
import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

import ngspice
import scripts

ROOT      = ngspice.ROOT
CASES     = ROOT / "tests" / "cases" / "compare"
SCHEMATIC = ROOT / "cells" / "vudra_drprop_1" / "vudra_drprop_1.cdl"
CARRY     = ROOT / "cells" / "vudra_drcarry_1" / "vudra_drcarry_1.cdl"
CORNER    = "tt_025C_1v80"
TOLERANCE = 0.02


compare = scripts.load("tools/compare.py")


# ----------------------------------------------------------------------------
# kit schematics
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def kit_netlists(tmp_path_factory):
    """The kit's own schematics of xor2_1 and maj3_1, so the tests need no extraction."""
    root    = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
    library = root / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    if not library.is_file():
        pytest.fail(f"no kit netlist at {library}", pytrace=False)
    folder, found = tmp_path_factory.mktemp("kit"), {}
    for cell in (compare.KIT, compare.KIT_MAJ):
        lines, inside = [], False
        for line in library.read_text().splitlines():
            words = line.split()
            if words[:2] == [".subckt", cell]:
                inside = True
            if inside:
                lines.append(line)
            if inside and words[:1] == [".ends"]:
                break
        if not lines or not lines[-1].startswith(".ends"):
            pytest.fail(f"{library} holds no complete {cell}", pytrace=False)
        found[cell] = folder / f"{cell}.spice"
        found[cell].write_text("\n".join(lines) + "\n")
    return found


@pytest.fixture(scope="module")
def netlists(kit_netlists):
    return {compare.DRPROP: SCHEMATIC, compare.DRCARRY: CARRY, **kit_netlists}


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

# The first two cycles of the table run, P 1, A 0, CI 0 and then P 0, A 0,
# CI 0, so the first has a carry delay and the second an early delay. Beside
# them run a pulse of C and a pulse of A on maj3_1, both from A 0, B 1, C 0.
SINGLE_CARRY = """* two vudra_drcarry_1 cycles and two maj3_1 pulses
vpwr vpwr 0 {vdd}
vpb vpb 0 {vdd}
vpt pt 0 pwl(0 0 0.5n 0 0.7n {vdd} 6n {vdd} 6.2n 0)
vpf pf 0 pwl(0 0 12n 0 12.2n {vdd} 17.5n {vdd} 17.7n 0)
vaf af 0 pwl(0 0 2n 0 2.2n {vdd} 7.5n {vdd} 7.7n 0 13.5n 0 13.7n {vdd} 19n {vdd} 19.2n 0)
vcif cif 0 pwl(0 0 3.5n 0 3.7n {vdd} 9n {vdd} 9.2n 0 15n 0 15.2n {vdd} 20.5n {vdd} 20.7n 0)
xcell af 0 cif 0 pf pt 0 0 vpb vpwr cof cot vudra_drcarry_1
ccot cot 0 6f
ccof cof 0 6f

vmpwr mpwr 0 {vdd}
vmpb mpb 0 {vdd}
vma ma 0 pwl(0 0 15n 0 15.2n {vdd} 20.5n {vdd} 20.7n 0)
vmb mb 0 {vdd}
vmc mc 0 pwl(0 0 3.5n 0 3.7n {vdd} 9n {vdd} 9.2n 0)
xkit ma mb mc 0 0 mpb mpwr mx sky130_fd_sc_hd__maj3_1
cmx mx 0 6f
.control
tran 1p 24n 0 1p
set wr_singlescale
set numdgt=12
wrdata waves.txt v(af) v(cif) v(cot) v(cof) v(ma) v(mc) v(mx) i(vpwr) i(vpb) i(vmpwr) i(vmpb)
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

# A held state the same way, CO 1 kept with P and A in spacer and CI 1
HELD = """* one vudra_drcarry_1 holding CO 1 with P and A in spacer and CI 1
vpwr vpwr 0 {vdd}
vpb vpb 0 {vdd}
vcit cit 0 {vdd}
xcell 0 0 0 cit 0 0 0 0 vpb vpwr cof cot vudra_drcarry_1
.nodeset v(cot)={vdd} v(cof)=0
.control
op
let drawn = -(i(vpwr) + i(vpb))
let high = v(cot)
let low = v(cof)
print drawn high low
.endc
.end
"""

COLUMNS       = ("time", "af", "pt", "pf", "ka", "kx", "vpwr", "vpb", "kpwr", "kpb")
CARRY_COLUMNS = ("time", "af", "cif", "cot", "cof", "ma", "mc", "mx", "vpwr", "vpb", "mpwr", "mpb")


def read_waves(path, columns=COLUMNS):
    rows = [[float(word) for word in line.split()] for line in path.read_text().splitlines() if line.strip()]
    if not rows or any(len(row) != len(columns) for row in rows):
        raise ValueError(f"{path} is not {len(columns)} columns of numbers")
    return dict(zip(columns, zip(*rows)))


def crossing(times, values, level, rising, start=0.0):
    """First crossing of level in one direction after start, linearly interpolated."""
    points = list(zip(times, values))
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t1 > start and ((v0 < level <= v1) if rising else (v0 > level >= v1)):
            return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    raise ValueError(f"no {'rise' if rising else 'fall'} through {level:.4g} after {start:.4g} s")


def integral(times, values, start=None, end=None):
    """Trapezoid integral, between start and end when given, interpolated at both."""
    start = times[0] if start is None else start
    end   = times[-1] if end is None else end
    if not times[0] <= start < end <= times[-1]:
        raise ValueError(f"window {start:.4g} to {end:.4g} s lies outside the waves")
    total = 0.0
    for t0, t1, v0, v1 in zip(times, times[1:], values, values[1:]):
        left, right = max(t0, start), min(t1, end)
        if right <= left:
            continue
        slope = (v1 - v0) / (t1 - t0)
        total += (right - left) * (v0 + slope * (left - t0) + v0 + slope * (right - t0)) / 2
    return total


@pytest.fixture(scope="module")
def runs(tmp_path_factory, netlists):
    folder = tmp_path_factory.mktemp("compare")
    single = ngspice.wrap(SINGLE, CORNER, ["vudra_drprop_1"]).replace(
        "\n.control", f"\n.include {netlists[compare.KIT]}\n.control", 1)
    carry  = ngspice.wrap(SINGLE_CARRY, CORNER, ["vudra_drcarry_1"]).replace(
        "\n.control", f"\n.include {netlists[compare.KIT_MAJ]}\n.control", 1)
    decks  = {"single": single, "carry": carry,
              "valid": ngspice.wrap(VALID, CORNER, ["vudra_drprop_1"]),
              "held": ngspice.wrap(HELD, CORNER, ["vudra_drcarry_1"])}

    # The table keeps two ngspice runs busy, so the single runs go one at a
    # time beside it.
    with ThreadPoolExecutor(max_workers=2) as pool:
        table = pool.submit(compare.compare, netlists, [CORNER], folder / "product")
        alone = pool.submit(lambda: {name: ngspice.run(folder / name, deck) for name, deck in decks.items()})
        results, logs = table.result()[CORNER], alone.result()
    return {"results": results, "logs": logs,
            "waves": read_waves(folder / "single" / "waves.txt"),
            "carry": read_waves(folder / "carry" / "waves.txt", CARRY_COLUMNS)}


def test_drprop_delay_matches_single_run(runs):
    results, waves = runs["results"], runs["waves"]
    vdd   = ngspice.CORNERS[CORNER]["vdd"]
    start = crossing(waves["time"], waves["af"], vdd / 2, True, 2.9e-9)
    end   = crossing(waves["time"], waves["pf"], vdd / 2, True, start)
    alone = (end - start) * 1e9
    table = results["drprop_delay"][((0, 0), "A")]
    print(f"A 0, B 0, A last: table {table:.4f} ns, single run {alone:.4f} ns")
    assert abs(table - alone) <= TOLERANCE * alone


@pytest.mark.parametrize("rises, begin", [(True, 2.9e-9), (False, 8.9e-9)], ids=["a_rise", "a_fall"])
def test_kit_delay_matches_single_run(runs, rises, begin):
    results, waves = runs["results"], runs["waves"]
    vdd   = ngspice.CORNERS[CORNER]["vdd"]
    start = crossing(waves["time"], waves["ka"], vdd / 2, rises, begin)
    end   = crossing(waves["time"], waves["kx"], vdd / 2, rises, start)
    alone = (end - start) * 1e9
    table = results["kit_delay"][("A", rises, (("B", 0),), rises)]
    print(f"A {'rise' if rises else 'fall'} with B 0: table {table:.4f} ns, single run {alone:.4f} ns")
    assert abs(table - alone) <= TOLERANCE * alone


@pytest.mark.parametrize("kind, code, trigger, begin", [
    ("drcarry_delay", (1, 0, 0), "cif", 3.4e-9),
    ("drcarry_early", (0, 0, 0), "af", 13.4e-9),
], ids=["carry", "early"])
def test_drcarry_delay_matches_single_run(runs, kind, code, trigger, begin):
    results, waves = runs["results"], runs["carry"]
    vdd   = ngspice.CORNERS[CORNER]["vdd"]
    start = crossing(waves["time"], waves[trigger], vdd / 2, True, begin)
    end   = crossing(waves["time"], waves["cof"], vdd / 2, True, start)
    alone = (end - start) * 1e9
    table = results[kind][code]
    print(f"{kind} P {code[0]}, A {code[1]}, CI {code[2]}: table {table:.4f} ns, single run {alone:.4f} ns")
    assert abs(table - alone) <= TOLERANCE * alone


@pytest.mark.parametrize("kind, key, port, rises, begin", [
    ("maj_delay", ("C", True, (("A", 0), ("B", 1)), True), "mc", True, 3.4e-9),
    ("maj_delay", ("C", False, (("A", 0), ("B", 1)), False), "mc", False, 8.9e-9),
    ("maj_early", ("A", True, (("B", 1), ("C", 0)), True), "ma", True, 14.9e-9),
], ids=["c_rise", "c_fall", "a_rise"])
def test_maj_delay_matches_single_run(runs, kind, key, port, rises, begin):
    results, waves = runs["results"], runs["carry"]
    vdd   = ngspice.CORNERS[CORNER]["vdd"]
    start = crossing(waves["time"], waves[port], vdd / 2, rises, begin)
    end   = crossing(waves["time"], waves["mx"], vdd / 2, rises, start)
    alone = (end - start) * 1e9
    table = results[kind][key]
    print(f"{compare.kit_delay_case(key)}: table {table:.4f} ns, single run {alone:.4f} ns")
    assert abs(table - alone) <= TOLERANCE * alone


def window_energy(waves, supplies, start=None, end=None):
    """Charge from the supplies times vdd over a window, less the leakage of time 0, in fJ."""
    vdd   = ngspice.CORNERS[CORNER]["vdd"]
    times = waves["time"]
    power = [-vdd * sum(values) for values in zip(*(waves[name] for name in supplies))]
    start = times[0] if start is None else start
    end   = times[-1] if end is None else end
    return (integral(times, power, start, end) - power[0] * (end - start)) * 1e15


def test_drprop_energy_matches_single_run(runs):
    results, waves = runs["results"], runs["waves"]
    alone = window_energy(waves, ("vpwr", "vpb"))
    table = results["drprop_energy"][((0, 0), "A")]
    load  = 6e-15 * ngspice.CORNERS[CORNER]["vdd"] ** 2 * 1e15
    print(f"A 0, B 0, A last: table {table:.3f} fJ, single run {alone:.3f} fJ, load alone {load:.3f} fJ")
    assert abs(table - alone) <= TOLERANCE * alone
    assert table > load


def test_kit_energy_matches_single_run(runs):
    results, waves = runs["results"], runs["waves"]
    alone = window_energy(waves, ("kpwr", "kpb"))
    table = results["kit_energy"][((0, 0), "A")]
    print(f"A pulse with B 0: table {table:.3f} fJ, single run {alone:.3f} fJ")
    assert abs(table - alone) <= TOLERANCE * alone


@pytest.mark.parametrize("code, start", [((1, 0, 0), 0.0), ((0, 0, 0), 11.5e-9)], ids=["p1", "p0"])
def test_drcarry_energy_matches_single_run(runs, code, start):
    results, waves = runs["results"], runs["carry"]
    alone = window_energy(waves, ("vpwr", "vpb"), start, start + 11.5e-9)
    table = results["drcarry_energy"][code]
    load  = 6e-15 * ngspice.CORNERS[CORNER]["vdd"] ** 2 * 1e15
    print(f"P {code[0]}, A {code[1]}, CI {code[2]}: table {table:.3f} fJ, single run {alone:.3f} fJ")
    assert abs(table - alone) <= TOLERANCE * alone
    assert table > load


def test_maj_energy_matches_single_run(runs):
    results, waves = runs["results"], runs["carry"]
    alone = window_energy(waves, ("mpwr", "mpb"), 3.5e-9, 11.5e-9)
    table = results["maj_energy"][((0, 1, 0), "C")]
    print(f"C pulse from A 0, B 1, C 0: table {table:.3f} fJ, single run {alone:.3f} fJ")
    assert abs(table - alone) <= TOLERANCE * alone


def nodeset_leakage(log, what):
    vdd = ngspice.CORNERS[CORNER]["vdd"]
    (high,), (low,) = ngspice.values(log, "high"), ngspice.values(log, "low")
    assert high > 0.9 * vdd and low < 0.1 * vdd, f"{what} nodeset run settled at {high:.3f} V and {low:.3f} V"
    return vdd * ngspice.values(log, "drawn")[0] * 1e12


def test_leakage_matches_operating_points(runs):
    results, waves, carry, logs = runs["results"], runs["waves"], runs["carry"], runs["logs"]
    vdd = ngspice.CORNERS[CORNER]["vdd"]

    def at_start(found, supplies):
        return -vdd * sum(found[name][0] for name in supplies) * 1e12

    pairs = [(results["drprop_leakage"][(None, None, None, False)], at_start(waves, ("vpwr", "vpb")),
              "vudra_drprop_1 spacer"),
             (results["drprop_leakage"][(1, 0, 1, False)], nodeset_leakage(logs["valid"], "valid"),
              "vudra_drprop_1 A 1, B 0 valid"),
             (results["kit_leakage"][(0, 0, 0)], at_start(waves, ("kpwr", "kpb")), "xor2_1 A 0, B 0"),
             (results["drcarry_leakage"][(None, None, None, None, False)], at_start(carry, ("vpwr", "vpb")),
              "vudra_drcarry_1 spacer"),
             (results["drcarry_leakage"][(None, None, 1, 1, True)], nodeset_leakage(logs["held"], "held"),
              "vudra_drcarry_1 CI 1, CO 1 held"),
             (results["maj_leakage"][(0, 1, 0, 0)], at_start(carry, ("mpwr", "mpb")), "maj3_1 A 0, B 1, C 0")]
    for table, alone, what in pairs:
        print(f"{what}: table {table:.4g} pW, apart {alone:.4g} pW")
        assert abs(table - alone) <= TOLERANCE * alone, what


def test_kit_area_by_hand():
    assert compare.lef_area(compare.kit_lef(), compare.KIT) == pytest.approx(3.22 * 2.72)
    assert compare.lef_area(compare.kit_lef(), compare.KIT_MAJ) == pytest.approx(3.68 * 2.72)


def test_every_case_measured(runs):
    results = runs["results"]
    assert len(results["drprop_delay"]) == 8 and len(results["drprop_energy"]) == 8
    assert len(results["kit_delay"]) == 8 and len(results["kit_energy"]) == 4
    assert len(results["drprop_leakage"]) == 17 and len(results["kit_leakage"]) == 4
    assert sorted(results["drcarry_delay"]) == [(1, 0, 0), (1, 0, 1), (1, 1, 0), (1, 1, 1)]
    assert sorted(results["drcarry_early"]) == [(0, 0, 0), (0, 0, 1), (0, 1, 0), (0, 1, 1)]
    assert len(results["drcarry_energy"]) == 8 and len(results["drcarry_leakage"]) == 23
    assert len(results["maj_delay"]) == 4 and {key[0] for key in results["maj_delay"]} == {"C"}
    assert sorted(results["maj_early"]) == [("A", False, (("B", 0), ("C", 1)), False),
                                            ("A", True, (("B", 1), ("C", 0)), True)]
    assert len(results["maj_energy"]) == 6 and len(results["maj_leakage"]) == 8


# ----------------------------------------------------------------------------
# picks and limits
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("figures, key", [({"a": 0.30, "b": 0.31}, "b"), ({"a": 0.31, "b": 0.30}, "a")])
def test_greatest_in_both_orders(figures, key):
    assert compare.greatest(figures, "delay") == (key, figures[key])


def test_greatest_of_nothing():
    with pytest.raises(compare.CompareError, match="no delay to pick from"):
        compare.greatest({}, "delay")


def pulse_keys(kit):
    return [(pulse["input"], edge["rises"], pulse["others"], edge["x_rises"])
            for pulse in compare.pulses(kit) for edge in pulse["edges"]]


def flat_results():
    """Results of one corner with every figure at 1."""
    maj_edges = pulse_keys(compare.MAJ)
    keys = {"drprop_delay":    [(code, last) for code in compare.CODES for last in "AB"],
            "drprop_energy":   [(code, last) for code in compare.CODES for last in "AB"],
            "drprop_leakage":  compare.drprop_states(),
            "kit_delay":       pulse_keys(compare.XOR),
            "kit_energy":      [(pulse["state"], pulse["input"]) for pulse in compare.pulses(compare.XOR)],
            "kit_leakage":     compare.kit_states(compare.XOR),
            "drcarry_delay":   [code for code in compare.CARRY_CODES if code[0] == 1],
            "drcarry_early":   [code for code in compare.CARRY_CODES if code[0] == 0],
            "drcarry_energy":  list(compare.CARRY_CODES),
            "drcarry_leakage": compare.drcarry_states(),
            "maj_delay":       [key for key in maj_edges if key[0] == "C"],
            "maj_early":       [key for key in maj_edges if compare.early_edge(key)],
            "maj_energy":      [(pulse["state"], pulse["input"]) for pulse in compare.pulses(compare.MAJ)],
            "maj_leakage":     compare.kit_states(compare.MAJ)}
    return {kind: dict.fromkeys(found, 1.0) for kind, found in keys.items()}


def section(text, heading):
    """Lines of one numbered section, up to the next heading of any level."""
    lines = text.splitlines()
    start = lines.index(heading)
    end   = next((k for k in range(start + 1, len(lines)) if re.match(r"\d+(\.\d+)? ", lines[k])), len(lines))
    return lines[start:end]


DRPROP_SECTION  = "3.1 vudra_drprop_1 beside sky130_fd_sc_hd__xor2_1"
DRCARRY_SECTION = "3.2 vudra_drcarry_1 beside sky130_fd_sc_hd__maj3_1"


@pytest.mark.parametrize("kind, figure, cases, row", [
    ("drprop_delay", "Delay, slowest", (((0, 1), "B"), ((1, 1), "A")), ("A 0, B 1, B last", "A 1, B 1, A last")),
    ("drprop_leakage", "Leakage, greatest", ((None, 1, None, True), (1, 0, 1, False)),
     ("A spacer, B 1, P spacer held", "A 1, B 0, P 1")),
    ("kit_delay", "Delay, slowest", (("A", False, (("B", 1),), True), ("B", True, (("A", 0),), True)),
     ("A fall, B 1, X rise", "B rise, A 0, X rise")),
    ("drcarry_delay", "Carry delay, slowest", ((1, 0, 1), (1, 1, 0)), ("P 1, A 0, CI 1", "P 1, A 1, CI 0")),
    ("drcarry_early", "Early delay, slowest", ((0, 0, 0), (0, 1, 1)), ("P 0, A 0, CI 0", "P 0, A 1, CI 1")),
    ("drcarry_energy", "Energy, greatest", ((1, 0, 0), (0, 1, 1)), ("P 1, A 0, CI 0", "P 0, A 1, CI 1")),
    ("drcarry_leakage", "Leakage, greatest", ((None, None, 1, 0, True), (1, 1, None, None, False)),
     ("P spacer, A spacer, CI 1, CO 0 held", "P 1, A 1, CI spacer, CO spacer")),
    ("maj_delay", "Carry delay, slowest",
     (("C", True, (("A", 0), ("B", 1)), True), ("C", False, (("A", 1), ("B", 0)), False)),
     ("C rise, A 0, B 1, X rise", "C fall, A 1, B 0, X fall")),
    ("maj_early", "Early delay, slowest",
     (("A", True, (("B", 1), ("C", 0)), True), ("A", False, (("B", 0), ("C", 1)), False)),
     ("A rise, B 1, C 0, X rise", "A fall, B 0, C 1, X fall")),
    ("maj_energy", "Energy, greatest", (((0, 1, 0), "C"), ((0, 0, 1), "B")),
     ("C pulse from A 0, B 1, C 0", "B pulse from A 0, B 0, C 1")),
    ("maj_leakage", "Leakage, greatest", ((0, 1, 1, 1), (1, 0, 0, 0)), ("A 0, B 1, C 1, X 1", "A 1, B 0, C 0, X 0")),
])
@pytest.mark.parametrize("order", [0, 1], ids=["second_greater", "first_greater"])
def test_table_names_the_greater_case(kind, figure, cases, row, order):
    results = flat_results()
    values  = (1.4, 1.5) if order == 0 else (1.5, 1.4)
    for key, value in zip(cases, values):
        results[kind][key] = value
    areas   = {compare.DRPROP: None, compare.DRCARRY: None, compare.KIT: 8.76, compare.KIT_MAJ: 10.01}
    text    = compare.write_doc({CORNER: results}, areas, {cell: compare.EXTRACTED / f"{cell}.spice" for cell in areas})
    heading = DRPROP_SECTION if kind.startswith(("drprop", "kit")) else DRCARRY_SECTION
    rows    = [re.split(r"\s{2,}", line) for line in section(text, heading) if line.startswith(figure)]
    ours    = kind.startswith(("drprop", "drcarry"))
    (summary,) = [row for row in rows if len(row) == 6]
    (case,)    = [row for row in rows if len(row) == 4]
    assert float(summary[3 if ours else 4]) == 1.5
    assert case[2 if ours else 3] == row[values.index(1.5)]


@pytest.mark.parametrize("suffix, named", [(".cdl", True), (".spice", False)])
def test_schematic_stand_in_is_named(suffix, named):
    areas    = {compare.DRPROP: None, compare.DRCARRY: None, compare.KIT: 8.76, compare.KIT_MAJ: 10.01}
    netlists = {cell: compare.EXTRACTED / f"{cell}.spice" for cell in areas}
    netlists[compare.DRCARRY] = Path("cells") / compare.DRCARRY / f"{compare.DRCARRY}{suffix}"
    text = " ".join(compare.write_doc({CORNER: flat_results()}, areas, netlists).split())
    assert ("The figures of vudra_drcarry_1 are taken from the schematic" in text) == named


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


def test_pulse_that_leaves_x_stops():
    kit = dataclasses.replace(compare.MAJ, pulses=(((0, 0, 0), "C"),))
    with pytest.raises(compare.CompareError, match="pulse of C from A 0, B 0, C 0 leaves X of sky130_fd_sc_hd__maj3_1"):
        compare.pulses(kit)


# ----------------------------------------------------------------------------
# missing and garbled inputs
# ----------------------------------------------------------------------------

def test_missing_kit_netlist_stops(capsys):
    code = compare.main(["--netlist", str(SCHEMATIC), "--kit", str(CASES / "absent.spice"),
                         "--lef", "none", "--carry-lef", "none", "--out", os.devnull])
    assert code == 1
    assert "no netlist of sky130_fd_sc_hd__xor2_1 at tests/cases/compare/absent.spice; " \
           "run signoff extract" in capsys.readouterr().err


def test_missing_maj_netlist_stops(kit_netlists, capsys):
    code = compare.main(["--netlist", str(SCHEMATIC), "--kit", str(kit_netlists[compare.KIT]),
                         "--carry-netlist", str(CARRY), "--carry-kit", str(CASES / "absent.spice"),
                         "--lef", "none", "--carry-lef", "none", "--out", os.devnull])
    assert code == 1
    assert "no netlist of sky130_fd_sc_hd__maj3_1 at tests/cases/compare/absent.spice; " \
           "run signoff extract signoff/vudra_central.toml sky130_fd_sc_hd__maj3_1" in capsys.readouterr().err


@pytest.mark.parametrize("cell, ports, hint", [
    (compare.DRPROP, compare.DRPROP_PORTS, "run make extract"),
    (compare.DRCARRY, compare.DRCARRY_PORTS, "run make extract or give its schematic"),
])
def test_missing_dual_rail_netlist(cell, ports, hint):
    with pytest.raises(compare.CompareError, match=f"no netlist of {cell} .*; {hint}"):
        compare.read_ports(CASES / "absent.spice", cell, ports, hint)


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


def test_drcarry_schematic_ports():
    assert sorted(compare.read_ports(CARRY, compare.DRCARRY, compare.DRCARRY_PORTS, "")) == \
        sorted(compare.DRCARRY_PORTS)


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


def test_drcarry_lef_looked_up(monkeypatch, tmp_path):
    monkeypatch.setattr(compare, "ROOT", tmp_path)
    with pytest.raises(compare.CompareError, match="no LEF of vudra_drcarry_1 in build/lef or lef; "
                                                   "give --carry-lef none"):
        compare.lef_files("none", None)
    (tmp_path / "lef").mkdir()
    (tmp_path / "lef" / "vudra_drcarry_1.lef").write_text(
        "MACRO vudra_drcarry_1\n  SIZE 6.240 BY 3.330 ;\nEND vudra_drcarry_1\n")
    found = compare.lef_files("none", None)
    assert found[compare.DRPROP] is None
    assert compare.lef_area(found[compare.DRCARRY], compare.DRCARRY) == pytest.approx(6.24 * 3.33)
    assert compare.lef_files("none", "none")[compare.DRCARRY] is None


def test_unknown_kit(monkeypatch, capsys):
    monkeypatch.setenv("PDK", "nokit")
    assert compare.main(["--lef", "none", "--carry-lef", "none", "--out", os.devnull]) == 1
    assert "nokit/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef" in capsys.readouterr().err


def test_unknown_corner(netlists):
    with pytest.raises(compare.CompareError, match="unknown corner ff_n40C_1v95"):
        compare.compare(netlists, ["ff_n40C_1v95"])


@pytest.mark.parametrize("edges, message", [
    ([(1.0, 1), (1.1, 0)], "edge at 1.1 ns overlaps"),
    ([(1.0, 1), (2.0, 1)], "edge at 2.0 ns does not change"),
])
def test_garbled_edges(edges, message):
    with pytest.raises(compare.CompareError, match=message):
        compare.pwl(edges, 10.0, 1.8)


def test_edges_from_a_high_start():
    assert compare.pwl([(1.0, 0)], 3.0, 1.8, level=1) == "pwl(0n 1.8 1n 1.8 1.2n 0 3n 0)"
    with pytest.raises(compare.CompareError, match="edge at 1.0 ns does not change"):
        compare.pwl([(1.0, 1)], 3.0, 1.8, level=1)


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


def test_integral_over_a_window():
    assert integral([0, 1, 3], [0.0, 2.0, 2.0], 0.5, 2.0) == pytest.approx(1.5 * 0.5 + 2.0)
    with pytest.raises(ValueError, match="outside the waves"):
        integral([0, 1, 3], [0.0, 2.0, 2.0], 0.5, 4.0)


def test_garbled_waves(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("0 1 2\n")
    with pytest.raises(ValueError, match="10 columns"):
        read_waves(path)


# ----------------------------------------------------------------------------
# input digests
# ----------------------------------------------------------------------------

@pytest.fixture
def written(tmp_path, kit_netlists):
    """A table written from copies of the schematics, and the options that name them."""
    netlists = {compare.DRPROP: tmp_path / SCHEMATIC.name, compare.DRCARRY: tmp_path / CARRY.name, **kit_netlists}
    netlists[compare.DRPROP].write_text(SCHEMATIC.read_text())
    netlists[compare.DRCARRY].write_text(CARRY.read_text())
    options = ["--netlist", str(netlists[compare.DRPROP]), "--kit", str(netlists[compare.KIT]),
               "--carry-netlist", str(netlists[compare.DRCARRY]), "--carry-kit", str(netlists[compare.KIT_MAJ]),
               "--lef", "none", "--carry-lef", "none"]
    lefs    = compare.lef_files("none", "none")
    areas   = {compare.DRPROP: None, compare.DRCARRY: None, compare.KIT: 8.76, compare.KIT_MAJ: 10.01}
    table   = tmp_path / "comparison.rst"
    results = {corner: flat_results() for corner in compare.CORNERS}
    table.write_text(compare.write_doc(results, areas, netlists, compare.inputs(netlists, lefs, compare.CORNERS)))
    return table, netlists, options


def test_written_table_passes_its_check(written, capsys):
    table, _, options = written
    assert compare.main(options + ["--check", str(table)]) == 0
    assert "was written from the current inputs" in capsys.readouterr().out


def test_record_follows_the_first_line(written):
    table, netlists, _ = written
    lines = table.read_text().splitlines()
    assert lines[0].startswith(".. written by tools/compare.py")
    assert lines[1] == ".. inputs (sha256)"
    cells = (compare.DRPROP, compare.KIT, compare.DRCARRY, compare.KIT_MAJ)
    decks = [f"deck {corner}.{kind}" for corner in compare.CORNERS for kind in ("transient", "leakage")]
    assert list(compare.digests.read(table)) == ["tools/compare.py"] + [str(netlists[cell]) for cell in cells] + \
                                                [str(compare.kit_lef())] + decks


def test_changed_netlist_fails(written, capsys):
    table, netlists, options = written
    path = netlists[compare.DRCARRY]
    path.write_text(path.read_text().replace("w=0.42", "w=0.55", 1))
    assert compare.main(options + ["--check", str(table)]) == 1
    error = capsys.readouterr().err
    assert f"was written from other inputs: {path} has changed; " in error
    assert "run make views" in error


def test_missing_netlist_fails(written, capsys):
    table, netlists, options = written
    netlists[compare.DRPROP].unlink()
    assert compare.main(options + ["--check", str(table)]) == 1
    assert "no netlist of vudra_drprop_1" in capsys.readouterr().err


def test_changed_corners_fail(written, capsys):
    table, _, options = written
    assert compare.main(options + ["--corners", "tt_025C_1v80", "--check", str(table)]) == 1
    assert "deck ss_100C_1v60.transient is recorded but no longer read" in capsys.readouterr().err


@pytest.mark.parametrize("edit, passes", [("SETTLED     = 0.1", True), ("SETTLED     = 0.2", False)],
                         ids=["same", "changed"])
def test_changed_script_fails(written, monkeypatch, tmp_path, capsys, edit, passes):
    table, _, options = written
    script = tmp_path / "clone" / "tools" / "compare.py"
    script.parent.mkdir(parents=True)
    script.write_text(Path(compare.__file__).read_text().replace("SETTLED     = 0.1", edit))
    monkeypatch.setattr(compare, "ROOT", tmp_path / "clone")
    monkeypatch.setattr(compare, "__file__", str(script))
    assert compare.main(options + ["--check", str(table)]) == (0 if passes else 1)
    if not passes:
        assert "was written from other inputs: tools/compare.py has changed; run make views" in capsys.readouterr().err


def test_added_lef_fails(written, capsys):
    table, _, options = written
    options = options[:options.index("--lef")] + ["--lef", str(CASES / "outline.lef")] + options[-2:]
    assert compare.main(options + ["--check", str(table)]) == 1
    assert "tests/cases/compare/outline.lef is not recorded" in capsys.readouterr().err


@pytest.mark.parametrize("line, message", [
    (1, "holds 0 '.. inputs (sha256)' blocks"),
    (2, "line 3: cannot read"),
], ids=["no_record", "short_digest"])
def test_damaged_record_fails(written, capsys, line, message):
    table, _, options = written
    lines = table.read_text().splitlines()
    lines[line] = lines[line][:-1]
    table.write_text("\n".join(lines) + "\n")
    assert compare.main(options + ["--check", str(table)]) == 1
    assert message in capsys.readouterr().err


def test_missing_table_fails(written, tmp_path, capsys):
    _, _, options = written
    assert compare.main(options + ["--check", str(tmp_path / "absent.rst")]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_committed_table_is_current(capsys):
    # the kit table takes minutes to simulate, so CI holds it to the inputs it was written from
    assert compare.main(["--check", str(ROOT / "doc" / "comparison.rst")]) == 0, capsys.readouterr().out
