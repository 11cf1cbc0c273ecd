# inputleaksheet: the main job and the tests.
#   make run    characterise the two cells at tt, print their states, write and merge Liberty, check
#   make test   make run, then pytest, then signoff (the README's test command)
PYTHON ?= python3
CORNER_SECTION ?= mos_tt
TEMP ?= 25
CORNER ?= tt_1p20V_25C
CELLS ?= sg13g2_dlhq_1,sg13g2_dfrbp_1
JOBS ?=
BUILD ?= build
ILS = $(PYTHON) -m inputleaksheet --build $(BUILD)

.PHONY: run sim states lib check pytest signoff test pending clean

run: sim states lib check

sim:
	$(ILS) sim --kit ihp-sg13g2 --corner $(CORNER_SECTION) --temp $(TEMP) --cells $(CELLS) $(if $(JOBS),-j $(JOBS))

states:
	@for c in $$(echo $(CELLS) | tr , ' '); do $(ILS) states $$c || exit 1; done

# one Liberty file per cell and corner, then one merged library per corner
lib:
	$(ILS) lib --out $(BUILD)/lib
	@for d in $(BUILD)/lib/*/; do c=$$(basename $$d); \
	  $(ILS) merge $$d -o $(BUILD)/lib/inputleaksheet_$$c.lib || exit 1; done

check:
	$(ILS) check --lib $(BUILD)/lib

pytest:
	$(PYTHON) -m pytest -q

signoff:
	signoff run signoff/inputleaksheet.toml

pending:
	@echo "signoff/pending ($$(grep -c . signoff/pending) rows):"; cat signoff/pending

test: run pytest signoff

clean:
	rm -rf $(BUILD)
