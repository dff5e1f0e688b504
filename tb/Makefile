IVERILOG ?= iverilog
VVP      ?= vvp
NGSPICE  ?= ngspice

BUILD := $(abspath ../build/tb)
COSIM := $(abspath ../build/cosim)
RTL   := $(abspath $(sort $(wildcard ../rtl/*.sv)))
TESTS := test_decode test_dither test_preset test_fcw test_align test_lock test_slip test_calibration_fail test_start test_substep_dither test_selection_window test_supply_hold test_skip_density test_band_hop test_hop_direction test_band_probe test_probe_pairs test_probe_settling test_hop_gear_restart

.PHONY: test reset cosim clean

test:
	@mkdir -p $(BUILD)
	@rm -f $(BUILD)/results.log
	@for t in $(TESTS); do \
	  if $(IVERILOG) -g2012 -I . -o $(BUILD)/$$t.vvp -s $$t $$t.sv ideal_dco.sv $(RTL) \
	     && $(VVP) -n $(BUILD)/$$t.vvp > $(BUILD)/$$t.log 2>&1 \
	     && grep -q '^PASS ' $(BUILD)/$$t.log; then :; \
	  else echo "FAIL $$t did not run" >> $(BUILD)/$$t.log; fi; \
	  grep -v 'finish called' $(BUILD)/$$t.log; \
	  cat $(BUILD)/$$t.log >> $(BUILD)/results.log; \
	done
	@passed=$$(grep -c '^PASS ' $(BUILD)/results.log); \
	failed=$$(grep -c '^FAIL ' $(BUILD)/results.log); \
	echo "$$passed passed, $$failed failed"; \
	test $$failed -eq 0

reset:
	@mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -o $(BUILD)/reset_test.vvp -s reset_test reset_test.sv $(RTL)
	@$(VVP) -n $(BUILD)/reset_test.vvp | tee $(BUILD)/reset_test.log | grep -v 'finish called'
	@grep -q '^reset_unknowns = 0$$' $(BUILD)/reset_test.log

# the logic for d_cosim, built here rather than by vlnggen, whose shim frees the model's context (tb/cosim_shim.cpp)
VERILATOR   ?= verilator
NGSPICE_SRC ?= $(abspath $(dir $(shell command -v $(NGSPICE)))../share/ngspice/scripts/src)
COSIM_MODEL := $(COSIM)/model

cosim: $(COSIM)/obeclk_cosim.so

$(COSIM)/obeclk_cosim.so: obeclk_cosim.sv cosim_shim.cpp $(RTL)
	test -f $(NGSPICE_SRC)/ngspice/cosim.h
	rm -rf $(COSIM)
	mkdir -p $(COSIM)
	$(VERILATOR) -Wno-fatal --top-module obeclk_cosim --prefix Vlng --Mdir $(COSIM_MODEL) --cc --build -CFLAGS -fpic \
	  obeclk_cosim.sv $(RTL) > $(COSIM)/verilator.log
	inputs=$$(sed -n 's/.*VL_IN[0-9]*(&inputs,\([0-9]*\),0);.*/\1/p' $(COSIM_MODEL)/Vlng.h); \
	outputs=$$(sed -n 's/.*VL_OUT[0-9]*(&outputs,\([0-9]*\),0);.*/\1/p' $(COSIM_MODEL)/Vlng.h); \
	test -n "$$inputs" && test -n "$$outputs" && \
	$(CXX) -O2 -fpic -c cosim_shim.cpp -o $(COSIM)/cosim_shim.o -I$(COSIM_MODEL) -I$(NGSPICE_SRC) \
	  -I$$($(VERILATOR) --getenv VERILATOR_ROOT)/include -I$$($(VERILATOR) --getenv VERILATOR_ROOT)/include/vltstd \
	  -DINPUT_BITS=$$((inputs + 1)) -DOUTPUT_BITS=$$((outputs + 1))
	$(CXX) -shared -o $@ $(COSIM)/cosim_shim.o $(COSIM_MODEL)/Vlng__ALL.a $(COSIM_MODEL)/libverilated.a -pthread

clean:
	rm -rf $(BUILD) $(COSIM)
