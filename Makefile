PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := ac trim tran power sat
CORNER ?= tt

.PHONY: all characterise test pytest signoff clean

all: characterise

# CHARACTERISATION AT ONE CORNER
characterise:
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

signoff:
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build
