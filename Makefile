# potbuf build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
export PATH := $(CURDIR)/build/venv/bin:$(PATH)
PYTHON ?= python3
CONFIG := signoff/potbuf.toml
MODE ?= fast
CORNER ?= typ
export TMPDIR ?= /tmp

STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

LEAVES := bitcell precharge write_driver sense predecoder row_driver replica
LEAF_NETLISTS := $(patsubst %,build/netlist/%.spice,$(LEAVES))

FLOW_RESULTS := build/flow/results/ihp-sg13g2/sequencer/base
FLOW_RECORD := build/flow/flow_record.json

ifeq ($(MODE),fast)
SIM_BENCH := sim_fast
MC_VDD := 1.08
else ifeq ($(MODE),eco)
SIM_BENCH := sim_eco
MC_VDD := 0.95
else
$(error MODE must be fast or eco)
endif

.PHONY: all netlists sim mc test pytest signoff generated clean model march seq-reset seq-flow seq-leakage stoprate datasheet

all: netlists

netlists: $(LEAF_NETLISTS) build/netlist/sequencer.spice build/netlist/sequencer_routed.spice \
  build/netlist/strobe_path.spice

# netlist one leaf; xschem wants its own conf folder and in-memory undo when runs overlap
build/netlist/%.spice: cells/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(dir $@) $<
	@grep -q '^\.subckt $*' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# synthesise the sequencer onto kit cells and write it as a SPICE netlist
build/netlist/sequencer.spice: rtl/sequencer.sv scripts/synth_sequencer.tcl scripts/sequencer_spice.py
	@mkdir -p build/synth $(dir $@)
	PDK_ROOT=$(PDK_ROOT) yosys -q -l build/synth/sequencer.log -c scripts/synth_sequencer.tcl
	$(PYTHON) scripts/sequencer_spice.py build/synth/sequencer.json $(STDCELL_SPICE) $@

# Run the sequencer through the OpenROAD flow in build/flow, where the seq_flow bench
# judges the same run. Its record of the inputs lets the bench refuse a run that is not
# of the current RTL and flow configuration.
$(FLOW_RECORD): rtl/sequencer.sv $(wildcard flow/sequencer/*) scripts/seq_flow.py
	$(PYTHON) scripts/seq_flow.py --flow-only

# write the routed sequencer with its wire capacitance, pins in the synthesised order
build/netlist/sequencer_routed.spice: $(FLOW_RECORD) build/netlist/sequencer.spice scripts/routed_spice.py \
  scripts/sequencer_spice.py
	$(PYTHON) scripts/routed_spice.py $(FLOW_RESULTS)/6_final.v $(FLOW_RESULTS)/6_final.spef \
	  $(STDCELL_SPICE) build/netlist/sequencer.spice $@

# cut the strobe path out of the routed sequencer for the column benches
build/netlist/strobe_path.spice: build/netlist/sequencer_routed.spice scripts/strobe_path.py
	$(PYTHON) scripts/strobe_path.py $< $(STDCELL_SPICE) $@

# retype the netlists and decks that are committed beside their scripts
generated:
	$(PYTHON) scripts/gen_netlists.py
	$(PYTHON) scripts/gen_benches.py

sim: netlists column-layout
	signoff sim $(CONFIG) $(SIM_BENCH) --corner $(CORNER) --samples 0

mc: netlists
	signoff sim $(CONFIG) hold_snm --corner typ --samples 30 --at vdd=$(MC_VDD)
	signoff sim $(CONFIG) write_margin --corner typ --samples 30 --at vdd=$(MC_VDD)

# real-number model against its transistor reference at one corner
model: netlists column-layout
	verilator --lint-only -Wall rtl/potbuf_model.sv
	signoff sim $(CONFIG) model --corner $(CORNER) --samples 0

# March C-, walking ones and write-then-read on the sequencer RTL around the array model, typical corner only
march: netlists column-layout
	verilator --lint-only -Wall rtl/potbuf_array.sv
	signoff sim $(CONFIG) march --corner typ --samples 0

# sequencer reset test, OpenROAD flow and library leakage
seq-reset:
	$(PYTHON) scripts/seq_reset.py

seq-flow: $(FLOW_RECORD)
	$(PYTHON) scripts/seq_flow.py --reuse

seq-leakage: netlists
	$(PYTHON) scripts/seq_leakage.py $(FLOW_RESULTS)/6_final.v

# stop rate of the read path under one option set, outside CI
STOP_TAG ?= project
STOP_OPTIONS ?= method=gear klu rshunt=1e12
stoprate: netlists column-layout
	signoff extract $(CONFIG) column
	$(PYTHON) scripts/stop_rate.py --tag $(STOP_TAG) --corner $(CORNER) --mode $(MODE) --options "$(STOP_OPTIONS)"

pytest:
	$(PYTHON) -m pytest -v tests

# run every configuration whole, then show what is still open
signoff: netlists column-layout
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

test: pytest signoff

clean:
	rm -rf build

# drawn column slice: layout, own layout rules, then its sign-off run
COLUMN_GDS := build/column/column.gds

.PHONY: column column-layout column-plot

$(COLUMN_GDS): scripts/draw_column.py
	$(PYTHON) scripts/draw_column.py

column-layout: $(COLUMN_GDS)
	$(PYTHON) scripts/layout_rules.py $(COLUMN_GDS)

column: netlists column-layout
	signoff run signoff/column.toml

# redraw the committed picture of the column
column-plot: $(COLUMN_GDS)
	$(PYTHON) scripts/plot_column.py $(COLUMN_GDS) doc/column_layout.png

# datasheet from the last sign-off runs, made first where missing, and its own sweeps; the
# inputs' STA needs the routed sequencer that the macro run's seq_flow bench leaves in build/flow
DATASHEET_JOBS ?= 2

datasheet: netlists column-layout
	@if [ ! -f build/signoff/column/report.json ]; then \
	  echo "== signoff run signoff/column.toml"; \
	  signoff run signoff/column.toml || echo "the column's run did not pass; the datasheet gives its verdict"; \
	fi
	@if [ ! -f build/signoff/potbuf/report.json ]; then \
	  echo "== signoff run $(CONFIG)"; \
	  signoff run $(CONFIG) || echo "the macro's run did not pass; the datasheet gives its verdict"; \
	fi
	@test -f build/flow/sta_slow.tcl || $(MAKE) seq-flow
	$(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) scripts/datasheet.py sweeps -j $(DATASHEET_JOBS)
	$(PYTHON) scripts/datasheet.py build
