# Drawn core picture

import os
import sys

import klayout.db as db
import klayout.lay as lay

# Place the three drawn cells side by side in one view and save a picture.
layouts, picture = sys.argv[1], sys.argv[2]
cells = ["preamp_ota", "preamp_feedback", "trim_buffer"]
layer_properties = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

layout = db.Layout()
top = layout.create_cell("core")
x = 0.0
for name in cells:
    path = os.path.join(layouts, name + ".gds")
    print(f"core: reading {path}")
    part = db.Layout()
    part.read(path)
    if part.cell(name) is None:
        sys.exit(f"core: no cell {name} in {path}")
    cell = layout.create_cell(name)
    cell.copy_tree(part.cell(name))
    box = cell.dbbox()
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
    x += box.width() + 10.0

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.show_layout(layout, False)
view.active_cellview().cell = top
view.load_layer_props(layer_properties)
view.max_hier()
view.zoom_fit()
view.save_image(picture, 1200, 525)
print(f"core: wrote {picture}")
