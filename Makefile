# ---------------------------------------------------------------------------
# Makefile  tests, sign-off and typical runs of the receiver
# ---------------------------------------------------------------------------

SHELL   := /bin/bash
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test deps pytest signoff typical crossings mismatch clean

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

# ---------------------------------------------------------------------------
# Sweeps outside CI
# ---------------------------------------------------------------------------
# The crossing corners, one block bench after another and then rx, one run at a
# time; results in build/crossings/. About 13 CPU minutes here.
crossings: deps
	SIGNOFF=$(SIGNOFF) $(PYTHON) sweeps/crossings.py

# rx at tt over 30 mismatch seeds, after the plain tt run and its two band edges;
# 33 runs and about 85 CPU minutes here, MISMATCH_JOBS at a time.
MISMATCH_JOBS ?= 2
mismatch: deps
	@mkdir -p build
	$(SIGNOFF) sim signoff/anser.toml rx --corner tt --samples 30 -j $(MISMATCH_JOBS) --out build/mismatch 2>&1 | tee build/mismatch.log
	$(PYTHON) sweeps/mismatch.py build/mismatch

clean:
	rm -rf build .pytest_cache
