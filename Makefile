# ---------------------------------------------------------------------------
# Makefile  tests, sign-off and typical runs of the receiver
# ---------------------------------------------------------------------------

SHELL   := /bin/bash
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test deps pytest signoff typical noise-budget clean

# Everything CI runs
test: pytest signoff

# Python packages, installed only where missing
deps:
	@$(PYTHON) -c "import numpy, pytest" 2> /dev/null || $(PYTHON) -m pip install --quiet numpy pytest

pytest: deps
	$(PYTHON) -m pytest -q tests

# Every configuration, whole; then each verdict's failed items again, so that the
# tail of a log shows them, and the open items, whatever the verdict.
signoff: deps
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

# NF estimate from .noise at the three corners, outside CI
noise-budget: deps
	$(PYTHON) bench/noise_budget.py

clean:
	rm -rf build .pytest_cache
