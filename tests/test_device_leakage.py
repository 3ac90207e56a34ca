# ----------------------------------------------------------------------------
# test_device_leakage.py    device leakage table and a plain operating point
# ----------------------------------------------------------------------------

import math
from concurrent.futures import ThreadPoolExecutor

import pytest

import ngspice
import scripts

ROOT      = ngspice.ROOT
CASES     = ROOT / "tests" / "cases" / "device_leakage"
TABLE     = ROOT / "doc" / "device_leakage.rst"
CORNER    = "tt_025C_1v80"
ENTRY     = ("sky130_fd_pr__pfet_01v8_hvt", 0.42, 0.15)
TOLERANCE = 0.02


tool = scripts.load("tools/device_leakage.py")


def entry_number(devices):
    model, width, length = ENTRY
    found = [number for number, device in enumerate(devices)
             if device["model"] == model
             and math.isclose(device["w_um"], width) and math.isclose(device["l_um"], length)]
    assert len(found) == 1, f"the device table lists {model} {width}/{length} {len(found)} times"
    return found[0]


def table_rows(text):
    lines   = text.splitlines()
    borders = [number for number, line in enumerate(lines) if line.startswith("===") and "  " in line]
    assert len(borders) == 3, f"{TABLE.name} holds no single simple table"
    return [lines[number].split() for number in range(borders[1] + 1, borders[2])]


# ----------------------------------------------------------------------------
# simulation
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def tt_runs(tmp_path_factory):
    folder    = tmp_path_factory.mktemp("device_leakage")
    reference = folder / "reference"
    reference.mkdir()
    (reference / "models.spice").write_text(ngspice.model_section("tt") + "\n")
    devices = tool.read_devices()
    with ThreadPoolExecutor(max_workers=2) as pool:
        table = pool.submit(tool.measure, CORNER, devices, folder / "table")
        plain = pool.submit(ngspice.run, reference, (CASES / "pfet_hvt_tt.sp").read_text())
        return devices, table.result(), plain.result()


def test_entry_matches_plain_op(tt_runs):
    devices, measured, log = tt_runs
    entry = measured[entry_number(devices)]
    (body,)    = ngspice.values(log, "body")
    (channel,) = ngspice.values(log, "channel")
    print(f"body {entry['body']:.4g} / {body:.4g} pA, channel {entry['channel']:.4g} / {channel:.4g} pA")

    # A swap of body and channel must not fall inside the tolerance.
    assert abs(body - channel) > 2 * TOLERANCE * max(abs(body), abs(channel))
    assert entry["body"] == pytest.approx(body, rel=TOLERANCE)
    assert entry["channel"] == pytest.approx(channel, rel=TOLERANCE)


def test_committed_table_is_current(tt_runs):
    devices, measured, _ = tt_runs
    text = TABLE.read_text()
    assert text.startswith(".. Written by tools/device_leakage.py")
    rows = table_rows(text)
    assert [(row[0], float(row[1]), float(row[2])) for row in rows] == \
           [(device["model"], device["w_um"], device["l_um"]) for device in devices], \
           f"{TABLE.name} does not list the device table; run make device-leakage"
    for row, fresh in zip(rows, measured):
        assert float(row[3]) == pytest.approx(fresh["body"], rel=TOLERANCE), row
        assert float(row[4]) == pytest.approx(fresh["channel"], rel=TOLERANCE), row


def test_ngspice_error_fails(tmp_path):
    devices = tool.read_devices(CASES / "unknown_model.devices")
    with pytest.raises(ngspice.SpiceError, match="unknown subckt"):
        tool.measure(CORNER, devices, tmp_path)


# ----------------------------------------------------------------------------
# inputs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case, message", [
    ("garbled",   "garbled.devices line 4: 'wide' is not a number"),
    ("not_a_fet", "sky130_fd_pr__res_generic_po is neither an nfet nor a pfet"),
    ("empty",     "empty.devices lists no devices"),
    ("absent",    "absent.devices is missing"),
])
def test_bad_device_table(case, message, tmp_path, capsys):
    out = tmp_path / "table.rst"
    assert tool.main(["--devices", str(CASES / f"{case}.devices"), "--runs", str(tmp_path),
                      "--out", str(out)]) == 1
    assert message in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("case, message", [
    ("no_corners", "no_corners.toml has no named [[corner]] tables"),
    ("broken",     "broken.toml: "),
    ("absent",     "absent.toml is missing"),
])
def test_bad_limits(case, message):
    with pytest.raises(tool.LeakageError, match=message.replace("[", r"\[")):
        tool.read_corners(CASES / f"{case}.toml")


def test_unknown_kit(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("PDK", "nokit")
    assert tool.main(["--runs", str(tmp_path)]) == 1
    assert "no SPICE models for PDK nokit" in capsys.readouterr().err


def test_missing_ngspice(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(tool.LeakageError, match="cannot start ngspice"):
        tool.measure(CORNER, tool.read_devices()[:1], tmp_path)


# ----------------------------------------------------------------------------
# log parse
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("log, error, message", [
    ("body_0 = 1.5\n",                                  tool.LeakageError,  "no figure channel_0 printed"),
    ("body_0 = 1.5\nchannel_0 = 0.1\nbody_0 = 1.5\n",   tool.LeakageError,  "body_0 printed twice"),
    ("body_0 = 1.5\nchannel_0 = 0.1\nbody_1 = 2.0\n",   tool.LeakageError,  r"unexpected figures \['body_1'\]"),
    ("body_0 = 1.5\nchannel_0 = nan\n",                 ngspice.SpiceError, "channel_0 = nan is not finite"),
    ("body_0 = 1.5\nchannel_0 = 0.1pA\n",               ngspice.SpiceError, "is no number"),
], ids=["missing", "twice", "extra", "nan", "garbled"])
def test_garbled_log(log, error, message):
    with pytest.raises(error, match=message):
        tool.currents(log, 1)


def test_log_keeps_each_device():
    log = "body_0 = 1.5\nchannel_0 = 0.1\nbody_1 = 0.2\nchannel_1 = 3.0\n"
    assert tool.currents(log, 2) == [{"body": 1.5, "channel": 0.1}, {"body": 0.2, "channel": 3.0}]
