# Dobbit logic: lint, reset test and block tests
BUILD := ../build/rtl
ZQ_CAL ?= zq_cal.sv
REL_CAL ?= rel_cal.sv
VERILATOR ?= verilator
IVERILOG ?= iverilog -g2012
VVP ?= vvp -n

SOURCES := dobbit_pkg.sv prbs7.sv take_phase.sv tx_gear.sv dqs_wr.sv gate.sv rx_gear.sv regs.sv train.sv \
           $(ZQ_CAL) $(REL_CAL) dobbit_phy.sv
BYTE_SOURCES := $(filter-out dobbit_phy.sv,$(SOURCES)) deskew_train.sv write_deskew_train.sv deskew_regs.sv \
                dobbit_byte.sv

.PHONY: all lint reset reset-run reset-selftest byte-reset byte-reset-run byte-reset-selftest test \
        byte-take-selftest logic-bench clean

all: lint reset reset-selftest byte-reset byte-reset-selftest test byte-take-selftest

lint:
	$(VERILATOR) --lint-only -Wall --top-module dobbit_phy $(SOURCES)
	$(VERILATOR) --lint-only -Wall --top-module dobbit_byte $(BYTE_SOURCES)

$(BUILD):
	mkdir -p $@

# Icarus reports unsupported constant selects in always_comb as "sorry" notes; they are not errors.
$(BUILD)/reset.vvp: $(SOURCES) tb/reset_tb.sv | $(BUILD)
	$(IVERILOG) -o $@ -s reset_tb $(SOURCES) tb/reset_tb.sv 2> $(BUILD)/reset.log || (cat $(BUILD)/reset.log; false)

reset-run: $(BUILD)/reset.vvp
	$(VVP) $< > $(BUILD)/reset.txt
	@grep '^reset_unknowns' $(BUILD)/reset.txt

reset: reset-run
	@grep -q '^reset_unknowns = 0$$' $(BUILD)/reset.txt || (echo "reset test failed"; false)

# The same test on a copy whose rdata register has lost its reset must count unknown bits.
$(BUILD)/broken/rx_gear.sv: rx_gear.sv | $(BUILD)
	mkdir -p $(BUILD)/broken
	sed "s/if (!rst_n) {rdata_high_half, rdata_low, rdata_high, rdata_fall} <= '0;/if (!rst_n) begin end/" $< > $@
	@! cmp -s $< $@ || (echo "the broken copy is unchanged"; false)

reset-selftest: $(BUILD)/broken/rx_gear.sv
	$(IVERILOG) -o $(BUILD)/reset_broken.vvp -s reset_tb $(subst rx_gear.sv,$(BUILD)/broken/rx_gear.sv,$(SOURCES)) \
	  tb/reset_tb.sv 2> $(BUILD)/reset_broken.log || (cat $(BUILD)/reset_broken.log; false)
	$(VVP) $(BUILD)/reset_broken.vvp | tee $(BUILD)/reset_broken.txt
	@grep -q '^reset_unknowns = [1-9]' $(BUILD)/reset_broken.txt || (echo "reset test missed the broken flop"; false)

# the byte lane's reset test, and the same on a copy whose deskew codes have lost their reset
$(BUILD)/byte_reset.vvp: $(BYTE_SOURCES) tb/byte_reset_tb.sv | $(BUILD)
	$(IVERILOG) -o $@ -s byte_reset_tb $(BYTE_SOURCES) tb/byte_reset_tb.sv 2> $(BUILD)/byte_reset.log || (cat $(BUILD)/byte_reset.log; false)

byte-reset-run: $(BUILD)/byte_reset.vvp
	$(VVP) $< > $(BUILD)/byte_reset.txt
	@grep '^byte_reset_unknowns =' $(BUILD)/byte_reset.txt

byte-reset: byte-reset-run
	@grep -q '^byte_reset_unknowns = 0$$' $(BUILD)/byte_reset.txt || (echo "byte reset test failed"; false)

$(BUILD)/broken/deskew_regs.sv: deskew_regs.sv | $(BUILD)
	mkdir -p $(BUILD)/broken
	sed "s/if (!rst_n) deskew <= '0;/if (!rst_n) begin end/" $< > $@
	@! cmp -s $< $@ || (echo "the broken copy is unchanged"; false)

byte-reset-selftest: $(BUILD)/broken/deskew_regs.sv
	$(IVERILOG) -o $(BUILD)/byte_reset_broken.vvp -s byte_reset_tb \
	  $(subst deskew_regs.sv,$(BUILD)/broken/deskew_regs.sv,$(BYTE_SOURCES)) tb/byte_reset_tb.sv \
	  2> $(BUILD)/byte_reset_broken.log || (cat $(BUILD)/byte_reset_broken.log; false)
	$(VVP) $(BUILD)/byte_reset_broken.vvp | tee $(BUILD)/byte_reset_broken.txt
	@grep -q '^byte_reset_unknowns = [1-9]' $(BUILD)/byte_reset_broken.txt || (echo "byte reset test missed the broken flop"; false)

