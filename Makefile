# Dobbit DQ lane
SIGNOFF_CONFIG := signoff/dobbit.toml
CORNER ?= tt_25c_1v80
PYTHON ?= python3

.PHONY: all meas model zcal lane test check signoff plots corners clean

all: meas model zcal

meas:
	$(MAKE) -C meas all

# link model, its logic bench and the Verilated logic
model: meas
	$(MAKE) -C model all logic

# Verilated zq_cal harness of the zcal bench
zcal:
	$(MAKE) -C zcal harness

# lane at one corner on transistors, through the sign-off tool's corner set-up
lane: all
	signoff sim $(SIGNOFF_CONFIG) lane --corner $(CORNER)

test: all
	$(MAKE) -C meas test
	$(MAKE) -C rtl all
	$(MAKE) -C model test
	$(MAKE) -C zcal lint tb
	$(PYTHON) -m pytest -q chan lane tests benches model zcal

signoff: all
	signoff run $(SIGNOFF_CONFIG)
	@echo "pending items (signoff/pending):"
	@cat signoff/pending

check: test signoff

# eye plots from a lane run folder of the sign-off run (or of make lane), model plots from a
# model run folder
LANE_RUN ?= build/signoff/dobbit/spec/lane/tt_25c_1v80
MODEL_RUN ?= build/signoff/dobbit/spec/model/tt_25c_1v80
plots: meas
	$(PYTHON) chan/plot_loss.py
	$(PYTHON) lane/plot_eyes.py $(LANE_RUN) --label "schematic, $(notdir $(LANE_RUN)), sign-off lane run"
	$(PYTHON) model/plot_model.py $(MODEL_RUN)

# each block's shortest bench at the crossed corners, outside CI (about 3 CPU hours, doc/corners.rst)
corners: all
	bash corners/run.sh

clean:
	rm -rf build
