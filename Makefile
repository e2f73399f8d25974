PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := ac trim tran power sat
CORNER ?= tt
DRAWN := cg_stage cs_stage trim_dac loads

.PHONY: all characterise layout extract plot test pytest signoff crossings clean

all: layout extract characterise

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
characterise: extract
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

signoff: extract
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# CROSSINGS, OUTSIDE CI
# The table is written whatever the verdict, so that failures are recorded too.
crossings:
	signoff run crossings/crossings.toml; status=$$?; \
	$(PYTHON) crossings/table.py build/signoff/crossings crossings/results.md || exit 1; exit $$status

clean:
	rm -rf build
