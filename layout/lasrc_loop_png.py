# lasrc timing loop layout picture
#
# Run in KLayout's batch mode:
#   klayout -zz -rd gds=build/layout/lasrc_loop.gds -rd png=doc/lasrc_loop_layout.png -r layout/lasrc_loop_png.py

import os

import pya

gds = globals().get("gds", "build/layout/lasrc_loop.gds")
png = globals().get("png", "doc/lasrc_loop_layout.png")
width = int(globals().get("width", "800"))
colours = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

print(f"reading {gds}")
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(colours)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
box = view.active_cellview().layout().top_cell().dbbox().enlarged(2.0, 2.0)
height = max(200, int(width * box.height() / box.width()))
view.zoom_box(box)
view.save_image(png, width, height)
print(f"wrote {png} ({width} x {height})")
