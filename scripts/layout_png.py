#------------------------------------------------------------------------------
# layout_png.py - picture of a drawn cell for the docs
#------------------------------------------------------------------------------
# usage   $PYTHON_EXE scripts/layout_png.py build/layout/ptat.gds doc/layout.png
import sys

import klayout.db as db
import klayout.lay as lay

# ---- Layers shown ----------------------------------------------------------
#          GDS      colour     name
SHOWN = {(1, 0):   0x2e8b57,  # Activ
         (5, 0):   0xd62728,  # GatPoly
         (31, 0):  0xe8d44d,  # NWell
         (8, 0):   0x1f77b4,  # Metal1
         (10, 0):  0x9467bd,  # Metal2
         (30, 0):  0x17becf,  # Metal3
         (50, 0):  0xff7f0e,  # Metal4
         (67, 0):  0x8c564b,  # Metal5
         (36, 0):  0x7f7f7f,  # MIM
         (126, 0): 0x404040}  # TopMetal1

if len(sys.argv) != 3:
    sys.exit("usage: layout_png.py GDS PNG")
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(sys.argv[1], True)
view.max_hier()
it = view.begin_layers()
while not it.at_end():
    props = it.current().dup()
    key = (props.source_layer, props.source_datatype)
    props.visible = key in SHOWN
    if props.visible:
        props.fill_color = props.frame_color = SHOWN[key]
        props.dither_pattern = 5
    view.set_layer_properties(it, props)
    it.next()
view.zoom_fit()
view.save_image(sys.argv[2], 900, 800)
