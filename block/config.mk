# ixsafe_block on OpenROAD-flow-scripts' sky130hd, with the library's LEF and GDS as `make build`
# writes them under build/, and its committed tt Liberty in lib/ (which signoff's rebuilt check
# holds equal to the one made afresh). Run from the project's root: `make block`.
export DESIGN_NAME     = ixsafe_block
export DESIGN_NICKNAME = ixsafe_block
export PLATFORM        = sky130hd

export VERILOG_FILES   = $(IXSAFE_ROOT)/block/ixsafe_block.v
export SDC_FILE        = $(IXSAFE_ROOT)/block/ixsafe_block.sdc

# The library's views, one of each kind a cell of IXSAFE_CELLS (which `make block` passes from
# signoff/ixsafe.toml) and the tt Liberty; a missing one stops the flow here, by name, before it
# could be left out of the flow unseen.
ifeq ($(strip $(IXSAFE_ROOT)),)
$(error block/config.mk: IXSAFE_ROOT is not set (make block sets it to the project's root))
endif
ifeq ($(strip $(IXSAFE_CELLS)),)
$(error block/config.mk: IXSAFE_CELLS is not set (make block sets it to the library's cells))
endif
export ADDITIONAL_LEFS = $(foreach cell,$(IXSAFE_CELLS),$(IXSAFE_ROOT)/build/lef/$(cell).lef)
export ADDITIONAL_LIBS = $(IXSAFE_ROOT)/lib/ixsafe__tt_025C_1v80.lib
export ADDITIONAL_GDS  = $(foreach cell,$(IXSAFE_CELLS),$(IXSAFE_ROOT)/build/gds/$(cell).gds)
$(foreach view,$(ADDITIONAL_LEFS) $(ADDITIONAL_LIBS) $(ADDITIONAL_GDS),\
  $(if $(wildcard $(view)),,$(error block/config.mk: no view $(view); make block builds the GDS and LEF, lib/ holds the Liberty)))

# Sized by utilisation at sky130hd's default PLACE_DENSITY (0.60; not set here, so not lowered).
# The die comes out about 60 um square, which still holds two met4 and two met5 stripes of each
# supply (27 um pitch); docs/reports/block.md has the figures of the run.
export CORE_UTILIZATION = 60
export OR_SEED          = 1
# Global routing with 100 congestion iterations (the flow's default is 30, after which it stops
# with 3 overflows on met3 with the second-pass dlhr_1: run of 2026-12-20, docs/reports/block.md);
# the rest of the flow's default arguments as they are.
export GLOBAL_ROUTE_ARGS = -congestion_iterations 100 -congestion_report_iter_step 5 -verbose
