# ----------------------------------------------------------------------------
# test_block_cdl.py    schematic written from a block's Verilog
# ----------------------------------------------------------------------------
import sys
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import block_cdl  # noqa: E402

CHAIN8 = ROOT / "blocks" / "vudra_chain8" / "vudra_chain8.v"

SMALL = """
module pair (A, Y, RESET_B);
    input  [1:0] A;
    input        RESET_B;
    output       Y;
    wire   [1:0] n;
    vudra_inv_1 first (.A(A[0]), .Y(n[0]));
    vudra_c2r_1 join0 (.A(n[0]), .B(A[1]), .RESET_B(RESET_B), .Y(Y));
endmodule
"""


def cdl_lines(text):
    return [line.split() for line in text.splitlines() if line and not line.startswith("*")]


# ----------------------------------------------------------------------------
# The block
# ----------------------------------------------------------------------------

def test_chain8_cells_and_ports():
    lines = cdl_lines(block_cdl.write_cdl(CHAIN8.read_text(), CHAIN8.name))
    header, instances = lines[0], lines[1:-1]
    masters = Counter(fields[-1] for fields in instances)
    assert masters == {"vudra_inv_1": 1, "vudra_c2r_1": 34, "vudra_drprop_1": 8, "vudra_drcarry_1": 8}
    ports = header[2:]
    assert len(ports) == 4 * 8 + 4 + 2 + 2 * 8
    assert ports[:2] == ["A_F[0]", "A_F[1]"]
    assert ports[32:38] == ["CI_F", "CI_T", "ACK", "RESET_B", "VGND", "VPWR"]
    assert ports[-1] == "CO_T[7]"


def test_chain8_carry_ripples():
    lines = cdl_lines(block_cdl.write_cdl(CHAIN8.read_text(), CHAIN8.name))
    carry = {fields[0]: fields[1:-1] for fields in lines[1:-1] if fields[-1] == "vudra_drcarry_1"}
    order = block_cdl.cell_ports("vudra_drcarry_1")
    for bit in range(8):
        pins = dict(zip(order, carry[f"Xcarry{bit}"]))
        assert pins["CO_T"] == f"CO_T[{bit}]"
        assert pins["A_T"] == f"la_t_{bit}" and pins["P_F"] == f"p_f_{bit}"
        assert pins["CI_T"] == ("lci_t" if bit == 0 else f"CO_T[{bit - 1}]")
        assert pins["VPB"] == "VPWR" and pins["VNB"] == "VGND"


def test_small_netlist():
    text = block_cdl.write_cdl(SMALL, "pair.v")
    assert text.splitlines()[0] == "* written by tools/block_cdl.py from pair.v"
    lines = cdl_lines(text)
    assert lines[0] == [".SUBCKT", "pair", "A[0]", "A[1]", "RESET_B", "VGND", "VPWR", "Y"]
    assert lines[1] == ["Xfirst", "A[0]", "VGND", "VGND", "VPWR", "VPWR", "n_0", "vudra_inv_1"]


# ----------------------------------------------------------------------------
# Refused netlists
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("before, after, message", [
    (".Y(Y));\nendmodule", ".Y(Y))\nendmodule", "unread statement"),
    ("endmodule", "", "no module"),
    (".A(A[0])", ".A(A[2])", "out of range"),
    (".A(A[0])", ".A(B)", "undeclared"),
    (".A(A[0])", ".A(A)", "wrong width"),
    (", .RESET_B(RESET_B)", "", "RESET_B of vudra_c2r_1 is not connected"),
    (".Y(Y));", ".Y(Y), .Z(Y));", "has no pin Z"),
    ("vudra_inv_1 first", "vudra_nand_1 first", "no schematic"),
    ("input        RESET_B;", "", "has no direction"),
])
def test_refused(before, after, message):
    assert before in SMALL
    with pytest.raises(block_cdl.NetlistError, match=message):
        block_cdl.write_cdl(SMALL.replace(before, after), "pair.v")


def test_main_fails_on_missing_file(tmp_path):
    with pytest.raises(SystemExit, match="block_cdl"):
        sys.argv = ["block_cdl.py", str(tmp_path / "none.v"), "--out", str(tmp_path / "x.cdl")]
        block_cdl.main()
    assert not (tmp_path / "x.cdl").exists()


def test_standin_edit_must_change_the_block():
    import chain8_standin
    with pytest.raises(ValueError, match="unchanged"):
        chain8_standin.subckt(lambda text: text.replace("no such text", "x"))
