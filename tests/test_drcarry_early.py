# ----------------------------------------------------------------------------
# test_drcarry_early.py    early evaluation of the carry gate
# ----------------------------------------------------------------------------

import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

import ngspice

ROOT      = ngspice.ROOT
CELL      = "vudra_drcarry_1"
DECK      = ROOT / "benches" / "drcarry_early.sp"
EXTRACTED = ROOT / "build" / "extracted" / f"{CELL}.spice"
SCHEMATIC = ROOT / "cells" / CELL / f"{CELL}.cdl"
CORNERS   = ("tt_025C_1v80", "ss_100C_1v60")
APART     = "ss_100C_1v60"
NAMES     = ("early_ns", "ci_frac", "hold_min_frac", "release_ns", "other_max_frac")
CYCLES    = 2
LOW       = 0.1
HIGH      = 0.9

TIME_TOLERANCE   = 0.05
LEVEL_TOLERANCE  = 0.01
GLITCH_TOLERANCE = 0.2
GLITCH_FLOOR     = 1e-4


def netlist(extracted=EXTRACTED):
    """The extracted cell, or its schematic until the layout is extracted."""
    chosen = os.environ.get("DRCARRY_NETLIST")
    if chosen:
        return Path(chosen)
    return extracted if extracted.is_file() else SCHEMATIC


def deck(text, corner, path):
    """A deck with the models of the corner and the cell from one netlist."""
    path = Path(path)
    if not path.is_file():
        raise ngspice.SpiceError(f"netlist {path} is missing")
    title, _, body = text.partition("\n")
    if not title.startswith("*"):
        raise ngspice.SpiceError(f"deck title line {title!r} is no comment")
    return f"{title}\n{ngspice.header(corner)}.include {path}\n{body}"


def cycles(log):
    """The five figures of each cycle, in the order the bench prints them."""
    found = [(name, value) for name, value in ngspice.figures(log) if name in NAMES]
    names = [name for name, _ in found]
    if names != list(NAMES) * CYCLES:
        raise ngspice.SpiceError(f"the early bench printed {names}, not {CYCLES} cycles of {list(NAMES)}")
    return [dict(found[start:start + len(NAMES)]) for start in range(0, len(found), len(NAMES))]


def misses(found):
    """Every figure of every cycle that breaks the protocol."""
    failed = []
    for number, cycle in enumerate(found, 1):
        rules = [("early_ns",       cycle["early_ns"] > 0,          "CO valid ahead of the later of P and A"),
                 ("ci_frac",        cycle["ci_frac"] <= LOW,        f"CI not spacer (over {LOW} of vdd) when CO went valid"),
                 ("hold_min_frac",  cycle["hold_min_frac"] >= HIGH, f"CO under {HIGH} of vdd before P and CI were both spacer"),
                 ("release_ns",     cycle["release_ns"] > 0,        "CO spacer ahead of the later of P and CI"),
                 ("other_max_frac", cycle["other_max_frac"] <= LOW, f"other CO rail over {LOW} of vdd")]
        failed += [f"cycle {number} {name} = {cycle[name]:.4g}: {text}" for name, held, text in rules if not held]
    return failed


# ----------------------------------------------------------------------------
# second simulation
# ----------------------------------------------------------------------------

# The two cycles of the bench at other times, sampled every 5 ps and measured
# in Python from the waveforms.
SEPARATE = """* vudra_drcarry_1 two early cycles measured from the waveforms
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
vp_f p_f 0 pwl(0 0 2n 0 2.2n {vdd} 6.5n {vdd} 6.7n 0 14.5n 0 14.7n {vdd} 20.5n {vdd} 20.7n 0)
va_t a_t 0 pwl(0 0 2.5n 0 2.7n {vdd} 6n {vdd} 6.2n 0)
va_f a_f 0 pwl(0 0 14n 0 14.2n {vdd} 20n {vdd} 20.2n 0)
vci_f ci_f 0 pwl(0 0 4n 0 4.2n {vdd} 9n {vdd} 9.2n 0)
vci_t ci_t 0 pwl(0 0 16n 0 16.2n {vdd} 18n {vdd} 18.2n 0)
xcell a_f a_t ci_f ci_t p_f 0 vgnd vgnd vpwr vpwr co_f co_t vudra_drcarry_1
cco_f co_f 0 6f
cco_t co_t 0 6f
.control
tran 5p 24n 0 5p
set wr_singlescale
set numdgt=12
wrdata waves.txt v(p_f) v(a_t) v(a_f) v(ci_f) v(ci_t) v(co_t) v(co_f) v(vpwr)
.endc
.end
"""
COLUMNS   = ("time", "p_f", "a_t", "a_f", "ci_f", "ci_t", "co_t", "co_f", "vpwr")
SEPARATED = [{"a": "a_t", "ci": "ci_f", "co": "co_t", "other": "co_f", "start": 1e-9,  "end": 13e-9},
             {"a": "a_f", "ci": "ci_t", "co": "co_f", "other": "co_t", "start": 13e-9, "end": 24e-9}]


