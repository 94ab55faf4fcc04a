RTL_SOURCES := \
	rtl/reset_synchronizer.sv \
	rtl/clock_gate.sv \
	rtl/registers.sv \
	rtl/frequency_counter.sv \
	rtl/fine_solver.sv \
	rtl/sequencer.sv \
	rtl/decision_capture.sv \
	rtl/filter.sv \
	rtl/tracking_step.sv \
	rtl/lock_detector.sv \
	rtl/magvane_logic.sv

RTL_TESTS := clock_gate_test reset_test filter_test tracking_step_test calibration_test lock_test fine_solver_test closed_loop_test

VLNGGEN ?= /usr/local/share/ngspice/scripts/vlnggen
IVERILOG ?= iverilog
VVP ?= vvp
NGSPICE ?= ngspice

.PHONY: cosim rtl-tests
.SECONDARY: $(RTL_TESTS:%=build/rtl/%.vvp)

cosim: build/cosim/loop_harness.so

rtl-tests: $(RTL_TESTS:%=build/rtl/%.log)

# vlnggen names the library after the first argument ending in .v, hence the
# link. it exits with status 0 when verilator fails, so only the library itself
# proves the build. verilated flops start at zero and see no falling edge on an
# rst_n held low from time zero, and without --x-initial-edge the outputs would
# read zero until the first rising edge of ref.
build/cosim/loop_harness.so: bench/loop_harness.sv $(RTL_SOURCES) rtl/rtl.mk
	mkdir -p build/cosim
	rm -rf $@ build/cosim/loop_harness_obj_dir build/cosim/loop_harness.v
	ln -s ../../bench/loop_harness.sv build/cosim/loop_harness.v
	cd build/cosim && $(NGSPICE) -b $(VLNGGEN) -- --x-initial-edge --top-module loop_harness \
		loop_harness.v $(RTL_SOURCES:%=../../%) > vlnggen.log 2>&1
	@test -f $@ || { tail -n 20 build/cosim/vlnggen.log; echo "vlnggen made no $@"; exit 1; }

build/rtl/%.vvp: tb/%.sv $(RTL_SOURCES) rtl/rtl.mk
	mkdir -p build/rtl
	$(IVERILOG) -g2012 -o $@ $< $(RTL_SOURCES)

build/rtl/%.log: build/rtl/%.vvp
	$(VVP) -n $< > $@.run 2>&1; status=$$?; cat $@.run; \
		if [ $$status -ne 0 ]; then rm -f $@.run; exit 1; fi; mv $@.run $@

.PHONY: print-sources
print-sources:
	@echo $(RTL_SOURCES)
