# ----------------------------------------------------------------------------
# test_ngspice.py    model section copy and run checks
# ----------------------------------------------------------------------------

from concurrent.futures import ThreadPoolExecutor

import pytest

import ngspice

DEVICES = """
vd d 0 {vdd}
vg g 0 {vdd}
vb b 0 0
xn d g 0 b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xoff off 0 0 b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
vo off 0 {vdd}
vp p 0 {vdd}
xp 0 0 p p sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.0
.control
op
let on = i(vd)
let off = i(vo)
let long = i(vp)
print on off long
.endc
.end
"""


def test_section_matches_lib_line(tmp_path):
    """The copied section gives the currents of a .lib line, on and off."""
    corner = "ss_100C_1v60"
    values = ngspice.CORNERS[corner]
    rest   = f".temp {values['temp']}\n.param vdd={values['vdd']}\n.option gmin=1e-15\n" + DEVICES
    decks  = {"lib":     f"* lib\n.lib {ngspice.model_library()} {values['process']}\n{rest}",
              "section": f"* section\n{ngspice.model_section(values['process'])}\n{rest}"}
    with ThreadPoolExecutor(max_workers=2) as pool:
        logs = {name: pool.submit(ngspice.run, tmp_path / name, deck) for name, deck in decks.items()}
        found = {name: ngspice.figures(future.result()) for name, future in logs.items()}
    assert len(found["lib"]) == 3
    for (name, by_lib), (_, by_section) in zip(found["lib"], found["section"]):
        assert by_section == pytest.approx(by_lib, rel=1e-9), name


def test_unknown_section():
    with pytest.raises(ngspice.SpiceError, match="no complete section xx"):
        ngspice.model_section("xx")


def test_unknown_corner():
    with pytest.raises(ngspice.SpiceError, match="unknown corner"):
        ngspice.header("ff_n40C_1v95")


def test_failed_run_raises(tmp_path):
    deck = "* broken\nx1 a b nosuchcell\n.control\nop\n.endc\n.end\n"
    with pytest.raises(ngspice.SpiceError):
        ngspice.run(tmp_path, deck)


def test_title_must_be_comment():
    with pytest.raises(ngspice.SpiceError, match="no comment"):
        ngspice.wrap("v1 a 0 1\n.end\n", "tt_025C_1v80", [])
