# ----------------------------------------------------------------------------
# specify.py    specify paths of cell models against Liberty
# ----------------------------------------------------------------------------

import itertools
import re
from pathlib import Path

from char.cells import evaluate

HEADER = re.compile(r"^// Written by char/verilog\.py from (\S+); do not edit\.$")
POINT  = re.compile(r"^// cell_rise and cell_fall at input slew (\S+) ns, load (\S+) pF$")
ROUTE  = re.compile(r"^\((?:(posedge|negedge) )?(\w+) => (?:(\w+)|\((\w+) \+: (\w+)\))\)$")
DELAY  = r"\d+\.\d{4}"
DELAYS = re.compile(rf"^(?:({DELAY})|\(({DELAY}), ({DELAY})\))$")
WORD   = re.compile(r"\s*(1'b[01]|[A-Za-z_]\w*|[~&^|()])")
EDGES  = ("rise", "fall")


class ModelError(Exception):
    pass


# ----------------------------------------------------------------------------
# Verilog conditions
# ----------------------------------------------------------------------------

def verilog_words(condition):
    words = []
    position = 0
    while position < len(condition):
        match = WORD.match(condition, position)
        if not match:
            if condition[position:].strip():
                raise ModelError(f"cannot read condition '{condition}'")
            break
        words.append(match.group(1))
        position = match.end()
    return words


def verilog_true(condition, state):
    """Value of a Verilog condition: ~ binds tightest, then &, then ^, then |."""
    if condition is None:
        return True
    words = verilog_words(condition)
    position = 0

    def take():
        nonlocal position
        if position >= len(words):
            raise ModelError(f"condition '{condition}' ends early")
        position += 1
        return words[position - 1]

    def operand():
        word = take()
        if word == "~":
            return 1 - operand()
        if word == "(":
            value = level(0)
            if take() != ")":
                raise ModelError(f"unbalanced parentheses in '{condition}'")
            return value
        if word.startswith("1'b"):
            return int(word[-1])
        if word not in state:
            raise ModelError(f"condition '{condition}' names {word}, which is no input")
        return int(state[word])

    operators = ("|", "^", "&")

    def level(rank):
        if rank == len(operators):
            return operand()
        value = level(rank + 1)
        while position < len(words) and words[position] == operators[rank]:
            take()
            right = level(rank + 1)
            value = {"|": value | right, "^": value ^ right, "&": value & right}[operators[rank]]
        return value

    value = level(0)
    if position != len(words):
        raise ModelError(f"cannot read condition '{condition}'")
    return bool(value)


def split_path(line):
    """An 'if (condition) (route) = delays;' line as its three parts."""
    if not line.endswith(";"):
        raise ModelError(f"specify line '{line}' does not end in ';'")
    condition = None
    rest = line[:-1]
    if rest.startswith("if ("):
        depth = 0
        for position, letter in enumerate(rest[3:], 3):
            depth += {"(": 1, ")": -1}.get(letter, 0)
            if depth == 0:
                break
        if depth != 0:
            raise ModelError(f"unbalanced condition in '{line}'")
        condition = rest[4:position]
        rest = rest[position + 1:].lstrip()
    route, equals, delays = rest.partition(" = ")
    if not equals:
        raise ModelError(f"specify line '{line}' gives no delay")
    return condition, route.strip(), delays.strip()


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

def read_model(text):
    """Source Liberty, table point and specify paths of one model."""
    lines = [line.strip() for line in text.splitlines()]
    header = HEADER.match(lines[0]) if lines else None
    if not header:
        raise ModelError("the first line does not name the Liberty file it was written from")
    starts = [k for k, line in enumerate(lines) if line == "specify"]
    ends = [k for k, line in enumerate(lines) if line == "endspecify"]
    if len(starts) > 1 or len(ends) != len(starts) or (starts and ends[0] < starts[0]):
        raise ModelError(f"{len(starts)} specify and {len(ends)} endspecify lines")
    if not starts:
        return header.group(1), None, []

    point = POINT.match(lines[starts[0] - 1])
    if not point:
        raise ModelError("no comment names the table point above the specify block")
    paths = []
    for line in lines[starts[0] + 1:ends[0]]:
        if not line:
            continue
        condition, route, delays = split_path(line)
        parts = ROUTE.match(route)
        values = DELAYS.match(delays)
        if not parts or not values:
            raise ModelError(f"cannot read specify line '{line}'")
        edge, source, plain, sink, data = parts.groups()
        if (edge is None) != (plain is not None) or (data is not None and data != source):
            raise ModelError(f"specify line '{line}' mixes a plain and an edge-sensitive path")
        if condition is not None:
            verilog_words(condition)
        single, rise, fall = values.groups()
        paths.append({"condition": condition, "edge": edge, "from": source, "to": plain or sink,
                      "delays": [single] if single else [rise, fall], "line": line})
    return header.group(1), (float(point.group(1)), float(point.group(2))), paths


# ----------------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------------

def find(pattern, text, what):
    match = re.search(pattern, text, re.DOTALL)
    if not match:
        raise ModelError(f"no {what}")
    return match.group(1)


def numbers(text, what):
    try:
        return [float(word) for word in text.split(",")]
    except ValueError:
        raise ModelError(f"{what}: '{text}' is not a list of numbers")


