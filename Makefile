# Makefile for ixsafeclock. Build products go under build/ only.
#   make / make all  build every view from source into build/, then signoff run signoff/ixsafe.toml
#   make build       only the views in build/ (build/gds, build/lef)
#   make views       build, then copy the built views to their committed folders (lef/)
#   make test        the project's own tests (pytest on tests/)
#   make signoff     build, then signoff run signoff/ixsafe.toml
#   make clean       remove build/
# Nothing but `make views` writes into lef/ or lib/: signoff's rebuilt check compares the committed
# copies with build/.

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

.PHONY: all build views test signoff clean
all: signoff

build: $(GDS) $(LEF)
	@test -n "$(CELLS)" || { echo "no cells read from $(CONFIG)" >&2; exit 1; }

# GDS and LEF of one cell, from its layout cells/FUNC/CELL.mag; a missing layout stops make.
.SECONDEXPANSION:
build/gds/%.gds build/lef/%.lef: $$(or $$(wildcard cells/*/$$*.mag),no-layout/$$*) magic/views.tcl
	@test -f "$(RCFILE)" || { echo "no Magic set-up at $(RCFILE): is PDK_ROOT set?" >&2; exit 1; }
	$(MAGIC) magic/views.tcl $* </dev/null

no-layout/%:
	@echo "no layout cells/*/$*.mag for cell $*" >&2; exit 1

views: build
	mkdir -p lef
	cp $(LEF) lef/
# Later: cp build/lib/*.lib lib/ (Liberty) and build/verilog/CELL.v to cells/FUNC/ (models), here.

test:
	PYTHONDONTWRITEBYTECODE=1 $(PYTHON) -m pytest -p no:cacheprovider -q \
	  --ignore=tests/fixtures --ignore=tests/faults tests

signoff: build
	signoff run $(CONFIG)

clean:
	rm -rf build
