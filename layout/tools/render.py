# KLayout batch script: render a GDS to PNG for a quick look.
#   klayout -b -r layout/tools/render.py -rd gds=<file> -rd png=<file> [-rd w=1600]
import klayout.db as db  # noqa: F401  (available inside klayout)
import klayout.lay as lay

v = lay.LayoutView()
v.load_layout(gds, 0)  # noqa: F821  (gds, png: -rd variables)
v.max_hier()
lp = {  # sky130 GDS layer/datatype -> colour
    (64, 20): 0x80c0ff, (65, 20): 0x00c000, (66, 20): 0xff0000, (66, 44): 0x000000, (67, 20): 0xa000a0,
    (67, 44): 0x404040, (68, 20): 0x0000ff, (68, 44): 0x202020, (69, 20): 0xff00ff, (70, 20): 0x00ffff,
    (71, 20): 0xffa000, (89, 44): 0x806000, (94, 20): 0x00ff80, (95, 20): 0xffff00,
}
it = v.begin_layers()
while not it.at_end():
    p = it.current()
    key = (p.source_layer, p.source_datatype)
    if key in lp:
        p.fill_color = lp[key]; p.frame_color = lp[key]; p.visible = True
        p.dither_pattern = 5
    else:
        p.visible = False
    v.set_layer_properties(it, p)
    it.next()
v.zoom_fit()
w = int(globals().get("w", 1600))
v.save_image(png, w, w)  # noqa: F821
