# This script made the layout pictures doc/NAME.png, from build/layout/CELL.gds (make pictures).
# With one cell, NAME is the cell; with more, the cells are drawn side by side.
import os
import sys
import tempfile

import klayout.db as db
import klayout.lay as lay

WIDTH = 1600
GAP_UM = 20.0

if len(sys.argv) < 2:
    sys.exit("usage: picture.py CELL, or picture.py NAME CELL CELL ...")
name = sys.argv[1]
cells = sys.argv[2:] or [name]
png = f"doc/{name}.png"
for cell in cells:
    if not os.path.exists(f"build/layout/{cell}.gds"):
        sys.exit(f"build/layout/{cell}.gds is missing; run make layout first")

# Several cells are copied into one layout, left to right, bottoms aligned.
if len(cells) == 1:
    gds = f"build/layout/{cells[0]}.gds"
else:
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    x = 0.0
    for cell in cells:
        source = db.Layout()
        source.read(f"build/layout/{cell}.gds")
        target = layout.create_cell(cell)
        target.copy_tree(source.top_cell())
        box = target.dbbox()
        top.insert(db.DCellInstArray(target.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + GAP_UM
    gds = os.path.join(tempfile.mkdtemp(), f"{name}.gds")
    layout.write(gds)

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()

# keep the drawing's aspect, with a little margin
box = view.active_cellview().cell.dbbox()
height = max(200, int(WIDTH * box.height() / box.width()) + 40)
view.save_image(png, WIDTH, height)

# Stipples on a dense drawing (MIM contact arrays, an rppd bank) compress badly,
# so a picture over the budget is drawn again in outline.
if os.path.getsize(png) > 150 * 1024:
    view.set_config("no-stipple", "true")
    view.save_image(png, WIDTH, height)

size = os.path.getsize(png)
print(f"{png}: {WIDTH} x {height}, {size // 1024} kB")
if size > 150 * 1024:
    sys.exit(f"{png} is over 150 kB")
