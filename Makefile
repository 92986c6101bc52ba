PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all venv tables headroom sim test layout-rules check clean

all: venv tables logic

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

tables: venv
	$(PY) scripts/gmid.py -j 8

cell: venv
	$(PY) scripts/cell_char.py

startup: venv
	$(PY) scripts/startup.py

headroom: tables
	$(PY) scripts/headroom.py

# the whole circuit at one corner, with its figures
sim: venv logic
	signoff sim signoff/modilp.toml top --corner $(CORNER)

test: venv tables logic
	$(PY) -m pytest -q -n 4 tests

# LU.b and the wide-metal spacing rules on the drawn gm_cell
layout-rules: venv build/gds/gm_cell.gds
	$(PY) scripts/layout_rules.py build/gds/gm_cell.gds --top gm_cell

check: test
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done
	@$(MAKE) --no-print-directory layout-rules
	@echo "open items (signoff/pending):"
	@cat signoff/pending

include rtl/rtl.mk

clean:
	rm -rf build
