# ----------------------------------------------------------------------------
# verilog.py    Verilog cell models with delays from Liberty
# ----------------------------------------------------------------------------
import argparse
import itertools
import math
import re
import sys
from pathlib import Path

from . import cells
from .cells import SUPPLIES, Cell
from .spice import CharError

ROOT = Path(__file__).resolve().parent.parent

# (slew, load) positions in the delay tables: input slew 0.04 ns, load 0.002 pF
TABLE_POINT = (1, 1)

SLEW_VARIABLE = "input_net_transition"
LOAD_VARIABLE = "total_output_net_capacitance"
SENSES        = ("positive_unate", "negative_unate", "non_unate")
TOKEN         = re.compile(r'\s+|\\\n|/\*.*?\*/|"[^"]*"|[(){}:;,]|[^\s(){}:;,"]+', re.DOTALL)


# ----------------------------------------------------------------------------
# Liberty reader
# ----------------------------------------------------------------------------

class Group:
    def __init__(self, kind, arguments):
        self.kind = kind
        self.arguments = arguments
        self.attributes = {}
        self.groups = []

    def name(self):
        return self.arguments[0] if self.arguments else ""

    def children(self, kind, name=None):
        return [g for g in self.groups if g.kind == kind and (name is None or g.name() == name)]

    def attribute(self, name):
        return self.attributes.get(name)


def tokens(text, path):
    found = []
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise CharError(f"{path}: cannot read text at offset {position}")
        token = match.group(0)
        if token.startswith('"'):
            found.append(token[1:-1].replace("\\\n", ""))
        elif not (token.isspace() or token == "\\\n" or token.startswith("/*")):
            found.append(token)
        position = match.end()
    return found


def parse(text, path):
    words = tokens(text, path)
    position = 0

    def take(expected=None):
        nonlocal position
        if position >= len(words):
            raise CharError(f"{path}: file ends inside a group")
        word = words[position]
        if expected is not None and word != expected:
            raise CharError(f"{path}: expected '{expected}' but found '{word}'")
        position += 1
        return word

    def body(group, top=False):
        while (position < len(words)) if top else words[position:position + 1] != ["}"]:
            name = take()
            separator = take()
            if separator == ":":
                group.attributes[name] = take()
                take(";")
                continue
            if separator != "(":
                raise CharError(f"{path}: expected ':' or '(' after '{name}' but found '{separator}'")
            arguments = []
            while words[position:position + 1] != [")"]:
                arguments.append(take())
                if words[position:position + 1] == [","]:
                    take()
            take(")")
            if words[position:position + 1] == ["{"]:
                take()
                child = Group(name, arguments)
                body(child)
                take("}")
                group.groups.append(child)
            else:
                take(";")
                group.attributes[name] = arguments

    top = Group("", [])
    body(top, top=True)
    libraries = top.children("library")
    if len(libraries) != 1:
        raise CharError(f"{path}: expected one library group, found {len(libraries)}")
    return libraries[0]


def numbers(text, what):
    values = []
    for word in text.split(","):
        try:
            value = float(word)
        except ValueError:
            raise CharError(f"{what}: '{word.strip()}' is not a number")
        if not math.isfinite(value):
            raise CharError(f"{what}: {value} is not a finite number")
        values.append(value)
    return values


def single(arguments, what):
    if not isinstance(arguments, list) or len(arguments) != 1:
        raise CharError(f"{what} must be one quoted list")
    return numbers(arguments[0], what)


def read_library(path):
    path = Path(path)
    if not path.is_file():
        raise CharError(f"no Liberty file {path}")
    library = parse(path.read_text(), path)

    # units and templates
    if (library.attribute("time_unit") or "").strip() != "1ns":
        raise CharError(f"{path}: time_unit must be 1ns, found {library.attribute('time_unit')}")
    load_unit = library.attribute("capacitive_load_unit")
    if not isinstance(load_unit, list) or [word.lower() for word in load_unit] != ["1", "pf"]:
        raise CharError(f"{path}: capacitive_load_unit must be (1, pf), found {load_unit}")
    templates = {}
    for template in library.children("lu_table_template"):
        variables = (template.attribute("variable_1"), template.attribute("variable_2"))
        templates[template.name()] = {
            "variables": variables,
            "index_1": single(template.attribute("index_1"), f"{path}: {template.name()} index_1"),
            "index_2": single(template.attribute("index_2"), f"{path}: {template.name()} index_2"),
        }
    return library, templates


