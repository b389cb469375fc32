# ==============================================================================
# Makefile  Set-up, lane run, tests and sign-off
# ==============================================================================

PYTHON  ?= python3
VENV    := build/venv
PY      := $(VENV)/bin/python
CONFIGS := $(wildcard signoff/*.toml)
RUNS    := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: setup lane test signoff check channel-plot clean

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
	signoff sim signoff/aalspur.toml lane --corner typical
	mkdir -p build/lane
	cp build/signoff/aalspur.sim.lane/spec/lane/typical/eye.png build/lane/eye_typical.png
	@echo "far-end eye: build/lane/eye_typical.png"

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

check: test signoff

channel-plot: setup
	$(PY) -m aalspur.channel plot --out doc/img/channel_loss.png

clean:
	rm -rf build
