# ----------------------------------------------------------------------------
# chain8_standin.py    vudra_chain8 from its netlist and the cell views
# ----------------------------------------------------------------------------

from pathlib import Path

import scripts

VERILOG   = scripts.ROOT / "blocks" / "vudra_chain8" / "vudra_chain8.v"
CELLS     = ("vudra_inv_1", "vudra_c2r_1", "vudra_drprop_1", "vudra_drcarry_1")
block_cdl = scripts.load("tools/block_cdl.py")


def subckt(edit=None):
    """The block's schematic as make block writes it; edit may change the Verilog first."""
    text = VERILOG.read_text()
    if edit:
        edited = edit(text)
        if edited == text:
            raise ValueError("the edit leaves the block netlist unchanged")
        text = edited
    return block_cdl.write_cdl(text, VERILOG.name)


PORTS = subckt().splitlines()[1].split()[2:]


def write(path, netlists, edit=None):
    """The block over the given cell netlists, hierarchical."""
    parts = ["* vudra_chain8 stand-in written by tests/chain8_standin.py"]
    for netlist in netlists:
        if not Path(netlist).is_file():
            raise FileNotFoundError(f"{netlist} is missing; run make extract")
        parts.append(Path(netlist).read_text())
    parts.append(subckt(edit))
    Path(path).write_text("\n".join(parts) + "\n")
    return Path(path)
