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

netlists: $(LEAF_NETLISTS) $(CTRL_NETLIST)

# Leaf schematics
# xschem wants its own folder under HOME, and parallel runs must keep undo in memory.
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem $<
	@test -s $@ || { echo "xschem wrote no netlist for $<" >&2; exit 1; }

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
