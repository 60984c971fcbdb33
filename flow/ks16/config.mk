# ------------------------------------------------------------------
# config.mk : ks16 through ORFS with the itty-carry cells
# ------------------------------------------------------------------

ifeq ($(PROJECT_HOME),)
  $(error PROJECT_HOME is not set; run the block through the project Makefile)
endif

export PLATFORM        = sky130hd
export DESIGN_NAME     = ks16
export DESIGN_NICKNAME = ks16
export WORK_HOME       = $(PROJECT_HOME)/build/block/ks16

export VERILOG_FILES   = $(PROJECT_HOME)/build/rtl/ks16.v
export SDC_FILE        = $(PROJECT_HOME)/flow/adder.sdc

# ------------------------------------------------------------------
# library views
# ------------------------------------------------------------------

# The project Makefile passes LIBRARY on the command line, which spares
# each of the flow's nested makes a Python start to read signoff/itc.toml.
ifeq ($(LIBRARY),)
  LIBRARY := $(shell python3 -c 'import tomllib; print(*tomllib.load(open("$(PROJECT_HOME)/signoff/itc.toml", "rb"))["library"]["cells"])')
endif

export ADDITIONAL_LEFS = $(foreach cell,$(LIBRARY),$(PROJECT_HOME)/build/lef/$(cell).lef)
export ADDITIONAL_LIBS = $(foreach cell,$(LIBRARY),$(PROJECT_HOME)/build/lib/tt/$(cell).lib)
export ADDITIONAL_GDS  = $(foreach cell,$(LIBRARY),$(PROJECT_HOME)/build/gds/$(cell).gds)
export DONT_USE_CELLS  = $(LIBRARY)

# ------------------------------------------------------------------
# synthesis
# ------------------------------------------------------------------

# Flattening leaves the output of each sumx model in the reference as an
# alias of its s port. insbuf would put a buf_4 on every such alias, 16 in
# all, so the alias stays an assign; ks16 and the behavioural block have none.
export SYNTH_INSBUF    = 0

# ------------------------------------------------------------------
# floorplan
# ------------------------------------------------------------------

# The reference and behavioural blocks reuse this die. It holds the largest
# of the three, ks16 itself, at about half utilisation: 20 rows of 118 sites.
export DIE_AREA        = 0 0 65.32 65.28
export CORE_AREA       = 5.52 5.44 59.80 59.84
export PLACE_DENSITY   = 0.60

# ------------------------------------------------------------------
# netlist kept as synthesised
# ------------------------------------------------------------------

export SKIP_CTS_REPAIR_TIMING  = 1
export SKIP_INCREMENTAL_REPAIR = 1
export DONT_BUFFER_PORTS       = 1
export SKIP_REPAIR_TIE_FANOUT  = 1
export RECOVER_POWER           = 0

# Timing-driven placement starts by removing every buffer, among them the
# ones ABC maps into the reference, so placement here weighs wirelength and
# routability only.
export GPL_TIMING_DRIVEN       = 0

# The floorplan's repair_timing and the resize step's repair_design have no
# switch, so both steps run with every instance and net marked dont_touch.
export PRE_FLOORPLAN_TCL       = $(PROJECT_HOME)/flow/hold_netlist.tcl
export POST_FLOORPLAN_TCL      = $(PROJECT_HOME)/flow/release_netlist.tcl
export PRE_RESIZE_TCL          = $(PROJECT_HOME)/flow/hold_netlist.tcl
export POST_RESIZE_TCL         = $(PROJECT_HOME)/flow/release_netlist.tcl

# ------------------------------------------------------------------
# clock tree and route
# ------------------------------------------------------------------

# vclk is virtual and CTS finds no clock net; one buffer type saves the
# 12 s that characterising the platform's three would take.
export CTS_BUF_LIST    = sky130_fd_sc_hd__clkbuf_4

export OR_SEED         = 1
