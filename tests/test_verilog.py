# ----------------------------------------------------------------------------
# test_verilog.py    cell models written from the Liberty file
# ----------------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[1]
LIBERTY = ROOT / "lib" / "vudra__tt_025C_1v80.lib"
CELLS   = ("vudra_inv_1", "vudra_tapvpwrvgnd_1")
SLEW    = 0.04
LOAD    = 0.002


def generate(liberty, out):
    return subprocess.run([sys.executable, "-m", "char.verilog", "--lib", str(liberty), "--cells", *CELLS,
                           "--out", str(out)], cwd=ROOT, stdin=subprocess.DEVNULL, capture_output=True, text=True)


def liberty_entry(text, table):
    template = re.search(r"lu_table_template \(vudra_delay\) \{(.*?)\}", text, re.DOTALL).group(1)
    slews = [float(v) for v in re.search(r'index_1 \("([^"]*)"\)', template).group(1).split(",")]
    loads = [float(v) for v in re.search(r'index_2 \("([^"]*)"\)', template).group(1).split(",")]
    body = re.search(table + r" \(vudra_delay\) \{\s*values \((.*?)\);", text, re.DOTALL).group(1)
    rows = [[float(v) for v in row.split(",")] for row in re.findall(r'"([^"]*)"', body)]
    return rows[slews.index(SLEW)][loads.index(LOAD)]


# ----------------------------------------------------------------------------
# delays
# ----------------------------------------------------------------------------

def test_specify_delay_matches_liberty(tmp_path):
    result = generate(LIBERTY, tmp_path)
    assert result.returncode == 0, result.stderr

    model = (tmp_path / "vudra_inv_1.v").read_text()
    assert model.startswith(f"// Written by char/verilog.py from {LIBERTY.name}; do not edit.\n")
    path = re.search(r"\(A => Y\) = \(([\d.]+), ([\d.]+)\);", model)
    assert path, model

    text = LIBERTY.read_text()
    assert float(path.group(1)) == round(liberty_entry(text, "cell_rise"), 4)
    assert float(path.group(2)) == round(liberty_entry(text, "cell_fall"), 4)
    assert "specify" not in (tmp_path / "vudra_tapvpwrvgnd_1.v").read_text()


def test_committed_models_are_current(tmp_path):
    result = generate(LIBERTY, tmp_path)
    assert result.returncode == 0, result.stderr
    for cell in CELLS:
        assert (tmp_path / f"{cell}.v").read_text() == (ROOT / "cells" / cell / f"{cell}.v").read_text(), cell


# ----------------------------------------------------------------------------
# refusals
# ----------------------------------------------------------------------------

def test_missing_cell_rise_writes_nothing(tmp_path):
    text = LIBERTY.read_text()
    broken, count = re.subn(r"\s*cell_rise \(vudra_delay\) \{.*?\}", "", text, flags=re.DOTALL)
    assert count == 1
    liberty = tmp_path / LIBERTY.name
    liberty.write_text(broken)

    result = generate(liberty, tmp_path / "out")
    assert result.returncode == 1
    assert "char.verilog: error:" in result.stderr and "cell_rise" in result.stderr
    assert not (tmp_path / "out").exists()


def test_missing_liberty_writes_nothing(tmp_path):
    result = generate(tmp_path / "absent.lib", tmp_path / "out")
    assert result.returncode == 1
    assert "char.verilog: error:" in result.stderr and "absent.lib" in result.stderr
    assert not (tmp_path / "out").exists()
