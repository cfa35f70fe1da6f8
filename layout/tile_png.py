# Generates doc/tile.png, a picture of the drawn 2x2 tile, from build/gds/tile.gds (`make doc/tile.png`).
# Runs in KLayout (klayout -zz -r layout/tile_png.py) with the kit's layer colours; the sense plates
# (TopMetal2) are drawn as outlines so that the devices and wiring under them show.
import os
import pya

PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
GDS, PNG = "build/gds/tile.gds", "doc/tile.png"
SHOWN = {(1, 0), (5, 0), (14, 0), (31, 0), (8, 0), (10, 0), (30, 0), (67, 0), (36, 0), (126, 0), (134, 0), (134, 24)}

view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(os.path.join(PDK, "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
it = view.begin_layers()
while not it.at_end():
    node = it.current()
    key = (node.source_layer, node.source_datatype)
    node.visible = key in SHOWN
    if key == (134, 0):
        node.dither_pattern = 1  # hollow
        node.width = 2
    it.next()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_box(pya.DBox(-2, -2, 102, 102))
view.save_image(PNG, 640, 640)
print(f"wrote {PNG}")
