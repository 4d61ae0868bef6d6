# ---------------------------------------------------------------------------
# Makefile  tests, sign-off and typical runs of the receiver
# ---------------------------------------------------------------------------

SHELL   := /bin/bash
PYTHON  ?= python3
SIGNOFF ?= signoff
VENV    ?= build/venv
MAGIC   ?= magic
OPENVAF ?= openvaf
PDK_ROOT ?= /opt/pdk
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# The benches' post scripts call python3, so the environment's comes first.
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: test deps pytest signoff typical layout model plot plots noise-budget crossings mismatch two-tone clean

# Everything CI runs
test: pytest signoff

# ---------------------------------------------------------------------------
# Python environment
# ---------------------------------------------------------------------------
# A virtual environment under build/, because a system Python may refuse pip
# (externally managed) and a user's HOME may be empty.
deps: $(VENV)/.ready

$(VENV)/.ready:
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check numpy pytest
	touch $@

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------
pytest: deps
	python3 -m pytest -q tests

# Every configuration, whole; then each verdict's failed items again, so that the
# tail of a log shows them, and the open items, whatever the verdict.
signoff: deps layout model
	@mkdir -p build; status=0; \
	for config in $(CONFIGS); do \
		log=build/$$(basename $$config .toml).signoff.log; \
		$(SIGNOFF) run $$config 2>&1 | tee $$log; \
		[ $${PIPESTATUS[0]} -eq 0 ] || status=1; \
	done; \
	echo; echo "Failed items and verdicts:"; \
	for config in $(CONFIGS); do \
		grep -E '^ +(fail|error) |^SIGNOFF ' build/$$(basename $$config .toml).signoff.log || echo "$$config: no verdict"; \
	done; \
	echo; echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

# Whole receiver at the typical corner, with its figures. signoff sim exits 1 on a
# missed row, and so does this target; its last lines name the rows that were not
# met and list the open items, so that a known open row reads as one.
TYPICAL_JOBS ?=
typical: deps layout model
	@mkdir -p build; \
	$(SIGNOFF) sim signoff/anser.toml receive rx model --corner tt --samples 0 \
		$(if $(TYPICAL_JOBS),-j $(TYPICAL_JOBS)) 2>&1 | tee build/typical.log; \
	status=$${PIPESTATUS[0]}; \
	if [ $$status -ne 0 ]; then \
		echo; echo "Rows not met at tt:"; \
		grep -E '^row ' build/typical.log | grep -vE '^row [^,]+, (met|measured) ' \
			|| echo "  none; signoff sim exited $$status for another reason (build/typical.log)"; \
		echo; echo "Known open items (signoff/pending):"; \
		grep -vE '^(#|$$)' signoff/pending; \
	fi; \
	exit $$status

# Drawn cells: GDS, Magic's extraction finger by finger, and the folded netlist that
# sign-off simulates. Old outputs go first, because Magic exits 0 on a script error.
DRAWN := rf_core lo_buffer

layout:
	@mkdir -p build/layout
	@for cell in $(DRAWN); do \
		rm -f build/layout/$$cell.gds build/layout/$${cell}_fingers.spice build/layout/$$cell.spice; \
	done
	@for cell in $(DRAWN); do \
		echo "$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/$$cell.tcl"; \
		$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/$$cell.tcl < /dev/null > build/layout/$$cell.magic.log 2>&1; \
		test -s build/layout/$$cell.gds && test -s build/layout/$${cell}_fingers.spice \
			|| { tail -20 build/layout/$$cell.magic.log; echo "layout: Magic wrote no GDS or netlist for $$cell" >&2; exit 1; }; \
		echo "$(PYTHON) layout/merge_fingers.py build/layout/$${cell}_fingers.spice build/layout/$$cell.spice"; \
		$(PYTHON) layout/merge_fingers.py build/layout/$${cell}_fingers.spice build/layout/$$cell.spice || exit 1; \
	done

# Baseband model for ngspice, compiled by OpenVAF. The old file goes first, so that
# a failed compile leaves nothing for the model bench to load.
model:
	@mkdir -p build/model
	@rm -f build/model/anser_bb.osdi
	$(OPENVAF) model/anser_bb.va -o build/model/anser_bb.osdi

# Pictures of the drawn cells for the documents
plot: layout
	$(KLAYOUT_PYTHON) layout/plot.py build/layout/rf_core.gds doc/rf_core_layout.png
	$(KLAYOUT_PYTHON) layout/plot.py build/layout/lo_buffer.gds doc/lo_buffer_layout.png

# Datasheet plots from the records of a sign-off run; PLOTS picks some of s11,
# gain, nf and startup. matplotlib goes into the environment here only, because
# CI draws no plots.
PLOTS_RUN ?= build/signoff/anser
PLOTS ?=
plots: deps $(VENV)/.matplotlib
	python3 doc/plots.py --run $(PLOTS_RUN) $(PLOTS)

$(VENV)/.matplotlib: $(VENV)/.ready
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check matplotlib
	touch $@

# NF estimate from .noise at the three corners on the extracted core, outside CI
noise-budget: deps layout
	python3 bench/noise_budget.py --core build/layout/rf_core.spice --buffer build/layout/lo_buffer.spice

# ---------------------------------------------------------------------------
# Sweeps outside CI
# ---------------------------------------------------------------------------
# The crossing corners, one block bench after another and then rx, one run at a
# time; results in build/crossings/. About 13 CPU minutes here.
crossings: deps layout
	SIGNOFF=$(SIGNOFF) python3 sweeps/crossings.py

# rx at tt over 30 mismatch seeds, after the plain tt run and its two band edges;
# 33 runs and about 85 CPU minutes here, MISMATCH_JOBS at a time.
MISMATCH_JOBS ?= 2
mismatch: deps layout
	@mkdir -p build
	$(SIGNOFF) sim signoff/anser.toml rx --corner tt --samples 30 -j $(MISMATCH_JOBS) --out build/mismatch 2>&1 | tee build/mismatch.log
	python3 sweeps/mismatch.py build/mismatch

# Out-of-band two-tone IIP3 of the trimmed receiver at tt and ss_cold, five levels
# and a pilot run per corner, TWO_TONE_JOBS ngspice runs at once (at most 3); results
# in build/two_tone/. At ss_cold IM3 compresses above -16 dBm, so the two lowest
# levels give its cubic range. About 150 CPU minutes a corner here.
TWO_TONE_CORNERS ?= tt,ss_cold
TWO_TONE_LEVELS  ?= -28,-22,-16,-10,-4
TWO_TONE_JOBS    ?= 3
two-tone: deps layout
	SIGNOFF=$(SIGNOFF) python3 sweeps/two_tone.py --corners $(TWO_TONE_CORNERS) --levels=$(TWO_TONE_LEVELS) --jobs $(TWO_TONE_JOBS)

clean:
	rm -rf build .pytest_cache
