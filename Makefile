# ==============================================================================
# Makefile  Set-up, lane run, tests and sign-off
# ==============================================================================

PYTHON  ?= python3
VENV    := build/venv
PY      := $(VENV)/bin/python
CONFIGS := $(wildcard signoff/*.toml)
RUNS    := $(filter-out %.limits.toml,$(CONFIGS))

# Outside sign-off, the benches that signoff runs side by side, times the decks
# that each bench runs side by side (AALSPUR_WORKERS), stay within the cores.
CORES           := $(shell nproc)
SIGNOFF_JOBS    ?= $(CORES)
AALSPUR_WORKERS ?= $(shell echo $$(( $(CORES) / $(SIGNOFF_JOBS) > 0 ? $(CORES) / $(SIGNOFF_JOBS) : 1 )))
export AALSPUR_WORKERS

# In sign-off every bench process, and every further deck or flow thread that
# it starts, holds one lock file of this pool, one file a core.
CORE_POOL       := build/cores
FLOW_CORES      ?= $(shell echo $$(( $(CORES) < 4 ? $(CORES) : 4 )))

.PHONY: setup layout flow lane tree crossed model-corners presets test signoff check channel-plot logic-plot layout-plot clean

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
# Output stage layout and the netlist that the benches simulate
# ------------------------------------------------------------------------------

# The GDS is built from layout/txdrv.py and never committed. Magic's extraction
# (signoff extract) writes every finger as a device of its own; the benches
# simulate it with the parallel fingers merged (aalspur.netlist), which both
# configurations name as the output stage's extracted netlist.
PDK_ROOT     ?= /opt/pdk
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
TXDRV_GDS    := build/gds/txdrv.gds
TXDRV_NET    := build/netlists/txdrv.spice

$(TXDRV_GDS): layout/txdrv.py
	@mkdir -p $(@D); rm -f $@
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/txdrv.py -rd out=$@
	@test -s $@ || { echo "layout: $@ was not written" >&2; exit 1; }

$(TXDRV_NET): $(TXDRV_GDS) aalspur/netlist.py circuits/txdrv.spice $(VENV)/.done
	signoff extract -D extracted= signoff/txdrv.toml txdrv
	@mkdir -p $(@D)
	$(PY) -m aalspur.netlist build/extracted/txdrv.spice $@

layout: $(TXDRV_NET)

layout-plot: $(TXDRV_GDS)
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/plot.py -rd gds=$(TXDRV_GDS) -rd out=doc/img/layout_txdrv.png

# ------------------------------------------------------------------------------
# Logic through the stock OpenROAD flow, on every core
# ------------------------------------------------------------------------------

flow:
	FLOW_CORES=$(CORES) flow/run.sh build/flow

# ------------------------------------------------------------------------------
# Lane at the typical corner, far-end eye to build/lane/eye_typical.png
# ------------------------------------------------------------------------------

lane: setup layout
	@rm -rf build/lane; mkdir -p build/lane; \
	AALSPUR_WORKERS=$(CORES) signoff sim signoff/aalspur.toml lane --corner typical --out build/lane/sim \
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
# Block benches at the crossed corners, outside CI
# ------------------------------------------------------------------------------

# Every bench runs at every crossing into build/crossed/CROSSING/BENCH, and a
# missed row stops no other run. make -j 2 crossed runs two at a time. The --at
# pins each run to one temperature, because rows with an at list would
# otherwise run at both ends of the range. Each name takes its own --at, because
# a comma separates values of one name (vdd=1.14,temp=125 is refused).
CROSSED           := build/crossed
CROSSED_CONFIG    := benches/crossed.toml
CROSSED_BENCHES   ?= txdc predrv dly rl cmfb_loop dcc tree cmfb_start
CROSSINGS         ?= slow_cold fast_hot_low ss_bcs ff_wcs
crossing_slow_cold    := --corner slow --at temp=-40
crossing_fast_hot_low := --corner fast --at vdd=1.14 --at temp=125
crossing_ss_bcs       := --corner ss_bcs --at temp=125
crossing_ff_wcs       := --corner ff_wcs --at temp=125
CROSSED_STATUS     = $(foreach crossing,$(CROSSINGS),$(foreach bench,$(CROSSED_BENCHES),$(CROSSED)/$(crossing)/$(bench).status))

crossed: setup $(CROSSED_STATUS)
	@missed=0; for status in $(CROSSED_STATUS); do \
	  run=$${status%.status}; \
	  code=$$(cat $$status 2>/dev/null || echo none); \
	  if [ "$$code" != 0 ]; then \
	    missed=1; echo "==== $$run: signoff sim exited $$code"; \
	    grep -E '^row .*(missed|not measured)|ERROR' $$run.log || tail -n 5 $$run.log; \
	  fi; \
	done; \
	if [ $$missed -ne 0 ]; then exit 1; fi; echo "crossed: every run met its rows"

# signoff sim exits non-zero on a missed row, so its status is kept and the
# make carries on. The shell's times line holds the run's CPU seconds.
$(CROSSED)/%.status: FORCE setup
	@rm -rf $(CROSSED)/$* $@; mkdir -p $(CROSSED)/$(*D); \
	signoff sim -j 1 --samples 0 $(CROSSED_CONFIG) $(*F) $(crossing_$(*D)) --out $(CROSSED)/$* \
	  > $(CROSSED)/$*.log 2>&1; echo $$? > $@; times > $(CROSSED)/$*.times; \
	echo "==== $(CROSSED)/$* (exit $$(cat $@), CPU user and system $$(tail -n 1 $(CROSSED)/$*.times))"; \
	cat $(CROSSED)/$*.log

FORCE:

# ------------------------------------------------------------------------------
# Model bench at typical and fast, outside CI
# ------------------------------------------------------------------------------

# The model bench's rows stand at the slow corner alone, so signoff runs it there.
# Its ideal-driver bound and ratio a at the other corners come from this target,
# one corner at a time on every core. A missed margin row stops neither run.
MODEL_CORNERS := typical fast

model-corners: setup layout
	@for corner in $(MODEL_CORNERS); do \
	  rm -rf build/model/$$corner; mkdir -p build/model; \
	  AALSPUR_WORKERS=$(CORES) signoff sim signoff/aalspur.toml model --corner $$corner --out build/model/$$corner \
	    > build/model/$$corner.log 2>&1; echo "==== model at $$corner (signoff sim exit $$?)"; \
	  grep -E '^(a_ratio|margin_(ideal_)?(a1_)?(mv|ui)|ideal_gap_mv|margin_mv|margin_ui|early_step_(max|min)_ps|cpu_s|bench_cpu_s) ' \
	    build/model/$$corner/spec/model/$$corner/command.log || { echo "model run at $$corner printed no figures" >&2; exit 1; }; \
	done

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
	AALSPUR_WORKERS=$$(( $(CORES) / 3 > 0 ? $(CORES) / 3 : 1 )) signoff sim -j 3 --samples 0 signoff/aalspur.toml linkruns --corner $(subst $(space),$(comma),$(PRESET_CORNERS)) \
	  --out $(PRESET_RUNS)
	$(PY) -m aalspur.presets --channel24 $(call PRESET_FILES,24) --channel8 $(call PRESET_FILES,8) \
	  --out rtl/presets_pkg.sv --table doc/presets.rst
	@echo "presets: rtl/presets_pkg.sv and doc/presets.rst written"

# ------------------------------------------------------------------------------
# Tests and sign-off, as CI runs them
# ------------------------------------------------------------------------------

test: setup
	$(VENV)/bin/pytest -q tests

signoff: setup layout
	@if [ $(SIGNOFF_JOBS) -gt $(CORES) ]; then \
	  echo "signoff: SIGNOFF_JOBS=$(SIGNOFF_JOBS) exceeds $(CORES) cores" >&2; exit 1; fi; \
	rm -rf $(CORE_POOL); mkdir -p $(CORE_POOL); \
	for core in $$(seq 1 $(CORES)); do touch $(CORE_POOL)/core$$core; done; \
	export AALSPUR_CORES=$(abspath $(CORE_POOL)) AALSPUR_WORKERS=$(CORES) FLOW_CORES=$(FLOW_CORES); \
	status=0; for config in $(RUNS); do \
	  echo "==== signoff run -j $(SIGNOFF_JOBS) $$config, $(CORES) cores in $(CORE_POOL)"; \
	  signoff run -j $(SIGNOFF_JOBS) $$config > build/$$(basename $$config .toml).signoff.log 2>&1 || status=1; \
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
