# Dobbit DQ lane
SIGNOFF_CONFIG := signoff/dobbit.toml
CORNER ?= tt_25c_1v80
PYTHON ?= python3

.PHONY: all meas lane lane-beh test check signoff plots clean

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

plots: meas
	$(PYTHON) chan/plot_loss.py
	$(PYTHON) lane/plot_eyes.py

clean:
	rm -rf build
