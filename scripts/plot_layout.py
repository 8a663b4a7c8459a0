# Layout picture
#
# Run by `klayout -zz -r scripts/plot_layout.py -rd gds=FILE -rd png=FILE`, optionally with
# -rd window=x0,y0,x1,y1 (um) for a part of the cell and -rd width=PIXELS.

import os

import pya

# Draw with the kit's layer colours
view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(gds, True)  # noqa: F821
properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
view.load_layer_props(properties)
view.max_hier()

# Zoom to the whole cell or the window asked for
layout = view.cellview(index).layout()
top = layout.top_cell()
if "window" in globals():
    x0, y0, x1, y1 = (float(value) for value in window.split(","))  # noqa: F821
    box = pya.DBox(x0, y0, x1, y1)
else:
    box = top.dbbox()
view.zoom_box(box)

# Write a picture wide enough to show the slices
pixels = int(globals().get("width", "1600"))
height = max(200, int(pixels * box.height() / box.width()))
view.save_image(png, pixels, height)  # noqa: F821
print(f"plot_layout: wrote {png} ({pixels} x {height})")  # noqa: F821
