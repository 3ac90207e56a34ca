# ----------------------------------------------------------------------------
# test_gate.py    netlist, device table and floorplan of the gate builder
# ----------------------------------------------------------------------------

import dataclasses
import re
from pathlib import Path

import pytest

import dualrail
import tables

CASES  = Path(__file__).resolve().parent / "cases" / "gate"
CELL   = "vudra_drprop_1"
FAULTS = "vudra_drprop_1_faults"
INPUTS = ("A_T", "A_F", "B_T", "B_F")
RAILS  = {"P_T": "NP_T", "P_F": "NP_F"}


def outputs(folder, cell=CELL):
    return [folder / "netlist" / f"{cell}.spice", folder / "gds" / f"{cell}.gds",
            folder / "lef" / f"{cell}.lef", folder / "mag" / f"{cell}.mag"]


@pytest.fixture(scope="module")
def generated(run_program, tmp_path_factory):
    folder = tmp_path_factory.mktemp("drprop")
    result = run_program(CELL, "--out", folder)
    assert result.returncode == 0, result.stderr
    return folder


@pytest.fixture(scope="module")
def netlist(generated):
    return dualrail.read_netlist(generated / "netlist" / f"{CELL}.spice")


def replaced(netlist, name, **changes):
    assert name in [device.name for device in netlist.devices], f"{name} is not in the netlist"
    devices = [dataclasses.replace(device, **changes) if device.name == name else device
               for device in netlist.devices]
    return dataclasses.replace(netlist, devices=devices)


# ----------------------------------------------------------------------------
# generated netlist
# ----------------------------------------------------------------------------

def test_structure(netlist):
    assert netlist.cell == CELL
    assert dualrail.check_gate(netlist, INPUTS, RAILS) == []


def test_sizes_listed(netlist):
    assert dualrail.unlisted_sizes(netlist, tables.read_devices()) == []


def test_order_and_orientation(netlist):
    flipped = [dataclasses.replace(device, drain=device.source, source=device.drain)
               for device in reversed(netlist.devices)]
    assert dualrail.check_gate(dataclasses.replace(netlist, devices=flipped), INPUTS, RAILS) == []


# ----------------------------------------------------------------------------
# structure check against faulty netlists
# ----------------------------------------------------------------------------

PULL_UP = "no sky130_fd_pr__pfet_01v8_hvt chain from VPWR to {node} is gated by A_F, A_T, B_F, B_T once each"
FOOT    = "foot KS reaches VGND through nfets gated by A_F, A_T, B_F, not by A_F, A_T, B_F, B_T once each"

# case                     expected problems
FAULTY = {
    "no_hold_spacer":        ["hold-spacer keeper of NP_T: no pfet of L >= 1.000 um gated by P_T from VPWR to NP_T"],
    "single_output_pull_up": ["output stage of P_F: no two pfets gated by NP_F in series from VPWR to P_F",
                              "output stage of P_F: XMPO1_NP_F joins VPWR to P_F in one pfet, not a stack"],
    "pull_up_missing_rail":  ["spacer-sensing pull-up of NP_T: " + PULL_UP.format(node="NP_T") +
                              " (found B_F A_T B_T; P_T)"],
    "pull_up_repeated_rail": ["spacer-sensing pull-up of NP_F: " + PULL_UP.format(node="NP_F") +
                              " (found A_F B_T B_T A_T; P_F)"],
    "pull_up_fifth_pfet":    ["spacer-sensing pull-up of NP_T: " + PULL_UP.format(node="NP_T") +
                              " (found B_F A_T A_F B_T A_T; P_T)"],
    "pull_up_tapped":        ["spacer-sensing pull-up of NP_T: inner net NP_T_U2 of the chain also reaches "
                              "other devices"],
    "foot_missing_rail":     ["hold-valid keeper of NP_T: " + FOOT, "hold-valid keeper of NP_F: " + FOOT],
    "short_hold_valid":      ["hold-valid keeper of NP_F: no nfet of L >= 1.000 um gated by P_F from NP_F to a "
                              "foot net (XMKV_NP_F has L 0.999 um)"],
    "no_output_nfet":        ["output stage of P_T: no nfet gated by NP_T from P_T to VGND"],
}


@pytest.mark.parametrize("case", FAULTY)
def test_faulty_netlist(case):
    netlist = dualrail.read_netlist(CASES / f"{case}.spice")
    assert dualrail.check_gate(netlist, INPUTS, RAILS) == FAULTY[case]


