# ----------------------------------------------------------------------------
# cells.py    cell descriptions for characterisation
# ----------------------------------------------------------------------------
import functools
import itertools
import re
import tomllib
from collections import deque
from pathlib import Path

from . import grid
from .spice import CharError

SUPPLIES = {"VPWR": "vdd", "VGND": "0", "VPB": "vdd", "VNB": "0"}
SENSES   = ("positive_unate", "negative_unate", "non_unate")
EDGES    = ("rise", "fall")

# statetable letters: inputs and current state, then next state
CURRENT  = {"L": 0, "H": 1, "-": None}
NEXT     = {"L": 0, "H": 1, "N": None, "X": "X"}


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


@functools.lru_cache(maxsize=None)
def parsed(function, names):
    return parse(function, names)


def evaluate(function, state):
    def value(tree):
        if isinstance(tree, str):
            return tree == "1" if tree in ("0", "1") else bool(state[tree])
        if tree[0] == "!":
            return not value(tree[1])
        left, right = value(tree[1]), value(tree[2])
        return {"^": left != right, "&": left and right, "|": left or right}[tree[0]]

    return value(parsed(function, tuple(state)))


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


def when(state):
    return " & ".join(name if value else f"!{name}" for name, value in state.items())


def named(function):
    return set(re.findall(r"[A-Za-z_]\w*", function or ""))


def holds(condition, state, partners=()):
    """A when holds in the state, and none of the pins it names switches with the arc's input."""
    return condition is None or (evaluate(condition, state) and not named(condition) & set(partners))


def moving(pin, partners):
    return " with ".join([pin, " ".join(partners)]) if partners else pin


def slowest(delays):
    """Pick the side state with the largest delay; delays maps a state key to a value."""
    if not delays:
        raise CharError("no side state to pick from")
    return max(delays.items(), key=lambda item: item[1])[0]


# ----------------------------------------------------------------------------
# Statetable
# ----------------------------------------------------------------------------

class Statetable:
    def __init__(self, inputs, nodes, rows, where):
        self.inputs = list(inputs)
        self.nodes = list(nodes)
        self.rows = []
        if not self.nodes:
            raise CharError(f"{where}: a statetable needs at least one node")
        for number, row in enumerate(rows, 1):
            parts = row.split(":") if isinstance(row, str) else []
            if len(parts) != 3:
                raise CharError(f"{where}: row {number} '{row}' is not 'inputs : current : next'")
            columns = [part.split() for part in parts]
            for part, width, letters, what in ((0, len(self.inputs), CURRENT, "inputs"),
                                               (1, len(self.nodes), CURRENT, "current state"),
                                               (2, len(self.nodes), NEXT, "next state")):
                if len(columns[part]) != width:
                    raise CharError(f"{where}: row {number} '{row}' has {len(columns[part])} {what} "
                                    f"columns, not {width}")
                for letter in columns[part]:
                    if letter not in letters:
                        raise CharError(f"{where}: row {number} '{row}' holds '{letter}' among its {what}, "
                                        f"which takes only {' '.join(letters)}")
            self.rows.append(tuple(tuple(column) for column in columns))
        if not self.rows:
            raise CharError(f"{where}: the statetable has no rows")

        # every state must meet rows that agree
        for values in itertools.product((0, 1), repeat=len(self.inputs) + len(self.nodes)):
            self.next(dict(zip(self.inputs + self.nodes, values)), where)

    def next(self, state, where="statetable"):
        found = None
        for inputs, current, following in self.rows:
            levels = [state[name] for name in self.inputs] + [state[name] for name in self.nodes]
            if all(CURRENT[letter] in (None, level) for letter, level in zip(inputs + current, levels)):
                result = tuple(state[node] if NEXT[letter] is None else NEXT[letter]
                               for node, letter in zip(self.nodes, following))
                if found is not None and found != result:
                    raise CharError(f"{where}: rows disagree in state {when(state)}")
                found = result
        if found is None:
            raise CharError(f"{where}: no row covers state {when(state)}")
        return dict(zip(self.nodes, found))

    def text(self):
        """Rows in the Liberty form, comma separated."""
        return ", ".join(" : ".join(" ".join(column) for column in row) for row in self.rows)


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