def table_entry(body, template, point, what):
    """The value of a delay table at the model's slew and load, as written."""
    slews = numbers(find(r'index_1 \("([^"]*)"\)', body if "index_1" in body else template, f"index_1 of {what}"), what)
    loads = numbers(find(r'index_2 \("([^"]*)"\)', body if "index_2" in body else template, f"index_2 of {what}"), what)
    if point[0] not in slews or point[1] not in loads:
        raise ModelError(f"{what} has no entry at slew {point[0]} ns, load {point[1]} pF")
    rows = [numbers(row, what) for row in re.findall(r'"([^"]*)"', find(r"values \((.*?)\);", body, f"values of {what}"))]
    if len(rows) != len(slews) or any(len(row) != len(loads) for row in rows):
        raise ModelError(f"{what} is not {len(slews)} by {len(loads)}")
    return rows[slews.index(point[0])][loads.index(point[1])]


def liberty_arcs(text, cell, point):
    """Inputs and timing groups of one cell, each with its delay at the point."""
    body = find(rf"\n  cell \({re.escape(cell)}\) \{{(.*?)\n  \}}\n", text, f"cell {cell} in the Liberty file")
    templates = dict(re.findall(r"\n  lu_table_template \((\w+)\) \{(.*?)\n  \}", text, re.DOTALL))
    pins = re.findall(r"\n    pin \((\w+)\) \{(.*?)\n    \}", body, re.DOTALL)
    inputs = [name for name, pin in pins if re.search(r"\bdirection : input;", pin)]
    arcs = []
    for sink, pin in pins:
        for group in re.findall(r"\n      timing \(\) \{(.*?)\n      \}", pin, re.DOTALL):
            source = find(r'related_pin : "(\w+)";', group, f"related_pin in a timing group of {cell} pin {sink}")
            when = re.search(r'\bwhen : "([^"]*)";', group)
            sense = find(r"timing_sense : (\w+);", group, f"timing_sense of {cell} {source} -> {sink}")
            arc = {"from": source, "to": sink, "when": when.group(1) if when else None, "sense": sense, "delays": {}}
            what = f"{cell} {source} -> {sink}" + (f" when {arc['when']}" if arc["when"] else "")
            for edge in EDGES:
                tables = re.findall(rf"\bcell_{edge} \((\w+)\) \{{(.*?)\}}", group, re.DOTALL)
                if len(tables) > 1:
                    raise ModelError(f"{what} holds {len(tables)} cell_{edge} tables")
                for name, table in tables:
                    if name not in templates:
                        raise ModelError(f"{what} cell_{edge} names no known template {name}")
                    arc["delays"][edge] = table_entry(table, templates[name], point, f"{what} cell_{edge}")
            if not arc["delays"]:
                raise ModelError(f"{what} holds no delay table")
            arcs.append(arc)
    return inputs, arcs


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def same_condition(when, condition, inputs):
    """A Liberty when and a Verilog condition agree in every input vector."""
    for values in itertools.product((0, 1), repeat=len(inputs)):
        state = dict(zip(inputs, values))
        if (when is None or evaluate(when, state)) != verilog_true(condition, state):
            return False
    return True


def input_edge(arc, edge):
    rises = (edge == "rise") == (arc["sense"] == "positive_unate")
    return "posedge" if rises else "negedge"


def compare(model_path, liberty_folder):
    """Every way the specify paths of a model depart from the Liberty file it names."""
    model_path = Path(model_path)
    cell = model_path.stem
    source, point, paths = read_model(model_path.read_text())
    liberty = Path(liberty_folder) / source
    if not liberty.is_file():
        raise ModelError(f"{cell}: no Liberty file {liberty}")
    text = liberty.read_text()
    if point is None:
        body = find(rf"\n  cell \({re.escape(cell)}\) \{{(.*?)\n  \}}\n", text, f"cell {cell} in the Liberty file")
        return [f"{cell}: the Liberty file has timing groups but the model no specify block"] if "timing ()" in body else []
    inputs, arcs = liberty_arcs(text, cell, point)

    problems = []
    matched = set()
    for arc in arcs:
        name = f"{cell} {arc['from']} -> {arc['to']}" + (f" when {arc['when']}" if arc["when"] else "")
        found = [k for k, path in enumerate(paths) if path["from"] == arc["from"] and path["to"] == arc["to"]
                 and same_condition(arc["when"], path["condition"], inputs)]
        if len(found) != 1:
            problems.append(f"{name}: {len(found)} specify paths, not one")
            continue
        matched.add(found[0])
        path = paths[found[0]]
        edges = [edge for edge in EDGES if edge in arc["delays"]]
        expected = [f"{arc['delays'][edge]:.4f}" for edge in edges]
        if path["delays"] != expected:
            problems.append(f"{name}: specify gives ({', '.join(path['delays'])}), Liberty ({', '.join(expected)}) "
                            f"for {' and '.join(edges)}")
        if path["edge"] is not None and (len(edges) != 1 or path["edge"] != input_edge(arc, edges[0])):
            problems.append(f"{name}: a {path['edge']} path for {' and '.join(edges)} of a {arc['sense']} arc")
    for k, path in enumerate(paths):
        if k not in matched:
            problems.append(f"{cell}: '{path['line']}' has no timing group of its own")
    return problems


def overlaps(cell, paths):
    """States in which more than one path from an input to an output is enabled for the input's edge."""
    signals = cell.inputs + cell.nodes
    found = []
    for values in itertools.product((0, 1), repeat=len(signals)):
        state = dict(zip(signals, values))
        if not cell.is_legal(state):
            continue
        inputs = {pin: state[pin] for pin in cell.inputs}
        for source, sink in itertools.product(cell.inputs, cell.outputs):
            moving = "posedge" if state[source] == 0 else "negedge"
            enabled = [path["line"] for path in paths if path["from"] == source and path["to"] == sink
                       and path["edge"] in (None, moving) and verilog_true(path["condition"], inputs)]
            if len(enabled) > 1:
                found.append((state, source, sink, moving, enabled))
    return found
