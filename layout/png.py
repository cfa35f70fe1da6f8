# Generates a picture of a drawn cell for doc/ (`make doc/tile.png`, `make doc/adc.png`): klayout -zz -r
# layout/png.py -rd gds=build/gds/CELL.gds -rd png=doc/NAME.png. Runs in KLayout with the kit's layer
# colours, framed on the cell's bounding box with 2 um around it; the top metals (TopMetal1 and the sense
# plates' TopMetal2) are drawn as outlines so that the devices and wiring under them show. gds may name
# several files, comma-separated: their top cells are then shown side by side, 5 um apart, bottoms aligned.
# top=Y (um, optional) shows the cell only up to that height: the lowest part of a tall cell.
import os
import tempfile
import pya

PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
GDS, PNG = globals()["gds"], globals()["png"]
TOP = globals().get("top")
SHOWN = {(1, 0), (5, 0), (14, 0), (31, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0),
         (134, 0), (134, 24)}
HOLLOW = {(126, 0), (134, 0)}

files = GDS.split(",")
if len(files) > 1:
    # one layout holding each file's cells, and a top cell with their tops in a row
    row = pya.Layout()
    tops = []
    for name in files:
        before = {c.cell_index() for c in row.each_cell()}
        row.read(name)
        tops += [c for c in row.top_cells() if c.cell_index() not in before]
    top = row.create_cell("shown")
    x = 0.0
    for cell in tops:
        box = cell.dbbox()
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x - box.left, -box.bottom)))
        x += box.width() + 5.0
    GDS = os.path.join(tempfile.mkdtemp(), "shown.gds")
    row.write(GDS)

view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(os.path.join(PDK, "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
it = view.begin_layers()
while not it.at_end():
    node = it.current()
    key = (node.source_layer, node.source_datatype)
    node.visible = key in SHOWN
    if key in HOLLOW:
        node.dither_pattern = 1  # hollow
        node.width = 2
    it.next()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
box = view.cellview(0).layout().top_cell().dbbox()
if TOP is not None:
    box = pya.DBox(box.left, box.bottom, box.right, min(box.top, float(TOP)))
view.zoom_box(pya.DBox(box.left - 2, box.bottom - 2, box.right + 2, box.top + 2))
side = max(box.width(), box.height()) + 4
view.save_image(PNG, int(round(640 * (box.width() + 4) / side)), int(round(640 * (box.height() + 4) / side)))
print(f"wrote {PNG}")
