import os
import pya

gds = os.environ.get("GDS", "build/layout/vco_core.gds")
png = os.environ.get("PNG", "doc/vco_core.png")
width = int(os.environ.get("WIDTH", "900"))
layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, False)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
box = view.cellview(0).layout().top_cell().dbbox()
height = int(width * box.height() / box.width())
view.resize(width, height)
view.zoom_box(box.enlarged(1.0, 1.0))
view.save_image(png, width, height)
