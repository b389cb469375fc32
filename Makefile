# ==============================================================================
# Makefile  Set-up, lane run, tests and sign-off
# ==============================================================================

PYTHON  ?= python3
VENV    := build/venv
PY      := $(VENV)/bin/python
CONFIGS := $(wildcard signoff/*.toml)
RUNS    := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: setup lane test signoff check channel-plot logic-plot clean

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
