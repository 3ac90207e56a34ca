# ----------------------------------------------------------------------------
# test_flow.py    GDS merge and the flow's refusal of unknown cells
# ----------------------------------------------------------------------------
import os
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

CASES = "tests/cases"


@pytest.fixture(scope="session")
def tech_lef(root, build):
    path = root / "build" / "vudra_chain8" / "sky130hs_wells.tlef"
    if not path.is_file():
        pytest.fail(f"{path} is missing; run make first")
    return path


def merge(root, tech_lef, def_path, out):
    lefs = [tech_lef, root / "lef" / "vudra_site.lef", root / "lef" / "vudra_inv_1.lef",
            root / "lef" / "vudra_tapvpwrvgnd_1.lef"]
    return subprocess.run([sys.executable, root / "flow" / "merge_gds.py", "--def", root / def_path,
                           "--lef", *lefs, "--gds-dir", root / "build" / "gds", "--out", out],
                          capture_output=True, text=True, cwd=root)


# ----------------------------------------------------------------------------
# Merge
# ----------------------------------------------------------------------------

def test_merge_places_cells(root, tech_lef, tmp_path):
    out = tmp_path / "merge_one_each.gds"
    result = merge(root, tech_lef, f"{CASES}/merge_one_each.def", out)
    assert result.returncode == 0, result.stderr

    layout = db.Layout()
    layout.read(str(out))
    top = layout.cell("merge_one_each")
    placed = {layout.cell(inst.cell_index).name: inst.dcplx_trans for inst in top.each_inst()}
    assert set(placed) == {"vudra_inv_1", "vudra_tapvpwrvgnd_1"}

    # N at (1.92, 0); FS at (0, 3.33) is a mirror about x moved up by its height
    inverter, tap = placed["vudra_inv_1"], placed["vudra_tapvpwrvgnd_1"]
    assert (inverter.is_mirror(), inverter.angle) == (False, 0)
    assert (round(inverter.disp.x, 3), round(inverter.disp.y, 3)) == (1.92, 0)
    assert (tap.is_mirror(), tap.angle) == (True, 0)
    assert (round(tap.disp.x, 3), round(tap.disp.y, 3)) == (0, 6.66)

    # the cells' own shapes replace the abstracts
    diff = layout.layer(65, 20)
    assert not layout.cell("vudra_inv_1").shapes(diff).is_empty()


def test_merge_refuses_missing_gds(root, tech_lef, tmp_path):
    out = tmp_path / "merge_missing_gds.gds"
    result = merge(root, tech_lef, f"{CASES}/merge_missing_gds.def", out)
    assert result.returncode != 0
    assert "vudra_nand2_1" in result.stderr and "no GDS" in result.stderr
    assert not out.exists()


# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

def test_flow_refuses_cell_without_lef(root, build, tmp_path):
    environment = dict(os.environ, BLOCK="block_unknown_cell", BLOCK_OUT=str(tmp_path),
                       BLOCK_DIR=str(root / CASES / "block_unknown_cell"))
    result = subprocess.run(["openroad", "-no_init", "-exit", root / "flow" / "floorplan.tcl"],
                            capture_output=True, text=True, env=environment, cwd=tmp_path)
    log = result.stdout + result.stderr
    assert result.returncode != 0
    assert "vudra_nand2_1" in log and "not found" in log
    assert not (tmp_path / "1_floorplan.odb").exists()


# ----------------------------------------------------------------------------
# Row template read by the flow
# ----------------------------------------------------------------------------

def floorplan_with_site(root, folder, site_text):
    shutil.copytree(root / "flow", folder / "flow")
    for name in ("blocks", "lef", "lib"):
        (folder / name).symlink_to(root / name)
    if site_text is not None:
        (folder / "build").mkdir()
        (folder / "build" / "vudra_site.tcl").write_text(site_text)

    environment = dict(os.environ, BLOCK="vudra_chain8", BLOCK_OUT=str(folder / "out"))
    result = subprocess.run(["openroad", "-no_init", "-exit", folder / "flow" / "floorplan.tcl"],
                            capture_output=True, text=True, env=environment, cwd=folder)
    assert not (folder / "out" / "1_floorplan.odb").exists()
    return result.returncode, result.stdout + result.stderr


def test_flow_refuses_missing_site(root, build, tmp_path):
    returncode, log = floorplan_with_site(root, tmp_path, None)
    assert returncode != 0
    assert f"{tmp_path}/build/vudra_site.tcl is missing" in log


def test_flow_refuses_site_without_pitch(root, build, tmp_path):
    site = root / "build" / "vudra_site.tcl"
    if not site.is_file():
        pytest.fail(f"{site} is missing; run make cells")
    lines = site.read_text().splitlines(keepends=True)
    kept = [line for line in lines if not line.startswith("set track_y_pitch ")]
    assert len(kept) == len(lines) - 1
    returncode, log = floorplan_with_site(root, tmp_path, "".join(kept))
    assert returncode != 0
    assert 'can\'t read "track_y_pitch"' in log
