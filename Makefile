# Ibris top Makefile: the designer's flow, each target usable alone.
#   make            size -> netlist -> simulate (short benches) -> check -> reports
#   make test       unit tests, then the short benches through the checker (what CI runs: .ci/run)
include mk/common.mk
include mk/layout.mk

.DEFAULT_GOAL := all
.PHONY: all hand channel netlist size sim sim-full check check-full report test unit bench-engine loops faults clean

all: size sim check report       ## size -> simulate -> check -> sizing report

HAND_IN := ibris/hand.py ibris/devices.py ibris/mismatch.py ibris/engine.py docs/src/hand_analysis.md.in \
           spec/spec.yaml spec/corners.yaml

hand: $(BUILD)/hand.json         ## operating points -> hand equations -> docs/hand_analysis.md
$(BUILD)/hand.json: $(HAND_IN) | venv pdk
	$(IBRIS) hand

netlist: venv pdk                ## xschem schematics -> build/netlist/{sim,lvs}/<cell>.spice, checked
	$(IBRIS) netlist

size: $(BUILD)/size/result.json  ## optuna + scipy + offset Monte Carlo -> design/params.spice (resumable)
$(BUILD)/size/result.json: | venv pdk
	$(IBRIS) size

channel: venv pdk                ## fit the lumped RLGC channel to 4 dB at 400 MHz
	$(IBRIS) channel fit

sim: $(BUILD)/hand.json | venv pdk   ## every bench, short form (IBRIS_FORM=full for the full forms)
	$(IBRIS) sim --jobs $(JOBS)

sim-full: $(BUILD)/hand.json | venv pdk
	IBRIS_FORM=full $(IBRIS) sim --jobs $(JOBS)

check: venv                      ## spec checker over build/results: every row, every corner, margins
	$(IBRIS) check --json $(BUILD)/check.json

check-full: venv                 ## the checker at every corner of each set (after `make sim-full`)
	IBRIS_FORM=full $(IBRIS) check --json $(BUILD)/check_full.json

report: venv                     ## reports/sizing.md from the optimiser's result and the checker's table
	$(IBRIS) report

loops: venv pdk                  ## CMFB loop gain and phase margin of the CTLE and the latch, per corner
	$(IBRIS) loops

faults: venv pdk                 ## planted schematic faults: each must make its named row fail
	$(IBRIS) faults

bench-engine: venv pdk           ## one model load per corner vs one process per sim
	$(IBRIS) bench-engine

# The tests keep their own build folder: they run benches of their own (at typ, planted copies), which
# must never land in, or race with, the results `make sim` hands the checker.
unit: venv pdk                   ## the tests (no bench runs beyond their own), in build/unit
	IBRIS_BUILD=$(abspath $(BUILD))/unit $(PY) -m pytest -q tests

# What CI runs. The netlists and the hand analysis first (the others read them); then the tests, the
# short benches and the planted faults side by side (each is mostly one ngspice at a time, so two of them
# keep two cores busy); the checker last, over the benches' results.
test: venv pdk                   ## what CI runs: tests, every short bench through the checker, the faults
	$(MAKE) --no-print-directory netlist $(BUILD)/hand.json
	$(MAKE) --no-print-directory -j2 unit sim faults
	$(MAKE) --no-print-directory check

clean:
	rm -rf $(BUILD)
