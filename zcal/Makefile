# zq calibration: Verilated harness, Icarus test, lint and the mismatch run
ROOT := $(abspath ..)
BUILD := $(ROOT)/build/zcal
HARNESS := $(BUILD)/zcal-harness
RTL := $(ROOT)/rtl/zq_cal.sv
PYTHON ?= python3
SIGNOFF_CONFIG ?= signoff/dobbit.toml
CORNERS ?= tt_25c_1v80 ss_125c_1v71 ff_m40c_1v89
SAMPLES ?= 20
JOBS ?= 2

.PHONY: all harness lint tb test mismatch clean

all: harness

harness: $(HARNESS)

$(HARNESS): $(RTL) harness.cpp Makefile
	mkdir -p $(BUILD)
	verilator --cc --exe --build -Wall --top-module zq_cal -Mdir $(BUILD)/obj -o $(HARNESS) \
	  -CFLAGS "-O2 -std=c++17" $(RTL) $(CURDIR)/harness.cpp > $(BUILD)/verilator.log
	@echo "built $(HARNESS)"

lint:
	verilator --lint-only -Wall $(RTL)

tb:
	mkdir -p $(BUILD)
	iverilog -g2012 -o $(BUILD)/zq_cal_tb.vvp $(RTL) $(ROOT)/rtl/tb/zq_cal_tb.sv
	vvp -n $(BUILD)/zq_cal_tb.vvp | tee $(BUILD)/zq_cal_tb.log
	grep -q "zq_cal_tb: PASS" $(BUILD)/zq_cal_tb.log

test: harness lint tb
	cd $(ROOT) && $(PYTHON) -m pytest -q zcal

# mismatch samples at the corner temperature of every corner, too long for CI
SIM_RUNS = $(ROOT)/build/signoff/$(basename $(notdir $(SIGNOFF_CONFIG))).sim.zcal/spec/zcal
mismatch: harness
	rm -rf $(BUILD)/mismatch
	cd $(ROOT) && for corner in $(CORNERS); do \
	  mkdir -p $(BUILD)/mismatch/$$corner; \
	  signoff sim $(SIGNOFF_CONFIG) zcal --corner $$corner --samples $(SAMPLES) -j $(JOBS) \
	    > $(BUILD)/mismatch/$$corner.txt 2>&1 || exit 1; \
	  for run in $(SIM_RUNS)/$${corner}_sample_*; do \
	    cp $$run/command.log $(BUILD)/mismatch/$$corner/sample_$${run##*_sample_}.log || exit 1; \
	  done; \
	done
	$(PYTHON) spread.py $(SAMPLES) $(addprefix $(BUILD)/mismatch/,$(CORNERS)) > $(BUILD)/mismatch/spread.md; \
	  status=$$?; cat $(BUILD)/mismatch/spread.md; exit $$status

clean:
	rm -rf $(BUILD)
