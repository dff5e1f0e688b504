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

# vlnggen names the library after the first argument ending in .v, so the top is linked under that name
cosim: $(COSIM)/obeclk_cosim.so

$(COSIM)/obeclk_cosim.so: obeclk_cosim.sv $(RTL)
	rm -rf $(COSIM)
	mkdir -p $(COSIM)
	ln -s $(abspath obeclk_cosim.sv) $(COSIM)/obeclk_cosim.v
	cd $(COSIM) && $(NGSPICE) vlnggen -- -Wno-fatal --top-module obeclk_cosim $(COSIM)/obeclk_cosim.v $(RTL)
	test -f $@

clean:
	rm -rf $(BUILD) $(COSIM)
