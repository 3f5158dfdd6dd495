# Drawn servo core picture
#
# Generates doc/servo_core_layout.png from the GDS files that `make layout`
# builds, with the kit's layer colours. The cells are placed side by side.
#
# klayout -zz -r layout/picture.py -rd out=doc/servo_core_layout.png

import os

import klayout.db as db
import klayout.lay as lay

CELLS = ("replica", "error_amp", "startup")
GAP_UM = 10.0
WIDTH_PX = 1400

# Read each cell into one layout, in a row
top_layout = db.Layout()
top = top_layout.create_cell("servo_core")
x = 0.0
for name in CELLS:
    path = f"build/layout/{name}/{name}.gds"
    if not os.path.isfile(path):
        raise SystemExit(f"picture: {path} is missing, run make layout first")
    part = db.Layout()
    part.read(path)
    source = part.top_cell()
    target = top_layout.create_cell(name)
    target.copy_tree(source)
    box = target.dbbox()
    top.insert(db.DCellInstArray(target.cell_index(), db.DTrans(x - box.left, -box.bottom)))
    print(f"picture: placed {name}, {box.width():.1f} x {box.height():.1f} um")
    x += box.width() + GAP_UM

# Render with the kit's layer properties
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.show_layout(top_layout, False)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.active_cellview().cell = top
view.max_hier()
view.zoom_fit()
box = top.dbbox()
height_px = max(200, int(WIDTH_PX * box.height() / box.width()))
view.save_image(out, WIDTH_PX, height_px)
print(f"picture: wrote {out}, {WIDTH_PX} x {height_px} px")
