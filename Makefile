# inputleaksheet: the main job and the tests.
#   make run      create .venv and install the project when it is missing, then characterise the six
#                 cells at each corner of CORNERS (tt, ss, ff), print their states and pins, write and
#                 merge Liberty, check, and draw the datasheets (build/sheets)
#   make test     make run, the variation study's fixed draw, pytest on every core (TEST_WORKERS=auto),
#                 then signoff (the README's test command)
#   make report   copy the check report of each corner of the build into reports/ (the committed short
#                 reports)
PY ?= python3
VENV ?= .venv
PYTHON ?= $(VENV)/bin/python
# the corners of the handoff, as section:temperature; VDD is each process's core voltage
CORNERS ?= mos_tt:25 mos_ss:125 mos_ff:-40
CELLS ?= sg13g2_dfrbp_1,sg13g2_dfrbp_2,sg13g2_sdfbbp_1,sg13g2_dlhq_1,sg13g2_dllrq_1,sg13g2_dfrbpq_1
JOBS ?=
TEST_WORKERS ?= auto
BUILD ?= build
ILS = $(PYTHON) -m inputleaksheet --build $(BUILD)

# every ngspice process needs the kit named; the runner sets it too
export PDK = ihp-sg13g2

.PHONY: venv run sim states pins lib check sheet vary pytest signoff test report pending clean

run: sim states pins lib check sheet

# the venv: made once, from pyproject.toml, when PYTHON is the venv's and it is missing;
# `make run` and `make test` need nothing typed first
venv:
	@if [ "$(PYTHON)" = "$(VENV)/bin/python" ] && [ ! -x "$(PYTHON)" ]; then \
	  $(PY) -c 'import sys; sys.exit(0 if sys.version_info >= (3, 11) else "$(PY) is older than 3.11")' && \
	  echo "$(PY) -m venv $(VENV) && $(VENV)/bin/pip install -e '.[test]'" && \
	  $(PY) -m venv $(VENV) && \
	  PIP_DISABLE_PIP_VERSION_CHECK=1 $(VENV)/bin/pip install -q -e '.[test]'; \
	fi

sim: venv
	@for c in $(CORNERS); do \
	  echo "$(ILS) sim --kit ihp-sg13g2 --corner $${c%%:*} --temp $${c#*:} --cells $(CELLS) $(if $(JOBS),-j $(JOBS))"; \
	  $(ILS) sim --kit ihp-sg13g2 --corner $${c%%:*} --temp $${c#*:} --cells $(CELLS) $(if $(JOBS),-j $(JOBS)) || exit 1; \
	done

states: venv
	@for c in $$(echo $(CELLS) | tr , ' '); do $(ILS) states $$c || exit 1; done

pins: venv
	@for c in $$(echo $(CELLS) | tr , ' '); do $(ILS) pins $$c || exit 1; done

# one Liberty file per cell and corner, then one merged library per corner
lib: venv
	$(ILS) lib --out $(BUILD)/lib
	@for d in $(BUILD)/lib/*/; do c=$$(basename $$d); \
	  $(ILS) merge $$d -o $(BUILD)/lib/inputleaksheet_$$c.lib || exit 1; done

check: venv
	$(ILS) check --lib $(BUILD)/lib

# a datasheet of each cell, every corner side by side, and index.pdf; runs the cycle decks it needs
sheet: venv
	$(ILS) sheet --all $(if $(JOBS),-j $(JOBS))

# the variation study: CI runs a fixed draw on two cells, and the full study is run with
# make vary VARY_ARGS="--samples 100 --seed 7"
VARY_ARGS ?= --samples 10 --seed 7 --cells sg13g2_dlhq_1,sg13g2_dfrbp_1
vary: venv
	$(ILS) vary $(VARY_ARGS) $(if $(JOBS),-j $(JOBS))

# pytest-xdist workers, each with its own build folder and its share of the cores for ngspice.
# loadgroup hands out one test at a time, so the long tests do not queue on one worker, and keeps
# the tests of a costly fixture together. A venv made before pytest-xdist joined the test extra
# lacks it.
pytest: venv
	@$(PYTHON) -c 'import xdist' 2>/dev/null || \
	  { echo "pytest: FAIL: pytest-xdist is missing: $(PYTHON) -m pip install -e '.[test]'"; exit 1; }
	$(PYTHON) -m pytest -q -n $(TEST_WORKERS) --dist loadgroup

# the faults' commands run `python`: the venv's, first on PATH
signoff:
	PATH="$(abspath $(dir $(PYTHON))):$$PATH" signoff run signoff/inputleaksheet.toml

test: run vary pytest signoff

report:
	@for f in $(BUILD)/reports/check_*.md; do echo "cp $$f reports/"; cp $$f reports/ || exit 1; done

pending:
	@echo "signoff/pending ($$(grep -c . signoff/pending) rows):"; cat signoff/pending

clean:
	rm -rf $(BUILD)