def read_waves(path):
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    try:
        rows = [[float(word) for word in row] for row in rows]
    except ValueError:
        rows = []
    if not rows or any(len(row) != len(COLUMNS) for row in rows):
        raise ValueError(f"{path} is not {len(COLUMNS)} columns of numbers")
    return dict(zip(COLUMNS, ([*column] for column in zip(*rows))))


def crossing(times, values, level, rising, start=0.0):
    """First crossing of level in one direction after start, interpolated."""
    for t0, v0, t1, v1 in zip(times, values, times[1:], values[1:]):
        if t1 <= start:
            continue
        if (v0 < level <= v1) if rising else (v0 > level >= v1):
            return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    direction = "rise" if rising else "fall"
    raise ValueError(f"no {direction} through {level:.4g} after {start:.4g} s")


def level_at(times, values, when):
    for t0, v0, t1, v1 in zip(times, values, times[1:], values[1:]):
        if t0 <= when <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (when - t0) / (t1 - t0)
    raise ValueError(f"{when:.4g} s is outside the waveform")


def extreme(times, values, start, end, pick):
    """Least or greatest level from start to end, the ends interpolated."""
    inside = [value for time, value in zip(times, values) if start < time < end]
    return pick([level_at(times, values, start), level_at(times, values, end), *inside])


def measure(waves, cycle):
    """The bench's five figures of one cycle, found in Python."""
    times  = waves["time"]
    supply = waves["vpwr"][0]
    half   = supply / 2
    start  = cycle["start"]

    up_p  = crossing(times, waves["p_f"], half, True, start)
    up_a  = crossing(times, waves[cycle["a"]], half, True, start)
    valid = crossing(times, waves[cycle["co"]], half, True, start)
    rails = max(level_at(times, waves[rail], valid) for rail in ("ci_t", "ci_f"))

    downs   = [crossing(times, waves[rail], half, False, valid) for rail in ("p_f", cycle["a"], cycle["ci"])]
    closing = max(downs[0], downs[2])
    lowest  = extreme(times, waves[cycle["co"]], min(downs), closing, min)
    spacer  = crossing(times, waves[cycle["co"]], half, False, valid)
    other   = extreme(times, waves[cycle["other"]], start, cycle["end"], max)

    return {"early_ns":       (valid - max(up_p, up_a)) * 1e9,
            "ci_frac":        rails / supply,
            "hold_min_frac":  lowest / supply,
            "release_ns":     (spacer - closing) * 1e9,
            "other_max_frac": other / supply}


def differences(bench, separate):
    """Figures of the bench and the separate run that do not agree."""
    failed = []
    for number, (ours, theirs) in enumerate(zip(bench, separate), 1):
        for name in NAMES:
            one, two = ours[name], theirs[name]
            if name.endswith("_ns"):
                agree = abs(one - two) <= TIME_TOLERANCE * abs(two)
            elif name == "other_max_frac":
                agree = abs(one - two) <= GLITCH_TOLERANCE * abs(two) + GLITCH_FLOOR
            else:
                agree = abs(one - two) <= LEVEL_TOLERANCE
            if not agree:
                failed.append(f"cycle {number} {name}: bench {one:.5g}, separate run {two:.5g}")
    if len(bench) != len(separate):
        failed.append(f"{len(bench)} bench cycles against {len(separate)} separate ones")
    return failed


