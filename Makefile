PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := ac trim tran power sat model
CORNER ?= tt
DRAWN := cg_stage cs_stage trim_dac loads

.PHONY: all model characterise layout extract plot plots test pytest signoff crossings codes curves model-sweeps clean

all: model layout extract characterise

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

# PLOT OF THE CORE, COMMITTED
plot: doc/layout.png

doc/layout.png: layout/plot.py $(DRAWN:%=build/layout/%.gds)
	$(PYTHON_EXE) layout/plot.py $@ $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp $(DRAWN:%=build/layout/%.gds)

extract: layout
	for block in $(DRAWN); do signoff extract signoff/$$block.toml $$block || exit 1; done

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

signoff: model extract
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

# DATASHEET PLOTS FROM doc/data, COMMITTED
plots:
	$(PYTHON) doc/plots.py

clean:
	rm -rf build
