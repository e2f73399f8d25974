PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := ac trim steps tran power sat supply tgc glitch jumps distortion model
CORNER ?= tt
# The channel's seven leaf blocks, and every drawn cell (the stacked MIM unit too).
LEAVES := bias cg_stage cs_stage trim_dac loads tgc_stage follower
DRAWN := $(LEAVES) mim_stack
COMMIT = $(shell git rev-parse --short HEAD)

.PHONY: all model characterise layout extract plot plots test pytest signoff crossings codes curves model-sweeps rtl flow tgc-cells tgc-plot jumps linear-range clean

all: model layout extract rtl characterise

# MODEL
# OpenVAF leaves no file behind on a failed compile, so the rule checks for it.
model: build/model/lna.osdi

build/model/lna.osdi: model/lna.va
	@mkdir -p build/model
	rm -f $@
	openvaf $< -o $@
	@[ -s $@ ] || { echo "OpenVAF wrote no $@" >&2; exit 1; }

# LAYOUT
# Magic's exit code does not show a script error, so the GDS must be new and the log clean.
layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/common.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >build/layout/$*.log 2>&1 || true
	@if grep -q "Error parsing\|^Error" build/layout/$*.log || [ ! -s $@ ]; then \
		cat build/layout/$*.log; echo "layout of $* failed" >&2; rm -f $@; exit 1; fi

# PLOT OF THE SEVEN LEAVES, COMMITTED
plot: doc/layout.png

doc/layout.png: layout/plot.py $(LEAVES:%=build/layout/%.gds)
	$(PYTHON_EXE) layout/plot.py $@ $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp $(LEAVES:%=build/layout/%.gds)

extract: layout
	for block in $(DRAWN); do signoff extract signoff/$$block.toml $$block || exit 1; done

# SEQUENCER NETLIST FOR D_COSIM
# The flow's own synthesis step, so that d_cosim runs the cells that the flow places. The flow's make
# runs inside its work folder and without our make's flags, as flow/run.sh runs it.
# The cells' Verilog needs -s, or every library cell becomes a root and the VPI takes the first.
FLOW_HOME ?= /opt/orfs/flow
CELLS_HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
GATE_SIM := iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=\#1 $(CELLS_HD)/verilog/primitives.v $(CELLS_HD)/verilog/sky130_fd_sc_hd.v
SYNTH_WORK := $(CURDIR)/build/rtl/synth
SYNTH_NETLIST := $(SYNTH_WORK)/results/sky130hd/tgc_sequencer/base/1_2_yosys.v
FLOW_MAKE = cd $(SYNTH_WORK) && MAKEFLAGS= TMPDIR=/tmp make -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/config.mk \
	WORK_HOME=$(SYNTH_WORK) PDK_ROOT=$(PDK_ROOT) NUM_CORES=1

rtl: build/rtl/tgc_sequencer_cosim.vvp build/rtl/logic_netlist.log build/rtl/reset_netlist.log

# The platform's DONT_USE_CELLS is read from the flow at every build, and a netlist with one of them is refused.
build/rtl/tgc_sequencer_gl.v: rtl/tgc_sequencer.sv flow/config.mk flow/tgc_sequencer.sdc
	rm -rf $(SYNTH_WORK) $@
	mkdir -p $(SYNTH_WORK)
	($(FLOW_MAKE) $(SYNTH_NETLIST)) >build/rtl/synth.log 2>&1 || { tail -20 build/rtl/synth.log; echo "the flow's synthesis failed" >&2; exit 1; }
	($(FLOW_MAKE) -s print-DONT_USE_CELLS) >build/rtl/dont_use.txt
	$(PYTHON) -m semquell.flow cells $(SYNTH_NETLIST) build/rtl/dont_use.txt
	cp $(SYNTH_NETLIST) $@

build/rtl/tgc_sequencer_cosim.vvp: build/rtl/tgc_sequencer_gl.v rtl/tgc_sequencer_cosim.v
	$(GATE_SIM) -s tgc_sequencer_cosim -o $@ $^

# The self-checking bench and the reset test once more on the netlist that d_cosim runs.
build/rtl/logic_netlist.log: build/rtl/tgc_sequencer_gl.v benches/tgc_sequencer_tb.sv
	$(GATE_SIM) -s tgc_sequencer_tb -o build/rtl/logic_netlist.vvp benches/tgc_sequencer_tb.sv $<
	vvp -n build/rtl/logic_netlist.vvp +seed=1 >$@
	@grep -q "^failures = 0$$" $@ || { tail -20 $@; echo "the netlist fails the logic bench" >&2; rm -f $@; exit 1; }

