# ----------------------------------------------------------------------------
# conftest.py    build outputs, generator runs, GDS reads and Magic
# ----------------------------------------------------------------------------

import os
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

ROOT       = Path(__file__).resolve().parents[1]
PROGRAMS   = ("vudra_geom_write", "vudra_inv_1", "vudra_tapvpwrvgnd_1", "vudra_drprop_1", "vudra_drprop_1_faults")
MAGIC_DONE = "vudra magic script done"


# ----------------------------------------------------------------------------
# repository and build
# ----------------------------------------------------------------------------

@pytest.fixture(scope="session")
def root():
    return ROOT


@pytest.fixture(scope="session")
def build(root):
    folder = root / "build" / "cmake"
    missing = [name for name in PROGRAMS if not os.access(folder / name, os.X_OK)]
    if missing:
        pytest.fail(f"{', '.join(missing)} not built in {folder}; run make first", pytrace=False)
    return folder


@pytest.fixture(scope="session")
def run_program(build):
    def run(name, *arguments, cwd=None):
        return subprocess.run([str(build / name), *map(str, arguments)], cwd=cwd,
                              stdin=subprocess.DEVNULL, capture_output=True, text=True)
    return run


# ----------------------------------------------------------------------------
# GDS layers in nm
# ----------------------------------------------------------------------------

@pytest.fixture(scope="session")
def read_gds():
    def read(path, cell):
        layout = db.Layout()
        layout.read(str(path))
        top = layout.cell(cell)
        assert top is not None, f"{path} holds no cell {cell}"

        # Every file is brought to a 1 nm grid, whatever its own database unit.
        to_nm = db.ICplxTrans(layout.dbu / 0.001)
        layers, texts = {}, {}
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            key = (info.layer, info.datatype)
            shapes = db.Region(top.begin_shapes_rec(index)).transformed(to_nm).merged()
            labels = db.Texts(top.begin_shapes_rec(index)).transformed(to_nm)
            if not shapes.is_empty():
                layers[key] = shapes
            if not labels.is_empty():
                texts[key] = labels
        return layers, texts
    return read


# ----------------------------------------------------------------------------
# Magic in batch
# ----------------------------------------------------------------------------

@pytest.fixture(scope="session")
def magic():
    def run(folder, commands):
        kit = os.environ.get("PDK", "sky130A")
        rcfile = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / kit / "libs.tech" / "magic" / f"{kit}.magicrc"
        if not rcfile.is_file():
            pytest.fail(f"no Magic startup file for PDK {kit} at {rcfile}", pytrace=False)
        if shutil.which("magic") is None:
            pytest.fail("magic is not on PATH", pytrace=False)

        # Magic drops the rest of a script after a Tcl error and then reads
        # stdin, so stdin is closed and the last line must show in the log.
        script = Path(folder) / "script.tcl"
        script.write_text("\n".join([*commands, f'puts "{MAGIC_DONE}"', "quit -noprompt"]) + "\n")
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), script.name],
                                cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True)
        log = result.stdout + result.stderr
        (Path(folder) / "magic.log").write_text(log)
        if result.returncode != 0 or MAGIC_DONE not in result.stdout:
            pytest.fail(f"Magic stopped early in {script} (exit {result.returncode}):\n{log[-2000:]}",
                        pytrace=False)
        return log
    return run
