# -----------------------------------------------------------------------------
# core_layout.py  Picture of the drawn cells side by side
# -----------------------------------------------------------------------------

# Run by make plots with $PYTHON_EXE, which has KLayout's module.

import sys

import klayout.db as db
import klayout.lay as lay

folder, out = sys.argv[1], sys.argv[2]
cells = ["nmos_array", "pmos_mirror", "ota2", "ota1", "i0_mirror"]

# cells in a row, 10 um apart
layout = db.Layout()
top = layout.create_cell("germu_core")
x = 0.0
for name in cells:
    layout.read(f"{folder}/{name}.gds")
    cell = layout.cell(name)
    box = cell.dbbox()
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
    x += box.width() + 10.0
combined = f"{folder}/germu_core.gds"
layout.write(combined)

# the drawing layers only
shown = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (89, 44), (66, 13)}
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(combined)
view.max_hier()
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    properties.visible = (properties.source_layer, properties.source_datatype) in shown
    view.set_layer_properties(layer, properties)
    layer.next()
view.zoom_fit()
view.save_image(out, 1200, 500)
