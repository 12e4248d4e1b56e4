"""Layout toolkit: Python writes a Magic Tcl script per cell, Magic paints it in batch; DRC (Magic
drc(full) + KLayout kit deck), LVS (Magic extraction + netgen) and PEX (Magic RC extraction) flows.
See docs/layout.md."""