build/rtl/reset_netlist.log: build/rtl/tgc_sequencer_gl.v benches/tgc_sequencer_reset_tb.sv
	$(GATE_SIM) -s tgc_sequencer_reset_tb -o build/rtl/reset_netlist.vvp benches/tgc_sequencer_reset_tb.sv $<
	vvp -n build/rtl/reset_netlist.vvp >$@
	@grep -q "^unknowns = 0$$" $@ && ! grep -q "^ERROR" $@ || { cat $@; echo "the netlist fails the reset test" >&2; rm -f $@; exit 1; }

# SEQUENCER FLOW
flow:
	$(PYTHON) -m semquell.flow

# CHARACTERISATION AT ONE CORNER
characterise: model extract
	mkdir -p build/characterise
	for bench in $(BENCHES); do \
		signoff sim signoff/lna.toml $$bench --corner $(CORNER) | tee build/characterise/$$bench.$(CORNER).txt || exit 1; \
	done

# TESTS AND SIGN-OFF
test: pytest signoff
	@echo "== signoff/pending"
	@cat signoff/pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff: model extract rtl
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# CROSSINGS, OUTSIDE CI
# The table is written whatever the verdict, so that failures are recorded too.
crossings:
	signoff run crossings/crossings.toml; status=$$?; \
	$(PYTHON) crossings/table.py build/signoff/crossings crossings/results.md || exit 1; exit $$status

# CHOSEN CODE OVER TEMPERATURE AND SUPPLY, OUTSIDE CI
codes: extract
	signoff run sweeps/code.toml -j 1; status=$$?; \
	$(PYTHON) sweeps/code_table.py build/signoff/code sweeps/code.md || exit 1; exit $$status

# DATASHEET CURVES ON THE TRANSISTORS, OUTSIDE CI
# codes.csv reads the seeds of the last `make signoff` run.
curves: extract
	signoff run sweeps/curves.toml; status=$$?; \
	$(PYTHON) sweeps/collect.py || exit 1; exit $$status

# LONG SWEEPS OF THE MODEL, OUTSIDE CI
model-sweeps: model extract
	signoff run sweeps/model.toml; status=$$?; \
	$(PYTHON) sweeps/model_table.py build/signoff/model sweeps/model.md doc/data || exit 1; exit $$status

# OUTPUT OFFSET JUMPS OVER THE SEEDS AT EVERY CORNER, OUTSIDE CI
jumps: extract
	signoff run sweeps/jumps.toml -j 2; status=$$?; \
	$(PYTHON) sweeps/jumps_table.py build/signoff/jumps sweeps/jumps.md $(COMMIT) || exit 1; exit $$status

# LINEAR INPUT RANGE AT EVERY STEP, OUTSIDE CI
linear-range: extract
	signoff run sweeps/linear_range.toml -j 2; status=$$?; \
	$(PYTHON) sweeps/linear_range_table.py build/signoff/linear_range sweeps/linear_range.md $(COMMIT) || exit 1; exit $$status

# DATASHEET PLOTS FROM doc/data, COMMITTED
plots:
	$(PYTHON) doc/plots.py

clean:
	rm -rf build

# CHANNEL WITH THE SEQUENCER AS TRANSISTORS, OUTSIDE CI
tgc-cells: extract rtl
	signoff run sweeps/tgc_cells.toml; status=$$?; \
	$(PYTHON) sweeps/tgc_cells_table.py build/signoff/tgc_cells sweeps/tgc_cells.md $(COMMIT) || exit 1; exit $$status

# STEPPED TONE OF THE CHANNEL FOR THE DATASHEET, COMMITTED
tgc-plot: extract rtl
	signoff sim signoff/lna.toml tgc --corner tt --samples 0
	$(PYTHON) doc/tgc_plot.py build/signoff/lna.sim.tgc/spec/tgc/tt/tgc_wave.txt doc/tgc_steps.png \
		"signoff sim signoff/lna.toml tgc --corner tt on commit $(COMMIT), plotted by doc/tgc_plot.py (make tgc-plot)"