class Cell:
    def __init__(self, root, name):
        path = Path(root) / "cells" / name / f"{name}.char.toml"
        if not path.is_file():
            raise CharError(f"no description {path}")
        try:
            with open(path, "rb") as file:
                data = tomllib.load(file)
        except tomllib.TOMLDecodeError as error:
            raise CharError(f"{path}: {error}")
        self.name = name
        self.source = path
        self.parents = None
        try:
            self.read(data)
        except (KeyError, TypeError, AttributeError) as error:
            raise CharError(f"{path}: missing or malformed entry {error}")

    def read(self, data):
        where = str(self.source)
        known = {"physical", "input", "output", "arc", "statetable", "stable", "legal", "loads"}
        if set(data) - known:
            raise CharError(f"{where}: unknown entries {', '.join(sorted(set(data) - known))}")
        self.physical = bool(data.get("physical", False))
        self.inputs = [pin["name"] for pin in data.get("input", [])]
        self.outputs = {pin["name"]: pin["function"] for pin in data.get("output", [])}
        self.tables = [Statetable(table["inputs"], table["nodes"], table["table"], f"{where}: statetable {k + 1}")
                       for k, table in enumerate(data.get("statetable", []))]
        self.nodes = [node for table in self.tables for node in table.nodes]
        self.legal = data.get("legal")
        self.arcs = []
        self.loads = None
        if self.physical:
            if self.inputs or self.outputs or self.tables or data.get("arc") or "legal" in data or "loads" in data:
                raise CharError(f"{where}: a physical cell has no pins, statetables, arcs, loads or legal condition")
            return
        if not (self.inputs and self.outputs and data.get("arc")):
            raise CharError(f"{where}: a logic cell needs inputs, outputs and arcs")
        if "loads" not in data:
            raise CharError(f"{where}: a logic cell needs its load index, loads")
        self.loads = grid.check_loads(data["loads"], where)

        # names
        every = self.inputs + list(self.outputs) + self.nodes
        doubled = sorted({name for name in every if every.count(name) > 1})
        if doubled:
            raise CharError(f"{where}: {', '.join(doubled)} named more than once among pins and nodes")
        for k, table in enumerate(self.tables, 1):
            strangers = [name for name in table.inputs if name not in self.inputs + self.nodes]
            if strangers:
                raise CharError(f"{where}: statetable {k} reads {', '.join(strangers)}, which is no input or node")
        for pin, function in self.outputs.items():
            try:
                parse(function, self.inputs + self.nodes)
            except CharError as error:
                raise CharError(f"{where}: output {pin}: {error}")
        self.read_legal(where)

        # arcs
        for arc in data["arc"]:
            entry = {"from": arc["from"], "to": arc["to"], "sense": arc["sense"],
                     "edge": arc.get("edge"), "when": arc.get("when")}
            label = f"arc {entry['from']} -> {entry['to']}"
            unknown = set(arc) - {"from", "to", "sense", "edge", "when"}
            if unknown:
                raise CharError(f"{where}: {label} has unknown keys {', '.join(sorted(unknown))}")
            if entry["from"] not in self.inputs or entry["to"] not in self.outputs:
                raise CharError(f"{where}: arc {entry['from']} -> {entry['to']} names an unknown pin")
            if entry["sense"] not in SENSES:
                raise CharError(f"{where}: {label} has sense '{entry['sense']}', not one of {', '.join(SENSES)}")
            if entry["edge"] not in (None, *EDGES):
                raise CharError(f"{where}: {label} has edge '{entry['edge']}', not rise or fall")
            if entry["when"] is not None:
                sides = [pin for pin in self.inputs if pin != entry["from"]]
                try:
                    parse(entry["when"], sides)
                except CharError as error:
                    raise CharError(f"{where}: {label} when: {error}")
            self.arcs.append(entry)

        # states
        if self.tables:
            self.stable = self.read_stable(data.get("stable"), where)
        elif "stable" in data:
            raise CharError(f"{where}: a cell without a statetable lists no stable states")
        else:
            self.stable = [dict(zip(self.inputs, values))
                           for values in itertools.product((0, 1), repeat=len(self.inputs))]
            self.stable = [state for state in self.stable if self.is_legal(state)]
        for values in itertools.product((0, 1), repeat=len(self.inputs)):
            vector = dict(zip(self.inputs, values))
            nodes = self.forced(vector)
            if nodes is not None and dict(vector, **nodes) not in self.stable:
                raise CharError(f"{where}: state {when(dict(vector, **nodes))} is set by its inputs "
                                "but not listed as stable")
        self.check_closed(where)
        for state in self.stable:
            self.path(state)
        for arc in self.arcs:
            self.transitions(arc)
        self.check_covered(where)

    def read_legal(self, where):
        if self.legal is not None:
            if not isinstance(self.legal, str):
                raise CharError(f"{where}: legal must be a Liberty expression in quotes")
            try:
                parse(self.legal, self.inputs + self.nodes)
            except CharError as error:
                raise CharError(f"{where}: legal: {error}")

        # an unknown next state is allowed only where the cell is never driven
        signals = self.inputs + self.nodes
        states = [dict(zip(signals, values)) for values in itertools.product((0, 1), repeat=len(signals))]
        states = [state for state in states if self.is_legal(state)]
        if not states:
            raise CharError(f"{where}: legal '{self.legal}' holds in no state")
        for state in states:
            self.advance(state)

    def is_legal(self, state):
        return self.legal is None or evaluate(self.legal, state)

    def read_stable(self, listed, where):
        if not listed:
            raise CharError(f"{where}: a cell with a statetable must list its stable states")
        signals = self.inputs + self.nodes
        found = []
        for entry in listed:
            if not isinstance(entry, dict) or sorted(entry) != sorted(signals):
                raise CharError(f"{where}: stable state {entry} must give exactly {', '.join(signals)}")
            if any(isinstance(value, bool) or value not in (0, 1) for value in entry.values()):
                raise CharError(f"{where}: stable state {entry} must give every level as 0 or 1")
            state = {name: entry[name] for name in signals}
            if not self.is_legal(state):
                raise CharError(f"{where}: stable state {when(state)} is not legal ({self.legal})")
            if state in found:
                raise CharError(f"{where}: stable state {when(state)} is listed twice")
            if self.advance(state) != state:
                raise CharError(f"{where}: listed state {when(state)} is not stable; the statetable moves it "
                                f"to {when(self.advance(state))}")
            found.append(state)
        return found

    # ------------------------------------------------------------------------
    # state machine
    # ------------------------------------------------------------------------

    def advance(self, state):
        following = dict(state)
        for table in self.tables:
            following.update(table.next(state, f"{self.source}: statetable"))
        unknown = [node for node in self.nodes if following[node] == "X"]
        if unknown:
            raise CharError(f"{self.source}: the statetable leaves {', '.join(unknown)} unknown in state "
                            f"{when(state)}, which is legal")
        return following

    def settle(self, state):
        for _ in range(2 ** len(self.nodes) + 1):
            following = self.advance(state)
            if following == state:
                return state
            state = following
        raise CharError(f"{self.name}: the statetable never settles from {when(state)}")

    def vector(self, state):
        return {pin: state[pin] for pin in self.inputs}

    def forced(self, vector):
        """Node state that the input vector sets from any legal node state, or None."""
        starts = [dict(vector, **dict(zip(self.nodes, values)))
                  for values in itertools.product((0, 1), repeat=len(self.nodes))]
        reached = {tuple(self.settle(state).items()) for state in starts if self.is_legal(state)}
        if len(reached) != 1:
            return None
        state = dict(reached.pop())
        return {node: state[node] for node in self.nodes} if self.is_legal(state) else None

    def output(self, pin, state):
        return evaluate(self.outputs[pin], state)

    def levels(self, state):
        return {pin: int(self.output(pin, state)) for pin in self.outputs}

    def states(self):
        return list(self.stable)

    def held(self, state):
        """The inputs of the state do not force every node, so a keeper holds it."""
        return self.forced(self.vector(state)) is None

    def label(self, state):
        """when text of a state: inputs, then outputs where a node holds state."""
        named = self.vector(state)
        if self.nodes:
            named.update(self.levels(state))
        return when(named)

    def moves(self, state, pin):
        """Each way the pin can move, as (partners, state after) with the state after legal.

        A pin moves alone where the vector it leaves is legal. Otherwise the
        least sets of other inputs at its level that switch with it, the same
        way, and make the vector legal are taken, because legal pairs switch
        together and a four-phase input never changes code without a spacer.
        """
        alone = dict(state, **{pin: 1 - state[pin]})
        if self.is_legal(alone):
            candidates = [((), alone)]
        else:
            others = [other for other in self.inputs if other != pin and state[other] == state[pin]]
            candidates = []
            for size in range(1, len(others) + 1):
                for partners in itertools.combinations(others, size):
                    moved = dict(alone, **{other: 1 - state[other] for other in partners})
                    if self.is_legal(moved):
                        candidates.append((partners, moved))
                if candidates:
                    break
        found = []
        for partners, moved in candidates:
            reached = self.settle(moved)
            if self.is_legal(reached):
                found.append((partners, reached))
        return found

    def check_closed(self, where):
        for state in self.stable:
            for pin in self.inputs:
                for partners, reached in self.moves(state, pin):
                    if reached not in self.stable:
                        raise CharError(f"{where}: {moving(pin, partners)} moving in state {when(state)} reaches "
                                        f"{when(reached)}, which is not listed as stable")

    def check_covered(self, where):
        for state in self.stable:
            for pin in self.inputs:
                for partners, after in self.moves(state, pin):
                    for output in self.outputs:
                        before_level, after_level = self.output(output, state), self.output(output, after)
                        if before_level == after_level:
                            continue
                        edge = "rise" if after_level else "fall"
                        if not any(arc["from"] == pin and arc["to"] == output and arc["edge"] in (None, edge)
                                   and holds(arc["when"], state, partners) for arc in self.arcs):
                            raise CharError(f"{where}: {moving(pin, partners)} moving in state {when(state)} makes "
                                            f"{output} {edge}, which no arc describes")

    # ------------------------------------------------------------------------
    # arcs and set-up
    # ------------------------------------------------------------------------

    def transitions(self, arc):
        """Every listed state from which the arc's input moves its output, with the state after."""
        source, sink = arc["from"], arc["to"]
        label = f"{self.name}: arc {source} -> {sink}" + (f" when {arc['when']}" if arc["when"] else "")
        found = []
        refused = 0
        for state in self.stable:
            if not holds(arc["when"], state):
                continue
            options = self.moves(state, source)
            if not options:
                refused += 1
                continue
            for partners, after in options:
                if not holds(arc["when"], state, partners):
                    continue
                before_level, after_level = self.output(sink, state), self.output(sink, after)
                if before_level == after_level:
                    continue
                input_rises, output_rises = bool(after[source]), bool(after_level)
                if arc["sense"] != "non_unate" and (input_rises == output_rises) != (arc["sense"] == "positive_unate"):
                    raise CharError(f"{label} is {arc['sense']}, but {moving(source, partners)} "
                                    f"{'rising' if input_rises else 'falling'} in state {when(state)} makes {sink} "
                                    f"{'rise' if output_rises else 'fall'}")
                edge = "rise" if output_rises else "fall"
                if arc["edge"] in (None, edge):
                    found.append({"before": state, "after": after, "edge": edge, "input_rises": input_rises,
                                  "with": partners})
        if not found and arc["when"] is not None and not any(evaluate(arc["when"], state) for state in self.stable):
            raise CharError(f"{label}: when holds in no legal stable state")
        if not found:
            raise CharError(f"{label}: input {source} never moves {sink}" + (f" to {arc['edge']}" if arc["edge"] else "")
                            + (f"; {refused} of its moves that when allows leave the legal states" if refused else ""))
        edges = {item["edge"] for item in found}
        if arc["edge"] is None and edges != set(EDGES):
            raise CharError(f"{label}: {sink} only {edges.pop()}s, so the arc must name that edge")
        return found

    def key(self, state):
        return tuple((name, state[name]) for name in self.inputs + self.nodes)

    def tree(self):
        """Every state reached from the vectors that force every node, one input moving at a
        time, with the state it is first reached from."""
        if self.parents is None:
            parents = {}
            queue = deque()
            for values in itertools.product((0, 1), repeat=len(self.inputs)):
                vector = dict(zip(self.inputs, values))
                nodes = self.forced(vector)
                if nodes is not None:
                    state = dict(vector, **nodes)
                    if self.key(state) not in parents:
                        parents[self.key(state)] = None
                        queue.append(state)
            while queue:
                state = queue.popleft()
                for pin in self.inputs:
                    for _, reached in self.moves(state, pin):
                        if self.key(reached) not in parents:
                            parents[self.key(reached)] = self.key(state)
                            queue.append(reached)
            self.parents = parents
        return self.parents

    def path(self, target):
        """Input vectors from a vector that forces every node to the target state, one input moving at a time."""
        parents = self.tree()
        key = self.key(target)
        if key not in parents:
            raise CharError(f"{self.name}: state {when(target)} cannot be reached from any forcing input vector")
        steps = []
        while key is not None:
            steps.append(self.vector(dict(key)))
            key = parents[key]
        return steps[::-1]