@pytest.mark.parametrize("name, problem", [
    ("XMKV_NP_T", "hold-valid keeper of NP_T: no nfet of L >= 1.000 um gated by P_T from NP_T to a foot net "
                  "(XMKV_NP_T has L 0.999 um)"),
    ("XMKS_NP_F", "hold-spacer keeper of NP_F: no pfet of L >= 1.000 um gated by P_F from VPWR to NP_F "
                  "(XMKS_NP_F has L 0.999 um)"),
])
def test_keeper_just_short(netlist, name, problem):
    assert dualrail.check_gate(replaced(netlist, name, l_nm=999), INPUTS, RAILS) == [problem]


@pytest.mark.parametrize("lengths, problems", [
    ((150, 1000), []),
    ((1000, 150), []),
    ((150, 999), ["hold-spacer keeper of NP_T: no pfet of L >= 1.000 um gated by P_T from VPWR to NP_T "
                  "(XMKS_NP_T has L 0.150 um) (XMKS2_NP_T has L 0.999 um)"]),
    ((999, 150), ["hold-spacer keeper of NP_T: no pfet of L >= 1.000 um gated by P_T from VPWR to NP_T "
                  "(XMKS_NP_T has L 0.999 um) (XMKS2_NP_T has L 0.150 um)"]),
], ids=["short-long", "long-short", "both-short", "both-short-swapped"])
def test_parallel_keepers(netlist, lengths, problems):
    first = replaced(netlist, "XMKS_NP_T", l_nm=lengths[0])
    (keeper,) = [device for device in first.devices if device.name == "XMKS_NP_T"]
    second = dataclasses.replace(keeper, name="XMKS2_NP_T", l_nm=lengths[1])
    split = dataclasses.replace(first, devices=[*first.devices, second])
    assert dualrail.check_gate(split, INPUTS, RAILS) == problems


def test_rail_not_a_port(netlist):
    problems = dualrail.check_gate(netlist, INPUTS, {"P_X": "NP_T"})
    assert problems[0] == "P_X is no port of vudra_drprop_1"


@pytest.mark.parametrize("inputs, rails, message", [
    ((), RAILS, "must be given, each once"),
    (("A_T", "A_T", "B_T", "B_F"), RAILS, "must be given, each once"),
    (INPUTS, {}, "no output rails given"),
    (INPUTS, {"P_T": "NP_T", "P_F": "NP_T"}, "output rails share a node"),
], ids=["no-inputs", "repeated-input", "no-rails", "shared-node"])
def test_check_arguments(netlist, inputs, rails, message):
    with pytest.raises(ValueError, match=message):
        dualrail.check_gate(netlist, inputs, rails)


# ----------------------------------------------------------------------------
# size check
# ----------------------------------------------------------------------------

def test_size_just_off_table(netlist):
    wider = replaced(netlist, "XMNO_NP_F", w_nm=421)
    assert dualrail.unlisted_sizes(wider, tables.read_devices()) == [
        "XMNO_NP_F sky130_fd_pr__nfet_01v8 W 0.421 L 0.150 um"]


def test_size_empty_table(netlist):
    with pytest.raises(ValueError, match="device table is empty"):
        dualrail.unlisted_sizes(netlist, [])


# ----------------------------------------------------------------------------
# netlist reader
# ----------------------------------------------------------------------------

DEVICE = "XM1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.150"


def test_garbled_case():
    with pytest.raises(dualrail.NetlistError, match=r"^garbled_width.spice line 22: w=0.42O is not a positive size"):
        dualrail.read_netlist(CASES / "garbled_width.spice")


@pytest.mark.parametrize("body, message", [
    (DEVICE.replace(" l=0.150", ""),          "line 3: XM1 has no l="),
    (DEVICE.replace("VNB ", ""),              "line 3: expected name, drain, gate, source, body, model"),
    (DEVICE.replace("w=0.420", "w=0.4205"),   "line 3: w=0.4205 is not a whole nanometre"),
    (DEVICE.replace("w=0.420", "w=-0.42"),    "line 3: w=-0.42 is not a positive size"),
    (DEVICE.replace("nfet_01v8", "res_generic_po"), "line 3: 'sky130_fd_pr__res_generic_po' is not a transistor"),
    (DEVICE + "\n" + DEVICE,                  "line 4: device XM1 given twice"),
    ("R1 Y A 1k",                             "line 3: cannot read 'R1 Y A 1k'"),
    ("",                                      "gate holds no devices"),
], ids=["no-length", "columns", "fraction", "negative", "resistor", "twice", "resistor-line", "empty"])
def test_garbled_line(tmp_path, body, message):
    path = tmp_path / "garbled.spice"
    path.write_text(f"* garbled\n.SUBCKT gate A Y VGND VNB\n{body}\n.ENDS gate\n")
    with pytest.raises(dualrail.NetlistError, match=re.escape(message)):
        dualrail.read_netlist(path)