# ----------------------------------------------------------------------------
# simulation
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("drcarry_early")
    path   = netlist()
    text   = DECK.read_text()
    late   = re.sub(r"^\.param arrive = 3n$", ".param arrive = 0.3n", text, flags=re.MULTILINE)
    if late == text:
        raise ngspice.SpiceError(f"{DECK.name} has no line '.param arrive = 3n'")

    decks = {corner: deck(text, corner, path) for corner in CORNERS}
    decks["ci_ahead"] = deck(late, APART, path)
    decks["separate"] = deck(SEPARATE, APART, path)
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(ngspice.run, folder / name, body) for name, body in decks.items()}
        logs = {name: future.result() for name, future in futures.items()}

    waves = read_waves(folder / "separate" / "waves.txt")
    return (path,
            {name: cycles(logs[name]) for name in (*CORNERS, "ci_ahead")},
            [measure(waves, cycle) for cycle in SEPARATED])


def show(title, found):
    print(f"\n{title}")
    for number, cycle in enumerate(found, 1):
        print(f"  cycle {number}: " + ", ".join(f"{name} {cycle[name]:.4g}" for name in NAMES))


@pytest.mark.parametrize("corner", CORNERS)
def test_early_and_return(runs, corner):
    path, found, _ = runs
    show(f"{CELL} {corner}, from {path}", found[corner])
    assert not misses(found[corner]), "; ".join(misses(found[corner]))


def test_bench_matches_separate_run(runs):
    _, found, separate = runs
    show(f"bench at {APART}", found[APART])
    show(f"separate run at {APART}", separate)
    assert not differences(found[APART], separate), "; ".join(differences(found[APART], separate))


def test_ci_ahead_of_co_is_caught(runs):
    """CI valid 0.3 ns after the cycle starts, ahead of CO in both cycles."""
    _, found, _ = runs
    show(f"CI arriving early at {APART}", found["ci_ahead"])
    failed = misses(found["ci_ahead"])
    assert [text.split(" =")[0] for text in failed] == ["cycle 1 ci_frac", "cycle 2 ci_frac"]
    assert all(cycle["ci_frac"] > HIGH for cycle in found["ci_ahead"])


# ----------------------------------------------------------------------------
# judging
# ----------------------------------------------------------------------------

GOOD = {"early_ns": 0.45, "ci_frac": 0.0, "hold_min_frac": 0.996, "release_ns": 1.25, "other_max_frac": 0.002}


@pytest.mark.parametrize("name, passing, failing", [
    ("early_ns",       0.001,  -0.001),
    ("ci_frac",        0.1,    0.1001),
    ("hold_min_frac",  0.9,    0.8999),
    ("release_ns",     0.001,  -0.001),
    ("other_max_frac", 0.1,    0.1001),
])
def test_limit_and_just_past(name, passing, failing):
    assert not misses([GOOD, dict(GOOD, **{name: passing})])
    for order in ([GOOD, dict(GOOD, **{name: failing})], [dict(GOOD, **{name: failing}), GOOD]):
        failed = misses(order)
        number = 1 if order[0] is not GOOD else 2
        assert len(failed) == 1 and failed[0].startswith(f"cycle {number} {name} =")


def test_zero_times_fail():
    assert len(misses([dict(GOOD, early_ns=0.0, release_ns=0.0)])) == 2


def test_not_a_number_fails():
    assert misses([dict(GOOD, hold_min_frac=float("nan"))])


def bench_log(cycle_count=CYCLES, names=NAMES):
    lines = ["up_p = 5.1e-09"]
    for _ in range(cycle_count):
        lines += [f"{name} = {GOOD[name]}" for name in names]
    return "\n".join(lines) + "\n"


def test_cycles_read():
    assert cycles(bench_log()) == [GOOD, GOOD]


@pytest.mark.parametrize("log", [
    bench_log(1),
    bench_log(3),
    bench_log(names=NAMES[:-1]),
    bench_log(names=tuple(reversed(NAMES))),
    "",
], ids=["one_cycle", "three_cycles", "figure_missing", "out_of_order", "empty"])
def test_cycles_garbled(log):
    with pytest.raises(ngspice.SpiceError, match="the early bench printed"):
        cycles(log)


