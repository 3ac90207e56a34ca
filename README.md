# VUDRA

VUDRA is a standard-cell library of four-phase dual-rail (return-to-spacer) arithmetic cells for
SKY130 at 1.8 V. Each data bit is a pair of rails (X_T, X_F), and the cells are drawn by the
project's C++17 generators on a row template of its own. The template, devices, corners and
cells are given in [doc/specification.rst](doc/specification.rst).

## 1 Build and test

```
make          # builds the geometry core and generators, writes every cell into build/, extracts,
              # characterises, writes the bench decks and the device table, and places and
              # routes the blocks
make test     # runs pytest and then signoff run on signoff/vudra_central.toml
make compare  # simulates vudra_drprop_1 and vudra_drcarry_1 beside sky130_fd_sc_hd__xor2_1 and
              # sky130_fd_sc_hd__maj3_1 into build/doc/comparison.rst
```

Each stage of `make` and `make test` writes its time in seconds into build/stage_times. The
characteriser runs one ngspice process for each CPU that it may use, so `taskset -c 0,1 make`
runs it on two.

`make block` places and routes the block vudra_chain8 (an eight-bit dual-rail carry chain with
its input latches) with the OpenROAD scripts in flow/ and writes its database, DEF, netlist,
abstract LEF and merged GDS into build/vudra_chain8/. It reads the technology LEF of the flow's
sky130hs platform from `$FLOW_HOME` at run time. It then writes the block's schematic from its
Verilog netlist with tools/block_cdl.py and extracts the routed layout with `signoff extract`.
`make benches` writes the leakage deck of the central configuration from the stable states
of the cell descriptions (cells/*/*.char.toml) and the operand deck of vudra_chain8
(benches/write_chain8.py). `make device-leakage` simulates every device of
template/sky130.devices off at both corners and writes the body and channel leakage table
build/doc/device_leakage.rst, which `make` also does. `make views` copies the rebuilt LEF,
Liberty, Verilog, decks and both tables over the committed ones after a change to a cell.

The central configuration compares doc/device_leakage.rst with the one in build/doc. The kit
comparison takes about two minutes, so doc/comparison.rst records the SHA-256 digest of
tools/compare.py, of every netlist and LEF file and of every deck it was written from, and a
test (`python3 tools/compare.py --check doc/comparison.rst`) compares these with the current
files without running ngspice.

`.ci/run` runs `make clean`, `make` and `make test` from a clean clone, prints signoff/pending,
the time of each stage and the figures of the chain benches, and installs cmake, g++ and
libboost-dev first if they are missing. The pytest tests need the built cells and their
extracted netlists, so they run after `make`.

## 2 Tools

The project needs the tools below.

| Tool                           | Used for                                              |
|--------------------------------|-------------------------------------------------------|
| `signoff`                      | sign-off, and `signoff extract` for the cell netlists |
| Magic                          | extraction and DRC                                    |
| Netgen                         | LVS                                                   |
| KLayout with its Python module | GDS reading and merging                               |
| ngspice                        | simulation                                            |
| CMake                          | build of the geometry core and generators             |
| C++17 compiler                 | geometry core and generators                          |
| Boost.Polygon                  | Boolean operations of the geometry core               |
| Python 3.11 with pytest        | characteriser and tests                               |
| Icarus Verilog                 | simulation of the cell models in the tests            |
| OpenSTA and Yosys              | reading the Liberty files in the tests                |
| OpenROAD                       | placement and routing of the blocks                   |

`PDK_ROOT` must name the folder that holds `sky130A`.

Only a run of `signoff` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failing item is listed in signoff/pending.

## 3 Folders

The repository is laid out as below.

| Folder      | Contents                                                    |
|-------------|-------------------------------------------------------------|
| geom/       | C++17 geometry core with the GDS, .mag and LEF writers      |
| template/   | row template, device builders, kit rule and device tables   |
| cells/CELL/ | generator, CDL schematic and Verilog model of one cell      |
| lef/        | vudra_site.lef and the committed cell LEF                   |
| lib/        | committed Liberty files of both corners                     |
| signoff/    | signoff configurations, locked limits and the pending list  |
| char/       | characteriser, Liberty and Verilog writers                  |
| flow/       | OpenROAD scripts and the GDS merge script                   |
| blocks/     | netlists and floorplans of the routed blocks                |
| benches/    | ngspice benches, deck writers and post scripts              |
| tools/      | kit comparison, device leakage and block schematic scripts  |
| tests/      | pytest tests                                                |
| doc/        | specification and design review                             |
| build/      | built GDS, .mag and LEF, extracted netlists (not committed) |