@pytest.mark.parametrize("text, message", [
    (f"* no subcircuit\n{DEVICE}\n",                                 "line 2: device outside a .SUBCKT"),
    (f"* open\n.SUBCKT gate A Y\n{DEVICE}\n",                        "gate has no .ENDS"),
    (f"* other\n.SUBCKT gate A Y\n{DEVICE}\n.ENDS other\n",          "line 4: .ENDS other closes gate"),
    (f"* after\n.SUBCKT gate A Y\n{DEVICE}\n.ENDS gate\n{DEVICE}\n", "line 5: 'XM1"),
    ("* nothing\n",                                                  "no .SUBCKT"),
], ids=["outside", "open", "other-ends", "after-ends", "nothing"])
def test_garbled_subcircuit(tmp_path, text, message):
    path = tmp_path / "garbled.spice"
    path.write_text(text)
    with pytest.raises(dualrail.NetlistError, match=re.escape(message)):
        dualrail.read_netlist(path)


def test_continued_line(tmp_path):
    path = tmp_path / "continued.spice"
    path.write_text("* continued\n.SUBCKT gate A\n+ Y VGND VNB\nXM1 Y A VGND VNB\n"
                    "+ sky130_fd_pr__nfet_01v8 w=0.420 l=0.150\n.ENDS gate\n")
    netlist = dualrail.read_netlist(path)
    assert netlist.ports == ["A", "Y", "VGND", "VNB"]
    assert netlist.devices == [dualrail.Device("XM1", "Y", "A", "VGND", "VNB", "sky130_fd_pr__nfet_01v8", 420, 150)]


def test_missing_netlist(tmp_path):
    with pytest.raises(FileNotFoundError, match="absent.spice"):
        dualrail.read_netlist(tmp_path / "absent.spice")


# ----------------------------------------------------------------------------
# device table given to the generator
# ----------------------------------------------------------------------------

def table_without(model, w_um, l_um):
    lines = tables.DEVICES.read_text().splitlines(keepends=True)
    kept = [line for line in lines
            if line.split()[:3] != [model, f"{w_um:.2f}", f"{l_um:.2f}"]]
    assert len(kept) == len(lines) - 1, f"{model} W {w_um} L {l_um} is not one row of {tables.DEVICES}"
    return "".join(kept)


@pytest.mark.parametrize("model, w_um, l_um, device", [
    ("sky130_fd_pr__pfet_01v8_hvt", 0.55, 0.15, "MPU_NP_T_1"),
    ("sky130_fd_pr__nfet_01v8",     0.42, 1.00, "MKV_NP_T"),
    ("sky130_fd_pr__pfet_01v8_hvt", 0.42, 1.00, "MKS_NP_T"),
    ("sky130_fd_pr__pfet_01v8_hvt", 1.10, 0.15, "MPO1_NP_T"),
    ("sky130_fd_pr__nfet_01v8",     0.42, 0.15, "MNO_NP_T"),
])
def test_size_not_in_table(run_program, tmp_path, model, w_um, l_um, device):
    table = tmp_path / "cut.devices"
    table.write_text(table_without(model, w_um, l_um))
    result = run_program(CELL, "--out", tmp_path / "out", "--devices", table)
    assert result.returncode == 1
    assert result.stderr == (f"{CELL}: error: {CELL} device {device}: {model} W {w_um:.3f} L {l_um:.3f} um "
                             f"is not in {table}\n")
    assert not any(path.exists() for path in outputs(tmp_path / "out"))


def test_table_copy(run_program, generated, tmp_path):
    table = tmp_path / "copy.devices"
    table.write_text(table_without("sky130_fd_pr__special_nfet_01v8", 0.36, 0.15))
    result = run_program(CELL, "--out", tmp_path, "--devices", table)
    assert result.returncode == 0, result.stderr
    for ours, theirs in zip(outputs(tmp_path), outputs(generated)):
        assert ours.read_bytes() == theirs.read_bytes(), f"{ours.name} changed with an unused row removed"


# ----------------------------------------------------------------------------
# pull-up width of each gate
# ----------------------------------------------------------------------------

CARRY      = "vudra_drcarry_1"
CARRY_ROW  = ("sky130_fd_pr__pfet_01v8_hvt", 1.00, 0.15)


def pull_up_widths(folder, cell):
    netlist = dualrail.read_netlist(folder / "netlist" / f"{cell}.spice")
    return sorted(device.w_nm for device in netlist.devices if device.name.startswith("XMPU_"))


def test_pull_up_widths(run_program, generated, tmp_path):
    result = run_program(CARRY, "--out", tmp_path)
    assert result.returncode == 0, result.stderr
    assert pull_up_widths(tmp_path, CARRY) == [1000] * 8
    assert pull_up_widths(generated, CELL) == [550] * 8


