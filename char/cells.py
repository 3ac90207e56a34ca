# ----------------------------------------------------------------------------
# cells.py    cell descriptions for characterisation
# ----------------------------------------------------------------------------
import itertools
import re
import tomllib
from pathlib import Path

from .spice import CharError

SUPPLIES = {"VPWR": "vdd", "VGND": "0", "VPB": "vdd", "VNB": "0"}


def parse(function, inputs):
    """Liberty function as a tree: ! binds tightest, then ^, then &, then |."""
    tokens = re.findall(r"[A-Za-z_]\w*|[!^&|()01]|\S", function)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take(expected=None):
        nonlocal position
        token = peek()
        if token is None or (expected and token != expected):
            raise CharError(f"cannot read function '{function}'")
        position += 1
        return token

    def operand():
        token = take()
        if token == "!":
            return ("!", operand())
        if token == "(":
            tree = either()
            take(")")
            return tree
        if token in ("0", "1"):
            return token
        if token not in inputs:
            raise CharError(f"function '{function}' names {token}, which is no input")
        return token

    def chain(operator, inner):
        tree = inner()
        while peek() == operator:
            take()
            tree = (operator, tree, inner())
        return tree

    def either():
        return chain("|", lambda: chain("&", lambda: chain("^", operand)))

    tree = either()
    if peek() is not None:
        raise CharError(f"cannot read function '{function}'")
    return tree


def evaluate(function, state):
    def value(tree):
        if isinstance(tree, str):
            return tree == "1" if tree in ("0", "1") else bool(state[tree])
        if tree[0] == "!":
            return not value(tree[1])
        left, right = value(tree[1]), value(tree[2])
        return {"^": left != right, "&": left and right, "|": left or right}[tree[0]]

    return value(parse(function, state))


def verilog(function, inputs):
    """The same function in Verilog, every operation in parentheses."""
    def text(tree):
        if isinstance(tree, str):
            return f"1'b{tree}" if tree in ("0", "1") else tree
        if tree[0] == "!":
            return f"~{text(tree[1])}"
        return f"({text(tree[1])} {tree[0]} {text(tree[2])})"

    tree = parse(function, inputs)
    written = text(tree)
    return written[1:-1] if isinstance(tree, tuple) and tree[0] != "!" else written


class Cell:
    def __init__(self, root, name):
        path = Path(root) / "cells" / name / f"{name}.char.toml"
        if not path.is_file():
            raise CharError(f"no description {path}")
        with open(path, "rb") as file:
            data = tomllib.load(file)
        self.name = name
        self.inputs = [pin["name"] for pin in data.get("input", [])]
        self.outputs = {pin["name"]: pin["function"] for pin in data.get("output", [])}
        self.arcs = data.get("arc", [])
        self.physical = bool(data.get("physical", False))
        if not self.physical and not (self.inputs and self.outputs and self.arcs):
            raise CharError(f"{path}: a logic cell needs inputs, outputs and arcs")
        for arc in self.arcs:
            if arc["from"] not in self.inputs or arc["to"] not in self.outputs:
                raise CharError(f"{path}: arc {arc['from']} -> {arc['to']} names an unknown pin")

    def states(self):
        for values in itertools.product((0, 1), repeat=len(self.inputs)):
            yield dict(zip(self.inputs, values))

    def output(self, pin, state):
        return evaluate(self.outputs[pin], state)

    def side_states(self, arc):
        """Side-input states under which the arc's input toggles its output."""
        found = []
        for state in self.states():
            if state[arc["from"]]:
                continue
            high = dict(state, **{arc["from"]: 1})
            if self.output(arc["to"], state) != self.output(arc["to"], high):
                found.append({k: v for k, v in state.items() if k != arc["from"]})
        if not found:
            raise CharError(f"{self.name}: input {arc['from']} never moves {arc['to']}")
        return found


def when(state):
    return " & ".join(name if value else f"!{name}" for name, value in state.items())


def slowest(delays):
    """Pick the side state with the largest delay; delays maps a state key to a value."""
    if not delays:
        raise CharError("no side state to pick from")
    return max(delays.items(), key=lambda item: item[1])[0]
