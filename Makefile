# ------------------------------------------------------------------
# Makefile : itty-carry views, sign-off and tests
# ------------------------------------------------------------------

SHELL       := /bin/bash
PYTHON      := .venv/bin/python
CONFIG      := signoff/itc.toml
MAGICRC     := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
JOBS        ?= $(shell nproc)
CORNERS     ?= tt ss
LIBRARY     := $(shell python3 -c 'import tomllib; print(*tomllib.load(open("$(CONFIG)", "rb"))["library"]["cells"])')
TOOLS       := ngspice magic netgen klayout yosys yosys-abc openroad sta iverilog vvp signoff
TIMES       := build/ci_times.csv
KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
KIT_LIB     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
KS16        := build/block/ks16/results/sky130hd/ks16/base
REFERENCE   := build/block/reference/results/sky130hd/ks16_reference/base
BEHAVIOURAL := build/block/behavioural/results/sky130hd/ks16_behavioural/base

# step timer: name, command; the time is a figure, never a verdict
timed = start=$$(date +%s); $(2); status=$$?; seconds=$$(( $$(date +%s) - start )); \
	echo "$(1),$$seconds,$$(nproc)" >> $(TIMES); echo "make test: $(1) took $$seconds s"; exit $$status

# every build file of one cell, removed when its build fails
cell_files = build/cells/$(1).cdl build/layout/$(1) build/mag/$(1).mag build/gds/$(1).gds build/lef/$(1).lef

.PHONY: all setup unit netlist size search ratios cell cells trial trials char char-all lib verilog check \
	signoff views test pending benches kitchar kitcheck compare rtl drive sim targets \
	block reference reference-behavioural sta summary

all:
	$(MAKE) cells
	$(MAKE) char

# ------------------------------------------------------------------
# setup
# ------------------------------------------------------------------

setup: .venv/installed
	@for tool in $(TOOLS); do command -v $$tool > /dev/null || { echo "setup: $$tool is not on PATH"; exit 1; }; done
	@for name in PDK_ROOT FLOW_HOME; do [ -n "$${!name}" ] || { echo "setup: $$name is not set"; exit 1; }; done
	@[ -f $(MAGICRC) ] || { echo "setup: no sky130A Magic set-up under PDK_ROOT"; exit 1; }

.venv/installed: pyproject.toml
	python3.11 -m venv .venv
	$(PYTHON) -m pip install --quiet -e ".[test]"
	touch $@

# one pytest worker a core
unit: setup
	$(PYTHON) -m pytest -q -n $(JOBS)

# ------------------------------------------------------------------
# cells
# ------------------------------------------------------------------

define need_cell
	@[ -n "$(CELL)" ] || { echo "$@: give CELL=name"; exit 1; }
endef

netlist: setup
	$(need_cell)
	$(PYTHON) -m itty_carry.netlist $(CELL)

# design time: new widths leave the recorded arrangement stale, so the search follows
size: setup
	$(need_cell)
	$(PYTHON) -m itty_carry.size $(CELL)
	$(MAKE) --no-print-directory search CELL=$(CELL)

# design time: the generator's search, written into layout/records/CELL.json
search: netlist
	$(PYTHON) -m itty_carry.layout.search $(CELL)

# design time, like size: the ratios of the cells as extracted, at every corner
ratios: cells
	signoff extract $(CONFIG) $(LIBRARY)
	$(PYTHON) -m itty_carry.ratios $(LIBRARY)

cell: setup
	$(need_cell)
	@rm -rf $(call cell_files,$(CELL))
	@{ $(PYTHON) -m itty_carry.netlist $(CELL) > /dev/null \
		&& $(PYTHON) -m itty_carry.layout $(CELL) \
		&& mkdir -p build/mag build/gds build/lef \
		&& { CELL=$(CELL) magic -dnull -noconsole -rcfile $(MAGICRC) magic/cell.tcl < /dev/null \
			> build/layout/$(CELL)/magic.log 2>&1 || { tail -n 20 build/layout/$(CELL)/magic.log; false; }; }; } \
		|| { rm -rf $(call cell_files,$(CELL)); echo "cell: $(CELL) not built, and its build files removed"; exit 1; }

cells: setup
	$(MAKE) -j$(JOBS) $(addprefix cell-,$(LIBRARY))
	$(PYTHON) -m itty_carry.layout.access $(foreach cell,$(LIBRARY),build/gds/$(cell).gds)

cell-%:
	$(MAKE) cell CELL=$*

trial: netlist
	$(PYTHON) -m itty_carry.layout.trial $(CELL)

# each trial has its own views and signoff run folder, so trials run side by side
trials: setup
	$(MAKE) -j$(JOBS) $(addprefix trial-,$(LIBRARY))

trial-%:
	$(MAKE) trial CELL=$*

# ------------------------------------------------------------------
# characterisation
# ------------------------------------------------------------------

