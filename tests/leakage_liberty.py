# ----------------------------------------------------------------------------
# leakage_liberty.py    Liberty leakage against the leakage bench
# ----------------------------------------------------------------------------

import math
import re

TOLERANCE = 0.02
PREFIX    = "vudra_"
UNITS     = {"1pW": 1.0, "1nW": 1e3, "1uW": 1e6, "1mW": 1e9}

LABEL     = re.compile(r"^(\w+) state (\d+): (.*)$")
FIGURE    = re.compile(r"^(\w+)_pw\s*=\s*(\S+)$")
CELL      = re.compile(r"\bcell\s*\(\s*\"?(\w+)\"?\s*\)\s*\{")
GROUP     = re.compile(r"\bleakage_power\s*\(\s*\)\s*\{([^{}]*)\}")
UNIT      = re.compile(r"\bleakage_power_unit\s*:\s*\"?(\w+)\"?\s*;")


class TableError(ValueError):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise TableError(f"{where}: {text!r} is no number")
    if not math.isfinite(value):
        raise TableError(f"{where}: {text} is not finite")
    return value


# ----------------------------------------------------------------------------
# bench
# ----------------------------------------------------------------------------

def label_levels(label, where):
    """Pin levels of a state label such as 'A 1, B 0, Y 1 held', and the held flag."""
    held = label.endswith(" held")
    body = label[:-len(" held")] if held else label
    levels = {}
    for part in body.split(", "):
        words = part.split()
        if len(words) != 2 or words[1] not in ("0", "1") or words[0] in levels:
            raise TableError(f"{where}: cannot read '{part}' in '{label}'")
        levels[words[0]] = int(words[1])
    return levels, held


def bench_states(log):
    """Each labelled state of the bench log by cell, as (levels, held, pW)."""
    lines  = [line.strip() for line in log.splitlines()]
    states = {}
    labels = 0
    for index, line in enumerate(lines):
        match = LABEL.match(line)
        if not match:
            continue
        labels += 1
        cell, state, label = match.groups()
        where = f"{cell} state {state}"
        if not cell.startswith(PREFIX):
            raise TableError(f"{where}: {cell} is not a {PREFIX} cell")
        following = lines[index + 1] if index + 1 < len(lines) else ""
        figure = FIGURE.match(following)
        if not figure or figure.group(1) != cell[len(PREFIX):]:
            raise TableError(f"{where}: the label is followed by '{following}', "
                             f"not {cell[len(PREFIX):]}_pw = value")
        levels, held = label_levels(label, where)
        states.setdefault(cell, []).append((levels, held, number(figure.group(2), where)))
    figures = sum(1 for line in lines if FIGURE.match(line))
    if not labels:
        raise TableError("the bench log holds no state label")
    if figures != labels:
        raise TableError(f"the bench log holds {figures} leakage figures for {labels} state labels")
    return states


# ----------------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------------

def when_levels(text, where):
    """Pin levels of a when that is a plain product, such as 'A & !B & Y'."""
    levels = {}
    for term in text.split("&"):
        match = re.fullmatch(r"\s*(!?)\s*([A-Za-z_]\w*)\s*", term)
        if not match or match.group(2) in levels:
            raise TableError(f"{where}: cannot read when \"{text}\"")
        levels[match.group(2)] = 0 if match.group(1) else 1
    return levels


def group_attributes(body, where):
    pieces = [piece.strip() for piece in body.split(";")]
    if pieces[-1]:
        raise TableError(f"{where}: '{pieces[-1]}' has no closing semicolon")
    attributes = {}
    for piece in pieces[:-1]:
        match = re.fullmatch(r"(\w+)\s*:\s*(.+)", piece, re.S)
        if not match or match.group(1) in attributes:
            raise TableError(f"{where}: cannot read '{piece}'")
        attributes[match.group(1)] = match.group(2).strip()
    if set(attributes) != {"when", "value"}:
        raise TableError(f"{where}: a leakage_power group holds {sorted(attributes)}, not when and value")
    when = attributes["when"]
    if len(when) < 2 or not (when.startswith('"') and when.endswith('"')):
        raise TableError(f"{where}: when {when} is not quoted")
    return when[1:-1], attributes["value"]


def liberty_states(text, name="library"):
    """Each leakage_power group of the library by cell, as {when: pW}."""
    unit = UNIT.search(text)
    if not unit or unit.group(1) not in UNITS:
        raise TableError(f"{name}: no leakage_power_unit of {', '.join(UNITS)}")
    scale = UNITS[unit.group(1)]
    heads = list(CELL.finditer(text))
    if not heads:
        raise TableError(f"{name}: no cell")
    states = {}
    for index, head in enumerate(heads):
        cell = head.group(1)
        end  = heads[index + 1].start() if index + 1 < len(heads) else len(text)
        body = text[head.end():end]
        groups = GROUP.findall(body)
        if len(groups) != len(re.findall(r"\bleakage_power\b", body)):
            raise TableError(f"{name}: {cell} has a leakage_power group that cannot be read")
        found = {}
        for group in groups:
            when, value = group_attributes(group, f"{name}: {cell}")
            where = f"{name}: {cell} when \"{when}\""
            if when in found:
                raise TableError(f"{where} is given twice")
            found[when] = number(value, where) * scale
        if found:
            states[cell] = found
    if not states:
        raise TableError(f"{name}: no leakage_power group")
    return states


# ----------------------------------------------------------------------------
# comparison
# ----------------------------------------------------------------------------

def compare(library, bench, keys):
    """Every Liberty state beside the bench figure of the same state.

    keys maps a cell to the pins its when names, in the Liberty order: the
    inputs, and the outputs too where the cell holds state. Returns rows of
    (cell, when, Liberty pW, bench pW, relative difference) and the problems.
    """
    rows, problems = [], []
    for cell in sorted(set(library) | set(bench)):
        if cell not in keys:
            problems.append(f"{cell}: no pins to match its states by")
            continue
        pins = keys[cell]
        measured = {}
        for levels, _, value in bench.get(cell, []):
            if not set(pins) <= set(levels):
                problems.append(f"{cell}: bench state {levels} does not set every pin of {pins}")
                continue
            key = tuple(levels[pin] for pin in pins)
            if key in measured:
                problems.append(f"{cell}: bench state {levels} repeats the pins of an earlier one")
            measured[key] = value
        listed = {}
        for when, value in library.get(cell, {}).items():
            try:
                levels = when_levels(when, cell)
            except TableError as error:
                problems.append(str(error))
                continue
            if sorted(levels) != sorted(pins):
                problems.append(f"{cell}: when \"{when}\" names {sorted(levels)}, not {sorted(pins)}")
                continue
            listed[tuple(levels[pin] for pin in pins)] = (when, value)

        for key in measured.keys() - listed.keys():
            text = " & ".join(pin if level else f"!{pin}" for pin, level in zip(pins, key))
            problems.append(f"{cell}: bench state {text} has no Liberty leakage_power")
        for key in listed.keys() - measured.keys():
            problems.append(f"{cell}: Liberty when \"{listed[key][0]}\" has no bench figure")
        for key in sorted(listed.keys() & measured.keys()):
            (when, value), figure = listed[key], measured[key]
            if not figure > 0:
                problems.append(f"{cell} when \"{when}\": bench figure {figure} pW is not positive")
                continue
            difference = (value - figure) / figure
            rows.append((cell, when, value, figure, difference))
            if not abs(difference) <= TOLERANCE:
                problems.append(f"{cell} when \"{when}\": Liberty {value:.4g} pW, bench {figure:.4g} pW, "
                                f"{100 * difference:+.2f}%")
    return rows, problems
