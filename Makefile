# Makefile for ixsafeclock. Build products go under build/ only.
#   make / make all  every view, the routed block, then signoff run signoff/ixsafe.toml
#   make build       every view in build/: GDS and LEF from each layout (Magic), Liberty at every
#                    corner (characterisation by char/, minutes of ngspice) and the Verilog models
#                    (build/gds, build/lef, build/lib, build/verilog)
#   make build/gds/CELL.gds build/lef/CELL.lef   one cell's GDS and LEF alone, no characterisation
#   make views       build, then copy the built views to their committed folders (lef/, lib/,
#                    cells/FUNC/CELL.v)
#   make lib         build/lib/ixsafe__CORNER.lib: Liberty at each corner, by char/ (char/char.tcl)
#   make schematic-lib  build/lib/schematic/ixsafe__CORNER.lib: char/ on the schematics (signoff/clkmux_schematic.toml)
#   make schematic-verilog  build/verilog/schematic/CELL.v: those cells' models, specify from lib/schematic/
#   make schematic   schematic-verilog, then signoff run signoff/clkmux_schematic.toml (the probe of
#                    the cells that have no layout yet: ixsafe__clkmux2gf_1, part 1)
#   make verilog     build/verilog/CELL.v: each model with its specify block filled from the tt Liberty
#   make block       the routed block of block/ (OpenROAD-flow-scripts in $FLOW_HOME), with the
#                    built GDS and LEF and the committed tt Liberty
#   make test        the project's own tests (pytest on tests/)
#   make signoff     build and block, then signoff run signoff/ixsafe.toml
#   make clean       remove build/
# Nothing but `make views` writes into lef/, lib/ or the models cells/FUNC/CELL.v: signoff's rebuilt
# check compares the committed copies with build/.

SHELL := bash
.SHELLFLAGS := -eu -o pipefail -c
.DELETE_ON_ERROR:

CONFIG := signoff/ixsafe.toml
PYTHON ?= python3
# The cells: [library] cells of the sign-off configuration, unless given (make CELLS="...").
ifndef CELLS
CELLS := $(shell $(PYTHON) -c 'import tomllib; print(" ".join(tomllib.load(open("$(CONFIG)", "rb"))["library"]["cells"]))')
endif
RCFILE := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(RCFILE)

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)
# The tt Liberty, from which char/specify.tcl fills the models' specify blocks.
LIB_TT := build/lib/ixsafe__tt_025C_1v80.lib
VERILOG := $(CELLS:%=build/verilog/%.v)
# Liberty, one file a corner of the locked limits file (char/char.tcl reads the same corners).
CORNERS := $(shell $(PYTHON) -c 'import tomllib; print(" ".join(c["name"] for c in tomllib.load(open("signoff/ixsafe.limits.toml", "rb"))["corner"]))')
LIBS := $(CORNERS:%=build/lib/ixsafe__%.lib)

.PHONY: all build lib verilog views test signoff clean
all: signoff

build: $(GDS) $(LEF) $(LIBS) $(VERILOG)
	@test -n "$(CELLS)" || { echo "no cells read from $(CONFIG)" >&2; exit 1; }