def delay_table(timing, kind, templates, what):
    tables = timing.children(kind)
    if len(tables) != 1:
        raise CharError(f"{what}: expected one {kind} table, found {len(tables)}")
    table = tables[0]
    template = templates.get(table.name())
    if template is None:
        raise CharError(f"{what}: {kind} names no known lu_table_template '{table.name()}'")
    if template["variables"] != (SLEW_VARIABLE, LOAD_VARIABLE):
        raise CharError(f"{what}: template {table.name()} must index {SLEW_VARIABLE} then {LOAD_VARIABLE}")

    slews = single(table.attribute("index_1"), f"{what} {kind} index_1") if table.attribute("index_1") else template["index_1"]
    loads = single(table.attribute("index_2"), f"{what} {kind} index_2") if table.attribute("index_2") else template["index_2"]
    rows = table.attribute("values")
    if not isinstance(rows, list) or len(rows) != len(slews):
        raise CharError(f"{what}: {kind} needs {len(slews)} rows of values")
    values = [numbers(row, f"{what} {kind}") for row in rows]
    if any(len(row) != len(loads) for row in values):
        raise CharError(f"{what}: {kind} needs {len(loads)} values in every row")

    i, j = TABLE_POINT
    if i >= len(slews) or j >= len(loads):
        raise CharError(f"{what}: {kind} has no entry at position {TABLE_POINT}")
    if values[i][j] < 0:
        raise CharError(f"{what}: {kind} holds {values[i][j]} at {TABLE_POINT}; a path delay cannot be negative")
    return values[i][j], slews[i], loads[j]


# ----------------------------------------------------------------------------
# State tables
# ----------------------------------------------------------------------------

UDP_LEVELS = {"L": "0", "H": "1", "-": "?"}
UDP_NEXT   = {"L": "0", "H": "1", "N": "-", "X": "x"}


def compact(text):
    return "".join((text or "").split())


def check_statetables(group, cell, what):
    written = group.children("statetable")
    if len(written) != len(cell.tables):
        raise CharError(f"{what}: {len(written)} statetables, but the description gives {len(cell.tables)}")
    for table, found in zip(cell.tables, written):
        if len(found.arguments) != 2 or found.arguments[0].split() != table.inputs \
                or found.arguments[1].split() != table.nodes:
            raise CharError(f"{what}: statetable {found.arguments} does not read "
                            f"{' '.join(table.inputs)} into {' '.join(table.nodes)}")
        if compact(found.attribute("table")) != compact(table.text()):
            raise CharError(f"{what}: statetable of {' '.join(table.nodes)} differs from the description")


def read_nodes(table, node):
    """The other nodes of the table whose current state some row reads."""
    own = table.nodes.index(node)
    return [name for k, name in enumerate(table.nodes)
            if k != own and any(current[k] != "-" for _, current, _ in table.rows)]


def primitive(cell, table, node):
    """A UDP for one node: the table inputs and the other nodes it reads, then the node itself."""
    others = read_nodes(table, node)
    columns = table.inputs + others
    widths = [max(len(name), 1) for name in columns]
    own = table.nodes.index(node)
    name = f"{cell.name}_{node}"

    def line(entries, current, following, lead):
        cells = "  ".join(f"{entry:<{width}}" for entry, width in zip(entries, widths))
        return f"    {lead}{cells}  :  {current:<{len(node)}}  :  {following}"

    rows = [line(columns, node, f"{node}+", "//  ")]
    for inputs, current, following in table.rows:
        levels = [UDP_LEVELS[letter] for letter in inputs]
        levels += [UDP_LEVELS[current[table.nodes.index(other)]] for other in others]
        rows.append(line(levels, UDP_LEVELS[current[own]], UDP_NEXT[following[own]], "    ") + " ;")
    return [
        f"primitive {name} ({node}, {', '.join(columns)});",
        f"    output {node};",
        f"    input  {', '.join(columns)};",
        f"    reg    {node};",
        "",
        "    table",
        *rows,
        "    endtable",
        "endprimitive",
        "",
    ]


# ----------------------------------------------------------------------------
# Cell model
# ----------------------------------------------------------------------------

