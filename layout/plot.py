import os
import pya

layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(input, True)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()

extent = view.active_cellview().cell.dbbox()
width = 720
height = int(width * extent.height() / extent.width())
view.save_image(output, width, height)
print("%s: %d x %d pixels" % (output, width, height))