def test_carry_row_not_in_table(run_program, tmp_path):
    table = tmp_path / "cut.devices"
    table.write_text(table_without(*CARRY_ROW))
    result = run_program(CARRY, "--out", tmp_path / "out", "--devices", table)
    assert result.returncode == 1
    assert result.stderr == (f"{CARRY}: error: {CARRY} device MPU_NCO_T_1: sky130_fd_pr__pfet_01v8_hvt "
                             f"W 1.000 L 0.150 um is not in {table}\n")
    assert not any(path.exists() for path in outputs(tmp_path / "out", CARRY))


def test_carry_row_unused_by_drprop(run_program, generated, tmp_path):
    table = tmp_path / "cut.devices"
    table.write_text(table_without(*CARRY_ROW))
    result = run_program(CELL, "--out", tmp_path, "--devices", table)
    assert result.returncode == 0, result.stderr
    for ours, theirs in zip(outputs(tmp_path), outputs(generated)):
        assert ours.read_bytes() == theirs.read_bytes(), f"{ours.name} changed without the carry row"


@pytest.mark.parametrize("row, message", [
    ("sky130_fd_pr__nfet_01v8  0.42  wide  hold-valid keeper", "line {line}: 'wide' is not a number"),
    ("sky130_fd_pr__nfet_01v8  0.42  1.00",                    "line {line}: expected model, width, length and use"),
    ("nfet_01v8  0.42  1.00  hold-valid keeper",               "line {line}: 'nfet_01v8' is not a device of the kit"),
], ids=["number", "columns", "model"])
def test_table_garbled(run_program, tmp_path, row, message):
    lines = tables.DEVICES.read_text().splitlines()
    (line,) = [number for number, text in enumerate(lines, 1) if "hold-valid keeper" in text]
    lines[line - 1] = row
    table = tmp_path / "garbled.devices"
    table.write_text("\n".join(lines) + "\n")
    result = run_program(CELL, "--out", tmp_path / "out", "--devices", table)
    assert result.returncode == 1
    assert result.stderr == f"{CELL}: error: {table} {message.format(line=line)}\n"
    assert not any(path.exists() for path in outputs(tmp_path / "out"))


@pytest.mark.parametrize("text, message", [
    (None,                  "cannot read table {table}"),
    ("# model  w  l  use\n", "table {table} has no entries"),
], ids=["absent", "empty"])
def test_table_unreadable(run_program, tmp_path, text, message):
    table = tmp_path / "table.devices"
    if text is not None:
        table.write_text(text)
    result = run_program(CELL, "--out", tmp_path / "out", "--devices", table)
    assert result.returncode == 1
    assert result.stderr == f"{CELL}: error: {message.format(table=table)}\n"


# ----------------------------------------------------------------------------
# floorplan against the netlist
# ----------------------------------------------------------------------------

def test_floorplan_unchanged(run_program, generated, tmp_path):
    result = run_program(FAULTS, "--fault", "none", "--out", tmp_path)
    assert result.returncode == 0, result.stderr
    for ours, theirs in zip(outputs(tmp_path), outputs(generated)):
        assert ours.read_bytes() == theirs.read_bytes(), f"{ours.name} differs from {CELL}"


@pytest.mark.parametrize("fault, message", [
    ("unplaced",   "device MKF_B_F is not placed"),
    ("swapped",    "p gate A_T at track 8 between NP_T_U3 and NP_T_U2 is no device of the netlist"),
    ("duplicated", "n gate A_T at track 18 between KS and VGND is no device of the netlist"),
    ("crowded",    "wires still clash after 200 rounds of routing"),
])
def test_floorplan_refused(run_program, tmp_path, fault, message):
    result = run_program(FAULTS, "--fault", fault, "--out", tmp_path)
    assert result.returncode == 1
    assert result.stderr == f"{FAULTS}: error: {CELL} floorplan: {message}\n"
    assert not (tmp_path / "gds" / f"{CELL}.gds").exists()


@pytest.mark.parametrize("arguments, message", [
    (("--fault", "shorted"), "unknown fault 'shorted', expected one of none, unplaced, swapped, duplicated, crowded"),
    ((),                   "option --fault is required, one of none, unplaced, swapped, duplicated, crowded"),
    (("--fault",),         "option --fault needs a value"),
], ids=["unknown", "absent", "no-value"])
def test_fault_option(run_program, tmp_path, arguments, message):
    result = run_program(FAULTS, "--out", tmp_path, *arguments)
    assert result.returncode == 1
    assert result.stderr == f"{FAULTS}: error: {message}\n"
    assert not (tmp_path / "gds").exists()
