XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CORNERS := tt ss ff
PYTHON ?= python3

.PHONY: all deps netlists corners test signoff lane-tt lane-1866 cell rtl logic crossings plots cases clean

all: netlists corners

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $< > build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || (echo "no subcircuit in $@"; exit 1)

corners: $(CORNERS:%=build/corner/%.spice)

build/corner/%.spice: signoff/wandqs.limits.toml wandqs/corner.py
	$(PYTHON) -m wandqs.corner build/corner $(PDK_ROOT)

# block testbench at one corner: make cell CELL=vcdl CORNER=ss
CORNER ?= tt
cell: netlists corners
	@mkdir -p build/cells
	sed 's/@CORNER@/$(CORNER)/g' benches/cells/$(CELL).sp > build/cells/$(CELL)_$(CORNER).sp
	ngspice -b build/cells/$(CELL)_$(CORNER).sp > build/cells/$(CELL)_$(CORNER).log 2>&1; \
	  status=$$?; grep -E '^[a-z_0-9]+ += ' build/cells/$(CELL)_$(CORNER).log; exit $$status

# the Python packages that the benches and tests import
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test]"

test: deps all
	$(PYTHON) -m pytest -q
	signoff run signoff/wandqs.toml -j 8

RTL_SOURCES := $(wildcard rtl/*.sv)

# synthesis of the byte's logic to Yosys's generic cells; fails on a latch
rtl:
	@mkdir -p build/rtl
	yosys -q -l build/rtl/yosys.log -p 'read_slang $(RTL_SOURCES); synth -top wandqs_byte; tee -q -o build/rtl/stat.txt stat'
	@! grep -qi latch build/rtl/stat.txt || (echo "latch in the synthesised logic"; exit 1)
	@awk '/^ +[0-9]+ +cells$$/ { cells = $$1 } /^ +[0-9]+ +[$$]_[A-Z]*DFF[A-Z]*_/ { flops += $$1 } \
	  END { if (!cells) exit 1; print "generic_cells = " cells; print "flops = " flops + 0 }' build/rtl/stat.txt

# cocotb cases around the model, the Icarus reset test and synthesis
logic:
	$(PYTHON) -m wandqs.logic build/logic

# block testbenches once at each crossing of the corner ranges, outside CI
crossings: netlists corners
	$(PYTHON) -m wandqs.crossings headers build/corner $(PDK_ROOT)
	$(PYTHON) -m wandqs.crossings run build/crossings --jobs 2

# margin scan and training trace from a sign-off run's blocks bench at tt (model, with the logic's codes)
RUN ?= build/signoff/wandqs/spec
plots:
	$(PYTHON) -m wandqs.plots bathtub $(RUN)/blocks/tt/params.json doc/bathtub_tt.png --codes $(RUN)/blocks/tt/model/train_data/result.json --zero-offsets
	$(PYTHON) -m wandqs.plots trace $(RUN)/blocks/tt/model/train_data/result.json doc/training_tt.png

# the logic bench's parameter sets in tests/cases, from the same run's blocks bench at every corner
cases:
	$(PYTHON) -m wandqs.cases $(RUN)

# lane at the typical corner, and its eye plot
lane-tt: deps all
	signoff sim signoff/wandqs.toml lane --corner tt
	$(PYTHON) -m wandqs.plots eye build/signoff/wandqs.sim.lane/spec/lane/tt doc/eye_tt.png

# lane at 1.866 Gb/s at ss and ff, outside CI, each corner in its own run folder. signoff sim exits 1
# on a missed row as well, so its status is only recorded; a corner whose bench stopped before its
# bit count is recorded with the reason and fails the target once both have run.
LANE_1866 := build/lane-1866
LANE_1866_FIGURES := bit_errors|bits_compared|eye_width_ui|first_word_eye_ui|bit_margin_left_ps|bit_margin_right_ps
lane-1866: deps all
	@mkdir -p $(LANE_1866)
	@echo "# lane at 1.866 Gb/s on transistors (schematic), $$(git rev-parse --short HEAD)" > $(LANE_1866)/results.txt
	@failed=0; for corner in ss ff; do \
	  out=$(LANE_1866)/$$corner; \
	  echo "signoff sim signoff/wandqs.toml lane --corner $$corner --at bitrate=1.866e9 --out $$out"; \
	  signoff sim signoff/wandqs.toml lane --corner $$corner --at bitrate=1.866e9 --out $$out > $$out.log 2>&1; \
	  status=$$?; bench=$$(ls $$out/spec/lane/*/command.log 2>/dev/null | head -n 1); \
	  { echo; echo "## $$corner (signoff sim exit $$status)"; \
	    if [ -n "$$bench" ]; then grep -E '^($(LANE_1866_FIGURES)) = ' $$bench || echo "no figures printed"; \
	    else echo "no bench output"; fi; \
	    cat $$bench $$out.log 2>/dev/null | grep -m 1 'bench failed' | sed 's/^/stopped: /'; } >> $(LANE_1866)/results.txt; \
	  if [ -z "$$bench" ] || ! grep -q '^bit_errors = ' $$bench; then failed=1; fi; \
	done; cat $(LANE_1866)/results.txt; exit $$failed

clean:
	rm -rf build

# stock OpenROAD flow on the byte's logic to global route, outside CI: make flow-trial RTL_DIR=rtl FLOW_THREADS=2
RTL_DIR ?= rtl
FLOW_THREADS ?= 2
FLOW_WORK := build/flow
FLOW_REPORTS := $(FLOW_WORK)/reports/sky130hd/wandqs_byte/base
FLOW_MAKE = TMPDIR=/tmp $(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/config.mk \
  WORK_HOME=$(CURDIR)/$(FLOW_WORK) RTL_DIR=$(abspath $(RTL_DIR)) FLOW_THREADS=$(FLOW_THREADS)

.PHONY: flow-trial
flow-trial:
	@mkdir -p $(FLOW_WORK)
	$(FLOW_MAKE) grt > $(FLOW_WORK)/flow.log 2>&1 || (tail -n 30 $(FLOW_WORK)/flow.log; exit 1)
	@awk '/ cells$$/ { print "synth_cells = " $$1; found = 1; exit } END { exit !found }' \
	  $(FLOW_REPORTS)/synth_stat.txt || (echo "no cell count after synthesis"; exit 1)
	@for clock in clk_word clk_div_late; do for corner in slow fast; do \
	  grep -Eq "^setup_slack_$${corner}_$${clock}_ns = -?[0-9]+\.[0-9]+$$" $(FLOW_REPORTS)/wandqs_slack.txt \
	    || { echo "no setup slack of $$clock at $$corner"; exit 1; }; done; done
	@cat $(FLOW_REPORTS)/wandqs_slack.txt
