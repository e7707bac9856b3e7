# quiet-tally build and test

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3
BUILD := build

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,circuit/%.spice,$(SCHEMATICS))

.PHONY: all netlists schematics clean test sim crossings layout full-calibration flow


CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

all: netlists cosim

-include rtl/logic.mk

# main job: the whole circuit at the typical corner converting 10, 50 and 90 nA, with its nine runs side by side
sim: netlists cosim
	QT_JOBS=9 $(PYTHON) model/window.py

# the logic through the kit's OpenROAD flow into build/flow, then timed at the slow and fast corners
flow:
	$(PYTHON) flow/run.py

# drawn cells, each from its Magic script
LAYOUT_CELLS := qt_schmitt qt_edge qt_ring
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: $(patsubst %,$(BUILD)/layout/%.gds,$(LAYOUT_CELLS))

# Magic exits 0 even when the script stops on an error, so the old GDS is removed first and must be written again.
$(BUILD)/layout/%.gds: layout/%.tcl layout/place.tcl
	@mkdir -p $(BUILD)/layout
	@rm -f $@
	$(MAGIC) $< $(BUILD)/layout < /dev/null > $(BUILD)/layout/$*.log 2>&1
	@test -s $@ || { cat $(BUILD)/layout/$*.log >&2; exit 1; }

# unit tests, then sign-off of every configuration, then the open items
test: cosim layout
	$(MAKE) -B netlists
	git diff --exit-code -- circuit || { echo "circuit/ differs from its schematics: run make netlists and commit" >&2; exit 1; }
	$(PYTHON) -m pytest -q tests
	$(PYTHON) layout/rules.py $(patsubst %,$(BUILD)/layout/%.gds,$(LAYOUT_CELLS))
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	  echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

netlists: $(NETLISTS)

# each block's shortest bench and the oscillator's curve at the crossings outside the sign-off corners, run once and recorded
# the table is written even when a row is missed there, and the target then still fails
crossings: netlists layout
	status=0; signoff sim bench/crossings/crossings.toml osc osc_lin rgc startup settle --samples 0 --out build/crossings || status=$$?; \
	$(PYTHON) doc/crossings_table.py build/crossings/spec/values.csv "$$(git describe --always --dirty)" > doc/crossings.md && exit $$status

# a whole calibration on transistors, about 1 ms of the whole circuit and hours of CPU, recorded in doc/
full-calibration: netlists cosim
	$(PYTHON) model/full_calibration.py typ_1p20V_27C "$$(git describe --always --dirty)"

# every leaf schematic comes from a script
schematics:
	$(PYTHON) xschem/generate/selector.py
	$(PYTHON) xschem/generate/front_end.py
	$(PYTHON) xschem/generate/ring.py
	$(PYTHON) xschem/generate/schmitt.py
	$(PYTHON) xschem/generate/edge.py

# xschem writes a subcircuit of each leaf schematic. HOME may be empty in CI, so its folder is made first.
circuit/%.spice: xschem/%.sch
	@mkdir -p $(HOME)/.xschem circuit
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(CURDIR)/circuit -N $*.spice $<
	@sed -i -e '/^\*\* sch_path:/d' -e '/^\*\* sym_path:/d' $@
	@sed -i -e '1i * Generated from xschem/$*.sch by make netlists; do not edit.' $@

clean:
	rm -rf $(BUILD)
