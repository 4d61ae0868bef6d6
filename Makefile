# ---------------------------------------------------------------------------
# Makefile  tests, sign-off and typical runs of the receiver
# ---------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test deps pytest signoff typical clean

# Everything CI runs
test: pytest signoff

# Python packages, installed only where missing
deps:
	@$(PYTHON) -c "import numpy, pytest" 2> /dev/null || $(PYTHON) -m pip install --quiet numpy pytest

pytest: deps
	$(PYTHON) -m pytest -q tests

# Every configuration, whole; the open items are printed whatever the verdict.
signoff: deps
	@status=0; \
	for config in $(CONFIGS); do \
		$(SIGNOFF) run $$config || status=1; \
	done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

# Whole receiver at the typical corner, with its figures
typical: deps
	$(SIGNOFF) sim signoff/anser.toml receive rx --corner tt --samples 0

clean:
	rm -rf build .pytest_cache
