# ----------------------------------------------------------------------------
# liberty.py    Liberty writer
# ----------------------------------------------------------------------------
import math

from . import grid
from .cells import SUPPLIES, verilog
from .spice import CharError

PG_TYPES = {"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}


def number(value):
    if not math.isfinite(value):
        raise CharError(f"value {value} cannot go into a Liberty file")
    return f"{value:.6g}"


def index(values):
    return '"' + ", ".join(number(value) for value in values) + '"'


def table(name, template, rows, indent, signed=False, loads=grid.LOADS):
    pad = " " * indent
    for row in rows:
        for value in row:
            if value == 0 or (not signed and value < 0):
                raise CharError(f"{name} holds {value}; no zero or negative entry is written")
    body = (",\n" + pad + "       ").join('"' + ", ".join(number(v) for v in row) + '"' for row in rows)
    own = "" if tuple(loads) == grid.LOADS else f"{pad}  index_2 ({index(loads)});\n"
    return f"{pad}{name} ({template}) {{\n{own}{pad}  values ({body});\n{pad}}}\n"


def header(corner):
    name = corner["name"]
    vdd = number(corner["vdd"])
    text = [
        f"/* Written by char/characterise.py from the netlists of signoff extract; do not edit. */",
        f"library (vudra__{name}) {{",
        '  technology (cmos);',
        '  delay_model : table_lookup;',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        '  current_unit : "1mA";',
        '  pulling_resistance_unit : "1kohm";',
        '  leakage_power_unit : "1pW";',
        '  capacitive_load_unit (1, pf);',
        f"  nom_process : 1;",
        f"  nom_voltage : {vdd};",
        f"  nom_temperature : {number(corner['temp'])};",
        f"  operating_conditions ({name}) {{",
        f"    process : 1;",
        f"    voltage : {vdd};",
        f"    temperature : {number(corner['temp'])};",
        "  }",
        f"  default_operating_conditions : {name};",
    ]
    for edge in ("rise", "fall"):
        text += [f"  input_threshold_pct_{edge} : 50;", f"  output_threshold_pct_{edge} : 50;",
                 f"  slew_lower_threshold_pct_{edge} : 20;", f"  slew_upper_threshold_pct_{edge} : 80;"]
    text += [
        "  slew_derate_from_library : 1;",
        "  default_max_transition : " + number(grid.SLEWS[-1]) + ";",
        "  default_cell_leakage_power : 0;",
        "  default_fanout_load : 1;",
        "  default_inout_pin_cap : 0;",
        "  default_input_pin_cap : 0;",
        "  default_output_pin_cap : 0;",
    ]
    for pin, level in SUPPLIES.items():
        text.append(f"  voltage_map ({pin}, {vdd if level == 'vdd' else 0});")
    text += [
        "  lu_table_template (vudra_delay) {",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 ({index(grid.SLEWS)});",
        f"    index_2 ({index(grid.LOADS)});",
        "  }",
        "  power_lut_template (vudra_energy) {",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 ({index(grid.SLEWS)});",
        f"    index_2 ({index(grid.LOADS)});",
        "  }",
    ]
    return "\n".join(text) + "\n"


def rows(name, entries, loads=grid.LOADS):
    """A table kept by grid point as rows of slews by loads."""
    missing = [(i, j) for i, j, _ in grid.points(loads) if (i, j) not in entries]
    if missing:
        raise CharError(f"{name} has no value at grid points {missing[:3]}")
    return [[entries[(i, j)] for j, _ in enumerate(loads)] for i, _ in enumerate(grid.SLEWS)]


def cell_text(result, area, ports):
    cell = result["cell"]
    out = [f"  cell ({cell.name}) {{", f"    area : {number(area)};"]
    leakage = result["leakage"]
    out.append(f"    cell_leakage_power : {number(sum(p for _, p in leakage) / len(leakage))};")
    for state, power in leakage:
        out += ["    leakage_power () {", f'      when : "{cell.label(state)}";', f"      value : {number(power)};", "    }"]
    for port in ports:
        if port in PG_TYPES:
            out += [f"    pg_pin ({port}) {{", f"      pg_type : {PG_TYPES[port]};", f"      voltage_name : {port};", "    }"]

    for pin in cell.inputs:
        capacitance = result["capacitance"].get(pin, {})
        for direction in ("rise", "fall"):
            if direction not in capacitance:
                raise CharError(f"{cell.name}: no {direction} capacitance for input {pin}")
        out += [f"    pin ({pin}) {{", "      direction : input;",
                f"      capacitance : {number((capacitance['rise'] + capacitance['fall']) / 2)};",
                f"      rise_capacitance : {number(capacitance['rise'])};",
                f"      fall_capacitance : {number(capacitance['fall'])};",
                "      related_power_pin : VPWR;", "      related_ground_pin : VGND;", "    }"]
    for node in cell.nodes:
        out += [f"    pin ({node}) {{", "      direction : internal;", f'      internal_node : "{node}";', "    }"]

    for pin, function in cell.outputs.items():
        out += [f"    pin ({pin}) {{", "      direction : output;", f'      function : "{function}";',
                f"      max_capacitance : {number(cell.loads[-1])};",
                "      related_power_pin : VPWR;", "      related_ground_pin : VGND;"]
        for arc in (arc for arc in result["arcs"] if arc["to"] == pin):
            condition = []
            if arc["when"]:
                condition = [f'        when : "{arc["when"]}";',
                             f'        sdf_cond : "{verilog(arc["when"], cell.inputs)}";']
            out += ["      timing () {", f'        related_pin : "{arc["from"]}";',
                    f"        timing_sense : {arc['sense']};", "        timing_type : combinational;", *condition]
            for edge, tables in arc["edges"].items():
                for kind, key, signed in ((f"cell_{edge}", "delay", True), (f"{edge}_transition", "transition", False)):
                    values = rows(kind, tables[key], cell.loads)
                    out.append(table(kind, "vudra_delay", values, 8, signed, cell.loads).rstrip("\n"))
            out.append("      }")
            out += ["      internal_power () {", f'        related_pin : "{arc["from"]}";', *condition[:1]]
            for edge, tables in arc["edges"].items():
                values = rows(f"{edge}_power", tables["energy"], cell.loads)
                out.append(table(f"{edge}_power", "vudra_energy", values, 8, True, cell.loads).rstrip("\n"))
            out.append("      }")
        out.append("    }")

    for statetable in cell.tables:
        out += [f'    statetable ("{" ".join(statetable.inputs)}", "{" ".join(statetable.nodes)}") {{',
                f'      table : "{statetable.text()}";', "    }"]
    out.append("  }")
    return "\n".join(out) + "\n"


def physical_cell(name, area, ports):
    out = [f"  cell ({name}) {{", f"    area : {number(area)};", "    dont_touch : true;", "    dont_use : true;"]
    for port in ports:
        out += [f"    pg_pin ({port}) {{", f"      pg_type : {PG_TYPES[port]};", f"      voltage_name : {port};", "    }"]
    out.append("  }")
    return "\n".join(out) + "\n"
