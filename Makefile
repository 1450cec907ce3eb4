# Carrune build and checks

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

LEAF_CELLS := lna_inv lna_comb bias_beta det_pair test_mux
LEAF_NETLISTS := $(LEAF_CELLS:%=build/xschem/%.spice)
CTRL_NETLIST := build/ctrl/carrune_ctrl.spice
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists sim test unit clean

all: netlists

netlists: $(LEAF_NETLISTS) $(CTRL_NETLIST) build/bench/bias_beta.spice

# Leaf schematics
# xschem wants its own folder under HOME, and parallel runs must keep undo in memory.
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem $<
	@test -s $@ || { echo "xschem wrote no netlist for $<" >&2; exit 1; }

# Bias cell as a subcircuit, for the core's own bench
build/bench/bias_beta.spice: xschem/bias_beta.sch xschem/bias_beta.sym
	@mkdir -p build/bench $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/bench $<
	@grep -q '^.subckt bias_beta' $@ || { echo "xschem wrote no bias_beta subcircuit" >&2; exit 1; }

# Mode logic on standard cells
build/ctrl/carrune_ctrl.json: rtl/carrune_ctrl.sv scripts/ctrl_synth.ys
	@mkdir -p build/ctrl
	TMPDIR=/tmp yosys -q -l build/ctrl/ctrl_synth.log scripts/ctrl_synth.ys

$(CTRL_NETLIST): build/ctrl/carrune_ctrl.json scripts/ctrl_spice.tcl
	tclsh scripts/ctrl_spice.tcl $< $@

# Whole circuit at the typical corner
sim: netlists
	signoff sim signoff/carrune.toml tone --corner tt

# Unit tests of the measurement code
unit:
	tclsh tests/p1db.test

# Tests, then every configuration, then the open items
test: netlists unit
	@status=0; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; \
	cat signoff/pending; \
	exit $$status

clean:
	rm -rf build

# Core layout
# The drawing script runs in batch Magic, and its own DRC count decides the result.
.PHONY: layout
layout: build/layout/lna_core.gds build/layout/lna_core_merged.spice

build/layout/lna_core.gds: layout/lna_core.tcl
	@mkdir -p build/layout
	LAYOUT_OUT=build/layout magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	  layout/lna_core.tcl </dev/null >build/layout/lna_core.log 2>&1 || true
	@grep '^layout:' build/layout/lna_core.log || true
	@grep -q '^layout: DRC errors 0$$' build/layout/lna_core.log && test -s $@ || { rm -f $@; echo "layout failed, see build/layout/lna_core.log" >&2; exit 1; }

# Parallel fingers merged, for the simulations of the extracted core
build/layout/lna_core_merged.spice: build/layout/lna_core.gds layout/lna_core_extract.tcl
	LAYOUT_OUT=build/layout magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	  layout/lna_core_extract.tcl </dev/null >build/layout/lna_core_extract.log 2>&1 || true
	@grep -q '^extract: wrote' build/layout/lna_core_extract.log && grep -q '^.subckt lna_core ' $@ || { rm -f $@; echo "extraction failed, see build/layout/lna_core_extract.log" >&2; exit 1; }
	sed -i -E 's/ M=([0-9]+)$$/ mult=\1 m=\1/' $@
