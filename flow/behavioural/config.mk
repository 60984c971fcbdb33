# ------------------------------------------------------------------
# config.mk : behavioural a + b + cin through the ks16 flow
# ------------------------------------------------------------------

# die, seed, constraints and flow settings come from the ks16 block
include $(PROJECT_HOME)/flow/ks16/config.mk

export DESIGN_NICKNAME = ks16_behavioural
export WORK_HOME       = $(PROJECT_HOME)/build/block/behavioural

export VERILOG_FILES   = $(PROJECT_HOME)/rtl/ks16_behavioural.v

export ADDITIONAL_LEFS =
export ADDITIONAL_LIBS =
export ADDITIONAL_GDS  =
export DONT_USE_CELLS  =
