# Renders the drawn capacitor array to a small PNG with the kit's layer colours
import os
import pya

view = pya.LayoutView()
view.load_layout(input, True)
view.max_hier()
properties = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
view.load_layer_props(properties)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(output, 900, 720)
