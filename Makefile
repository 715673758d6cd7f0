# pocnpath build

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG := signoff/pocnpath.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all deps netlists layout test filters crossings model-parameters model-sweeps rtl ctrl-sim ctrl-flow signoff clean

all: netlists

# Install the Python packages once
deps: build/deps.stamp

build/deps.stamp: requirements.txt
	@mkdir -p $(@D)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

netlists: $(NETLISTS) build/lo_gen.spice build/gm_out.spice build/bias_rail.spice

# Netlist each leaf cell as a subcircuit
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $<
	@test -s $@

# Draw the blocks, extract them and write their flat schematics for LVS
DRAWN := npath_core lo_gen gm_out bias_rail
layout: $(DRAWN:%=build/layout/%.gds) $(DRAWN:%=build/layout/%_extracted.spice) $(DRAWN:%=build/%.spice)

build/layout/npath_core.gds: layout/npath_core.tcl layout/draw.tcl build/xschem/npath_bank.spice build/xschem/gm_nauta_up.spice build/xschem/gm_nauta_down.spice
	@mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/npath_core.tcl > npath_core.log 2>&1 || (cat npath_core.log; exit 1)
	@grep -E '^(npath_core|route) ' $(@D)/npath_core.log > $(@D)/npath_core.txt
	@cat $(@D)/npath_core.txt
	@test -s $@

# Capacitance-only extraction with the fingers merged, for the benches. Magic gives a
# merged device its node's whole diffusion, which the multiplier would count again, and on
# some nodes of the other blocks one finger's share instead, so those devices are rebuilt
# with their finger count and the kit's model computes their junctions.
build/layout/%_extracted.spice: build/layout/%.gds layout/extract.tcl layout/junctions.py
	cd $(@D) && CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/extract.tcl > $*_extract.log 2>&1 || (cat $*_extract.log; exit 1)
	$(PYTHON) layout/junctions.py $(if $(filter npath_core,$*),,--kit-areas) $@ || (rm -f $@; exit 1)
	@test -s $@

# Draw one of the other blocks, which reads its leaf netlists
build/layout/%.gds: layout/%.tcl layout/draw.tcl $(NETLISTS)
	@mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/$*.tcl > $*.log 2>&1 || (cat $*.log; exit 1)
	@grep -E '^($*|route|pair) ' $(@D)/$*.log > $(@D)/$*.txt
	@cat $(@D)/$*.txt
	@test -s $@

build/npath_core.spice: build/xschem/npath_bank.spice build/xschem/gm_nauta_up.spice build/xschem/gm_nauta_down.spice spice/npath_core.spice
	grep -hv '^\.include' $^ > $@

# Flat schematics of the drawn blocks for LVS
build/lo_gen.spice: build/xschem/lo_div2.spice build/xschem/lo_phase.spice spice/lo_gen.spice
	grep -hv '^\.include' $^ > $@

build/gm_out.spice: build/xschem/gm_out.spice
	cp $< $@

build/bias_rail.spice: build/xschem/bias_cgm.spice build/xschem/rail_reg.spice spice/bias_rail.spice
	grep -hv '^\.include' $^ > $@

test: deps netlists
	$(PYTHON) -m pytest -q tests

# Run the filter benches at the typical corner
filters: deps netlists
	signoff sim $(CONFIG) filter400 filter1g --corner tt

# Run the block testbenches at every crossing of the specification's ranges (about 6 CPU-minutes)
CROSSINGS := ss_wcs_hot ff_bcs_cold ff_wcs_hot ff_bcs_hot ss_bcs_hot ff_wcs_cold tt_hot ss_bcs_cold_high ss_bcs_cold tt_cold
crossings: deps netlists layout
	@mkdir -p build
	status=0; \
	for corner in $(CROSSINGS); do \
	    signoff sim scripts/crossing_blocks.toml switch lo_gen lo_toggle gm_nauta bank_shift gm_out regulator startup --corner $$corner || status=1; \
	done > build/crossings.log 2>&1; \
	cat build/crossings.log; \
	grep -E '^row .*(missed|not measured)' build/crossings.log || true; \
	exit $$status

# Take the model's tt parameters from block runs
model-parameters: deps netlists layout
	$(PYTHON) scripts/model_parameters.py

# Sweep the model over centre, trim code and LO harmonics (about 7 CPU-minutes)
model-sweeps: deps
	$(PYTHON) scripts/model_sweeps.py

# Lint the control logic
rtl:
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o build/rtl/pocnpath_ctrl.vvp rtl/pocnpath_ctrl.sv
	yosys -q -p 'read_slang rtl/pocnpath_ctrl.sv; hierarchy -check -top pocnpath_ctrl; proc; check -assert'

# Control logic testbench on the model and reset test
ctrl-sim:
	$(PYTHON) -m measure.ctrl_sim

# Control logic through the stock OpenROAD flow
ctrl-flow:
	$(PYTHON) -m measure.ctrl_flow

signoff: deps netlists layout
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build spec tests/cases/generated