# block tests and the whole logic on an ideal link, each prints failures = N
TESTS := gate rx_gear prbs7 rel_cal phy phy_timeout deskew_train write_deskew_train byte_take

$(BUILD)/%_tb.vvp: tb/%_tb.sv $(SOURCES) | $(BUILD)
	$(IVERILOG) -o $@ -s $*_tb $(SOURCES) $< 2> $(BUILD)/$*_tb.log || (cat $(BUILD)/$*_tb.log; false)

$(BUILD)/deskew_train_tb.vvp: tb/deskew_train_tb.sv $(BYTE_SOURCES) | $(BUILD)
	$(IVERILOG) -o $@ -s deskew_train_tb $(BYTE_SOURCES) $< 2> $(BUILD)/deskew_train_tb.log || (cat $(BUILD)/deskew_train_tb.log; false)

$(BUILD)/write_deskew_train_tb.vvp: tb/write_deskew_train_tb.sv $(BYTE_SOURCES) | $(BUILD)
	$(IVERILOG) -o $@ -s write_deskew_train_tb $(BYTE_SOURCES) $< 2> $(BUILD)/write_deskew_train_tb.log \
	  || (cat $(BUILD)/write_deskew_train_tb.log; false)

$(BUILD)/byte_take_tb.vvp: tb/byte_take_tb.sv $(BYTE_SOURCES) | $(BUILD)
	$(IVERILOG) -o $@ -s byte_take_tb $(BYTE_SOURCES) $< 2> $(BUILD)/byte_take_tb.log || (cat $(BUILD)/byte_take_tb.log; false)

# The byte take case on a copy where every gear searches the wclk phase on its own flop must
# find bits written off their strobe.
GEAR_SEARCH := $(BUILD)/gear_search
GEAR_SEARCH_PATCH := ../tests/cases/gear_search.patch

$(GEAR_SEARCH)/dobbit_byte.sv: tx_gear.sv dobbit_byte.sv $(GEAR_SEARCH_PATCH) | $(BUILD)
	rm -rf $(GEAR_SEARCH)
	mkdir -p $(GEAR_SEARCH)
	cp tx_gear.sv dobbit_byte.sv $(GEAR_SEARCH)/
	patch -s -d $(GEAR_SEARCH) < $(GEAR_SEARCH_PATCH)

byte-take-selftest: $(GEAR_SEARCH)/dobbit_byte.sv
	$(IVERILOG) -DGEAR_SEARCH -o $(BUILD)/byte_take_broken.vvp -s byte_take_tb \
	  $(patsubst tx_gear.sv,$(GEAR_SEARCH)/tx_gear.sv,$(patsubst dobbit_byte.sv,$(GEAR_SEARCH)/dobbit_byte.sv,$(BYTE_SOURCES))) \
	  tb/byte_take_tb.sv 2> $(BUILD)/byte_take_broken.log || (cat $(BUILD)/byte_take_broken.log; false)
	$(VVP) $(BUILD)/byte_take_broken.vvp | tee $(BUILD)/byte_take_broken.txt
	@grep -q '^failures = [1-9]' $(BUILD)/byte_take_broken.txt || (echo "byte take case missed the per-gear search"; false)

# the whole-logic test again with a short step limit, which must end in a time-out
$(BUILD)/phy_timeout_tb.vvp: tb/phy_tb.sv $(SOURCES) | $(BUILD)
	$(IVERILOG) -DSTEP_TIMEOUT -o $@ -s phy_tb $(SOURCES) $< 2> $(BUILD)/phy_timeout_tb.log || (cat $(BUILD)/phy_timeout_tb.log; false)

test: $(TESTS:%=$(BUILD)/%_tb.vvp)
	@status=0; for t in $(TESTS); do \
	  $(VVP) $(BUILD)/$${t}_tb.vvp > $(BUILD)/$${t}_tb.txt; \
	  grep -q '^failures = 0$$' $(BUILD)/$${t}_tb.txt && echo "$$t: pass" || { cat $(BUILD)/$${t}_tb.txt; echo "$$t: FAIL"; status=1; }; \
	done; exit $$status

# The sign-off bench: the reset test and the model's self-checking bench print their figures;
# only a run that could not finish exits non-zero.
CASES ?= ../tests/cases
MODEL_BUILD ?= ../build/model
logic-bench: reset-run byte-reset-run
	$(MAKE) -s -C ../model logic BUILD=$(MODEL_BUILD) REL_CAL=$(abspath $(REL_CAL))
	$(MODEL_BUILD)/logic_bench $(CASES) > $(BUILD)/logic_bench.txt || true
	@cat $(BUILD)/logic_bench.txt
	@grep -q '^cases = ' $(BUILD)/logic_bench.txt

clean:
	rm -rf $(BUILD)
