# ----------------------------------------------------------------------------
# test_geometry.py    GDS and .mag output of the geometry core
# ----------------------------------------------------------------------------

import re
import shutil
from pathlib import Path

import klayout.db as db
import pytest

CASES = Path(__file__).resolve().parent / "cases"

# name          drawing     label      pin
LAYERS = {
    "nwell":      ((64, 20),  (64, 5),   (64, 16)),
    "pwell":      ((64, 44),  (64, 59),  (122, 16)),
    "diff":       ((65, 20),  (65, 6),   (65, 16)),
    "tap":        ((65, 44),  None,      None),
    "poly":       ((66, 20),  (66, 5),   (66, 16)),
    "licon":      ((66, 44),  None,      None),
    "npc":        ((95, 20),  None,      None),
    "li1":        ((67, 20),  (67, 5),   (67, 16)),
    "mcon":       ((67, 44),  None,      None),
    "met1":       ((68, 20),  (68, 5),   (68, 16)),
    "nsdm":       ((93, 44),  None,      None),
    "psdm":       ((94, 20),  None,      None),
    "hvtp":       ((78, 44),  None,      None),
    "areaid.sc":  ((81, 4),   None,      None),
    "prBoundary": ((235, 4),  None,      None),
}

DEVICE_LAYERS = {"li1": (67, 20), "met1": (68, 20), "mcon": (67, 44), "diff": (65, 20),
                 "tap": (65, 44), "poly": (66, 20), "licon": (66, 44)}


def box_nm(fields):
    x0, y0, x1, y1 = (round(float(value) * 1000) for value in fields)
    return db.Box(x0, y0, x1, y1)


def read_listing(path):
    name, rects, labels = None, {}, []
    for line in Path(path).read_text().splitlines():
        word = line.split()
        if not word or word[0].startswith("#"):
            continue
        if word[0] == "cell":
            name = word[1]
        elif word[0] == "rect":
            rects.setdefault(LAYERS[word[1]][0], db.Region()).insert(box_nm(word[2:6]))
        elif word[0] == "label":
            labels.append((word[1], word[2], box_nm(word[3:7])))
    return name, rects, labels


def spice_devices(path):
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    devices = []
    for line in text.splitlines():
        word = line.split()
        if not word or word[0][0] not in "XxMm":
            continue
        model = next((item for item in word if item.startswith("sky130_fd_pr__")), None)
        size = dict(item.split("=", 1) for item in word if "=" in item)
        assert model and "w" in size and "l" in size, f"{path}: cannot read device line {line!r}"
        devices.append((model, round(float(size["w"]) * 1000), round(float(size["l"]) * 1000)))
    return sorted(devices)


# ----------------------------------------------------------------------------
# listing to GDS
# ----------------------------------------------------------------------------

def test_listing_to_gds(run_program, read_gds, tmp_path):
    listing = CASES / "shapes.listing"
    gds = tmp_path / "shapes.gds"
    result = run_program("vudra_geom_write", listing, "--gds", gds)
    assert result.returncode == 0, result.stderr

    name, rects, labels = read_listing(listing)
    expected = {key: region.merged() for key, region in rects.items()}
    for text, layer, box in labels:
        if LAYERS[layer][2]:
            expected.setdefault(LAYERS[layer][2], db.Region()).insert(box)
    layers, texts = read_gds(gds, name)

    # shapes, merged
    assert sorted(layers) == sorted(expected)
    for key, region in expected.items():
        assert (layers[key] ^ region).is_empty(), f"layer {key} differs from the listing"
    assert not layers[LAYERS["li1"][0]].holes().is_empty(), "the li1 ring lost its hole"

    # labels
    found = sorted((text.string, key) for key, group in texts.items() for text in group.each())
    assert found == sorted((text, LAYERS[layer][1]) for text, layer, box in labels)
    for text, layer, box in labels:
        (point,) = [label for label in texts[LAYERS[layer][1]].each() if label.string == text]
        assert box.contains(point.position()), f"label {text} lies outside its box"


@pytest.mark.parametrize("case, message", [
    ("garbled_layer", "unknown layer 'metl1'"),
    ("off_grid",      "off-grid coordinate 0.242 um on met1"),
    ("fractional_nm", "coordinate 0.242500 um is not a whole nanometre"),
])
def test_listing_refused(run_program, tmp_path, case, message):
    gds, mag = tmp_path / f"{case}.gds", tmp_path / f"{case}.mag"
    result = run_program("vudra_geom_write", CASES / f"{case}.listing", "--gds", gds, "--mag", mag)
    assert result.returncode == 1
    assert result.stderr.startswith("vudra_geom_write: error: ")
    assert message in result.stderr
    assert not gds.exists() and not mag.exists()


# ----------------------------------------------------------------------------
# .mag against GDS through Magic
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cell, device_count", [("vudra_inv_1", 2), ("vudra_tapvpwrvgnd_1", 0)])
def test_mag_matches_gds(run_program, read_gds, magic, tmp_path, cell, device_count):
    core = tmp_path / "core"
    result = run_program(cell, "--out", core)
    assert result.returncode == 0, result.stderr
    core_gds = core / "gds" / f"{cell}.gds"

    # .mag through Magic
    from_mag = tmp_path / "from_mag"
    from_mag.mkdir()
    shutil.copy(core / "mag" / f"{cell}.mag", from_mag)
    extract = ["extract all", "ext2spice lvs", "ext2spice"]
    magic(from_mag, [f"load {cell}", f"gds write {cell}_magic.gds", *extract])

    # core GDS through Magic
    from_gds = tmp_path / "from_gds"
    from_gds.mkdir()
    magic(from_gds, [f"gds read {core_gds}", f"load {cell}", *extract])

    core_layers, _ = read_gds(core_gds, cell)
    magic_layers, _ = read_gds(from_mag / f"{cell}_magic.gds", cell)
    for name, key in DEVICE_LAYERS.items():
        ours, theirs = core_layers.get(key, db.Region()), magic_layers.get(key, db.Region())
        assert (ours ^ theirs).is_empty(), f"{name} {key} of {cell} differs after Magic"

    mag_devices = spice_devices(from_mag / f"{cell}.spice")
    gds_devices = spice_devices(from_gds / f"{cell}.spice")
    assert mag_devices == gds_devices
    assert len(mag_devices) == device_count


def test_magic_unknown_kit(magic, monkeypatch, tmp_path):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(pytest.fail.Exception, match="nokit"):
        magic(tmp_path, ["quit -noprompt"])
