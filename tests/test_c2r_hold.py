# ----------------------------------------------------------------------------
# test_c2r_hold.py    hold bench against a finely stepped run
# ----------------------------------------------------------------------------

import re
import tomllib
from concurrent.futures import ThreadPoolExecutor

import pytest

import ngspice

DECK       = ngspice.ROOT / "benches" / "c2r_hold.sp"
CORNER     = "ss_100C_1v60"
WINDOWS    = 4
TOLERANCE  = 0.002
RESOLUTION = 1e-5
NAMES      = ["high_min_frac", "low_max_frac", "high_min_frac", "low_max_frac"]
SCALES     = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def guided(deck):
    """The bench with a time point forced every 5 ps through each settling
    gap and every 1 ps from just before each opening edge to 3 ns after it."""
    points = ["0 0"]
    for window in range(1, WINDOWS + 1):
        points += [f"{{open{window} - settle + {step}p}} 0" for step in range(0, 19900, 5)]
        points += [f"{{open{window} + {step}p}} 0" for step in range(-100, 3000)]
    rows  = [" ".join(points[k:k + 8]) for k in range(0, len(points), 8)]
    guide = "vguide guide 0 pwl(" + "\n+ ".join(rows) + ")\nrguide guide 0 1k\n\n"
    if ".control" not in deck:
        raise ValueError("bench has no .control section")
    return deck.replace(".control", guide + ".control", 1)


def printed(log):
    return [(name, value) for name, value in ngspice.figures(log) if name in set(NAMES)]


def window(log):
    found = ngspice.values(log, "window_ms")
    if len(found) != 1:
        raise ngspice.SpiceError(f"window_ms printed {len(found)} times")
    return found[0]


# ----------------------------------------------------------------------------
# deck parameters and copies
# ----------------------------------------------------------------------------

