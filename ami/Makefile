# Dobbit IBIS-AMI transmitter model on the link model's own equations
CXX ?= g++
BUILD := ../build/ami
MODEL := ../model/src
PYTHON ?= python3

CXXFLAGS := -O2 -std=c++17 -Wall -Wextra -fPIC -fvisibility=hidden -I$(MODEL) -I.
EQUATIONS := $(BUILD)/params.o $(BUILD)/analog.o

.PHONY: all test clean

all: $(BUILD)/libdobbit_ami.so $(BUILD)/tx_reference

$(BUILD):
	mkdir -p $@

# the model's equations, compiled position-independent for the shared library
$(BUILD)/params.o: $(MODEL)/params.cpp $(MODEL)/params.hpp | $(BUILD)
	$(CXX) $(CXXFLAGS) -c $< -o $@

$(BUILD)/analog.o: $(MODEL)/analog.cpp $(MODEL)/analog.hpp $(MODEL)/params.hpp | $(BUILD)
	$(CXX) $(CXXFLAGS) -c $< -o $@

$(BUILD)/tx_boost.o: tx_boost.cpp tx_boost.hpp $(MODEL)/analog.hpp $(MODEL)/params.hpp | $(BUILD)
	$(CXX) $(CXXFLAGS) -c $< -o $@

$(BUILD)/dobbit_ami.o: dobbit_ami.cpp tx_boost.hpp $(MODEL)/analog.hpp $(MODEL)/params.hpp | $(BUILD)
	$(CXX) $(CXXFLAGS) -c $< -o $@

$(BUILD)/libdobbit_ami.so: $(BUILD)/dobbit_ami.o $(BUILD)/tx_boost.o $(EQUATIONS)
	$(CXX) -shared -Wl,--no-undefined $^ -o $@ -ldl

$(BUILD)/tx_reference: tx_reference.cpp $(EQUATIONS)
	$(CXX) $(CXXFLAGS) $^ -o $@

test: all
	$(PYTHON) -m pytest -q .

clean:
	rm -rf $(BUILD)
