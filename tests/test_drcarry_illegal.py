# ----------------------------------------------------------------------------
# test_drcarry_illegal.py    the carry gate and its model with both CI rails high
# ----------------------------------------------------------------------------

# Each walk starts in spacer, brings P_T up with one A rail, then one CI rail,
# and then the other CI rail as well, as a faulty driver upstream would leave
# it. P_T with both CI rails pulls both internal nodes down, so the extracted
# cell drives both CO rails high, and the Verilog model must give x there
# rather than a clean carry.

import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

import ngspice

ROOT      = ngspice.ROOT
CELL      = "vudra_drcarry_1"
EXTRACTED = ROOT / "build" / "extracted" / f"{CELL}.spice"
MODEL     = ROOT / "cells" / CELL / f"{CELL}.v"
CORNERS   = ("tt_025C_1v80", "ss_100C_1v60")
RAILS     = ("A_T", "A_F", "CI_T", "CI_F", "P_T", "P_F")
SUPPLIES  = {"VGND": "vgnd", "VNB": "vgnd", "VPB": "vpwr", "VPWR": "vpwr"}

LOAD   = "6f"
EDGE   = 0.2       # ns, 20 to 80 %
SPAN   = 4.0       # ns between steps
BEFORE = 0.1       # ns before the next step at which the outputs are read
LOW    = 0.1       # share of vdd
HIGH   = 0.9

# rails raised at each step, and the CO rails the cell gives after it
WALKS = {
    "ci_t_first": [((), (0, 0)), (("P_T", "A_T"), (0, 0)), (("CI_T",), (1, 0)), (("CI_F",), (1, 1))],
    "ci_f_first": [((), (0, 0)), (("P_T", "A_F"), (0, 0)), (("CI_F",), (0, 1)), (("CI_T",), (1, 1))],
}


class WalkError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# walks
# ----------------------------------------------------------------------------

def raised(walk):
    """Time in ns at which each rail rises, None for a rail that stays low."""
    times = dict.fromkeys(RAILS)
    for step, (rails, _) in enumerate(walk):
        for rail in rails:
            times[rail] = step * SPAN
    return times


def vectors(walk):
    """Rail levels after each step."""
    levels, found = dict.fromkeys(RAILS, 0), []
    for rails, _ in walk:
        levels.update(dict.fromkeys(rails, 1))
        found.append(dict(levels))
    return found


def ports(netlist):
    match = re.search(rf"^\.subckt\s+{CELL}\s+(.*)$", netlist.read_text(), re.MULTILINE | re.IGNORECASE)
    if not match:
        raise WalkError(f"{netlist} has no .subckt line of {CELL}")
    names = match.group(1).split()
    if sorted(names) != sorted(RAILS + ("CO_T", "CO_F") + tuple(SUPPLIES)):
        raise WalkError(f"ports {names} of {netlist} are not the carry gate's")
    return names


def deck(walk, corner, netlist=EXTRACTED):
    """The walk on the cell from one netlist, read shortly before each next step."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise WalkError(f"netlist {netlist} is missing")
    ramp = EDGE / 0.6
    lines = [f"* {CELL} walk into both CI rails high", ngspice.header(corner) + f".include {netlist}",
             "vpwr vpwr 0 {vdd}", "vgnd vgnd 0 0"]
    for rail, time in raised(walk).items():
        wave = "0" if time is None else f"pwl(0 0 {time}n 0 {time + ramp:.4f}n {{vdd}})"
        lines.append(f"v{rail.lower()} {rail.lower()} 0 {wave}")
    lines.append("xcell " + " ".join(SUPPLIES.get(name, name.lower()) for name in ports(netlist)) + f" {CELL}")
    lines += [f"cco_t co_t 0 {LOAD}", f"cco_f co_f 0 {LOAD}", f".tran 5p {len(walk) * SPAN}n 0 5p"]
    for step in range(len(walk)):
        at = (step + 1) * SPAN - BEFORE
        lines += [f".meas tran co_t_{step} find v(co_t) at={at}n", f".meas tran co_f_{step} find v(co_f) at={at}n"]
    return "\n".join(lines + [".end", ""])


def levels(log, walk):
    """CO_T and CO_F in volts after each step, from the bench's figures."""
    found = dict(ngspice.figures(log))
    names = [f"co_{rail}_{step}" for step in range(len(walk)) for rail in "tf"]
    missing = [name for name in names if name not in found]
    if missing:
        raise WalkError(f"the walk printed no {', '.join(missing)}")
    return [(found[f"co_t_{step}"], found[f"co_f_{step}"]) for step in range(len(walk))]


def misses(walk, volts, vdd):
    """Each step at which a CO rail is not at the level that the walk gives."""
    failed = []
    for step, ((_, expected), measured) in enumerate(zip(walk, volts)):
        for rail, level, volt in zip(("CO_T", "CO_F"), expected, measured):
            held = volt > HIGH * vdd if level else volt < LOW * vdd
            if not held:
                bound = f"above {HIGH}" if level else f"below {LOW}"
                failed.append(f"step {step}: {rail} at {volt / vdd:.4f} of vdd, not {bound}")
    if len(volts) != len(walk):
        failed.append(f"{len(volts)} steps read against {len(walk)} in the walk")
    return failed


# ----------------------------------------------------------------------------
# Verilog model
# ----------------------------------------------------------------------------

