# ----------------------------------------------------------------------------
# test_drprop_svt.py    an svt pull-up in the drawn propagate gate
# ----------------------------------------------------------------------------

import re

import pytest

import ngspice

ROOT      = ngspice.ROOT
EXTRACTED = ROOT / "build" / "extracted" / "vudra_drprop_1.spice"
CEILING   = 20.0
HVT       = "sky130_fd_pr__pfet_01v8_hvt"
SVT       = "sky130_fd_pr__pfet_01v8"

# ports: A_F A_T B_F B_T VGND VNB VPB VPWR P_F P_T
STATES = {
    "spacer":   ("vgnd vgnd vgnd vgnd", None),
    "b_t_held": ("vgnd vgnd vgnd vhigh", ("pwr", "vgnd")),
}


def exchange(text, gate, node):
    """The netlist with the pull-up pfet on the node gated by one rail made svt."""
    pattern = re.compile(rf"^(X\S+ (?:\S+ {gate} {node}|{node} {gate} \S+) VPB) {HVT}( .*)$", re.MULTILINE)
    found = pattern.findall(text)
    if len(found) != 1:
        raise AssertionError(f"{len(found)} pull-up pfets gated by {gate} on {node} in {EXTRACTED.name}")
    return pattern.sub(rf"\1 {SVT}\2", text)


def deck(netlists):
    lines = ["* drprop svt pull-up", ngspice.header("tt_025C_1v80").rstrip(),
             "vgnd vgnd 0 0", "vhigh vhigh 0 {vdd}", ".csparam supply = {vdd}"]
    for name, text in netlists.items():
        lines.append(text.replace(".subckt vudra_drprop_1 ", f".subckt {name} ").replace(
            ".ends vudra_drprop_1", f".ends {name}"))
        for state, (inputs, held) in STATES.items():
            tag = f"{name}_{state}"
            lines += [f"vpwr_{tag} pwr_{tag} 0 {{vdd}}",
                      f"x{tag} {inputs} vgnd vgnd pwr_{tag} pwr_{tag} {tag}_pf {tag}_pt {name}"]
            if held:
                high, low = held
                lines += [f"r{tag}_pt {tag}_pt pwr_{tag} 1k", f"r{tag}_pf {tag}_pf {low} 1k"]
    lines += [".control", "op"]
    for name in netlists:
        for state in STATES:
            tag = f"{name}_{state}"
            lines += [f"let leak = -supply * i(vpwr_{tag}) * 1e12", f'echo "{tag} = $&leak"']
            if STATES[state][1]:
                lines += [f"let hint = abs(v(pwr_{tag}) - v({tag}_pt)) / 1000 + abs(v({tag}_pf)) / 1000",
                          f'echo "{tag}_hint = $&hint"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    if not EXTRACTED.is_file():
        pytest.fail(f"no extracted netlist at {EXTRACTED}; run make extract", pytrace=False)
    text = EXTRACTED.read_text()
    netlists = {"hvt": text, "svt": exchange(text, "B_T", "np_t")}
    log = ngspice.run(tmp_path_factory.mktemp("svt"), deck(netlists))
    return dict(ngspice.figures(log))


def test_exchange_finds_one_device():
    text = "X1 ut3 B_T np_t VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15\n"
    assert SVT + " w=0.55" in exchange(text, "B_T", "np_t")
    with pytest.raises(AssertionError, match="0 pull-up pfets"):
        exchange(text, "A_T", "np_t")
    with pytest.raises(AssertionError, match="2 pull-up pfets"):
        exchange(text * 2, "B_T", "np_t")


def test_spacer_does_not_show_it(figures):
    assert figures["svt_spacer"] == pytest.approx(figures["hvt_spacer"], rel=0.01)


def test_held_state_holds(figures):
    for name in ("hvt", "svt"):
        assert figures[f"{name}_b_t_held_hint"] < 1e-9, f"{name}: the held state leans on its hints"


def test_held_state_shows_it(figures):
    print(f"B_T high, P_T held: hvt {figures['hvt_b_t_held']:.2f} pW, svt {figures['svt_b_t_held']:.2f} pW")
    assert figures["hvt_b_t_held"] < CEILING < figures["svt_b_t_held"]
