# Layout flow (issue 6): Python writes one Magic Tcl script per cell and runs the tools in batch.
# Each target is incremental (a cell's flow reruns only when its generator, schematic, sizes or the
# toolkit changed; FORCE=1 reruns) and writes build/layout/<cell>/{layout,drc,lvs,pex}.json.
#   make layout|drc|lvs|pex|layout-check [LAYOUT_CELLS="ctle_r2r"]   make layout-tests (tests + planted faults)
LAYOUT_TEST_CELLS := cc_nfet_pair pmirror res_div mim_pair pnp_pair
LAYOUT_CELLS      ?= $(LAYOUT_TEST_CELLS) $(basename $(notdir $(wildcard layout/*.py)))
LAYOUT            := $(PY) -m ibris.layout
LAYOUT_FLAGS      := $(if $(FORCE),--force,)

.PHONY: layout drc lvs pex layout-check layout-all layout-tests

layout: venv pdk                 ## generate the layouts -> build/layout/<cell>/<cell>.{mag,gds}
	$(LAYOUT) layout $(LAYOUT_FLAGS) $(LAYOUT_CELLS)

drc: venv pdk                    ## Magic drc(full) + KLayout kit deck, both must be 0
	$(LAYOUT) drc $(LAYOUT_FLAGS) $(LAYOUT_CELLS)

lvs: venv pdk                    ## Magic extraction vs schematic (numbers), netgen, judged from its JSON
	$(LAYOUT) lvs $(LAYOUT_FLAGS) $(LAYOUT_CELLS)

pex: venv pdk                    ## Magic RC extraction -> build/pex/<cell>.spice
	$(LAYOUT) pex $(LAYOUT_FLAGS) $(LAYOUT_CELLS)

layout-check: venv pdk           ## geometry: a tap ring around every gate, shields on the named outputs
	$(LAYOUT) check $(LAYOUT_FLAGS) $(LAYOUT_CELLS)

layout-all: venv pdk             ## layout, drc, lvs, pex and layout-check of every cell
	$(LAYOUT) all $(LAYOUT_FLAGS) $(LAYOUT_CELLS)

layout-tests: venv pdk           ## the layout tests (test cells + planted faults)
	$(PY) -m pytest -q tests/test_layout.py tests/test_layout_ctle.py tests/test_layout_lane.py
