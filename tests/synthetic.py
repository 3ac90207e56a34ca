# ----------------------------------------------------------------------------
# synthetic.py    Liberty written from made-up, distinct figures
# ----------------------------------------------------------------------------

from char import characterise, grid, liberty
from char.cells import Cell

PORTS = {
    "vudra_c2r_1": ["A", "B", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Y"],
    "vudra_drcarry_1": ["A_F", "A_T", "CI_F", "CI_T", "P_F", "P_T", "VGND", "VNB", "VPB", "VPWR", "CO_F", "CO_T"],
    "vudra_drprop_1": ["A_F", "A_T", "B_F", "B_T", "VGND", "VNB", "VPB", "VPWR", "P_F", "P_T"],
    "vudra_inv_1": ["A", "VGND", "VNB", "VPB", "VPWR", "Y"],
}


def figure(arc, edge, kind, i, j):
    """Every arc, edge, kind and grid point gets a value of its own."""
    return 0.1 * (arc + 1) + 0.05 * ("rise", "fall").index(edge) + 0.01 * i + 0.001 * j \
        + {"delay": 0.0, "transition": 0.0002, "energy": 0.0004}[kind]


def result(root, name, corner_name="tt_025C_1v80"):
    cell = Cell(root, name)
    arcs = []
    for a, arc in enumerate(cell.arcs):
        edges = {}
        for edge in [arc["edge"]] if arc["edge"] else ["rise", "fall"]:
            edges[edge] = {kind: {(i, j): figure(a, edge, kind, i, j) for i, j, _ in grid.points(cell.loads)}
                           for kind in ("delay", "transition", "energy")}
        arcs.append({"from": arc["from"], "to": arc["to"], "sense": arc["sense"], "when": arc["when"],
                     "edges": edges})
    return {
        "cell": cell,
        "corner": characterise.corners()[corner_name],
        "leakage": [(state, 1.0 + k) for k, state in enumerate(cell.states())],
        "arcs": arcs,
        "capacitance": {pin: {"rise": 0.0020, "fall": 0.0021} for pin in cell.inputs},
    }


def write_library(path, root, names, corner_name="tt_025C_1v80"):
    corner = characterise.corners()[corner_name]
    text = liberty.header(corner)
    for name in names:
        text += liberty.cell_text(result(root, name, corner_name), 10.0, PORTS[name])
    path.write_text(text + "}\n")
    return path
