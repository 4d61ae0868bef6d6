# ---------------------------------------------------------------------------
# Makefile  tests, sign-off and typical runs of the receiver
# ---------------------------------------------------------------------------

SHELL   := /bin/bash
PYTHON  ?= python3
SIGNOFF ?= signoff
MAGIC   ?= magic
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test deps pytest signoff typical layout plot clean

# Everything CI runs
test: pytest signoff

# Python packages, installed only where missing
deps:
	@$(PYTHON) -c "import numpy, pytest" 2> /dev/null || $(PYTHON) -m pip install --quiet numpy pytest

pytest: deps
	$(PYTHON) -m pytest -q tests

# Every configuration, whole; then each verdict's failed items again, so that the
# tail of a log shows them, and the open items, whatever the verdict.
signoff: deps layout
	@mkdir -p build; status=0; \
	for config in $(CONFIGS); do \
		log=build/$$(basename $$config .toml).signoff.log; \
		$(SIGNOFF) run $$config 2>&1 | tee $$log; \
		[ $${PIPESTATUS[0]} -eq 0 ] || status=1; \
	done; \
	echo; echo "Failed items and verdicts:"; \
	for config in $(CONFIGS); do \
		grep -E '^ +fail |^SIGNOFF ' build/$$(basename $$config .toml).signoff.log || echo "$$config: no verdict"; \
	done; \
	echo; echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

# Whole receiver at the typical corner, with its figures
typical: deps
	$(SIGNOFF) sim signoff/anser.toml receive rx --corner tt --samples 0

# Drawn core: GDS, Magic's extraction finger by finger, and the folded netlist that
# sign-off simulates. Old outputs go first, because Magic exits 0 on a script error.
layout:
	@mkdir -p build/layout
	@rm -f build/layout/rf_core.gds build/layout/rf_core_fingers.spice build/layout/rf_core.spice
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/rf_core.tcl < /dev/null > build/layout/magic.log 2>&1
	@test -s build/layout/rf_core.gds && test -s build/layout/rf_core_fingers.spice \
		|| { tail -20 build/layout/magic.log; echo "layout: Magic wrote no GDS or netlist" >&2; exit 1; }
	$(PYTHON) layout/merge_fingers.py build/layout/rf_core_fingers.spice build/layout/rf_core.spice

# Picture of the drawn core for the documents
plot: layout
	$(KLAYOUT_PYTHON) layout/plot.py build/layout/rf_core.gds doc/rf_core_layout.png

clean:
	rm -rf build .pytest_cache
