# ----------------------------------------------------------------------------
# test_c2r_skewed.py    hold of the extracted cell at sf and fs
# ----------------------------------------------------------------------------

import tomllib
from concurrent.futures import ThreadPoolExecutor

import pytest

import ngspice

DECK      = ngspice.ROOT / "benches" / "c2r_hold.sp"
EXTRACTED = ngspice.ROOT / "build" / "extracted" / "vudra_c2r_1.spice"
CORNERS   = ("sf_100C_1v60", "fs_100C_1v60")


def hold_limits():
    """The bounds of the locked rows c2r_hold_high and c2r_hold_low."""
    with open(ngspice.LIMITS, "rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle)["spec"]}
    return rows["c2r_hold_high"]["min"], rows["c2r_hold_low"]["max"]


def worst(figures):
    """Lowest high level and highest low level over the windows."""
    highs = [value for name, value in figures if name == "high_min_frac"]
    lows  = [value for name, value in figures if name == "low_max_frac"]
    if not highs or not lows:
        raise ngspice.SpiceError(f"the hold bench printed {len(highs)} high and {len(lows)} low figures")
    return min(highs), max(lows)


def misses(figures, high_min, low_max):
    high, low = worst(figures)
    return [text for text, bad in ((f"high level {high:.4f} of vdd under {high_min}", high < high_min),
                                   (f"low level {low:.4f} of vdd over {low_max}", low > low_max)) if bad]


def deck(corner, netlist=EXTRACTED):
    if not netlist.is_file():
        raise ngspice.SpiceError(f"{netlist} is missing; run make extract first")
    title, _, body = DECK.read_text().partition("\n")
    return f"{title}\n{ngspice.header(corner)}.include {netlist}\n{body}"


# ----------------------------------------------------------------------------
# skewed corners
# ----------------------------------------------------------------------------

def test_hold_at_skewed_corners(tmp_path):
    """The locked rows run at tt and ss only, where the drawn cell without its
    keeper still holds by junction leakage. At sf and fs it does not."""
    high_min, low_max = hold_limits()
    texts = {corner: deck(corner) for corner in CORNERS}
    with ThreadPoolExecutor(max_workers=2) as pool:
        logs = {corner: pool.submit(ngspice.run, tmp_path / corner, text) for corner, text in texts.items()}
        found = {corner: [(name, value) for name, value in ngspice.figures(log.result())
                          if name in ("high_min_frac", "low_max_frac")] for corner, log in logs.items()}
    failed = []
    for corner, figures in found.items():
        high, low = worst(figures)
        print(f"{corner}: lowest high level {high:.4f} of vdd, highest low level {low:.4f} of vdd")
        failed += [f"{corner}: {text}" for text in misses(figures, high_min, low_max)]
    assert not failed, "vudra_c2r_1 loses its hold at a skewed corner: " + "; ".join(failed)


# ----------------------------------------------------------------------------
# judging
# ----------------------------------------------------------------------------

def test_level_just_past_each_limit():
    assert misses([("high_min_frac", 0.8999), ("low_max_frac", 0.05)], 0.9, 0.1)
    assert misses([("high_min_frac", 0.95), ("low_max_frac", 0.1001)], 0.9, 0.1)
    assert not misses([("high_min_frac", 0.9), ("low_max_frac", 0.1)], 0.9, 0.1)


def test_worst_in_either_order():
    figures = [("high_min_frac", 0.95), ("low_max_frac", 0.02), ("high_min_frac", 0.85), ("low_max_frac", 0.04)]
    assert worst(figures) == (0.85, 0.04)
    assert worst(list(reversed(figures))) == (0.85, 0.04)


def test_missing_window_fails():
    with pytest.raises(ngspice.SpiceError, match="0 low figures"):
        worst([("high_min_frac", 0.95)])


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ngspice.SpiceError, match="absent.spice is missing"):
        deck(CORNERS[0], tmp_path / "absent.spice")
