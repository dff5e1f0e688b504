CXX = g++
CXXFLAGS = -std=c++17 -O2 -Wall -Wextra

BUILD = ../../build
TOOL = $(BUILD)/bin/obeclk_fit
TEST_RUNNER = $(BUILD)/test/obeclk_fit_test
SOURCES = fit.cpp main.cpp ../common/lines.cpp

.PHONY: all test

all: $(TOOL)

$(TOOL): $(SOURCES) fit.hpp ../common/lines.hpp
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -I../common -o $@ $(SOURCES)

$(TEST_RUNNER): ../tests/test_fit.cpp ../tests/harness.hpp
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -o $@ $<

test: $(TOOL) $(TEST_RUNNER)
	$(TEST_RUNNER) $(TOOL) ../../tests/cases $(BUILD)/test/fit
