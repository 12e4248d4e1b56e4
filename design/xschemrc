# Ibris xschem setup: the kit's own settings, then the project's cells (design/<cell>/<cell>.sym) on the
# symbol path, so a schematic instances a cell as {<cell>/<cell>.sym}. Used by `make netlist` and the GUI:
#   xschem --rcfile design/xschemrc design/rx_lane/rx_lane.sch
source $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
