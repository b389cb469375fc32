# ==============================================================================
# Makefile  Set-up, lane run, tests and sign-off
# ==============================================================================

PYTHON  ?= python3
VENV    := build/venv
PY      := $(VENV)/bin/python
CONFIGS := $(wildcard signoff/*.toml)
RUNS    := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: setup lane tree presets test signoff check channel-plot logic-plot clean

# ------------------------------------------------------------------------------
# Python environment
# ------------------------------------------------------------------------------

$(VENV)/.done: requirements.txt pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	$(VENV)/bin/pip install --quiet --disable-pip-version-check --no-deps -e .
	touch $@

setup: $(VENV)/.done

# ------------------------------------------------------------------------------
# Lane at the typical corner, far-end eye to build/lane/eye_typical.png
# ------------------------------------------------------------------------------

lane: setup
	@rm -rf build/lane; mkdir -p build/lane; \
	signoff sim signoff/aalspur.toml lane --corner typical --out build/lane/sim \
	  > build/lane/sim.log 2>&1; status=$$?; cat build/lane/sim.log; \
	eye=build/lane/sim/spec/lane/typical/eye.png; \
	if [ ! -f $$eye ]; then echo "lane run failed: no eye written" >&2; exit 1; fi; \
	cp $$eye build/lane/eye_typical.png; \
	echo "far-end eye: build/lane/eye_typical.png"; \
	if [ $$status -ne 0 ]; then echo "signoff sim exited $$status: a row of the lane bench is missed or not measured (see above)"; fi

# ------------------------------------------------------------------------------
# Serialiser tree: every corner, start states at typical, slack at slow
# ------------------------------------------------------------------------------

# No row holds these benches, so signoff run leaves them out. Each run keeps its
# figures in its own folder under build/tree.
tree: setup
	for corner in typical slow fast; do \
	  signoff sim signoff/aalspur.toml tree --corner $$corner --out build/tree/nominal_$$corner || exit 1; \
	done
	signoff sim signoff/aalspur.toml tree_states --corner typical --out build/tree/states_typical
	signoff sim signoff/aalspur.toml tree_sweep --corner slow --out build/tree/sweep_slow

# ------------------------------------------------------------------------------
# Presets of both channels from block runs at every corner
# ------------------------------------------------------------------------------

# Each corner keeps its block responses under build/presets, and the package and
# the margin table in doc/presets.rst are written from them.
PRESET_CORNERS := typical slow fast
comma          := ,
space          := $(empty) $(empty)
PRESET_RUNS    := build/presets
PRESET_FILES    = $(foreach corner,$(PRESET_CORNERS),$(PRESET_RUNS)/spec/linkruns/$(corner)/responses_$(corner)_$(1).npz)

presets: setup
	rm -rf $(PRESET_RUNS)
	signoff sim -j 3 --samples 0 signoff/aalspur.toml linkruns --corner $(subst $(space),$(comma),$(PRESET_CORNERS)) \
	  --out $(PRESET_RUNS)
	$(PY) -m aalspur.presets --channel24 $(call PRESET_FILES,24) --channel8 $(call PRESET_FILES,8) \
	  --out rtl/presets_pkg.sv --table doc/presets.rst
	@echo "presets: rtl/presets_pkg.sv and doc/presets.rst written"

# ------------------------------------------------------------------------------
# Tests and sign-off, as CI runs them
# ------------------------------------------------------------------------------

test: setup
	$(VENV)/bin/pytest -q tests

signoff: setup
	@status=0; for config in $(RUNS); do \
	  echo "==== signoff run $$config"; \
	  signoff run $$config > build/$$(basename $$config .toml).signoff.log 2>&1 || status=1; \
	  cat build/$$(basename $$config .toml).signoff.log; \
	done; \
	echo "==== signoff/pending"; cat signoff/pending; exit $$status

check: setup
	@status=0; \
	$(VENV)/bin/pytest -q tests || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	exit $$status

channel-plot: setup
	$(PY) -m aalspur.channel plot --out doc/img/channel_loss.png

logic-plot: setup
	$(PY) -m aalspur.logic plot --out doc/img/training_trace.png

clean:
	rm -rf build
