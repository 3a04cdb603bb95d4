# Dobbit DQ lane
SIGNOFF_CONFIG := signoff/dobbit.toml
CORNER ?= tt_25c_1v80
PYTHON ?= python3

.PHONY: all meas lane lane-beh lane-swap test check signoff plots clean

all: meas

meas:
	$(MAKE) -C meas all

# lane at one corner on transistors, through the sign-off tool's corner set-up
lane: meas
	signoff sim $(SIGNOFF_CONFIG) lane --corner $(CORNER)

# lane on the behavioural stand-ins (never a sign-off figure)
lane-beh: meas
	$(PYTHON) lane/run_lane.py --beh

test: meas
	$(MAKE) -C meas test
	$(PYTHON) -m pytest -q chan lane tests

signoff: meas
	signoff run $(SIGNOFF_CONFIG)
	@echo "pending items (signoff/pending):"
	@cat signoff/pending

check: test signoff

# eye plots from a lane run folder of the sign-off run (or of make lane)
LANE_RUN ?= build/signoff/dobbit/spec/lane/tt_25c_1v80
plots: meas
	$(PYTHON) chan/plot_loss.py
	$(PYTHON) lane/plot_eyes.py $(LANE_RUN) --label "schematic, $(notdir $(LANE_RUN)), sign-off lane run" --corner $(notdir $(LANE_RUN))

clean:
	rm -rf build

# stand-ins swapped for transistors one block at a time (typical corner, needs a kit header)
SWAP_CELLS := ckdiv ser2 ser4 drv_leg padmon bstlatch bias rxstrobe dly slicer rxdiv deser4 vrefdac
SWAP_HEADER := build/tt_header.spice
$(SWAP_HEADER):
	mkdir -p build
	printf '.lib %s/sky130A/libs.tech/combined/sky130.lib.spice tt\n.temp 25\n.param vdd=1.8\n' "$$PDK_ROOT" > $@

lane-swap: meas $(SWAP_HEADER)
	@for cell in $(SWAP_CELLS); do \
	  $(PYTHON) lane/run_lane.py --beh --transistors $$cell --header $(SWAP_HEADER) \
	    --dir build/lane_swap/$$cell > build/lane_swap_$$cell.txt 2>&1; \
	  echo "$$cell: $$(tr '\n' ' ' < build/lane_swap_$$cell.txt)"; \
	done
