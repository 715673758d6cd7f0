# pocnpath build

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG := signoff/pocnpath.toml

.PHONY: all deps netlists test filters signoff clean

all: netlists

# Install the Python packages once
deps: build/deps.stamp

build/deps.stamp: requirements.txt
	@mkdir -p $(@D)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

netlists: $(NETLISTS)

# Netlist each leaf cell as a subcircuit
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $<
	@test -s $@

test: deps netlists
	$(PYTHON) -m pytest -q tests

# Run the filter benches at the typical corner
filters: deps netlists
	signoff sim $(CONFIG) filter400 filter1g --corner tt

signoff: deps netlists
	signoff run $(CONFIG)

clean:
	rm -rf build spec tests/cases/generated
