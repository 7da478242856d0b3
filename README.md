# ixsafeclock

An add-on standard-cell library for SKY130 whose cells drop into sky130_fd_sc_hd rows (site
unithd, the kit's rails and wells). Now: the upset-hardened latch `ixsafe__dlhr_1`, and the
glitch-free clock mux `ixsafe__clkmux2gf_1` on its schematic (part 1: schematic, Liberty and
Verilog models, benches; its layout comes in part 2). Planned: a clock divider, delay cells and
more.

## On a fresh machine

    make test    # the project's own tests (pytest on tests/), a few seconds
    make         # every view from source into build/, the routed block, then signoff run
                 # signoff/ixsafe.toml (CI, which runs it, takes minutes: docs/reports/ci.md)

`make` runs these in turn, each also on its own:

- `make build` builds every view into build/: each cell's GDS and LEF from its layout (Magic),
  its Liberty at every corner (characterisation by char/, some minutes of ngspice: `make lib`,
  docs/char.md) and its Verilog model with the specify block filled from the tt Liberty
  (`make verilog`).
- `make block` places and routes the block of block/ with OpenROAD-flow-scripts, which must be
  installed with `$FLOW_HOME` naming its flow folder (the one holding its Makefile); it takes the
  GDS and LEF just built and the committed tt Liberty in lib/, and stops by name on a missing one.
  The flow gets half the cores (`FLOW_CORES=N` gives it N), since `make -j2 build block` runs
  characterisation beside it, as CI does.
- `make signoff` is `make build block`, then `signoff run signoff/ixsafe.toml`.

- `make schematic` checks the cells that have no layout yet (now ixsafe__clkmux2gf_1) on their
  schematics: `signoff run signoff/clkmux_schematic.toml`, a configuration of kind models whose
  netlist is the CDL, with the committed Liberty of lib/schematic/ and the cell's own benches
  (glitch, kit comparison, constraints). Its Liberty is remade by `make schematic-lib` (char/ on
  the schematic, about 66 CPU minutes, so CI takes the committed files: signoff's arcs check
  simulates their tables afresh), then copied into lib/schematic/ (no target does that).

One cell's GDS and LEF alone, with no characterisation (a minute or less):

    make build/gds/ixsafe__dlhr_1.gds build/lef/ixsafe__dlhr_1.lef

`make views` builds and copies the built views to their committed folders (lef/, lib/, and the
Verilog models' specify blocks into cells/FUNC/CELL.v); `make clean` removes build/. `.ci/run` is
CI: it installs what it uses, runs `make test`, then `make -j2 build block`, then `make` and
`make schematic` side by side, and prints signoff/pending; docs/reports/ci.md has its minutes on 2 and 8 cores.

The project needs `signoff`, a tool installed on the machine and not part of this project
(`signoff help`). Only its last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything failing stands on signoff/pending.

Also needed, from the machine: Magic, Netgen, ngspice, the sky130A kit in `$PDK_ROOT`,
OpenROAD-flow-scripts in `$FLOW_HOME` (for `make block`, and so for `make` and `make signoff`),
Python 3.11 or newer, and `$PYTHON_EXE` with the klayout module; `.ci/run` installs pytest,
klayout, GNU time, Icarus Verilog and Yosys, and checks for the rest by name.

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
| lib/ | committed Liberty, one file a corner; lib/schematic/ that of the cells with no layout yet, from their schematics |
| signoff/ | sign-off configuration, the locked limits, and pending |
| docs/ | design notes |
| tests/ | own tests: tests/cases written here, tests/fixtures taken from elsewhere, tests/faults planted faults |
| build/ | everything built (not committed) |