def bench(walks):
    """An Icarus bench that runs every walk and prints CO after each step."""
    lines = ["`timescale 1ns / 1ps", "module walk_bench;", f"    reg  {', '.join(RAILS)};", "    wire CO_T, CO_F;",
             f"    {CELL} dut (" + ", ".join(f".{pin}({pin})" for pin in RAILS + ("CO_T", "CO_F")) + ");",
             "    initial begin"]
    for name, walk in walks.items():
        for step, vector in enumerate(vectors(walk)):
            lines.append("        {" + ", ".join(RAILS) + "} = 6'b" + "".join(str(vector[rail]) for rail in RAILS) + ";")
            lines.append(f'        #{SPAN} $display("step {name} {step} %b %b", CO_T, CO_F);')
    return "\n".join(lines + ["        $finish;", "    end", "endmodule", ""])


def icarus(folder, walks, model=MODEL):
    """CO_T and CO_F of the model after each step of each walk, as printed."""
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise WalkError(f"{tool} is not on PATH")
    if not Path(model).is_file():
        raise WalkError(f"model {model} is missing")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "walk_bench.v").write_text(bench(walks))
    build = subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(folder / "walk_bench"),
                            str(folder / "walk_bench.v"), str(model)],
                           capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if build.returncode != 0 or build.stderr.strip():
        raise WalkError(f"iverilog: {build.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", str(folder / "walk_bench")], capture_output=True, text=True,
                         stdin=subprocess.DEVNULL)
    if run.returncode != 0:
        raise WalkError(f"vvp exit {run.returncode}: {run.stderr.strip()}")
    found = {name: [] for name in walks}
    for line in run.stdout.splitlines():
        if line.startswith("step "):
            _, name, step, co_t, co_f = line.split()
            found[name].append((co_t, co_f))
    short = [name for name, walk in walks.items() if len(found[name]) != len(walk)]
    if short:
        raise WalkError(f"the bench printed too few steps of {', '.join(short)}: {run.stdout}")
    return found


# ----------------------------------------------------------------------------
# runs
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def cell_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("drcarry_illegal")
    jobs = [(name, corner) for name in WALKS for corner in CORNERS]
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {job: pool.submit(ngspice.run, folder / "_".join(job), deck(WALKS[job[0]], job[1]))
                   for job in jobs}
        return {job: levels(future.result(), WALKS[job[0]]) for job, future in futures.items()}


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name", WALKS)
def test_extracted_cell_drives_both_rails(cell_runs, name, corner):
    vdd = ngspice.CORNERS[corner]["vdd"]
    volts = cell_runs[(name, corner)]
    print(f"\n{CELL} {name} at {corner}: " + ", ".join(f"{t / vdd:.3f} {f / vdd:.3f}" for t, f in volts))
    assert not misses(WALKS[name], volts, vdd), "; ".join(misses(WALKS[name], volts, vdd))


def test_model_gives_x_with_both_rails_high(tmp_path):
    found = icarus(tmp_path, WALKS)
    for name, walk in WALKS.items():
        expected = [tuple(str(level) for level in rails) for _, rails in walk[:-1]] + [("x", "x")]
        assert found[name] == expected, f"{name}: model gives {found[name]}, the cell {[rails for _, rails in walk]}"


# ----------------------------------------------------------------------------
# judging and refusals
# ----------------------------------------------------------------------------

WALK = WALKS["ci_t_first"]
GOOD = [(0.0, 0.0), (0.0, 0.0), (1.8, 0.0), (1.8, 1.8)]


@pytest.mark.parametrize("step, rail, volts, caught", [
    (3, 1, 1.6201, False), (3, 1, 1.6199, True),
    (2, 1, 0.1799, False), (2, 1, 0.1801, True),
], ids=["high_inside", "high_past", "low_inside", "low_past"])
def test_level_limits(step, rail, volts, caught):
    changed = [list(pair) for pair in GOOD]
    changed[step][rail] = volts
    failed = misses(WALK, [tuple(pair) for pair in changed], 1.8)
    assert bool(failed) is caught, failed


def test_short_reading_caught():
    assert misses(WALK, GOOD[:3], 1.8) == ["3 steps read against 4 in the walk"]


def test_deck_follows_the_walk():
    text = deck(WALK, "tt_025C_1v80")
    assert "va_t a_t 0 pwl(0 0 4.0n 0 4.3333n {vdd})" in text
    assert "vci_f ci_f 0 pwl(0 0 12.0n 0 12.3333n {vdd})" in text
    assert "va_f a_f 0 0" in text and "vp_f p_f 0 0" in text
    assert "xcell a_f a_t ci_f ci_t p_f p_t vgnd vgnd vpwr vpwr co_f co_t vudra_drcarry_1" in text
    assert ".meas tran co_f_3 find v(co_f) at=15.9n" in text


def test_missing_figure_refused():
    log = "co_t_0 = 0\nco_f_0 = 0\nco_t_1 = 0\nco_f_1 = 0\nco_t_2 = 1.8\nco_f_2 = 0\nco_t_3 = 1.8\n"
    with pytest.raises(WalkError, match="printed no co_f_3"):
        levels(log, WALK)


def test_garbled_figure_refused():
    with pytest.raises(ngspice.SpiceError, match="no number"):
        levels("co_t_0 = high\n", WALK)


def test_missing_netlist_refused(tmp_path):
    with pytest.raises(WalkError, match="is missing"):
        deck(WALK, "tt_025C_1v80", tmp_path / "absent.spice")


@pytest.mark.parametrize("line", [
    "A B Y VGND VNB VPB VPWR",
    "A_F A_T CI_F CI_T P_F P_T VGND VNB VPB VPWR CO_F A_T",
], ids=["foreign", "co_t_missing"])
def test_foreign_ports_refused(line, tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text(f".subckt {CELL} {line}\n.ends\n")
    with pytest.raises(WalkError, match="are not the carry gate's"):
        deck(WALK, "tt_025C_1v80", netlist)


def test_missing_model_refused(tmp_path):
    with pytest.raises(WalkError, match="is missing"):
        icarus(tmp_path, WALKS, tmp_path / "absent.v")
