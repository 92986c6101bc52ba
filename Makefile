PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
GDS := build/gds/gm_cell.gds
EXTRACTED := build/extracted/gm_cell_merged.spice
MODEL_OSDI := build/veriloga/gm_cell.osdi
RUN ?= build/signoff/modilp
COMMIT ?= $(shell git rev-parse --short HEAD)

.PHONY: drift all venv tables headroom sim test check clean layout drc-magic layout-png extracted extract-time layout-rules \
  excess-phase model model-sweep model-spectra flow plots modes

all: venv tables logic model

# the transconductor's Verilog-A model
model: $(MODEL_OSDI)

$(MODEL_OSDI): veriloga/gm_cell.va
	@command -v openvaf >/dev/null 2>&1 || { echo "model: openvaf not found on PATH" >&2; exit 1; }
	@mkdir -p $(dir $@)
	openvaf $< -o $@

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

# the whole circuit at one corner, with its figures; the top bench reads the model and the extracted gm_cell
sim: venv logic model extracted
	signoff sim signoff/modilp.toml top --corner $(CORNER)

test: venv tables logic model
	$(PY) -m pytest -q -n auto tests

layout: $(GDS)

$(GDS): layout/gm_cell.py cells/gm_cell.spice $(VENV)/.done
	$(PY) layout/gm_cell.py --out $@

# Magic's full rules on the drawn cell; a missing count is a failure too
drc-magic: layout
	@command -v magic >/dev/null 2>&1 || { echo "drc-magic: magic not found on PATH" >&2; exit 1; }
	@test -f $(MAGICRC) || { echo "drc-magic: no Magic rc file at $(MAGICRC)" >&2; exit 1; }
	@rm -rf build/drc-magic && mkdir -p build/drc-magic
	@cp $(GDS) build/drc-magic/gm_cell.gds
	@cd build/drc-magic && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/drc_magic.tcl </dev/null >magic.log 2>&1 \
	  || { tail -20 magic.log >&2; echo "drc-magic: magic failed, see build/drc-magic/magic.log" >&2; exit 1; }
	@count=$$(sed -n 's/^drc total: \([0-9][0-9]*\)$$/\1/p' build/drc-magic/magic.log); \
	  test -n "$$count" || { echo "drc-magic: no error count in build/drc-magic/magic.log" >&2; exit 1; }; \
	  grep '^drc error:' build/drc-magic/magic.log || true; \
	  echo "drc-magic: gm_cell: $$count errors"; test "$$count" -eq 0

# Magic's extraction through signoff, then the parallel fingers merged
extracted: $(EXTRACTED)

$(EXTRACTED): $(GDS) scripts/merge_fingers.py signoff/gm_cell.toml
	signoff extract signoff/gm_cell.toml gm_cell -D extracted=
	$(PY) scripts/merge_fingers.py build/extracted/gm_cell.spice $@

# one cell's .op and 1 us transient on each netlist; the third keeps every coupling capacitor
extract-time: venv extracted
	@mkdir -p build/extract_time
	$(PY) scripts/merge_fingers.py build/extracted/gm_cell.spice build/extract_time/gm_cell_couplings.spice --ground-below 0
	$(PY) scripts/extract_time.py --runs 5 cells/gm_cell.spice build/extracted/gm_cell.spice \
	  build/extract_time/gm_cell_couplings.spice $(EXTRACTED)

# the filter's cut-off against gm/(2 pi C), split into the cells' excess phase and the rest, on the extracted
# cell at one corner; without CODE the trim testbench's calibration finds the code first
excess-phase: venv logic extracted
	$(PY) scripts/excess_phase.py --corner $(CORNER) $(if $(CODE),--code $(CODE))

# the Verilog-A model's trim-code sweep and long spectra at every corner of scripts/kit.py, with parameters from
# the extracted cell's block simulations; both write doc/model_records.md, the sweep also doc/plots/cutoff_vs_code.png
model-sweep: venv model extracted
	$(PY) scripts/model_records.py sweep

model-spectra: venv model extracted
	$(PY) scripts/model_records.py spectra

# the cut-off's drift after calibration: each code found at -40, 27 and 105 C, held at the other two, at tt and slow
drift: venv logic model extracted
	$(PY) scripts/drift.py

# pd in mid-search, rst_n pulsed in power-down, pd from power-up and a long power-down, on the whole circuit
modes: venv logic extracted
	$(PY) scripts/modes.py

layout-png: layout
	$(PYTHON_EXE) scripts/layout_png.py $(GDS) doc/gm_cell_layout.png --width 700

# LU.b and the wide-metal spacing rules on the drawn gm_cell
layout-rules: venv build/gds/gm_cell.gds
	$(PY) scripts/layout_rules.py build/gds/gm_cell.gds --top gm_cell

# the configurations run side by side, because gm_cell's run leaves most cores idle; each log is printed
# whole when both have ended, and a run that leaves no exit status fails
check: test layout drc-magic extracted
	@mkdir -p build/check
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); rm -f build/check/$$name.status; \
	  (signoff run $$config > build/check/$$name.log 2>&1; echo $$? > build/check/$$name.status) & \
	done; wait
	@failed=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); echo "signoff run $$config"; cat build/check/$$name.log; \
	  status=$$(cat build/check/$$name.status 2>/dev/null || echo none); \
	  if [ "$$status" != 0 ]; then echo "check: signoff run $$config ended with status $$status" >&2; failed=1; fi; \
	done; test $$failed = 0
	@$(MAKE) --no-print-directory layout-rules
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# the datasheet's plots from a whole sign-off run; the run folder names no commit, so COMMIT does, and the
# script checks it against the input hashes in the run's report.json
plots: venv
	$(PY) scripts/plots.py $(RUN) doc/plots --commit $(COMMIT)

# sar through the stock OpenROAD flow, with its figures from the routed design
flow: venv
	sh flow/run.sh

include rtl/rtl.mk

clean:
	rm -rf build
