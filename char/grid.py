# ----------------------------------------------------------------------------
# grid.py    index grid of the timing and energy tables
# ----------------------------------------------------------------------------
from .spice import CharError

# input slew 20-80 % in ns, output load in pF
SLEWS = (0.01, 0.04, 0.12, 0.35, 1.0)
LOADS = (0.0005, 0.002, 0.006, 0.016, 0.04)

# straight ramp: the 20-80 % slew is 0.6 of the full swing time
RAMP_PER_SLEW = 1.0 / 0.6


def check_point(slew, load):
    if not SLEWS[0] <= slew <= SLEWS[-1]:
        raise CharError(f"input slew {slew} ns lies outside the table ({SLEWS[0]} to {SLEWS[-1]} ns)")
    if not LOADS[0] <= load <= LOADS[-1]:
        raise CharError(f"load {load} pF lies outside the table ({LOADS[0]} to {LOADS[-1]} pF)")
    return slew, load


def points():
    return [(i, j, check_point(slew, load)) for i, slew in enumerate(SLEWS) for j, load in enumerate(LOADS)]
