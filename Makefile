# Ibris top Makefile: the designer's flow, each target usable alone.
#   make            size -> netlist -> simulate (short benches) -> check -> reports
#   make test       unit tests, then the short benches through the checker (what CI runs: .ci/run)
include mk/common.mk
include mk/layout.mk

.DEFAULT_GOAL := all
.PHONY: all hand channel netlist size sim sim-full check check-full report datasheet vamodel test unit bench-engine loops faults mc mc500 eye-1g6 pvt release-report clean

all: size sim check report datasheet   ## size -> simulate -> check -> sizing report -> datasheet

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

datasheet: venv                  ## docs/datasheet.md from spec/datasheet.yaml, the symbol, the spec and build/check*.json
	$(IBRIS) datasheet

loops: venv pdk                  ## CMFB loop gain and phase margin of the CTLE and the latch, per corner
	$(IBRIS) loops

faults: venv pdk                 ## planted schematic faults: each must make its named row fail
	$(IBRIS) faults

# The eye-yield Monte Carlo (ibris/bench_mc.py). CI runs its short form inside `make sim`; these are the
# brief's 40 runs (the row's full form, then its check) and the 500 runs (resumable; histogram + yield line).
mc: venv pdk                     ## eye-yield Monte Carlo, 40 samples at ss/1.62 V/-40 C (+ typ), and its row
	IBRIS_FORM=full $(IBRIS) sim --only tb_eye_mc --jobs $(JOBS)
	$(IBRIS) check --rows eye_yield

mc500: venv pdk                  ## 500 samples (resumable), reports/mc500_hist.png and a yield line
	$(IBRIS) mc --n 500 --jobs $(JOBS)

eye-1g6: venv pdk                ## the eye at 1.6 Gb/s, typ and ss (report only, no row)
	$(IBRIS) eye-1g6 --jobs $(JOBS)

pvt: venv pdk                    ## every bench at all 45 corner points (hours; not in CI), worst case per row
	$(IBRIS) pvt --jobs $(JOBS)

release-report: venv             ## reports/schematic_release.md + PNGs from what the build holds
	$(IBRIS) release-report

bench-engine: venv pdk           ## one model load per corner vs one process per sim
	$(IBRIS) bench-engine

# The tests keep their own build folder: they run benches of their own (at typ, planted copies), which
# must never land in, or race with, the results `make sim` hands the checker.
unit: venv pdk                   ## the tests (no bench runs beyond their own), in build/unit
	IBRIS_BUILD=$(abspath $(BUILD))/unit $(PY) -m pytest -q --durations=20 tests

# What CI runs. The netlists and the hand analysis first (the others read them); then the tests, the
# short benches and the planted faults side by side (each is mostly one ngspice at a time, so two of them
# keep two cores busy); the checker last, over the benches' results.
test: venv pdk                   ## what CI runs: tests, every short bench through the checker, the faults
	$(MAKE) --no-print-directory netlist $(BUILD)/hand.json
	$(MAKE) --no-print-directory -j2 unit sim faults
	$(MAKE) --no-print-directory check

clean:
	rm -rf $(BUILD)

# The lane's Verilog-A model (issue 6, docs/vamodel.md): openvaf into build/vamodel/, then the model against
# the transistor lane at typ on the same bench (full form); `python -m ibris.vamodel extract` refits it.
vamodel: venv pdk                ## Verilog-A model: build, compare with the lane at typ -> build/vamodel/compare.json
	$(PY) -m ibris.vamodel compare --form $(or $(VAMODEL_FORM),full) --json $(BUILD)/vamodel/compare.json
