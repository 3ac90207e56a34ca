# ----------------------------------------------------------------------------
# ngspice.py    plain ngspice runs of benches and schematics
# ----------------------------------------------------------------------------

import math
import os
import re
import subprocess
import tomllib
from pathlib import Path

from char import spice as char_spice

ROOT     = Path(__file__).resolve().parents[1]
FIGURE   = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")
PROBLEMS = ("error", "fatal", "could not find", "failed", "no such vector",
            "timestep too small", "singular matrix", "unknown subckt")

LIMITS   = ROOT / "signoff" / "vudra_central.limits.toml"


def load_corners():
    """Corners of the locked limits and the skewed corners of the keeper rule."""
    with open(LIMITS, "rb") as handle:
        corners = {corner["name"]: {key: corner[key] for key in ("process", "vdd", "temp")}
                   for corner in tomllib.load(handle)["corner"]}
    for process in ("sf", "fs"):
        corners[f"{process}_100C_1v60"] = {"process": process, "vdd": 1.6, "temp": 100}
    return corners


CORNERS = load_corners()


class SpiceError(RuntimeError):
    pass


def model_library():
    try:
        return char_spice.models_path()
    except char_spice.CharError as error:
        raise SpiceError(str(error))


def model_section(process):
    """The characteriser's copy of one section of the combined library."""
    try:
        return char_spice.model_section(process)
    except char_spice.CharError as error:
        raise SpiceError(str(error))


def schematic(cell):
    path = ROOT / "cells" / cell / f"{cell}.cdl"
    if not path.is_file():
        raise SpiceError(f"no schematic of {cell} at {path}")
    return path


def header(corner, cells=()):
    if corner not in CORNERS:
        raise SpiceError(f"unknown corner {corner}")
    values = CORNERS[corner]
    lines  = [model_section(values["process"]),
              f".temp {values['temp']}",
              f".param vdd={values['vdd']}",
              ".option gmin=1e-15"]
    lines += [f".include {schematic(cell)}" for cell in cells]
    return "\n".join(lines) + "\n"


def wrap(deck, corner, cells):
    """A bench deck as signoff runs it: title line, models and cells, then the body."""
    title, _, body = deck.partition("\n")
    if not title.startswith("*"):
        raise SpiceError(f"deck title line {title!r} is no comment")
    return f"{title}\n{header(corner, cells)}{body}"


# ----------------------------------------------------------------------------
# run and parse
# ----------------------------------------------------------------------------

def run(folder, deck, name="run"):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1")

    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)

    problems = [line.strip() for line in log.splitlines()
                if any(word in line.lower() for word in PROBLEMS)]
    if result.returncode != 0 or problems:
        raise SpiceError(f"ngspice {folder / name}.sp exit {result.returncode}: "
                         + "; ".join(problems[:5]))
    return log


def figures(log):
    """Every 'name = number' line, in order, repeats kept."""
    found = []
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise SpiceError(f"{name} = {text!r} is no number")
        if not math.isfinite(value):
            raise SpiceError(f"{name} = {text} is not finite")
        found.append((name, value))
    return found


def values(log, name):
    found = [value for key, value in figures(log) if key == name]
    if not found:
        raise SpiceError(f"no figure {name} printed")
    return found
