# Picture of a drawn cell, build/CELL.gds, with the kit's layer colours.
# Run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz \
#          -rd cell=lna_core -rd width=1200 -r layout/picture.py
# Writes doc/CELL_layout.png, width pixels wide.
import os
import pya

GDS = 'build/%s.gds' % cell            # noqa: F821, set by -rd cell=...
PNG = 'doc/%s_layout.png' % cell       # noqa: F821
WIDTH = int(width)                     # noqa: F821, set by -rd width=...
LYP = os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp')
# markers that only cover the picture: heat, recognition and text layers
HIDDEN = {(51, 0), (52, 0), (63, 0), (40, 0), (32, 0), (128, 0)}

view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LYP)
view.max_hier()
view.set_config('background-color', '#ffffff')
view.set_config('grid-visible', 'false')
it = view.begin_layers()
while not it.at_end():
    props = it.current()
    if (props.source_layer, props.source_datatype) in HIDDEN:
        props.visible = False
        view.set_layer_properties(it, props)
    it.next()
box = view.active_cellview().cell.dbbox().enlarged(1, 1)
height = int(WIDTH * box.height() / box.width())
view.save_image_with_options(PNG, WIDTH, height, 1, 1, 0, box, False)
print('%s: %d x %d' % (PNG, WIDTH, height))
