# ----------------------------------------------------------------------------
# test_c2r_hold.py    hold bench against a finely stepped run
# ----------------------------------------------------------------------------

from concurrent.futures import ThreadPoolExecutor

import pytest

import ngspice

DECK      = ngspice.ROOT / "benches" / "c2r_hold.sp"
CORNER    = "ss_100C_1v60"
WINDOWS   = 4
TOLERANCE = 0.002
NAMES     = ["high_min_frac", "low_max_frac", "high_min_frac", "low_max_frac"]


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


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("c2r_hold")
    text   = ngspice.wrap(DECK.read_text(), CORNER, ["vudra_c2r_1"])
    with ThreadPoolExecutor(max_workers=2) as pool:
        coarse = pool.submit(ngspice.run, folder / "coarse", text)
        fine   = pool.submit(ngspice.run, folder / "fine", guided(text))
        return printed(coarse.result()), printed(fine.result())


def test_one_figure_per_window(runs):
    coarse, _ = runs
    assert [name for name, _ in coarse] == NAMES


def differences(coarse, fine, tolerance=TOLERANCE):
    """Windows whose figures differ by more than the tolerance, or do not pair up."""
    if [name for name, _ in coarse] != [name for name, _ in fine]:
        return [("windows", coarse, fine)]
    return [(window, rough, exact) for window, ((_, rough), (_, exact)) in enumerate(zip(coarse, fine), 1)
            if not abs(rough - exact) <= tolerance]


def test_coarse_matches_fine(runs):
    coarse, fine = runs
    for window, ((name, rough), (_, exact)) in enumerate(zip(coarse, fine), 1):
        print(f"window {window} {name}: coarse {rough:.5f}, fine {exact:.5f}")
    assert not differences(coarse, fine)


# ----------------------------------------------------------------------------
# comparison, guide and parse
# ----------------------------------------------------------------------------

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


def test_guide_needs_control():
    with pytest.raises(ValueError, match="no .control"):
        guided("* title\nv1 a 0 1\n.end\n")


def test_garbled_figure():
    with pytest.raises(ngspice.SpiceError, match="no number"):
        printed("high_min_frac = 0.9x5\n")


def test_missing_figure():
    with pytest.raises(ngspice.SpiceError, match="no figure low_max_frac"):
        ngspice.values("high_min_frac = 0.95\n", "low_max_frac")
