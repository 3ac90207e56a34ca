# ----------------------------------------------------------------------------
# test_devices.py    operating point of every device-table entry
# ----------------------------------------------------------------------------

import math
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

import ngspice
import tables

LIMITS       = Path(__file__).resolve().parents[1] / "signoff" / "vudra_central.limits.toml"
PROBLEMS     = ("Fatal", "Error", "could not find a valid modelname")
ON_OFF_RATIO = 1e3
CURRENT      = re.compile(r"^id (\d+) (on|off) (\S+)\s*$", re.MULTILINE)


# ----------------------------------------------------------------------------
# kit and corners
# ----------------------------------------------------------------------------

def load_corners():
    with open(LIMITS, "rb") as handle:
        return tomllib.load(handle)["corner"]


CORNERS = load_corners()


def polarity(model):
    if "nfet" in model:
        return 1
    if "pfet" in model:
        return -1
    raise ValueError(f"{model} is neither an nfet nor a pfet")


# ----------------------------------------------------------------------------
# deck, run and parse
# ----------------------------------------------------------------------------

def device_deck(corner, devices):
    vdd   = corner["vdd"]
    lines = [f"* device operating points at {corner['name']}",
             ngspice.model_section(corner["process"]),
             ".option gmin=1e-15",
             f".temp {corner['temp']}"]
    probes = []

    # Every device sits in its own circuit and reports the current into its drain.
    for k, device in enumerate(devices):
        size = f"{device['model']} w={device['w_um']:g} l={device['l_um']:g}"
        for state in ("on", "off"):
            n = f"{k}{state}"
            if polarity(device["model"]) > 0:
                gate = vdd if state == "on" else 0
                lines += [f"vd{n} d{n} 0 {vdd}",
                          f"vg{n} g{n} 0 {gate}",
                          f"x{n} d{n} g{n} 0 0 {size}"]
            else:
                gate = 0 if state == "on" else vdd
                lines += [f"vs{n} s{n} 0 {vdd}",
                          f"vd{n} d{n} 0 0",
                          f"vg{n} g{n} 0 {gate}",
                          f"x{n} d{n} g{n} s{n} s{n} {size}"]
            probes.append(f"echo id {k} {state} $&i(vd{n})")

    lines += [".control", "set num_threads=1", "op", *probes, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(runs):
    started = []
    for folder, deck in runs:
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "deck.sp").write_text(deck)
        log = open(folder / "ngspice.log", "w")
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder,
                                   stdout=log, stderr=subprocess.STDOUT)
        started.append((folder, log, process))

    results = []
    for folder, log, process in started:
        process.wait()
        log.close()
        results.append((process.returncode, (folder / "ngspice.log").read_text()))
    return results


def drain_currents(text):
    # ngspice counts a source current into its positive terminal, which is the drain here.
    return {(int(k), state): -float(value) for k, state, value in CURRENT.findall(text)}


def assert_clean(returncode, text):
    problems = [line for line in text.splitlines() if any(word in line for word in PROBLEMS)]
    assert returncode == 0 and not problems, f"ngspice exit {returncode}:\n" + "\n".join(problems)


def assert_device(k, device, currents):
    label = f"{device['model']} W {device['w_um']:g} / L {device['l_um']:g} um"
    on, off = currents.get((k, "on")), currents.get((k, "off"))
    assert on is not None and off is not None, f"{label}: drain current not parsed"
    assert math.isfinite(on) and math.isfinite(off), f"{label}: on {on}, off {off}"
    sign = polarity(device["model"])
    assert sign * on > 0 and sign * off > 0, f"{label}: wrong sign, on {on}, off {off}"
    assert abs(on) > ON_OFF_RATIO * abs(off), f"{label}: on {on} not far above off {off}"


# ----------------------------------------------------------------------------
# device table
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("corner", CORNERS, ids=[corner["name"] for corner in CORNERS])
def test_device_table(corner, tmp_path):
    devices = tables.read_devices()
    assert devices, "device table is empty"
    ((returncode, text),) = simulate([(tmp_path, device_deck(corner, devices))])
    assert_clean(returncode, text)
    currents = drain_currents(text)
    for k, device in enumerate(devices):
        assert_device(k, device, currents)


def test_short_hvt_keeper(tmp_path):
    """Design review, finding 2: an hvt keeper of L 0.5 um aborts ngspice at ss."""
    keeper = {"model": "sky130_fd_pr__pfet_01v8_hvt", "w_um": 0.42, "l_um": 0.5}
    listed = [device for device in tables.read_devices()
              if device["model"] == keeper["model"]
              and math.isclose(device["w_um"], keeper["w_um"])
              and math.isclose(device["l_um"], keeper["l_um"])]
    assert not listed, "the device table lists the W 0.42 / L 0.5 um hvt keeper"

    corners = {corner["process"]: corner for corner in CORNERS}
    (ss_code, ss_text), (tt_code, tt_text) = simulate(
        [(tmp_path / process, device_deck(corners[process], [keeper])) for process in ("ss", "tt")])

    assert ss_code != 0, "ngspice ran the short keeper at ss"
    assert "Fatal: Dsub = -0.139631 is negative" in ss_text
    assert not drain_currents(ss_text), "operating point reported after the abort"

    assert_clean(tt_code, tt_text)
    assert_device(0, keeper, drain_currents(tt_text))


def test_unknown_kit(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(ngspice.SpiceError, match="nokit"):
        ngspice.model_library()


# ----------------------------------------------------------------------------
# table reader
# ----------------------------------------------------------------------------

def test_tables_parse():
    assert tables.read_devices()
    assert tables.read_rules()["poly.1a"]["value"] == 0.15


@pytest.mark.parametrize("reader, text, message", [
    (tables.read_devices, "sky130_fd_pr__nfet_01v8  0.42  0.15\n", "line 2: 3 columns"),
    (tables.read_devices, "sky130_fd_pr__nfet_01v8  0.42  wide  keeper\n", "line 2: 'wide'"),
    (tables.read_rules,   "poly.1a  0.15  um  poly width\npoly.1a  0.16  um  again\n", "line 3: rule poly.1a"),
    (tables.read_rules,   "poly.2  nan  um  poly spacing\n", "line 2: 'nan'"),
], ids=["columns", "number", "duplicate", "nan"])
def test_tables_garbled(reader, text, message, tmp_path):
    path = tmp_path / "garbled.table"
    path.write_text("# name  value\n" + text)
    with pytest.raises(ValueError, match=f"garbled.table {re.escape(message)}"):
        reader(path)


def test_tables_missing(tmp_path):
    path = tmp_path / "absent.devices"
    with pytest.raises(FileNotFoundError, match="absent.devices"):
        tables.read_devices(path)
