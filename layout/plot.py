import os
import sys

import klayout.lay as lay

# writes doc/array_layout.png, a generated picture of build/layout/piadac_array.gds (run make layout first)
gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/piadac_array.gds"
picture = sys.argv[2] if len(sys.argv) > 2 else "doc/array_layout.png"

view = lay.LayoutView()
view.load_layout(gds)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()

# device layers and the wiring up to Metal5; pins, texts and the kit's marker layers stay hidden
shown = {(1, 0), (5, 0), (14, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (66, 0)}
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    properties.visible = (properties.source_layer, properties.source_datatype) in shown
    view.set_layer_properties(layer, properties)
    layer.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(picture, 900, 1100)
