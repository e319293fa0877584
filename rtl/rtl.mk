# Search controller: Verilator library for d_cosim, directed tests

RTL_BUILD := build/rtl
COSIM_LIB := $(RTL_BUILD)/controller_cosim.so
CONTROLLER_SOURCES := rtl/controller.sv rtl/controller_cosim.sv

.PHONY: cosim rtl-test

cosim: $(COSIM_LIB)

# vlnggen names the library after the first argument ending in .v, so both sources go into
# one controller_cosim.v. It also exits 0 when Verilator fails, hence the check for the file.
$(COSIM_LIB): $(CONTROLLER_SOURCES)
	@mkdir -p $(RTL_BUILD)
	rm -f $@
	cat $(CONTROLLER_SOURCES) > $(RTL_BUILD)/controller_cosim.v
	cd $(RTL_BUILD) && ngspice vlnggen controller_cosim.v > vlnggen.log 2>&1
	@test -f $@ || { tail -20 $(RTL_BUILD)/vlnggen.log; echo "vlnggen did not build $@"; exit 1; }

# directed tests, the benches that signoff runs, and the mutants they must catch
rtl-test:
	python3 -m pytest -q tests/test_controller.py