def arcs_of(cell_group, what):
    found = {}
    for pin in cell_group.children("pin"):
        for timing in pin.children("timing"):
            kind = timing.attribute("timing_type") or "combinational"
            if kind != "combinational":
                raise CharError(f"{what}: pin {pin.name()} has a {kind} arc, which no model is written for")
            for source in (timing.attribute("related_pin") or "").split():
                key = (source, pin.name(), compact(timing.attribute("when")))
                if key in found:
                    condition = f" when {timing.attribute('when')}" if timing.attribute("when") else ""
                    raise CharError(f"{what}: more than one arc {source} -> {pin.name()}{condition}")
                found[key] = timing
    return found


def overlap(first, second, inputs):
    """True where some input vector enables both conditions; no condition is always enabled."""
    vectors = (dict(zip(inputs, values)) for values in itertools.product((0, 1), repeat=len(inputs)))
    return any(cells.evaluate(first or "1", vector) and cells.evaluate(second or "1", vector) for vector in vectors)


def edge_sensitive(cell, arc):
    """Input edge of a path that must be written edge-sensitive, or None.

    An input that switches with a partner has the same side pins on its way up
    and down, so its rise and fall arcs can both be enabled, and a simulator
    then takes the smaller delay. Such arcs name the input edge instead.
    """
    if arc["edge"] is None or not any(item["with"] for item in cell.transitions(arc)):
        return None
    opposite = [other for other in cell.arcs if other["from"] == arc["from"] and other["to"] == arc["to"]
                and other["edge"] not in (None, arc["edge"])]
    if not any(overlap(arc["when"], other["when"], cell.inputs) for other in opposite):
        return None
    if arc["sense"] == "non_unate":
        raise CharError(f"{cell.name}: arc {arc['from']} -> {arc['to']} when {arc['when']} overlaps its "
                        "opposite edge but is non_unate, so no input edge can be written")
    return "posedge" if (arc["edge"] == "rise") == (arc["sense"] == "positive_unate") else "negedge"


