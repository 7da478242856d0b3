# ixsafeclock

An add-on standard-cell library for SKY130 whose cells drop into sky130_fd_sc_hd rows (site
unithd, the kit's rails and wells). Now: the upset-hardened latch `ixsafe__dlhr_1`. Planned: a
glitch-free clock mux, a clock divider, delay cells and more.

## On a fresh machine

    make         # builds every view from source into build/, then runs signoff run signoff/ixsafe.toml
    make test    # the project's own tests (pytest on tests/)

`make views` builds and copies the built views to their committed folders (lef/, lib/, and the
Verilog models' specify blocks into cells/FUNC/CELL.v); `make lib` characterises the cells into
build/lib (char/, docs/char.md) and `make verilog` fills the specify blocks from the tt Liberty;
`make signoff` builds and runs the sign-off; `make clean` removes build/. `.ci/run` is CI:
it installs what it uses, runs `make test`, then `make -j2 build block` (characterisation beside
the routed block's flow, which takes the committed tt Liberty), then `make`, and prints
signoff/pending; docs/reports/ci.md has its minutes on 2 and 8 cores.

The project needs `signoff`, a tool installed on the machine and not part of this project
(`signoff help`). Only its last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything failing stands on signoff/pending.

Also needed, from the machine: Magic, Netgen, ngspice, the sky130A kit in `$PDK_ROOT`, Python 3.11
or newer, and `$PYTHON_EXE` with the klayout module; `.ci/run` installs pytest, klayout, GNU time,
Icarus Verilog and Yosys, and checks for the rest by name.

Layouts: cells/dlhr/ixsafe__dlhr_1.mag is written by its placement script cells/dlhr/draw.py
(`$PYTHON_EXE cells/dlhr/draw.py`), which places every device, contact and pad by coordinate and
searches the metal between them on fixed tracks; the test suite checks that the committed .mag is
the script's output.

## Folders

| folder | holds |
|---|---|
| cells/ | each cell's source: cells/FUNC/CELL.mag (layout), .cdl (schematic), .v (model) |
| magic/ | Magic scripts; views.tcl writes build/gds and build/lef from the layouts |
| char/ | characterisation to Liberty (Tcl driving ngspice) and the Verilog specify filler |
| benches/ | the project's own ngspice benches |
| block/ | a block that uses the cells in kit rows |
| lef/ | committed LEF, copied from build/lef by `make views` |
| lib/ | committed Liberty, one file a corner |
| signoff/ | sign-off configuration, the locked limits, and pending |
| docs/ | design notes |
| tests/ | own tests: tests/cases written here, tests/fixtures taken from elsewhere, tests/faults planted faults |
| build/ | everything built (not committed) |
