# Ibris top Makefile: the designer's flow, each target usable alone.
include mk/common.mk

.DEFAULT_GOAL := all
.PHONY: all hand channel sim check datasheet test bench-engine clean

all: hand channel sim check      ## size -> simulate -> check -> datasheet, as far as exists

hand: venv pdk                   ## operating points -> hand equations -> docs/hand_analysis.md
	$(IBRIS) hand

channel: venv pdk                ## fit the lumped RLGC channel to 4 dB at 400 MHz
	$(IBRIS) channel fit

sim: venv pdk                    ## benches that exist so far, at typ + extreme corners
	$(IBRIS) sim --jobs $(JOBS)

check: venv                      ## spec checker over build/results
	$(IBRIS) check

bench-engine: venv pdk           ## one model load per corner vs one process per sim
	$(IBRIS) bench-engine

test: venv pdk                   ## unit tests + short benches + checker
	$(PY) -m pytest -q tests

clean:
	rm -rf $(BUILD)
