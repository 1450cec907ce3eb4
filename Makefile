# Carrune build and checks

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

LEAF_CELLS := lna_inv lna_comb lna_ref bias_beta det_pair test_mux
LEAF_NETLISTS := $(LEAF_CELLS:%=build/xschem/%.spice)
CTRL_NETLIST := build/ctrl/carrune_ctrl.spice
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists layout sim test unit plots clean model logic flow

all: netlists layout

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
sim: netlists layout
	signoff sim signoff/carrune.toml tone --corner tt

# Unit tests of the measurement code and the model testbench
unit:
	tclsh tests/p1db.test
	tclsh tests/iip3.test
	tclsh tests/model_fit.test
	tclsh tests/model_tb.test

# Model fitted at the typical corner
model: netlists layout
	signoff sim signoff/carrune.toml model --corner tt

# Test-mode logic bench and reset test
logic: build/ctrl/carrune_ctrl.json
	tclsh scripts/logic_bench.tcl

# Physical flow of the mode logic
flow:
	tclsh flow/run_flow.tcl

# Tests, then every configuration, then the open items
test: netlists layout unit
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

# Detector pair layout
# Its generated cells sit in a folder of their own, because the core's script
# deletes every generated cell in build/layout before it draws.
DET_LAYOUT := build/layout/det_pair
layout: $(DET_LAYOUT)/det_pair.gds

$(DET_LAYOUT)/det_pair.gds: layout/det_pair.tcl
	@mkdir -p $(DET_LAYOUT)
	LAYOUT_OUT=$(DET_LAYOUT) magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	  layout/det_pair.tcl </dev/null >$(DET_LAYOUT)/det_pair.log 2>&1 || true
	@grep '^layout:' $(DET_LAYOUT)/det_pair.log || true
	@grep -q '^layout: DRC errors 0$$' $(DET_LAYOUT)/det_pair.log && test -s $@ || { rm -f $@; echo "layout failed, see $(DET_LAYOUT)/det_pair.log" >&2; exit 1; }

# Detector pair layout picture
plots: doc/plots/det_pair_layout.png

doc/plots/det_pair_layout.png: $(DET_LAYOUT)/det_pair.gds scripts/plot_layout.py
	$${PYTHON_EXE:-python3} scripts/plot_layout.py $< $@

# Datasheet plots from the last signoff run, and the layout picture
PLOT_RUN ?= build/signoff/carrune
plots: layout
	python3 scripts/plot_datasheet.py $(PLOT_RUN)
	$${PYTHON_EXE:-python3} scripts/plot_layout.py build/layout/lna_core.gds doc/plots/layout.png

# Datasheet results table from the last signoff runs
DATASHEET_LABEL ?= the last signoff run of this checkout (build/signoff)
.PHONY: datasheet
datasheet:
	python3 scripts/results_table.py doc/datasheet.md "$(DATASHEET_LABEL)" \
	  carrune=$(PLOT_RUN) lna_core=build/signoff/lna_core det_pair=build/signoff/det_pair

# Crossing corners
# The crossings stay out of CI, so their configuration sits in benches/ and not in
# signoff/. signoff sim exits 1 whenever a row misses, so each run only logs its
# status, and the page takes every verdict from the row lines that signoff printed.
# The detector runs are by far the longest, so they are started first, one job for
# each of the twelve corners, and the shorter benches fill the jobs as they end.
CROSSINGS_CONFIG := benches/crossings.toml
CROSSING_BENCHES := tone ac noise p1db detector stability startup testmode powerdown wakeup
CROSSING_FIRST := detector
CROSSING_DETECTOR := --samples 20 --at pin_dbm=-30,-26,-22
CROSSING_JOBS := 12

.PHONY: crossings
crossings: netlists layout
	@rm -rf build/crossings
	@mkdir -p build/crossings
	@{ git rev-parse --short HEAD | tr -d '\n'; \
	  git diff --quiet HEAD -- || printf ' with uncommitted changes'; echo; } >build/crossings/commit.txt
	@corners="$$(python3 scripts/crossings.py corners $(CROSSINGS_CONFIG))" || exit 1; \
	for bench in $(CROSSING_FIRST) $(filter-out $(CROSSING_FIRST),$(CROSSING_BENCHES)); do \
	  for corner in $$corners; do echo "$$bench $$corner"; done; \
	done | xargs -P $(CROSSING_JOBS) -L 1 sh -c ' \
	  extra=; if [ "$$0" = detector ]; then extra="$(CROSSING_DETECTOR)"; fi; \
	  echo "crossings: running $$0 at $$1"; \
	  signoff sim $(CROSSINGS_CONFIG) $$0 --corner $$1 -j 1 $$extra --out build/crossings/$${0}_$$1 \
	    >build/crossings/$${0}_$$1.log 2>&1; \
	  echo "crossings: $$0 at $$1 finished, status $$?"'
	python3 scripts/crossings.py table $(CROSSINGS_CONFIG) build/crossings doc/crossings.md \
	  $(CROSSING_BENCHES)

# Two-tone IIP3 of the extracted core, beside the model's
# No row reads the twotone bench, so signoff run leaves it out. The page is
# written from whatever sweeps exist, and the target fails after it when a
# corner gave no figure.
IIP3_CORNERS := tt ss_hot ff_hot

.PHONY: iip3
iip3: netlists layout
	@mkdir -p build/iip3
	@status=0; \
	signoff sim signoff/carrune.toml twotone --corner $$(echo $(IIP3_CORNERS) | tr ' ' ,) -j 3 \
	  --out build/iip3/sim || status=1; \
	signoff sim signoff/carrune.toml model --corner $$(echo $(IIP3_CORNERS) | tr ' ' ,) -j 3 \
	  --out build/iip3/model || status=1; \
	tclsh tcl/iip3_post.tcl --doc doc/iip3.md build/iip3/sim build/iip3/model $(IIP3_CORNERS) || status=1; \
	exit $$status
