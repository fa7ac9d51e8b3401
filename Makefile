CONFIG ?= signoff/timephase.toml
BENCH ?= ac
CORNER ?= tt
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
GDS ?= build/gds/allpass_core.gds
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all sim unit rules signoff test clean

all:
	signoff sim $(CONFIG) ac --corner tt --samples 0

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

unit:
	$(PYTHON) -m pytest -q tests

rules:
	$(KLAYOUT_PYTHON) layout/rules.py $(GDS)

signoff:
	@status=0; for config in $(CONFIGS); do \
		signoff run $$config || status=1; \
	done; exit $$status

test:
	@echo "signoff/pending:"; cat signoff/pending; echo
	$(MAKE) --no-print-directory unit
	$(MAKE) --no-print-directory signoff

clean:
	rm -rf build
