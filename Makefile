# ----------------------------------------------------------------------------
# Makefile : WHARF build, simulation and test targets
# ----------------------------------------------------------------------------
SHELL     := /bin/bash
PDK_ROOT  ?= /opt/pdk
XSCHEMRC  := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM    := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1'
LEAVES    := integrator1 integrator2 comparator shaped_dac bias
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS  := $(patsubst xschem/%.sch,build/netlist/%.spice,$(SCHEMATICS))

.PHONY: netlist
netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(@D) -N $(@F) $<
	@grep -q '^\.subckt' $@ || { echo "netlist of $< has no subcircuit"; rm -f $@; exit 1; }
