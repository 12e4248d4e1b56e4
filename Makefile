# Ibris top Makefile: the designer's flow, each target usable alone.
include mk/common.mk

.DEFAULT_GOAL := all
.PHONY: all hand channel size sim check datasheet test bench-engine netlist clean

all: hand sim check                ## size -> simulate -> check -> datasheet, as far as exists

HAND_IN := ibris/hand.py ibris/devices.py ibris/mismatch.py ibris/engine.py docs/src/hand_analysis.md.in \
           spec/spec.yaml spec/corners.yaml

hand: $(BUILD)/hand.json         ## operating points -> hand equations -> docs/hand_analysis.md
$(BUILD)/hand.json: $(HAND_IN) | venv pdk
	$(IBRIS) hand

size: venv pdk                   ## optuna + scipy + Monte Carlo -> design/params.spice, reports/sizing.md
	$(IBRIS) size

channel: venv pdk                ## fit the lumped RLGC channel to 4 dB at 400 MHz
	$(IBRIS) channel fit

sim: $(BUILD)/hand.json | venv pdk  ## benches that exist so far, at typ + extreme corners
	$(IBRIS) sim --jobs $(JOBS)

check: venv                      ## spec checker over build/results
	$(IBRIS) check

bench-engine: venv pdk           ## one model load per corner vs one process per sim
	$(IBRIS) bench-engine

test: venv pdk                   ## unit tests + short benches + checker
	$(PY) -m pytest -q tests

netlist: venv pdk                ## xschem schematic -> build/netlist, netgen LVS vs design/ctle_r2r/ctle_r2r.spice
	$(IBRIS) netlist ctle_r2r

clean:
	rm -rf $(BUILD)