# GDS and LEF of one cell, from its layout cells/FUNC/CELL.mag; a missing layout stops make.
.SECONDEXPANSION:
build/gds/%.gds build/lef/%.lef: $$(or $$(wildcard cells/*/$$*.mag),no-layout/$$*) magic/views.tcl
	@test -f "$(RCFILE)" || { echo "no Magic set-up at $(RCFILE): is PDK_ROOT set?" >&2; exit 1; }
	$(MAGIC) magic/views.tcl $* </dev/null

no-layout/%:
	@echo "no layout cells/*/$*.mag for cell $*" >&2; exit 1

lib: $(LIBS)

# Liberty of every corner in one run of char/, which extracts each layout (signoff extract) and
# runs all corners' ngspice sessions in one worker pool (IXSAFE_CHAR_JOBS workers, else nproc).
$(LIBS) &: $(wildcard cells/*/*.mag) $(filter-out char/specify.tcl char/libread.tcl,$(wildcard char/*.tcl)) \
	  signoff/ixsafe.limits.toml $(CONFIG)
	@test -n "$(CORNERS)" || { echo "no corners read from signoff/ixsafe.limits.toml" >&2; exit 1; }
	tclsh char/char.tcl

# Liberty of the cells that have no layout yet, on their schematics cells/FUNC/CELL.cdl, at the
# corners and of the cells of the schematic probe's configuration, in one run of char/.
SCHEMATIC_CONFIG := signoff/clkmux_schematic.toml
SCHEMATIC_CORNERS := $(shell $(PYTHON) -c 'import tomllib; print(" ".join(c["name"] for c in tomllib.load(open("$(SCHEMATIC_CONFIG)", "rb"))["corner"]))')
SCHEMATIC_CELLS := $(shell $(PYTHON) -c 'import tomllib; print(",".join(tomllib.load(open("$(SCHEMATIC_CONFIG)", "rb"))["library"]["cells"]))')
SCHEMATIC_LIBS := $(SCHEMATIC_CORNERS:%=build/lib/schematic/ixsafe__%.lib)
.PHONY: schematic-lib
schematic-lib: $(SCHEMATIC_LIBS)

$(SCHEMATIC_LIBS) &: $(wildcard cells/*/*.cdl) $(filter-out char/specify.tcl char/libread.tcl,$(wildcard char/*.tcl)) \
	  $(SCHEMATIC_CONFIG)
	@test -n "$(SCHEMATIC_CORNERS)" -a -n "$(SCHEMATIC_CELLS)" || { echo "no corners or cells read from $(SCHEMATIC_CONFIG)" >&2; exit 1; }
	tclsh char/char.tcl --schematic --cells $(SCHEMATIC_CELLS)

# The models of those cells, their specify blocks from the committed schematic tt Liberty
# (lib/schematic/, copied from build/lib/schematic after `make schematic-lib`, by no target: 66 CPU
# minutes, so CI does not remake it, and signoff's arcs check simulates its tables afresh on each
# run), into build/verilog/schematic/ for the probe's [[rebuilt]] pair.
comma := ,
.PHONY: schematic-verilog schematic
schematic-verilog:
	@test -n "$(SCHEMATIC_CELLS)" || { echo "no cells read from $(SCHEMATIC_CONFIG)" >&2; exit 1; }
	mkdir -p build/verilog/schematic
	for cell in $(subst $(comma), ,$(SCHEMATIC_CELLS)); do \
	  tclsh char/specify.tcl lib/schematic/ixsafe__tt_025C_1v80.lib $$cell && \
	  mv build/verilog/$$cell.v build/verilog/schematic/$$cell.v || exit 1; \
	done

verilog: $(VERILOG)

# Model of one cell: cells/FUNC/CELL.v with the lines between its specify markers made from
# the tt Liberty (made by the lib target); a missing model stops make.
$(VERILOG): $(LIB_TT) char/specify.tcl char/libread.tcl
build/verilog/%.v: $$(or $$(wildcard cells/*/$$*.v),no-model/$$*)
	tclsh char/specify.tcl $(LIB_TT) $*

no-model/%:
	@echo "no model cells/*/$*.v for cell $*" >&2; exit 1

views: build
	mkdir -p lef
	cp $(LEF) lef/
	for cell in $(CELLS); do cp -p build/verilog/$$cell.v cells/*/$$cell.v; done
	mkdir -p lib
	cp build/lib/*.lib lib/

test:
	PYTHONDONTWRITEBYTECODE=1 $(PYTHON) -m pytest -p no:cacheprovider -q \
	  --ignore=tests/fixtures --ignore=tests/faults tests

# The routed block (block/): OpenROAD-flow-scripts on sky130hd with the GDS and LEF just built
# and the committed tt Liberty (lib/, which signoff's rebuilt check holds equal to the one that
# `make lib` makes), as a block team takes the library; it is made afresh whenever a view or a
# block source changes, since signoff's routed check wants the cells as now drawn. It does not
# wait for characterisation, so `make -j2 build block` runs the two side by side (CI does). Flow
# files under build/block/flow, the final database and GDS beside it. block/config.mk stops the
# flow by name on a missing view of any cell of IXSAFE_CELLS.
BLOCK_FLOW := build/block/flow
BLOCK_RESULTS := $(BLOCK_FLOW)/results/sky130hd/ixsafe_block/base
BLOCK_LIB := lib/ixsafe__tt_025C_1v80.lib
# The flow's threads (NUM_CORES): half the cores, rounded up, the share that char/'s workers leave
# when both run (`make -j2 build block`, as CI does; the flow's steps are mostly one thread, so
# char/'s workers, one a core, keep the rest busy). One run folder, build/block/flow.
FLOW_CORES ?= $(shell echo $$(( ($$(nproc) + 1) / 2 )))
block: build/block/6_final.odb build/block/6_final.gds

build/block/6_final.odb build/block/6_final.gds &: block/ixsafe_block.v block/ixsafe_block.sdc block/config.mk $(GDS) $(LEF) $(BLOCK_LIB)
	@test -n "$(FLOW_HOME)" || { echo "FLOW_HOME is not set (OpenROAD-flow-scripts)" >&2; exit 1; }
	rm -rf $(BLOCK_FLOW) build/block/6_final.odb build/block/6_final.gds
	mkdir -p $(BLOCK_FLOW)
	@# -j1: the flow's Makefile runs its steps one after the other (under make -j2 it raced)
	$(MAKE) -j1 --no-print-directory -C $(BLOCK_FLOW) -f $(FLOW_HOME)/Makefile \
	  DESIGN_CONFIG=$(CURDIR)/block/config.mk IXSAFE_ROOT=$(CURDIR) IXSAFE_CELLS="$(CELLS)" \
	  WORK_HOME=$(CURDIR)/$(BLOCK_FLOW) NUM_CORES=$(FLOW_CORES) \
	  > build/block/flow.log 2>&1 || { tail -n 40 build/block/flow.log; exit 1; }
	cp $(BLOCK_RESULTS)/6_final.odb build/block/6_final.odb
	cp $(BLOCK_RESULTS)/6_final.gds build/block/6_final.gds

# OpenSTA on the routed block at tt and ss, with the kit's and the library's Liberty (a report for
# docs/reports/block.md; signoff's routed check does the block's DRC and LVS).
block-sta: build/block/6_final.odb
	for corner in tt_025C_1v80 ss_100C_1v60; do \
	  CORNER=$$corner sta -exit block/sta.tcl > build/block/sta_$$corner.rpt 2>&1 || exit 1; \
	  grep -q "^== worst slack" build/block/sta_$$corner.rpt || { echo "sta stopped early: build/block/sta_$$corner.rpt"; exit 1; }; \
	done

signoff: build block
	signoff run $(CONFIG)

schematic: schematic-verilog
	signoff run $(SCHEMATIC_CONFIG)

clean:
	rm -rf build
