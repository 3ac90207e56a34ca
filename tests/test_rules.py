# ----------------------------------------------------------------------------
# test_rules.py    generator response to the rule and device tables
# ----------------------------------------------------------------------------

import re

import klayout.db as db
import pytest

import tables

CELL  = "vudra_inv_1"
STEP  = 10
DIFF  = (65, 20)
POLY  = (66, 20)
LICON = (66, 44)
LI1   = (67, 20)


def edit_table(source, target, pattern, replacement):
    text, count = re.subn(pattern, replacement, source.read_text(), flags=re.MULTILINE)
    assert count == 1, f"{pattern!r} matched {count} lines of {source.name}"
    target.write_text(text)
    return target


def raise_rule(source, target, name):
    old = tables.read_rules(source)[name]["value"]
    return edit_table(source, target, rf"^({re.escape(name)}\s+)\S+", rf"\g<1>{old + STEP / 1000:.4f}")


@pytest.fixture
def generate(run_program, read_gds, tmp_path):
    def run(name, *options):
        out = tmp_path / name
        result = run_program(CELL, *options, "--out", out)
        assert result.returncode == 0, result.stderr
        layers, _ = read_gds(out / "gds" / f"{CELL}.gds", CELL)
        return layers
    return run


# ----------------------------------------------------------------------------
# rule shifts
# ----------------------------------------------------------------------------

def test_gate_spacing_shift(generate, root, tmp_path):
    rules = raise_rule(root / "template" / "sky130.rules", tmp_path / "shifted.rules", "licon.11")
    base, shifted = generate("base"), generate("shifted", "--rules", rules)

    gate = base[POLY] & base[DIFF]
    assert not gate.is_empty()
    assert ((shifted[POLY] & shifted[DIFF]) ^ gate.moved(STEP, 0)).is_empty()

    # drain column stays, source column takes both spacings
    def columns(layers):
        contacts = list((layers[LICON] & layers[DIFF]).each())
        left = gate.bbox().left
        return (db.Region([cut for cut in contacts if cut.bbox().right <= left]),
                db.Region([cut for cut in contacts if cut.bbox().left > left]))
    base_drain, base_source = columns(base)
    shifted_drain, shifted_source = columns(shifted)
    assert not base_drain.is_empty() and not base_source.is_empty()
    assert (shifted_drain ^ base_drain).is_empty()
    assert (shifted_source ^ base_source.moved(2 * STEP, 0)).is_empty()


def test_li_enclosure_shift(generate, root, tmp_path):
    rules = raise_rule(root / "template" / "sky130.rules", tmp_path / "shifted.rules", "li.5")
    base, shifted = generate("base"), generate("shifted", "--rules", rules)
    enclosure = round(tables.read_rules()["li.5"]["value"] * 1000)

    # Each diffusion contact column gains a strip of exactly STEP at both ends,
    # which shows wherever a strap or pin does not cover that end already.
    half_space = round(tables.read_rules()["licon.2"]["value"] * 1000) // 2
    strips = db.Region()
    for column in (base[LICON] & base[DIFF]).sized(0, half_space, 2).merged().each():
        box = column.bbox().enlarged(0, -half_space)
        strips.insert(db.Box(box.left, box.top + enclosure, box.right, box.top + enclosure + STEP))
        strips.insert(db.Box(box.left, box.bottom - enclosure - STEP, box.right, box.bottom - enclosure))

    grown = shifted[LI1] - base[LI1]
    assert (base[LI1] - shifted[LI1]).is_empty()
    assert not grown.is_empty()
    assert (grown ^ (strips - base[LI1])).is_empty()


# ----------------------------------------------------------------------------
# broken tables
# ----------------------------------------------------------------------------

RULE_LINE = r"^licon\.11\s.*\n"
LINE      = next(number for number, text in enumerate(tables.RULES.read_text().splitlines(), 1)
                 if text.startswith("licon.11"))


@pytest.mark.parametrize("table, pattern, replacement, message", [
    ("rules",   RULE_LINE, "", "rule licon.11 is missing from"),
    ("rules",   r"^(licon\.11\s+)\S+", r"\g<1>abc", f"line {LINE}: 'abc' is not a number"),
    ("devices", r"^sky130_fd_pr__nfet_01v8\s+0\.55\s+0\.15\s.*\n", "",
     "sky130_fd_pr__nfet_01v8 W 0.550 L 0.150 um is not in"),
], ids=["missing_rule", "garbled_rule", "missing_device"])
def test_broken_table(run_program, root, tmp_path, table, pattern, replacement, message):
    source = root / "template" / f"sky130.{table}"
    broken = edit_table(source, tmp_path / f"broken.{table}", pattern, replacement)

    out = tmp_path / "out"
    result = run_program(CELL, f"--{table}", broken, "--out", out)
    assert result.returncode == 1
    assert re.search(rf"{CELL}: error: .*{re.escape(message)}", result.stderr), result.stderr
    assert not out.exists()