# one ngspice session a cell and corner, on the netlists that signoff extracts
char:
	signoff extract $(CONFIG) $(LIBRARY)
	$(PYTHON) -m itty_carry.char $(LIBRARY) --corners $(CORNERS) --jobs $(JOBS) $(CHARFLAGS)
	$(MAKE) --no-print-directory lib verilog CORNERS="$(CORNERS)"

char-all:
	$(MAKE) --no-print-directory char CORNERS=rest

# ABC reads a Liberty function through its genlib parser, so every file is
# read beside the kit's as a flow that lets ABC choose cells would read it
lib:
	$(PYTHON) -m itty_carry.liberty $(LIBRARY) --corners $(CORNERS)
	$(PYTHON) -m itty_carry.abcread build/lib/*/*.lib

# design time: the kit cells of the comparisons and of the block, through the
# same characteriser, and their Liberty committed under reports/kitchar
kitchar: setup
	$(PYTHON) -m itty_carry.kitchar --corners $(CORNERS) --jobs $(JOBS)
	for corner in $(CORNERS); do \
		mkdir -p reports/kitchar/$$corner && cp build/kitchar/$$corner/*.lib reports/kitchar/$$corner/ || exit 1; \
	done

# CI's spot check of the committed kit set, which rebuilt holds within 1%
kitcheck: setup
	$(PYTHON) -m itty_carry.kitchar sky130_fd_sc_hd__a21oi_1 --corners tt --jobs $(JOBS)

# first-release cells beside their kit cells, from the built Liberty and the committed kit set
compare: setup
	mkdir -p build/reports
	$(PYTHON) -m itty_carry.compare --liberty build/lib --report build/reports/kit_comparison.csv

verilog:
	$(PYTHON) -m itty_carry.verilog $(LIBRARY)

# ------------------------------------------------------------------
# adder block
# ------------------------------------------------------------------

# the two-rail adder and its netlist report, from the graph, width, ripple and drive table
rtl: setup
	$(PYTHON) -m itty_carry.adder --drive-table flow/ks16.drive.toml \
		--rtl build/rtl/ks16.v --report build/reports/ks16_netlist.txt

# design time: the fanout step of the drive pass, into the committed table
drive: setup
	$(PYTHON) -m itty_carry.adder --drive --drive-table flow/ks16.drive.toml

# Icarus: name, netlist, flags; the library's models and the kit's own Verilog
icarus = mkdir -p build/sim && \
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= $(3) -o build/sim/$(1) tb/adder_tb.v $(2) \
		$(foreach cell,$(LIBRARY),build/cells/$(cell).v) $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v && \
	{ vvp -n build/sim/$(1) | tee build/sim/$(1).log; test $${PIPESTATUS[0]} -eq 0; } && \
	{ [ $$(grep -c '^PASS' build/sim/$(1).log) -eq 3 ] || { echo "sim: $(1): not every input set passed"; false; }; }

# the three input sets on the RTL, the synthesised and routed netlists and the routed reference
sim: rtl
	@for netlist in $(KS16)/1_2_yosys.v $(KS16)/6_final.v $(REFERENCE)/6_final.v; do \
		[ -f $$netlist ] || { echo "sim: no $$netlist; make block reference builds it"; exit 1; }; done
	$(call icarus,rtl,build/rtl/ks16.v)
	$(call icarus,synthesised,$(KS16)/1_2_yosys.v)
	$(call icarus,routed,$(KS16)/6_final.v,-gspecify)
	$(call icarus,reference,$(REFERENCE)/6_final.v)

# target 3: restoring stages between carry cells, held to signoff/pending
targets: rtl
	$(PYTHON) -m itty_carry.targets --rtl build/rtl/ks16.v

# ------------------------------------------------------------------
# blocks
# ------------------------------------------------------------------

ORFS        = $(MAKE) -C $(FLOW_HOME) PROJECT_HOME=$(CURDIR) LIBRARY="$(LIBRARY)"
BLOCK_VIEWS  = $(foreach cell,$(LIBRARY),build/lef/$(cell).lef build/gds/$(cell).gds build/lib/tt/$(cell).lib)

# the library's cells kept as instances, and the routed netlist held to the synthesised one
block: rtl
	@for view in $(BLOCK_VIEWS); do [ -f $$view ] || { echo "block: no $$view; make cells char builds it"; exit 1; }; done
	$(ORFS) DESIGN_CONFIG=$(CURDIR)/flow/ks16/config.mk
	$(PYTHON) -m itty_carry.netcompare $(KS16)/1_2_yosys.v $(KS16)/6_final.v

# the same RTL with the cells' models mapped to kit cells
reference: rtl
	$(ORFS) DESIGN_CONFIG=$(CURDIR)/flow/reference/config.mk
	$(PYTHON) -m itty_carry.netcompare $(REFERENCE)/1_2_yosys.v $(REFERENCE)/6_final.v

# OpenSTA on a routed block: results folder, output folder, corner, own Liberty
sta_run = mkdir -p $(2) && STA_NETLIST=$(1)/6_final.v STA_TOP=ks16 STA_SDC=flow/adder.sdc STA_SPEF=$(1)/6_final.spef \
	STA_LIBS="$(KIT_LIB)/sky130_fd_sc_hd__$(3).lib $(4)" STA_ARRIVALS=$(2)/arrivals.csv STA_CHECKS=$(2)/checks.json \
	sta -no_splash -exit flow/sta.tcl > $(2)/sta.log 2>&1 || { tail -n 20 $(2)/sta.log; false; }

# each routed block's arrivals at tt and ss, the kit's Liberty for kit cells
sta:
	$(call sta_run,$(KS16),build/block/ks16/tt,tt_025C_1v80,$(wildcard build/lib/tt/itc_*.lib))
	$(call sta_run,$(KS16),build/block/ks16/ss,ss_100C_1v60,$(wildcard build/lib/ss/itc_*.lib))
	$(call sta_run,$(REFERENCE),build/block/reference/tt,tt_025C_1v80,)
	$(call sta_run,$(REFERENCE),build/block/reference/ss,ss_100C_1v60,)

# the blocks side by side, with the behavioural block's committed rows
summary: sta
	$(PYTHON) -m itty_carry.blocks \
		--block ks16 tt build/block/ks16/tt $(KS16)/6_final.v \
		--block ks16 ss build/block/ks16/ss $(KS16)/6_final.v \
		--block reference tt build/block/reference/tt $(REFERENCE)/6_final.v \
		--block reference ss build/block/reference/ss $(REFERENCE)/6_final.v \
		--committed reports/block/behavioural.csv --report build/reports/block_summary.csv

# design time: a + b + cin left to synthesis, its figures committed
reference-behavioural: setup
	$(ORFS) DESIGN_CONFIG=$(CURDIR)/flow/behavioural/config.mk
	$(PYTHON) -m itty_carry.netcompare $(BEHAVIOURAL)/1_2_yosys.v $(BEHAVIOURAL)/6_final.v
	$(call sta_run,$(BEHAVIOURAL),build/block/behavioural/tt,tt_025C_1v80,)
	$(call sta_run,$(BEHAVIOURAL),build/block/behavioural/ss,ss_100C_1v60,)
	mkdir -p reports/block
	$(PYTHON) -m itty_carry.blocks \
		--block behavioural tt build/block/behavioural/tt $(BEHAVIOURAL)/6_final.v \
		--block behavioural ss build/block/behavioural/ss $(BEHAVIOURAL)/6_final.v \
		--report reports/block/behavioural.csv

# ------------------------------------------------------------------
# sign-off
# ------------------------------------------------------------------

# signoff's rise/fall ratio decks and their rows, written from the catalogue
benches: setup
	$(PYTHON) -m itty_carry.decks $(LIBRARY)

# one cell alone: abutment sets it beside itself and the kit's cells, and
# only make signoff sets it beside the other library cells
check: cell
	@mkdir -p build/check
	$(PYTHON) -m itty_carry.check $(CELL) > build/check/$(CELL).toml
	signoff run build/check/$(CELL).toml --only drc,abutment,lvs,lef,original
	@echo "check: $(CELL) judged alone; make signoff judges its abutment with the other library cells"

signoff:
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending:"; cat signoff/pending

views:
	mkdir -p cells lef layout/records lib/tt lib/ss
	for cell in $(LIBRARY); do \
		cp build/cells/$$cell.cdl build/cells/$$cell.v cells/ && \
		cp build/lef/$$cell.lef lef/ && \
		cp build/lib/tt/$$cell.lib lib/tt/ && \
		cp build/lib/ss/$$cell.lib lib/ss/ && \
		cp build/records/$$cell.json layout/records/$$cell.json || exit 1; \
	done
	cp build/benches/ratio_*.sp benches/
	cp build/benches/itc.ratio.toml signoff/
	cp build/reports/kit_comparison.csv reports/
	mkdir -p rtl && cp build/rtl/ks16.v rtl/
	cp build/reports/ks16_netlist.txt reports/
	mkdir -p reports/block && cp build/reports/block_summary.csv reports/block/summary.csv

# ------------------------------------------------------------------
# tests
# ------------------------------------------------------------------

test:
	mkdir -p build && printf "# CI step times, written by make test\nstep,seconds,cores\n" > $(TIMES)
	@$(call timed,setup_unit,$(MAKE) unit)
	@$(call timed,trials,$(MAKE) trials)
	@$(call timed,cells,$(MAKE) cells)
	@$(call timed,char,$(MAKE) char kitcheck)
	@$(call timed,block,$(MAKE) block reference)
	@$(call timed,sim,$(MAKE) sim targets summary)
	@$(call timed,signoff,$(MAKE) benches compare signoff)
	$(PYTHON) -m itty_carry.area build/signoff/itc/report.json
	$(PYTHON) -m itty_carry.budget print $(TIMES)
	@$(MAKE) --no-print-directory pending