def hold_ms(deck):
    """The hold window that the deck's .param sets, in ms."""
    match = re.search(r"^\.param\s+hold\s*=\s*(\S+)\s*$", deck, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise ngspice.SpiceError("the deck sets no .param hold")
    number = re.fullmatch(r"([0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)", match.group(1).lower())
    if not number:
        raise ngspice.SpiceError(f"hold = {match.group(1)!r} is no number")
    return float(number.group(1)) * SCALES[number.group(2)] * 1e3


def edited(deck, *changes):
    for old, new in changes:
        if deck.count(old) != 1:
            raise ValueError(f"{old!r} is not in the deck exactly once")
        deck = deck.replace(old, new)
    return deck


def window_limit():
    with open(ngspice.LIMITS, "rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle)["spec"]}
    return rows["c2r_hold_window"]["min"]


def unpaired(deck):
    """Level slices of Y that differ from the time spans printed as windows."""
    _, found, control = deck.partition(".control")
    if not found:
        raise ValueError("bench has no .control section")
    levels = [" ".join(ends.split()) for ends in re.findall(r"v\(y\)\[([^\]]*)\]", control)]
    spans  = [" ".join(ends.split()) for ends in re.findall(r"\btime\[([^\]]*)\]", control)]
    if len(levels) != WINDOWS or len(set(levels)) != WINDOWS:
        return [("levels", levels)]
    return [(window, level, span) for window, (level, span) in enumerate(zip(levels, spans), 1)
            if level != span] + ([("spans", spans)] if len(spans) != WINDOWS else [])


# ----------------------------------------------------------------------------
# runs
# ----------------------------------------------------------------------------

HOLD      = ".param hold   = 10m"
SHORT     = ".param hold   = 1m"
FIRST     = (".param close1 = {open1 + hold}", ".param close1 = {open1 + hold / 2}")
LAST      = (".param close4 = {open4 + hold}", ".param close4 = {open4 + hold / 2}")
PRINT     = ('  echo "window_ms = $&window"\n', "")


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("c2r_hold")
    text   = ngspice.wrap(DECK.read_text(), CORNER, ["vudra_c2r_1"])
    with ThreadPoolExecutor(max_workers=2) as pool:
        coarse = pool.submit(ngspice.run, folder / "coarse", text)
        fine   = pool.submit(ngspice.run, folder / "fine", guided(text))
        return coarse.result(), fine.result()


@pytest.fixture(scope="module")
def short_runs(tmp_path_factory):
    """Copies with 1 ms windows, one with the first and one with the last
    window halved, and one that prints no window."""
    folder = tmp_path_factory.mktemp("c2r_hold_short")
    text   = ngspice.wrap(DECK.read_text(), CORNER, ["vudra_c2r_1"])
    copies = {"short":  edited(text, (HOLD, SHORT)),
              "first":  edited(text, (HOLD, SHORT), FIRST),
              "last":   edited(text, (HOLD, SHORT), LAST),
              "silent": edited(text, (HOLD, SHORT), PRINT)}
    with ThreadPoolExecutor(max_workers=2) as pool:
        logs = {name: pool.submit(ngspice.run, folder / name, copy) for name, copy in copies.items()}
        return {name: log.result() for name, log in logs.items()}


def test_one_figure_per_window(runs):
    coarse, _ = runs
    assert [name for name, _ in printed(coarse)] == NAMES


def differences(coarse, fine, tolerance=TOLERANCE):
    """Windows whose figures differ by more than the tolerance, or do not pair up."""
    if [name for name, _ in coarse] != [name for name, _ in fine]:
        return [("windows", coarse, fine)]
    return [(window, rough, exact) for window, ((_, rough), (_, exact)) in enumerate(zip(coarse, fine), 1)
            if not abs(rough - exact) <= tolerance]


def test_coarse_matches_fine(runs):
    coarse, fine = [printed(log) for log in runs]
    for window, ((name, rough), (_, exact)) in enumerate(zip(coarse, fine), 1):
        print(f"window {window} {name}: coarse {rough:.5f}, fine {exact:.5f}")
    assert not differences(coarse, fine)


def off_hold(measured, hold, resolution=RESOLUTION):
    return not abs(measured - hold) <= resolution


def test_window_equals_hold(runs):
    hold = hold_ms(DECK.read_text())
    for log in runs:
        print(f"window_ms {window(log)}, hold {hold} ms")
        assert not off_hold(window(log), hold)


def test_short_hold_is_printed(short_runs):
    assert not off_hold(window(short_runs["short"]), 1.0)
    assert window(short_runs["short"]) < window_limit()
    assert [name for name, _ in printed(short_runs["short"])] == NAMES


def test_shortest_window_first_or_last(short_runs):
    assert not off_hold(window(short_runs["first"]), 0.5)
    assert not off_hold(window(short_runs["last"]), 0.5)


def test_deck_without_window_fails(short_runs):
    with pytest.raises(ngspice.SpiceError, match="no figure window_ms"):
        window(short_runs["silent"])


# ----------------------------------------------------------------------------
# comparison, guide, copies and parse
# ----------------------------------------------------------------------------

def test_levels_over_printed_windows():
    deck = DECK.read_text()
    assert not unpaired(deck)
    assert unpaired(edited(deck, ("v(y)[open3, close3]", "v(y)[open3, close3 - 40]")))
    assert unpaired(edited(deck, ("time[open1, close1]", "time[open1, close1 + 40]")))
    assert unpaired(edited(deck, ("v(y)[open4, close4]", "v(y)[open3, close3]")))


def test_difference_just_past_tolerance():
    fine = [("high_min_frac", 0.95), ("low_max_frac", 0.02)]
    assert not differences([("high_min_frac", 0.95 + 0.0019), ("low_max_frac", 0.02)], fine)
    assert differences([("high_min_frac", 0.95 - 0.0021), ("low_max_frac", 0.02)], fine)
    assert differences([("high_min_frac", 0.95), ("low_max_frac", 0.02 + 0.0021)], fine)


def test_difference_in_either_order():
    first  = [("high_min_frac", 0.95), ("low_max_frac", 0.02)]
    second = [("high_min_frac", 0.96), ("low_max_frac", 0.02)]
    assert differences(first, second) and differences(second, first)


def test_windows_must_pair():
    fine = [("high_min_frac", 0.95), ("low_max_frac", 0.02)]
    assert differences([("high_min_frac", 0.95)], fine)
    assert differences(list(reversed(fine)), fine)


def test_window_just_past_resolution():
    assert not off_hold(10.0 - 0.9e-5, 10.0)
    assert off_hold(10.0 - 1.1e-5, 10.0)
    assert off_hold(10.0 + 1.1e-5, 10.0)


def test_hold_parameter():
    assert hold_ms(".param hold = 10m\n") == pytest.approx(10.0)
    assert hold_ms(".param hold   = 500u\n") == pytest.approx(0.5)
    with pytest.raises(ngspice.SpiceError, match="no number"):
        hold_ms(".param hold = 10x\n")
    with pytest.raises(ngspice.SpiceError, match="no .param hold"):
        hold_ms(".param settle = 20n\n")


def test_window_printed_twice():
    with pytest.raises(ngspice.SpiceError, match="2 times"):
        window("window_ms = 10\nwindow_ms = 9\n")


def test_copy_needs_its_line():
    with pytest.raises(ValueError, match="exactly once"):
        edited("* title\n.param hold = 5m\n", (HOLD, SHORT))


def test_guide_needs_control():
    with pytest.raises(ValueError, match="no .control"):
        guided("* title\nv1 a 0 1\n.end\n")


def test_garbled_figure():
    with pytest.raises(ngspice.SpiceError, match="no number"):
        printed("high_min_frac = 0.9x5\n")
    with pytest.raises(ngspice.SpiceError, match="no number"):
        window("window_ms = 1O\n")


def test_missing_figure():
    with pytest.raises(ngspice.SpiceError, match="no figure low_max_frac"):
        ngspice.values("high_min_frac = 0.95\n", "low_max_frac")
