NGSPICE_SCRIPTS ?= /usr/local/share/ngspice/scripts
SAR_BUILD := build/sar
SAR_LIB := $(SAR_BUILD)/sar_cosim.so
SAR_RTL := rtl/sar_cosim.v rtl/sar.sv

.PHONY: logic logic-test

logic: $(SAR_LIB)

# vlnggen names the library after the first .v file and builds in the current folder;
# its failures do not always reach the exit status, so the library is removed first and checked after.
$(SAR_LIB): $(SAR_RTL) rtl/rtl.mk
	@command -v verilator >/dev/null 2>&1 || { echo "rtl.mk: error: verilator not found on PATH, cannot build $@" >&2; exit 1; }
	@command -v ngspice >/dev/null 2>&1 || { echo "rtl.mk: error: ngspice not found on PATH, cannot build $@" >&2; exit 1; }
	@test -f $(NGSPICE_SCRIPTS)/vlnggen || { echo "rtl.mk: error: no vlnggen script in $(NGSPICE_SCRIPTS)" >&2; exit 1; }
	@mkdir -p $(SAR_BUILD)
	@rm -rf $(SAR_BUILD)/sar_cosim_obj_dir $@
	@echo "vlnggen $(SAR_RTL) -> $@"
	@cd $(SAR_BUILD) && ngspice $(NGSPICE_SCRIPTS)/vlnggen $(abspath $(SAR_RTL)) >vlnggen.log 2>&1 \
	  || { tail -40 vlnggen.log >&2; echo "rtl.mk: error: vlnggen failed, see $(SAR_BUILD)/vlnggen.log" >&2; exit 1; }
	@test -f $@ || { tail -40 $(SAR_BUILD)/vlnggen.log >&2; echo "rtl.mk: error: vlnggen did not produce $@, see $(SAR_BUILD)/vlnggen.log" >&2; exit 1; }
	@! grep -q -e '-march=native' $(SAR_BUILD)/vlnggen.log || { rm -f $@; echo "rtl.mk: error: $@ was compiled with -march=native (check CXXFLAGS)" >&2; exit 1; }

logic-test: venv logic
	$(PY) -m pytest -q tests/test_sar.py tests/test_logic.py
