# ----------------------------------------------------------------------------
# chain8_standin.py    hierarchical stand-in netlist of vudra_chain8
# ----------------------------------------------------------------------------

from pathlib import Path

BITS  = 8
CELLS = ("vudra_inv_1", "vudra_c2r_1", "vudra_drprop_1", "vudra_drcarry_1")
PORTS = ([f"A_F[{bit}]" for bit in range(BITS)] + [f"A_T[{bit}]" for bit in range(BITS)]
         + [f"B_F[{bit}]" for bit in range(BITS)] + [f"B_T[{bit}]" for bit in range(BITS)]
         + ["CI_F", "CI_T", "ACK", "RESET_B", "VGND", "VPWR"]
         + [f"CO_F[{bit}]" for bit in range(BITS)] + [f"CO_T[{bit}]" for bit in range(BITS)])


def instances(data=None):
    """Cells of the block with the nets of its Verilog, wells on the rails.
    data gives a latch another net on its A input, so a test can break the block."""
    data  = data or {}
    rails = "VGND VGND VPWR VPWR"
    lines = [f"xack_inv ACK {rails} en vudra_inv_1",
             f"xlat_ci_t {data.get('lat_ci_t', 'CI_T')} en RESET_B {rails} lci_t vudra_c2r_1",
             f"xlat_ci_f {data.get('lat_ci_f', 'CI_F')} en RESET_B {rails} lci_f vudra_c2r_1"]
    for bit in range(BITS):
        for name, rail in (("a_t", "A_T"), ("a_f", "A_F"), ("b_t", "B_T"), ("b_f", "B_F")):
            net = data.get(f"lat_{name}{bit}", f"{rail}[{bit}]")
            lines.append(f"xlat_{name}{bit} {net} en RESET_B {rails} l{name}_{bit} vudra_c2r_1")
        lines.append(f"xprop{bit} la_f_{bit} la_t_{bit} lb_f_{bit} lb_t_{bit} {rails} p_f_{bit} p_t_{bit} vudra_drprop_1")
        carry_in = "lci_f lci_t" if bit == 0 else f"CO_F[{bit - 1}] CO_T[{bit - 1}]"
        lines.append(f"xcarry{bit} la_f_{bit} la_t_{bit} {carry_in} p_f_{bit} p_t_{bit} {rails} "
                     f"CO_F[{bit}] CO_T[{bit}] vudra_drcarry_1")
    return lines


def write(path, cells_folder, data=None):
    """The block from the cells' own netlists."""
    parts = ["* vudra_chain8 stand-in written by tests/chain8_standin.py"]
    for cell in CELLS:
        netlist = Path(cells_folder) / f"{cell}.spice"
        if not netlist.is_file():
            raise FileNotFoundError(f"{netlist} is missing; run make extract")
        parts.append(netlist.read_text())
    parts += [f".subckt vudra_chain8 {' '.join(PORTS)}", *instances(data), ".ends vudra_chain8"]
    Path(path).write_text("\n".join(parts) + "\n")
    return Path(path)
