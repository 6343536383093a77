# Layout picture

import os

import pya

# load the drawn cell with the kit's layer colours
view = pya.LayoutView()
view.load_layout(input, True)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()

# write a small PNG
view.save_image(output, 900, 700)
print(f"picture: {output}")
