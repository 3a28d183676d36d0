"""Layout picture"""

import os
import sys

import pya

gds, picture = GDS, PNG  # noqa: F821 (set by klayout -rd)
properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# Hide the marker layers that cover whole devices
hidden = {(189, 4), (26, 0), (63, 0)}
for layer in view.each_layer():
    if (layer.source_layer, layer.source_datatype) in hidden:
        layer.visible = False

view.zoom_fit()
view.save_image(picture, 900, 840)
print(f"wrote {picture}")
