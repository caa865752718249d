# ============================================================================
# Makefile: gals12t library views and tests
# ============================================================================

SHELL   := /bin/bash
VENV    := build/venv
PYTHON  := $(VENV)/bin/python
READY   := $(VENV)/installed
SOURCES := $(wildcard gals12t/*.py cells/*/*.spice cells/*/*.v cells/*/*.layout.toml)
JOBS    ?= $(shell nproc)
MODELS  := $(wildcard cells/*/*.v)
BENCH   := build/testbench
RUNS    := build/function
DECKS   := $(patsubst benches/function/%.spice,%,$(sort $(wildcard benches/function/*.spice)))
comma   := ,

# Time one step and print its duration
define stage
	@start=$$EPOCHREALTIME; $(2); status=$$?; \
	awk -v a=$$start -v b=$$EPOCHREALTIME 'BEGIN { printf "stage %-10s %8.1f s\n", "$(1)", b - a }'; \
	exit $$status
endef

.PHONY: all layouts docs yield liberty pipeline test hazards budget sizing pytest function $(DECKS:%=function-%) testbench pending signoff lef doc lib verilog clean

all: layouts docs liberty pipeline

# ----------------------------------------------------------------------------
# Views
# ----------------------------------------------------------------------------

$(READY): requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $(READY)

layouts: build/lef/gals12t.lef

build/lef/gals12t.lef: $(READY) $(SOURCES)
	$(call stage,layouts,$(PYTHON) -m gals12t.build --out build)

docs: build/doc/rules.rst yield sizing

build/doc/rules.rst: $(READY) gals12t/rules.py gals12t/docs.py
	$(PYTHON) -m gals12t.docs --out build/doc

# Single cuts and project rules on every drawn cell
yield: layouts
	$(call stage,yield,$(PYTHON) -m gals12t.yieldcheck --gds build/gds --out build/yield --doc build/doc/yield.rst)

# Liberty views of every drawn cell at the four corners, on the netlists
# that signoff extracts
liberty: layouts sizing
	$(call stage,extract,signoff extract signoff/gals12t.toml $$($(PYTHON) -m gals12t.characterise --list) > /dev/null)
	$(call stage,liberty,$(PYTHON) -m gals12t.characterise --jobs $(JOBS))

# ----------------------------------------------------------------------------
# Routed block
# ----------------------------------------------------------------------------

NETLIST   ?= flow/pipeline/pipeline.v
EXTRA_LEF ?=
TECH_LEF  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef

# Place and route NETLIST, then stream it with the cells' GDS
pipeline: layouts
	@rm -f build/pipeline/pipeline.odb build/pipeline/pipeline.def build/pipeline/pipeline.gds
	@mkdir -p build/pipeline
	$(call stage,pipeline,NETLIST=$(NETLIST) EXTRA_LEF="$(EXTRA_LEF)" openroad -exit -no_init flow/pipeline/pipeline.tcl \
		> build/pipeline/openroad.log 2>&1 && grep '^pipeline ' build/pipeline/openroad.log \
		|| { tail -n 20 build/pipeline/openroad.log; false; })
	$(call stage,stream,$(PYTHON) flow/pipeline/gds.py --def build/pipeline/pipeline.def \
		--lef $(TECH_LEF) --lef build/lef/gals12t.lef $(EXTRA_LEF:%=--lef %) --cells build/gds --out build/pipeline/pipeline.gds)

# Copy the built views over the committed ones
lef: layouts
	cp build/lef/gals12t.lef lef/gals12t.lef

lib: liberty
	cp build/lib/*.lib lib/
	$(PYTHON) -m gals12t.specify --lib lib/gals12t__tt_025C_1v80.lib $(MODELS)

doc: docs
	cp build/doc/rules.rst doc/rules.rst
	cp build/doc/yield.rst doc/yield.rst
	cp build/doc/sizing.rst doc/sizing.rst

# Path delays of the models from the typical corner
verilog: $(READY)
	$(PYTHON) -m gals12t.specify --lib lib/gals12t__tt_025C_1v80.lib $(MODELS)

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

test: all hazards budget pytest function testbench pending signoff

# Combinational and essential hazards of every element, then its schematic
hazards: $(READY)
	$(call stage,hazards,$(PYTHON) -m gals12t.hazards --library cells $(sort $(wildcard cells/*/*.hazard.toml)))

# Width of every cell from its schematic, 56 sites at most without own taps
budget: $(READY)
	$(call stage,budget,$(PYTHON) -m gals12t.budget)

# Logical-effort sizing into the standard load, with its document
sizing: layouts
	$(call stage,sizing,signoff extract signoff/gals12t.toml gals12t__inv_1 sky130_fd_sc_hd__inv_2 \
		&& $(PYTHON) -m gals12t.sizing --jobs $(JOBS) --out build/sizing --doc build/doc/sizing.rst)

pytest: $(READY)
	$(call stage,pytest,$(PYTHON) -m pytest tests -q)

# Transistor-level function of each flip-flop at the typical corner
function: $(DECKS:%=function-%)
	@test -n "$(DECKS)" || { echo "function: no decks in benches/function" >&2; false; }

$(DECKS:%=function-%): function-%:
	@test -n "$$PDK_ROOT" || { echo "function: PDK_ROOT is not set" >&2; false; }
	@mkdir -p $(RUNS) && rm -f $(RUNS)/$*.log
	$(call stage,$(*:gals12t__%=%),( cd $(RUNS) && ngspice -b $(CURDIR)/benches/function/$*.spice > $*.log 2>&1 ); \
		status=$$?; grep '^$(*:gals12t__%=%)\.' $(RUNS)/$*.log; \
		if [ $$status -ne 0 ]; then echo "function: ngspice ended with status $$status on $*$(comma) see $(RUNS)/$*.log" >&2; false; \
		elif ! grep -qx '$(*:gals12t__%=%)\.function = pass' $(RUNS)/$*.log; then \
		echo "function: no line '$(*:gals12t__%=%).function = pass' in $(RUNS)/$*.log" >&2; false; fi)

# Pipeline control path at gate level from every power-up state, on zero-delay models
testbench:
	@rm -rf $(BENCH) && mkdir -p $(BENCH)
	$(call stage,testbench,iverilog -g2012 -o $(BENCH)/pipeline_tb.vvp flow/pipeline/pipeline_tb.v flow/pipeline/pipeline.v $(MODELS) \
		&& { vvp -n $(BENCH)/pipeline_tb.vvp > $(BENCH)/pipeline_tb.log; cat $(BENCH)/pipeline_tb.log; \
		grep -q '^[0-9]* passed$(comma) 0 failed$$' $(BENCH)/pipeline_tb.log \
		|| { echo "testbench: no closing line with 0 failed in $(BENCH)/pipeline_tb.log" >&2; false; }; })

pending:
	@echo "---- signoff/pending"
	@grep -v '^#' signoff/pending | sed '/^$$/d'

signoff: all
	$(call stage,signoff,signoff run signoff/gals12t.toml)

clean:
	rm -rf build/gds build/lef build/doc build/yield build/sizing build/extracted build/lib build/characterise \
		build/signoff build/pipeline $(RUNS) $(BENCH)
