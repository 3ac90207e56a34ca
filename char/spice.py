# ----------------------------------------------------------------------------
# spice.py    ngspice runs and extracted netlists
# ----------------------------------------------------------------------------
import math
import os
import re
import subprocess
from pathlib import Path


class CharError(RuntimeError):
    pass


# A held state is bistable, and a plain operating point of a deck with several
# of them can settle in the wrong one (a held-high vudra_c2r_1 settled low at
# ss). A hint resistor from each held output to the rail it is held at, from
# the instance's own supply or from ground, removes the other solution and
# leaves the supply current of the held state as it is. A hint carrying more
# than HINT_MAX_AMPS means the cell cannot hold the state.
HINT_OHMS     = "1k"
HINT_MAX_AMPS = 1e-9


def models_path():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    kit = os.environ.get("PDK", "sky130A")
    path = root / kit / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise CharError(f"no SPICE models for PDK {kit} at {path}")
    return path


def model_section(process):
    """The lines of one section of the combined library, with absolute include paths.

    A .lib line makes ngspice read every section of the combined library, about
    6 s a process, against 0.3 s for the includes of the one section."""
    path = models_path()
    lines, inside = [], False
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".lib" and words[1:] == [process]:
            inside = True
        elif keyword == ".endl" and inside:
            return "\n".join(lines)
        elif inside and keyword == ".param":
            lines.append(line.strip())
        elif inside and keyword == ".include" and len(words) == 2:
            included = path.parent / words[1].strip("'\"")
            lines.append(f".include {included.resolve()}")
        elif inside:
            raise CharError(f"{path.name} section {process}: cannot copy '{line.strip()}'")
    raise CharError(f"{path.name} has no complete section {process}")


def read_subckt(netlist, cell):
    path = Path(netlist)
    if not path.is_file():
        raise CharError(f"extracted netlist {path} is missing; run signoff extract first")
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise CharError(f"{path} holds no subcircuit {cell}")


# ngspice prints 'name = value' for each echo line of the decks
VALUE = re.compile(r"^@(\w+)\s*=\s*(\S+)\s*$")
FAILURES = ("fatal", "error", "could not find a valid modelname", "failed", "no such vector")


def run(deck_text, folder, name):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                            text=True, env=environment)
    log = result.stdout + result.stderr
    (folder / f"{name}.out").write_text(log)
    for line in log.splitlines():
        lower = line.lower()
        if any(word in lower for word in FAILURES) and not lower.startswith("@"):
            raise CharError(f"ngspice run {deck}: {line.strip()}")
    if result.returncode != 0:
        raise CharError(f"ngspice run {deck} exited with {result.returncode}")

    values = {}
    for line in log.splitlines():
        match = VALUE.match(line.strip())
        if not match:
            continue
        try:
            number = float(match.group(2))
        except ValueError:
            raise CharError(f"ngspice run {deck}: {match.group(1)} = {match.group(2)} is no number")
        if not math.isfinite(number):
            raise CharError(f"ngspice run {deck}: {match.group(1)} is not finite")
        values[match.group(1)] = number
    return values