def test_cycles_not_a_number():
    with pytest.raises(ngspice.SpiceError, match="no number"):
        cycles(bench_log().replace("release_ns = 1.25", "release_ns = 1.2x5"))


def test_differences_in_either_order():
    slower = dict(GOOD, early_ns=0.9)
    assert differences([slower, GOOD], [GOOD, GOOD]) and differences([GOOD, GOOD], [slower, GOOD])
    assert not differences([GOOD, GOOD], [GOOD, GOOD])


@pytest.mark.parametrize("name, inside, outside", [
    ("early_ns",       0.45 * 1.049, 0.45 * 1.051),
    ("release_ns",     1.25 * 0.951, 1.25 * 0.949),
    ("hold_min_frac",  0.996 - 0.0099, 0.996 - 0.0101),
    ("ci_frac",        0.0099, 0.0101),
    ("other_max_frac", 0.002 * 1.19, 0.002 * 1.26),
])
def test_difference_just_past_tolerance(name, inside, outside):
    assert not differences([dict(GOOD, **{name: inside})], [GOOD])
    assert differences([dict(GOOD, **{name: outside})], [GOOD])


def test_differences_need_both_cycles():
    assert differences([GOOD], [GOOD, GOOD])


# ----------------------------------------------------------------------------
# waveforms and netlist
# ----------------------------------------------------------------------------

def test_crossing_directions():
    times  = [0, 1, 2, 3, 4]
    values = [0.0, 1.0, 1.0, 0.0, 0.0]
    assert crossing(times, values, 0.5, True) == pytest.approx(0.5)
    assert crossing(times, values, 0.5, False) == pytest.approx(2.5)
    with pytest.raises(ValueError, match="no rise"):
        crossing(times, values, 0.5, True, start=1)


def test_extreme_in_either_order():
    times = [0, 1, 2, 3]
    assert extreme(times, [1.0, 0.2, 0.8, 1.0], 0.5, 2.5, min) == pytest.approx(0.2)
    assert extreme(times, [1.0, 0.8, 0.2, 1.0], 0.5, 2.5, min) == pytest.approx(0.2)
    assert extreme(times, [0.0, 0.3, 0.1, 0.0], 0.5, 2.5, max) == pytest.approx(0.3)
    assert extreme(times, [0.0, 0.1, 0.3, 0.0], 0.5, 2.5, max) == pytest.approx(0.3)


def test_level_outside_waveform():
    with pytest.raises(ValueError, match="outside the waveform"):
        level_at([0, 1], [0.0, 1.0], 2)


def test_garbled_waves(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("0 " * (len(COLUMNS) - 1) + "\n")
    with pytest.raises(ValueError, match="columns of numbers"):
        read_waves(path)
    path.write_text("0 " * (len(COLUMNS) - 1) + "1.6x\n")
    with pytest.raises(ValueError, match="columns of numbers"):
        read_waves(path)


def test_missing_netlist(tmp_path):
    with pytest.raises(ngspice.SpiceError, match="absent.spice is missing"):
        deck(DECK.read_text(), APART, tmp_path / "absent.spice")


def test_deck_without_title():
    with pytest.raises(ngspice.SpiceError, match="is no comment"):
        deck("vpwr vpwr 0 1.8\n", APART, SCHEMATIC)


def test_wrong_corner():
    with pytest.raises(ngspice.SpiceError, match="unknown corner nokit"):
        deck(DECK.read_text(), "nokit", SCHEMATIC)


def test_netlist_choice(tmp_path, monkeypatch):
    monkeypatch.delenv("DRCARRY_NETLIST", raising=False)
    assert netlist(tmp_path / "absent.spice") == SCHEMATIC
    extracted = tmp_path / f"{CELL}.spice"
    extracted.write_text(f".subckt {CELL}\n.ends\n")
    assert netlist(extracted) == extracted
    monkeypatch.setenv("DRCARRY_NETLIST", str(tmp_path / "chosen.spice"))
    assert netlist(extracted) == tmp_path / "chosen.spice"
