# dobbit-meas library, CLI and unit tests
CXX ?= g++
CXXFLAGS := -O2 -std=c++17 -Wall -Wextra -pedantic -Iinclude
BUILD := ../build/meas

LIBRARY_SOURCES := src/wave.cpp src/measure.cpp src/stimulus.cpp
LIBRARY_OBJECTS := $(LIBRARY_SOURCES:src/%.cpp=$(BUILD)/%.o)

.PHONY: all test clean

all: $(BUILD)/dobbit-meas $(BUILD)/test_meas

$(BUILD)/%.o: src/%.cpp include/meas.hpp | $(BUILD)
	$(CXX) $(CXXFLAGS) -c $< -o $@

$(BUILD)/test_meas.o: tests/test_meas.cpp include/meas.hpp | $(BUILD)
	$(CXX) $(CXXFLAGS) -c $< -o $@

$(BUILD)/libmeas.a: $(LIBRARY_OBJECTS)
	$(AR) rcs $@ $^

$(BUILD)/dobbit-meas: $(BUILD)/main.o $(BUILD)/libmeas.a
	$(CXX) $(CXXFLAGS) $^ -o $@

$(BUILD)/test_meas: $(BUILD)/test_meas.o $(BUILD)/libmeas.a
	$(CXX) $(CXXFLAGS) $^ -o $@

$(BUILD):
	mkdir -p $@

# The CLI tests run the built binary, so it is a prerequisite here.
test: $(BUILD)/test_meas $(BUILD)/dobbit-meas
	$(BUILD)/test_meas $(BUILD)/dobbit-meas

clean:
	rm -rf $(BUILD)
