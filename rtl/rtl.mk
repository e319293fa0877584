# Search controller: Verilator library for d_cosim, directed tests

RTL_BUILD := build/rtl
RTL_TESTS := tests/controller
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

# directed tests, Icarus and Verilator on the same bench, reset test in Icarus
rtl-test: $(RTL_BUILD)/test/icarus.log $(RTL_BUILD)/test/verilator.log $(RTL_BUILD)/test/reset.log
	@for log in $^; do \
		grep -h '^\(failures\|unknown_outputs\) = ' $$log; \
		if grep -q '^FAIL' $$log || ! grep -q '^\(failures\|unknown_outputs\) = 0$$' $$log; then \
			grep '^FAIL' $$log; echo "$$log: controller tests failed"; exit 1; \
		fi; \
	done

$(RTL_BUILD)/test/icarus.log: rtl/controller.sv $(RTL_TESTS)/tb_controller.sv
	@mkdir -p $(RTL_BUILD)/test
	iverilog -g2012 -o $(RTL_BUILD)/test/tb_controller.vvp $^
	vvp -n $(RTL_BUILD)/test/tb_controller.vvp > $@.part
	mv $@.part $@

$(RTL_BUILD)/test/reset.log: rtl/controller.sv $(RTL_TESTS)/tb_reset.sv
	@mkdir -p $(RTL_BUILD)/test
	iverilog -g2012 -o $(RTL_BUILD)/test/tb_reset.vvp $^
	vvp -n $(RTL_BUILD)/test/tb_reset.vvp > $@.part
	mv $@.part $@

$(RTL_BUILD)/test/verilator.log: rtl/controller.sv $(RTL_TESTS)/tb_controller.sv
	@mkdir -p $(RTL_BUILD)/test
	verilator --binary --timing -Wno-fatal --timescale 1ns/1ps --top-module tb_controller \
		--Mdir $(RTL_BUILD)/test/verilator $^ > $(RTL_BUILD)/test/verilator_build.log 2>&1 \
		|| { tail -20 $(RTL_BUILD)/test/verilator_build.log; exit 1; }
	$(RTL_BUILD)/test/verilator/Vtb_controller > $@.part
	mv $@.part $@
