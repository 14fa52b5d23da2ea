SHELL := /bin/bash
# ----------------------------------------------------------------------------
# Makefile    build, simulation and sign-off targets
# ----------------------------------------------------------------------------

PYTHON_BASE ?= python3
VENV        := .venv
PYTHON      := $(VENV)/bin/python
CONFIGS     := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER      ?= tt_027C_1v20

.PHONY: setup sim layout test gmid datasheet crossings clean

setup: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# ============================================================================
# Main job: the whole macro at typical
# ============================================================================

sim: setup
	signoff sim signoff/railbuffer.toml system --corner $(CORNER)

# ============================================================================
# Layout of the bias core, GDS under build/gds
# ============================================================================

layout: setup
	mkdir -p build/gds
	$(PYTHON) layout/bias_core.py build/gds

# ============================================================================
# Own tests, then sign-off of every configuration
# ============================================================================

test: setup layout
	mkdir -p build
	$(PYTHON) -m pytest -q tests
	@status=0; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config | tee build/signoff-$$(basename $$config .toml).log; \
	  code=$${PIPESTATUS[0]}; \
	  last=$$(tail -n 1 build/signoff-$$(basename $$config .toml).log); \
	  case "$$last" in "SIGNOFF FAIL"*|"SIGNOFF ERROR"*) status=1 ;; esac; \
	  [ $$code -eq 0 ] || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

gmid: setup
	$(PYTHON) gmid/tabulate.py

# Datasheet plots, outside CI. Each bench runs in its own folder, four at a
# time. signoff sim exits non-zero on a missed row, which does not stop a
# plot, so plots.py fails on a missing or short run file instead.
DATASHEET_CORNERS := tt_027C_1v20 ss_000C_1v20 ff_070C_1v40 sf_000C_1v20 fs_070C_1v20

datasheet: setup layout
	rm -rf build/datasheet
	mkdir -p build/datasheet
	{ for corner in $(DATASHEET_CORNERS); do for bench in compress startup model; do \
	    echo "$$bench $$corner"; done; done; echo "loop tt_027C_1v20"; } | \
	  xargs -P 4 -n 2 sh -c 'signoff sim signoff/railbuffer.toml $$0 --corner $$1 \
	    --out build/datasheet/$$0-$$1 > build/datasheet/$$0-$$1.log 2>&1; true'
	$(PYTHON) doc/plots.py
	$(PYTHON) doc/layout_plots.py

# ============================================================================
# Corner crossings, outside CI
# ============================================================================

# The shortest benches once at each crossing, four runs at a time. A run that
# misses a row still leaves its figures, so a non-zero exit of signoff sim
# is not an error here; the table marks runs that wrote nothing.
CROSSINGS := ff_070C_1v20 ss_070C_1v20 ss_000C_1v40 ff_000C_1v40 \
             ss_000C_1v20_rclow ff_070C_1v40_rchigh sf_070C_1v20 fs_000C_1v20 \
             ff_070C_1v40_code9

crossings: setup
	rm -rf build/crossings
	mkdir -p build/crossings
	for corner in $(CROSSINGS); do for bench in compress loop follow startup; do \
	  echo "$$bench $$corner"; done; done | \
	  xargs -P 4 -n 2 sh -c 'signoff sim crossings/railbuffer-crossings.toml $$0 --corner $$1 \
	    --out build/crossings/$$0-$$1 > build/crossings/$$0-$$1.log 2>&1; true'
	$(PYTHON) tools/crossings_table.py build/crossings > build/crossings.rst
	mv build/crossings.rst doc/crossings.rst

clean:
	rm -rf build
