# Ibris top Makefile: the designer's flow, each target usable alone.
include mk/common.mk

.DEFAULT_GOAL := all
.PHONY: all hand channel sim check datasheet test bench-engine clean

all: hand sim check                ## size -> simulate -> check -> datasheet, as far as exists

HAND_IN := ibris/hand.py ibris/devices.py ibris/mismatch.py ibris/engine.py docs/src/hand_analysis.md.in \
           spec/spec.yaml spec/corners.yaml

hand: $(BUILD)/hand.json         ## operating points -> hand equations -> docs/hand_analysis.md
$(BUILD)/hand.json: $(HAND_IN) | venv pdk
	$(IBRIS) hand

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

clean:
	rm -rf $(BUILD)
