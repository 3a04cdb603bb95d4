# Dobbit DQ lane
SIGNOFF_CONFIG := signoff/dobbit.toml
CORNER ?= tt_25c_1v80
PYTHON ?= python3

.PHONY: all meas model zcal ami ibis cases cases-channel flow layout area lane lane-loss12 loss-sweep test check \
        signoff plots corners clean

all: meas model zcal ami layout

meas:
	$(MAKE) -C meas all

# link model, its logic bench and the Verilated logic
model: meas
	$(MAKE) -C model all logic

# Verilated zq_cal harness of the zcal bench
zcal:
	$(MAKE) -C zcal harness

# IBIS-AMI transmitter library on the link model's equations
ami:
	$(MAKE) -C ami all

# drawn blocks: Magic runs each script in batch and carries on past a Tcl error, so the GDS and
# LEF are removed first and a log with an error fails the target. A schematic change redraws
# the cell, because bstlatch.tcl reads its sizes from cells/ and LVS holds both scripts to them.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_CELLS := padmon bstlatch
layout: $(LAYOUT_CELLS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl cells/%.spice
	@mkdir -p build/layout
	@rm -f build/layout/$*.gds build/layout/$*.lef
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >build/layout/$*.log 2>&1
	@if grep -q '^Error' build/layout/$*.log; then grep '^Error' build/layout/$*.log >&2; exit 1; fi
	@test -s build/layout/$*.gds && test -s build/layout/$*.lef || \
	  { echo "layout: $< wrote no GDS or LEF (build/layout/$*.log)" >&2; exit 1; }

# IBIS model of the DQ pin at the three corners through signoff sim (about 7 minutes wall), with
# the AMI model's .ami file and one parameter file a column; the generated files are committed
ibis: all
	$(PYTHON) ibis/make_ibis.py

# tests/cases/params_CORNER.txt with the codes trained on them, from the model run folders that
# signoff run leaves, or from those of signoff sim with CASE_RUNS=build/signoff/dobbit.sim.model/spec/model
CASE_RUNS ?= build/signoff/dobbit/spec/model
cases:
	$(PYTHON) model/trained_params.py --runs $(CASE_RUNS)

# tests/cases/params_CASE_CORNER.txt on channels of chan/fit.py off the specification's: the
# channel deck's step responses on the fitted netlist, the block figures of params_CORNER.txt
cases-channel:
	$(PYTHON) model/channel_cases.py

# the link model against route loss, 8 to 14 dB at 800 MHz, at each corner (build/loss_sweep);
# the plot needs matplotlib
loss-sweep: model
	$(PYTHON) model/loss_sweep.py
	$(PYTHON) model/plot_loss_sweep.py build/loss_sweep/loss_sweep.csv

# the logic through the stock OpenROAD flow (build/flow)
flow:
	bash flow/run_flow.sh

# drawn areas from the abstracts, the rest estimated from device area (doc/datasheet.rst)
area: layout
	$(PYTHON) layout/device_area.py

# lane at one corner on transistors, through the sign-off tool's corner set-up
lane: all
	signoff sim $(SIGNOFF_CONFIG) lane --corner $(CORNER)

# the same on the channel with 2 dB more loss (12 dB at 800 MHz), in build/lane_loss12; the
# block measurements and the lane deck take the netlist from DOBBIT_CHANNEL
LOSS12 := build/lane_loss12
lane-loss12: all
	$(PYTHON) chan/fit.py --loss-db 12 --out $(LOSS12)/channel.spice
	DOBBIT_CHANNEL=$(LOSS12)/channel.spice signoff sim $(SIGNOFF_CONFIG) lane --corner $(CORNER) --out $(LOSS12)/sim

test: all
	$(MAKE) -C meas test
	$(MAKE) -C rtl all
	$(MAKE) -C model test
	$(MAKE) -C zcal lint tb
	$(PYTHON) -m pytest -q chan lane tests benches model zcal layout ami ibis flow

signoff: all
	signoff run $(SIGNOFF_CONFIG)
	signoff run signoff/padmon.toml
	signoff run signoff/bstlatch.toml
	@echo "pending items (signoff/pending):"
	@cat signoff/pending

check: test signoff

# eye plots from a lane run folder of the sign-off run (or of make lane), model plots from a
# model run folder
LANE_RUN ?= build/signoff/dobbit/spec/lane/tt_25c_1v80
MODEL_RUN ?= build/signoff/dobbit/spec/model/tt_25c_1v80
KLAYOUT_PYTHON := $(or $(PYTHON_EXE),$(PYTHON))
plots: meas layout
	$(PYTHON) chan/plot_loss.py
	$(PYTHON) lane/plot_eyes.py $(LANE_RUN) --label "$(notdir $(LANE_RUN)), drawn monitor and latch"
	$(PYTHON) model/plot_model.py $(MODEL_RUN)
	$(KLAYOUT_PYTHON) layout/plot_layout.py build/layout/padmon.gds doc/plots/padmon_layout.png
	$(KLAYOUT_PYTHON) layout/plot_layout.py build/layout/bstlatch.gds doc/plots/bstlatch_layout.png

# each block's shortest bench at the crossed corners, outside CI (about 3 CPU hours, doc/corners.rst)
corners: all
	bash corners/run.sh

clean:
	rm -rf build
