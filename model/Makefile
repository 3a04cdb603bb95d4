# Dobbit link model around the Verilated logic
CXX ?= g++
VERILATOR ?= verilator
BUILD := ../build/model
MEAS := ../build/meas
VROOT := $(shell $(VERILATOR) --getenv VERILATOR_ROOT 2>/dev/null)

REL_CAL ?= ../rtl/rel_cal.sv
RTL := $(addprefix ../rtl/,dobbit_pkg.sv prbs7.sv take_phase.sv tx_gear.sv dqs_wr.sv gate.sv rx_gear.sv regs.sv \
         train.sv zq_cal.sv) $(REL_CAL) ../rtl/dobbit_phy.sv
OBJ_DIR := $(BUILD)/obj_dir
VTOP := $(OBJ_DIR)/Vdobbit_phy__ALL.a

# the byte lane: the same blocks under dobbit_byte
BYTE_RTL := $(filter-out ../rtl/dobbit_phy.sv,$(RTL)) $(addprefix ../rtl/,deskew_train.sv \
            write_deskew_train.sv deskew_regs.sv dobbit_byte.sv)
BYTE_OBJ_DIR := $(BUILD)/byte_obj_dir
VBYTE := $(BYTE_OBJ_DIR)/Vdobbit_byte__ALL.a

CXXFLAGS := -O2 -std=c++17 -Wall -Wextra -Isrc -I../meas/include
VFLAGS := -I$(OBJ_DIR) -I$(BYTE_OBJ_DIR) -isystem $(VROOT)/include -isystem $(VROOT)/include/vltstd

EQUATIONS := $(BUILD)/params.o $(BUILD)/analog.o $(BUILD)/stateye.o
LINK := $(BUILD)/link.o $(BUILD)/training.o

.PHONY: all test logic clean

all: $(BUILD)/dobbit_model $(BUILD)/test_model $(BUILD)/test_link $(BUILD)/dobbit_byte_model $(BUILD)/test_byte \
     $(BUILD)/test_preamble

$(BUILD):
	mkdir -p $@

$(VTOP): $(RTL) | $(BUILD)
	$(VERILATOR) --cc --build -j 2 -Wno-fatal --top-module dobbit_phy -Mdir $(OBJ_DIR) \
	  -CFLAGS "-O2 -std=c++17" $(RTL)

$(VBYTE): $(BYTE_RTL) | $(BUILD)
	$(VERILATOR) --cc --build -j 2 -Wno-fatal --top-module dobbit_byte -Mdir $(BYTE_OBJ_DIR) \
	  -CFLAGS "-O2 -std=c++17" $(BYTE_RTL)

$(BUILD)/params.o: src/params.cpp src/params.hpp | $(BUILD)
	$(CXX) $(CXXFLAGS) -c $< -o $@

$(BUILD)/analog.o: src/analog.cpp src/analog.hpp src/params.hpp | $(BUILD)
	$(CXX) $(CXXFLAGS) -c $< -o $@

$(BUILD)/stateye.o: src/stateye.cpp src/stateye.hpp src/analog.hpp | $(BUILD)
	$(CXX) $(CXXFLAGS) -c $< -o $@

$(BUILD)/link.o: src/link.cpp src/link.hpp src/stateye.hpp src/analog.hpp src/params.hpp $(VTOP)
	$(CXX) $(CXXFLAGS) $(VFLAGS) -c $< -o $@

$(BUILD)/training.o: src/training.cpp src/training.hpp src/stateye.hpp src/link.hpp src/analog.hpp src/params.hpp $(VTOP)
	$(CXX) $(CXXFLAGS) $(VFLAGS) -c $< -o $@

$(BUILD)/main.o: src/main.cpp src/figures.hpp src/training.hpp src/link.hpp src/analog.hpp src/params.hpp $(VTOP)
	$(CXX) $(CXXFLAGS) $(VFLAGS) -c $< -o $@

$(BUILD)/byte_link.o: src/byte_link.cpp src/byte_link.hpp src/link.hpp src/training.hpp src/analog.hpp src/params.hpp $(VBYTE) $(VTOP)
	$(CXX) $(CXXFLAGS) $(VFLAGS) -c $< -o $@

$(BUILD)/byte_main.o: src/byte_main.cpp src/figures.hpp src/byte_link.hpp src/link.hpp src/training.hpp src/analog.hpp src/params.hpp $(VBYTE) $(VTOP)
	$(CXX) $(CXXFLAGS) $(VFLAGS) -c $< -o $@

$(BUILD)/libdobbit_model.a: $(EQUATIONS) $(LINK)
	$(AR) rcs $@ $^

$(MEAS)/libmeas.a:
	$(MAKE) -C ../meas ../build/meas/libmeas.a BUILD=../build/meas

$(BUILD)/dobbit_model: $(BUILD)/main.o $(BUILD)/libdobbit_model.a $(MEAS)/libmeas.a $(VTOP)
	$(CXX) $(CXXFLAGS) $^ $(OBJ_DIR)/libverilated.a -lpthread -o $@

$(BUILD)/dobbit_byte_model: $(BUILD)/byte_main.o $(BUILD)/byte_link.o $(BUILD)/libdobbit_model.a $(MEAS)/libmeas.a $(VBYTE) $(VTOP)
	$(CXX) $(CXXFLAGS) $^ $(OBJ_DIR)/libverilated.a -lpthread -o $@

$(BUILD)/test_byte: tests/test_byte.cpp $(BUILD)/byte_link.o $(BUILD)/libdobbit_model.a $(VBYTE) $(VTOP)
	$(CXX) $(CXXFLAGS) $(VFLAGS) $^ $(OBJ_DIR)/libverilated.a -lpthread -o $@

$(BUILD)/test_preamble: tests/test_preamble.cpp $(BUILD)/byte_link.o $(BUILD)/libdobbit_model.a $(VBYTE) $(VTOP)
	$(CXX) $(CXXFLAGS) $(VFLAGS) $^ $(OBJ_DIR)/libverilated.a -lpthread -o $@

$(BUILD)/test_model: tests/test_model.cpp $(EQUATIONS)
	$(CXX) $(CXXFLAGS) $^ -o $@

$(BUILD)/test_link: tests/test_link.cpp $(BUILD)/libdobbit_model.a $(VTOP)
	$(CXX) $(CXXFLAGS) $(VFLAGS) $^ $(OBJ_DIR)/libverilated.a -lpthread -o $@

# the logic's self-checking bench, built on the same library
$(BUILD)/logic_bench: logic_bench.cpp $(BUILD)/byte_link.o $(BUILD)/libdobbit_model.a $(MEAS)/libmeas.a $(VTOP) $(VBYTE)
	$(CXX) $(CXXFLAGS) $(VFLAGS) $^ $(OBJ_DIR)/libverilated.a -lpthread -o $@

logic: $(BUILD)/logic_bench

test: $(BUILD)/test_model $(BUILD)/test_link $(BUILD)/test_byte $(BUILD)/test_preamble
	$(BUILD)/test_model
	$(BUILD)/test_link
	$(BUILD)/test_byte
	$(BUILD)/test_preamble

clean:
	rm -rf $(BUILD)
