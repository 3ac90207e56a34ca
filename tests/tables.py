# ----------------------------------------------------------------------------
# tables.py    reader for the kit device and rule tables
# ----------------------------------------------------------------------------

import math
from pathlib import Path

TEMPLATE = Path(__file__).resolve().parents[1] / "template"
DEVICES  = TEMPLATE / "sky130.devices"
RULES    = TEMPLATE / "sky130.rules"


def _rows(path, columns):
    path = Path(path)
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split("#", 1)[0].split()
            if not fields:
                continue
            if len(fields) < columns:
                raise ValueError(f"{path.name} line {number}: {len(fields)} columns, "
                                 f"{columns} or more expected")
            yield number, fields[:columns - 1] + [" ".join(fields[columns - 1:])]


def _number(path, number, text):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise ValueError(f"{Path(path).name} line {number}: {text!r} is not a number")
    return value


def read_devices(path=DEVICES):
    devices = []
    for number, (model, width, length, use) in _rows(path, 4):
        devices.append({"model": model,
                        "w_um":  _number(path, number, width),
                        "l_um":  _number(path, number, length),
                        "use":   use})
    return devices


def read_rules(path=RULES):
    rules = {}
    for number, (name, value, unit, description) in _rows(path, 4):
        if name in rules:
            raise ValueError(f"{Path(path).name} line {number}: rule {name} given twice")
        rules[name] = {"value":       _number(path, number, value),
                       "unit":        unit,
                       "description": description}
    return rules
