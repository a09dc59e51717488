# ----------------------------------------------------------------------------
# Makefile : WHARF build, simulation and test targets
# ----------------------------------------------------------------------------
SHELL      := /bin/bash
export PDK_ROOT ?= /opt/pdk
XSCHEMRC   := xschem/xschemrc
XSCHEM     := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1'
CONFIG     := signoff/wharf.toml
LEAVES     := integrator1 integrator2 comparator shaped_dac bias
NETLISTS   := $(patsubst %,build/netlist/%.spice,$(LEAVES) wharf)

.PHONY: all netlist rtl tune-logic coeffs unit typ corners crossings test layout pex jitter datasheet clean

all: netlist rtl

# ============================================================================
# Netlists and logic
# ============================================================================

netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(@D) -N $(@F) $<
	@grep -q '^\.subckt $*\b' $@ || { echo "netlist of $< has no subcircuit $*"; rm -f $@; exit 1; }

# The top cell keeps its own subcircuit only; the leaves come from their own netlists
build/netlist/wharf.spice: xschem/wharf.sch $(patsubst %,xschem/%.sym,$(LEAVES))
	@mkdir -p build/netlist/top $(HOME)/.xschem
	$(XSCHEM) -o build/netlist/top -N wharf.spice $<
	tclsh scripts/top_netlist.tcl build/netlist/top/wharf.spice wharf > $@

rtl: build/rtl/rc_tune.vvp

build/rtl/rc_tune.vvp: rtl/rc_tune.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

build/tb/%.vvp: tb/%.sv rtl/rc_tune.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ rtl/rc_tune.sv $<

# Both print one figure each: bench_failures and reset_unknown_outputs
tune-logic: build/tb/rc_tune_tb.vvp build/tb/rc_tune_reset_tb.vvp
	vvp -n build/tb/rc_tune_tb.vvp
	vvp -n build/tb/rc_tune_reset_tb.vvp

# ============================================================================
# Design scripts
# ============================================================================

coeffs:
	tclsh scripts/coeffs.tcl

unit:
	tclsh tests/run.tcl

# ============================================================================
# Simulation
# ============================================================================

typ: netlist rtl
	signoff sim $(CONFIG) modulator_typ --corner tt

corners: netlist rtl
	for corner in tt ss_cold ff_hot; do \
	  signoff sim $(CONFIG) modulator_dc --corner $$corner --samples 3 || exit 1; \
	done

# Outside CI: block benches at the crossings of the ranges
crossings: netlist rtl
	signoff run crossings/wharf_crossings.toml

test: netlist rtl unit
	signoff run $(CONFIG)

layout pex jitter datasheet:
	@echo "make $@: not built yet; see signoff/pending"
	@exit 1

clean:
	rm -rf build
