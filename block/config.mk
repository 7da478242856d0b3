# ixsafe_block on OpenROAD-flow-scripts' sky130hd, with the library's LEF, tt Liberty and GDS
# (the views that `make build` writes under build/). Run from the project's root: `make block`.
export DESIGN_NAME     = ixsafe_block
export DESIGN_NICKNAME = ixsafe_block
export PLATFORM        = sky130hd

export VERILOG_FILES   = $(IXSAFE_ROOT)/block/ixsafe_block.v
export SDC_FILE        = $(IXSAFE_ROOT)/block/ixsafe_block.sdc

export ADDITIONAL_LEFS = $(wildcard $(IXSAFE_ROOT)/build/lef/ixsafe__*.lef)
export ADDITIONAL_LIBS = $(wildcard $(IXSAFE_ROOT)/build/lib/ixsafe__tt_025C_1v80.lib)
export ADDITIONAL_GDS  = $(wildcard $(IXSAFE_ROOT)/build/gds/ixsafe__*.gds)

# 80 um square: wide enough for two met4 and met5 power stripes (27 um pitch)
export DIE_AREA        = 0 0 80 80
export CORE_AREA       = 5.52 5.44 74.52 74.8
export PLACE_DENSITY   = 0.35
export OR_SEED         = 1
