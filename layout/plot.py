import os

import pya

source = globals().get("source") or "build/gds/core.gds"
image = globals().get("image") or "doc/core_layout.png"
pixels = int(globals().get("pixels") or 1200)
properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(source, True)
view.load_layer_props(properties)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
extent = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
height = round(pixels * extent.height() / extent.width())
view.save_image_with_options(image, pixels, height, 0, 0, 0, extent, False)
