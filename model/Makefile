CXX = g++
CXXFLAGS = -std=c++17 -O2 -Wall -Wextra

BUILD = ../build
TOOL = $(BUILD)/bin/obeclk_measure
TEST_RUNNER = $(BUILD)/test/obeclk_measure_test
OBJECTS = $(patsubst measure/%.cpp,$(BUILD)/obj/measure/%.o,$(wildcard measure/*.cpp))
HEADERS = $(wildcard measure/*.hpp)

.PHONY: all test clean

all: $(TOOL)

$(TOOL): $(OBJECTS)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -o $@ $^

$(BUILD)/obj/measure/%.o: measure/%.cpp $(HEADERS)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -c -o $@ $<

$(TEST_RUNNER): tests/test_measure.cpp
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -o $@ $<

test: $(TOOL) $(TEST_RUNNER)
	$(TEST_RUNNER) $(TOOL) ../tests/cases $(BUILD)/test/measure

clean:
	rm -rf $(BUILD)/obj/measure $(BUILD)/test $(TOOL)
