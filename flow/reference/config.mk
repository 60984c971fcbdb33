# ------------------------------------------------------------------
# config.mk : ks16 reference mapped to the kit cells alone
# ------------------------------------------------------------------

# die, seed, constraints and flow settings come from the ks16 block
include $(PROJECT_HOME)/flow/ks16/config.mk

export DESIGN_NICKNAME = ks16_reference
export WORK_HOME       = $(PROJECT_HOME)/build/block/reference

# The cells' functional models are read as RTL. Yosys passes over their
# `celldefine and specify blocks, flattens them and maps them to kit cells.
export VERILOG_FILES   = $(PROJECT_HOME)/build/rtl/ks16.v \
                         $(foreach cell,$(LIBRARY),$(PROJECT_HOME)/build/cells/$(cell).v)

export ADDITIONAL_LEFS =
export ADDITIONAL_LIBS =
export ADDITIONAL_GDS  =
export DONT_USE_CELLS  =
