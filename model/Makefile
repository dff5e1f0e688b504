CXX = g++
CXXFLAGS = -std=c++17 -O2 -Wall -Wextra
VERILATOR ?= verilator

BUILD = ../build
TOOL = $(BUILD)/bin/obeclk_measure
TEST_RUNNER = $(BUILD)/test/obeclk_measure_test
OBJECTS = $(patsubst measure/%.cpp,$(BUILD)/obj/measure/%.o,$(wildcard measure/*.cpp)) $(BUILD)/obj/common/lines.o
HEADERS = $(wildcard measure/*.hpp common/*.hpp)

MODEL = $(BUILD)/bin/obeclk_model
LOGIC_BENCH = $(BUILD)/bin/obeclk_logic_bench
MODEL_TEST_RUNNER = $(BUILD)/test/obeclk_model_test
RTL = $(sort $(wildcard ../rtl/*.sv))
VERILATED = $(BUILD)/verilated
VERILATED_LIBRARIES = $(VERILATED)/Vobeclk_logic__ALL.a $(VERILATED)/libverilated.a
VERILATOR_ROOT := $(shell $(VERILATOR) --getenv VERILATOR_ROOT)
LOOP_FLAGS = -isystem $(VERILATED) -isystem $(VERILATOR_ROOT)/include -isystem $(VERILATOR_ROOT)/include/vltstd
LOOP_LIBRARY = $(patsubst %,$(BUILD)/obj/loop/%.o,parameters logic loop analysis runs) $(BUILD)/obj/common/lines.o
LOOP_HEADERS = $(wildcard loop/*.hpp common/*.hpp)

.PHONY: all test plot clean

all: $(TOOL) $(MODEL) $(LOGIC_BENCH)

$(TOOL): $(OBJECTS)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -o $@ $^

$(BUILD)/obj/measure/%.o: measure/%.cpp $(HEADERS)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -Icommon -c -o $@ $<

$(BUILD)/obj/common/%.o: common/%.cpp $(HEADERS)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -c -o $@ $<

$(TEST_RUNNER): tests/test_measure.cpp tests/harness.hpp
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -o $@ $<

# the product RTL, Verilated once into a static library
$(VERILATED)/stamp: $(RTL)
	rm -rf $(VERILATED)
	mkdir -p $(VERILATED)
	$(VERILATOR) --cc $(RTL) --top-module obeclk_logic -Mdir $(VERILATED) --build -j 1 -Wno-fatal -O3 >/dev/null
	touch $@

$(VERILATED_LIBRARIES): $(VERILATED)/stamp

$(BUILD)/obj/loop/%.o: loop/%.cpp $(LOOP_HEADERS) $(VERILATED)/stamp
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $(LOOP_FLAGS) -Icommon -c -o $@ $<

$(MODEL): $(BUILD)/obj/loop/main.o $(LOOP_LIBRARY) $(VERILATED_LIBRARIES)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -o $@ $^ -pthread

$(LOGIC_BENCH): $(BUILD)/obj/loop/logic_bench.o $(LOOP_LIBRARY) $(VERILATED_LIBRARIES)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -o $@ $^ -pthread

$(MODEL_TEST_RUNNER): tests/test_model.cpp $(LOOP_LIBRARY) $(VERILATED_LIBRARIES)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -Iloop -o $@ $^ -pthread

test: $(TOOL) $(TEST_RUNNER) $(MODEL) $(MODEL_TEST_RUNNER)
	$(TEST_RUNNER) $(TOOL) ../tests/cases $(BUILD)/test/measure
	$(MODEL_TEST_RUNNER) $(MODEL) ../tests/cases $(BUILD)/test/model

# phase noise by source at tt from the nominal parameters, or PARAMS=FILE
plot: $(MODEL)
	cd .. && python3 model/loop/phase_noise_plot.py $(or $(PARAMS),tests/cases/model_nominal.params) build/plots/phase_noise_tt.png

clean:
	rm -rf $(BUILD)/obj/measure $(BUILD)/obj/common $(BUILD)/obj/loop $(BUILD)/test $(BUILD)/verilated $(TOOL) $(MODEL) $(LOGIC_BENCH)