def model(library, templates, cell, lib_path):
    what = f"{lib_path}: cell {cell.name}"
    groups = library.children("cell", cell.name)
    if len(groups) != 1:
        raise CharError(f"{lib_path}: expected one cell {cell.name}, found {len(groups)}")
    group = groups[0]

    # ports
    supplies = {pin.name() for pin in group.children("pg_pin")}
    if supplies - set(SUPPLIES):
        raise CharError(f"{what}: unknown pg_pin {', '.join(sorted(supplies - set(SUPPLIES)))}")
    pins = {pin.name(): pin for pin in group.children("pin")}
    if cell.physical and pins:
        raise CharError(f"{what}: a physical cell has logic pins {', '.join(sorted(pins))}")
    for direction, names in (("input", cell.inputs), ("output", cell.outputs), ("internal", cell.nodes)):
        for name in names:
            if name not in pins:
                raise CharError(f"{what}: no pin {name}")
            if pins[name].attribute("direction") != direction:
                raise CharError(f"{what}: pin {name} is not {direction}")
    for node in cell.nodes:
        if pins[node].attribute("internal_node") != node:
            raise CharError(f"{what}: internal pin {node} does not name internal_node {node}")
    described = set(cell.inputs) | set(cell.outputs) | set(cell.nodes)
    if set(pins) - described:
        raise CharError(f"{what}: pins {', '.join(sorted(set(pins) - described))} are not in the description")
    check_statetables(group, cell, what)

    ports = [("output", name) for name in cell.outputs] + [("input", name) for name in cell.inputs]
    power = [("inout", name) for name in SUPPLIES if name in supplies]
    width = max(len(direction) for direction, _ in ports + power) if ports + power else 0
    logic = [f"    {direction:<{width}} {name}" for direction, name in ports]
    supply = [f"    {direction:<{width}} {name}" for direction, name in power]

    lines = []
    for table in cell.tables:
        for node in table.nodes:
            lines += primitive(cell, table, node)
    lines.append(f"module {cell.name} (")
    if logic:
        lines.append(",\n".join(logic))
    if supply:
        lines += ["`ifdef USE_POWER_PINS", *(["    ,"] if logic else []), ",\n".join(supply), "`endif"]
    lines.append(");")

    # state
    if cell.nodes:
        lines.append(f"    wire {', '.join(cell.nodes)};")
        lines.append("")
        for table in cell.tables:
            for node in table.nodes:
                others = read_nodes(table, node)
                lines.append(f"    {cell.name}_{node} node_{node} ({', '.join([node] + table.inputs + others)});")

    # logic
    for name, function in cell.outputs.items():
        written = (pins[name].attribute("function") or "").replace(" ", "")
        if written != function.replace(" ", ""):
            raise CharError(f"{what}: pin {name} has function '{written}' but the description gives '{function}'")
        try:
            lines.append(f"    assign {name} = {cells.verilog(function, cell.inputs + cell.nodes)};")
        except CharError as error:
            raise CharError(f"{what} pin {name}: {error}")

    # path delays, one table entry each
    arcs = arcs_of(group, what)
    keys = [(arc["from"], arc["to"], compact(arc["when"])) for arc in cell.arcs]
    for source, sink, condition in keys:
        if (source, sink, condition) not in arcs:
            raise CharError(f"{what}: no timing arc {source} -> {sink}" + (f" when {condition}" if condition else ""))
    for source, sink, condition in sorted(set(arcs) - set(keys)):
        raise CharError(f"{what}: timing arc {source} -> {sink}" + (f" when {condition}" if condition else "")
                        + " is not in the description")
    paths = []
    point = None
    for arc, key in zip(cell.arcs, keys):
        source, sink = arc["from"], arc["to"]
        timing = arcs[key]
        arc_name = f"{what} arc {source} -> {sink}" + (f" when {arc['when']}" if arc["when"] else "")
        sense = timing.attribute("timing_sense")
        if sense not in SENSES:
            raise CharError(f"{arc_name}: timing_sense '{sense}' is not one of {', '.join(SENSES)}")
        if sense != arc["sense"]:
            raise CharError(f"{arc_name}: timing_sense {sense} differs from the description")
        condition = ""
        if arc["when"]:
            expected = cells.verilog(arc["when"], cell.inputs)
            if compact(timing.attribute("sdf_cond")) != compact(expected):
                raise CharError(f"{arc_name}: sdf_cond '{timing.attribute('sdf_cond')}' is not '{expected}'")
            condition = f"if ({expected}) "
        edges = [arc["edge"]] if arc["edge"] else ["rise", "fall"]
        for edge in {"rise", "fall"} - set(edges):
            if timing.children(f"cell_{edge}"):
                raise CharError(f"{arc_name}: holds cell_{edge}, but the description gives only the {edges[0]} edge")
        delays = []
        for edge in edges:
            delay, *table_point = delay_table(timing, f"cell_{edge}", templates, arc_name)
            if point not in (None, table_point):
                raise CharError(f"{arc_name}: the tables are indexed differently, so one comment cannot name the point")
            point = table_point
            delays.append(f"{delay:.4f}")
        value = f"({', '.join(delays)})" if len(delays) > 1 else delays[0]
        edge = edge_sensitive(cell, arc)
        path = f"{edge} {source} => ({sink} +: {source})" if edge else f"{source} => {sink}"
        paths.append(f"        {condition}({path}) = {value};")

    if paths:
        lines += ["", f"    // cell_rise and cell_fall at input slew {point[0]:g} ns, load {point[1]:g} pF",
                  "    specify", *paths, "    endspecify"]
    lines.append("endmodule")
    return lines


def write_text(source_name, lines):
    head = [f"// Written by char/verilog.py from {source_name}; do not edit.", "`timescale 1ns / 1ps", "`celldefine"]
    return "\n".join(head + lines + ["`endcelldefine", ""])


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m char.verilog")
    parser.add_argument("--lib", required=True)
    parser.add_argument("--cells", nargs="+", required=True)
    parser.add_argument("--out", default="build/verilog")
    options = parser.parse_args(argv)

    # Only the base name goes into the file, so committed and rebuilt models compare equal.
    source_name = Path(options.lib).name
    try:
        library, templates = read_library(options.lib)
        texts = {}
        for name in options.cells:
            texts[name] = write_text(source_name, model(library, templates, Cell(ROOT, name), options.lib))
    except CharError as error:
        print(f"char.verilog: error: {error}", file=sys.stderr)
        return 1

    Path(options.out).mkdir(parents=True, exist_ok=True)
    for name, text in texts.items():
        path = Path(options.out) / f"{name}.v"
        path.write_text(text)
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
