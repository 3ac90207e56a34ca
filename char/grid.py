# ----------------------------------------------------------------------------
# grid.py    index grid of the timing and energy tables
# ----------------------------------------------------------------------------
from .spice import CharError

# input slew 20-80 % in ns, shared by every cell
SLEWS = (0.01, 0.04, 0.12, 0.35, 1.0)

# output load in pF of the library's table template; each cell's description
# gives its own load index, which is written into its tables where it differs
LOADS = (0.0005, 0.002, 0.006, 0.016, 0.04)

# straight ramp: the 20-80 % slew is 0.6 of the full swing time
RAMP_PER_SLEW = 1.0 / 0.6


def check_loads(loads, where):
    """A load index of as many increasing positive loads as the template has."""
    if not isinstance(loads, (list, tuple)) or len(loads) != len(LOADS):
        raise CharError(f"{where}: loads must list {len(LOADS)} loads in pF")
    for load in loads:
        if isinstance(load, bool) or not isinstance(load, (int, float)) or not load > 0:
            raise CharError(f"{where}: load {load!r} is not a positive number of pF")
    if any(later <= earlier for earlier, later in zip(loads, loads[1:])):
        raise CharError(f"{where}: loads {list(loads)} do not increase")
    return tuple(float(load) for load in loads)


def check_point(slew, load, loads=LOADS):
    if not SLEWS[0] <= slew <= SLEWS[-1]:
        raise CharError(f"input slew {slew} ns lies outside the table ({SLEWS[0]} to {SLEWS[-1]} ns)")
    if not loads[0] <= load <= loads[-1]:
        raise CharError(f"load {load} pF lies outside the table ({loads[0]} to {loads[-1]} pF)")
    return slew, load


def points(loads=LOADS):
    return [(i, j, check_point(slew, load, loads)) for i, slew in enumerate(SLEWS) for j, load in enumerate(loads)]
