#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# merge_gds.py    block GDS from the routed DEF and cell GDS
# ----------------------------------------------------------------------------
import argparse
import pathlib
import re
import sys
import tempfile

import klayout.db as db

# LEF layer: kit GDS layer and datatype
LAYERS = {
    "li1":  (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via":  (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
}
METALS = ["li1", "met1", "met2", "met3", "met4"]
LABEL = 5
BOUNDARY = (235, 4)


def write_map(path):
    lines = [f"{name} NET,SPNET,PIN,VIA {layer} {datatype}" for name, (layer, datatype) in LAYERS.items()]
    lines += [f"NAME {name}/PIN {LAYERS[name][0]} {LABEL}" for name in METALS]
    lines += [f"DIEAREA ALL {BOUNDARY[0]} {BOUNDARY[1]}"]
    path.write_text("\n".join(lines) + "\n")


def read_def(def_path, lefs, map_path):
    config = db.LEFDEFReaderConfiguration()
    config.lef_files = [str(path.resolve()) for path in lefs]
    config.read_lef_with_def = False
    config.map_file = str(map_path.resolve())
    config.create_other_layers = False
    config.produce_cell_outlines = False
    config.produce_lef_pins = False
    config.produce_obstructions = False
    config.produce_blockages = False
    config.produce_placement_blockages = False
    config.produce_regions = False
    # Macros stay empty cells here; their own GDS is copied in below.
    config.macro_resolution_mode = 2
    options = db.LoadLayoutOptions()
    options.lefdef_config = config
    layout = db.Layout()
    layout.read(str(def_path), options)
    return layout


def components(text):
    section = re.search(r"^\s*COMPONENTS \d+ ;(.*?)^\s*END COMPONENTS", text, re.M | re.S)
    return sorted(set(re.findall(r"^\s*-\s+\S+\s+(\S+)", section[1], re.M))) if section else []


def fill_cells(layout, masters, gds_dir):
    for name in masters:
        source = db.Layout()
        source.read(str(gds_dir / f"{name}.gds"))
        if not source.has_cell(name):
            raise SystemExit(f"merge_gds: {gds_dir / name}.gds holds no cell named {name}")
        if abs(source.dbu - layout.dbu) > 1e-9:
            raise SystemExit(f"merge_gds: {name}.gds has a database unit of {source.dbu} um, the DEF {layout.dbu} um")
        target = layout.cell(name)
        if target is None:
            raise SystemExit(f"merge_gds: reading the DEF gave no cell {name}")
        target.clear()
        target.ghost_cell = False
        target.copy_tree(source.cell(name))


def main():
    parser = argparse.ArgumentParser(description="merge cell GDS into a routed block")
    parser.add_argument("--def", dest="def_path", type=pathlib.Path, required=True)
    parser.add_argument("--lef", type=pathlib.Path, nargs="+", required=True)
    parser.add_argument("--gds-dir", type=pathlib.Path, required=True)
    parser.add_argument("--out", type=pathlib.Path, required=True)
    args = parser.parse_args()

    if not args.def_path.is_file():
        raise SystemExit(f"merge_gds: no DEF at {args.def_path}")
    text = args.def_path.read_text()
    design, masters = re.search(r"^\s*DESIGN (\S+)", text, re.M), components(text)
    if not design or not masters:
        raise SystemExit(f"merge_gds: {args.def_path} names no design or no component")
    if missing := [name for name in masters if not (args.gds_dir / f"{name}.gds").is_file()]:
        raise SystemExit(f"merge_gds: {args.def_path} places {', '.join(missing)}, with no GDS in {args.gds_dir}")

    with tempfile.TemporaryDirectory() as folder:
        map_path = pathlib.Path(folder) / "layers.map"
        write_map(map_path)
        layout = read_def(args.def_path, args.lef, map_path)
    if not layout.has_cell(design[1]):
        raise SystemExit(f"merge_gds: reading {args.def_path} gave no cell {design[1]}")
    top = layout.cell(design[1])
    fill_cells(layout, masters, args.gds_dir)

    for index in [cell.cell_index() for cell in layout.top_cells() if cell.cell_index() != top.cell_index()]:
        layout.delete_cell_rec(index)
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(str(args.out), options)
    print(f"wrote {args.out} ({len(masters)} cells)")


if __name__ == "__main__":
    sys.exit(main())
