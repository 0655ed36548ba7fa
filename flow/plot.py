# Picture of the routed controller from the flow's GDS (doc/layout_logic.png).
# Run as: klayout -zz -rd gds=GDS -rd out=PNG -r flow/plot.py
import os

import pya

lyp = os.path.join(os.environ["FLOW_HOME"], "platforms", "ihp-sg13g2", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, False)
view.load_layer_props(lyp)
view.max_hier()

# Fill, labels and the cells' inner layers hide the routing at this size.
keep = {"8/0", "10/0", "30/0", "50/0", "67/0", "126/0", "134/0"}
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    source = node.source.split("@")[0]
    node.visible = source in keep
    view.set_layer_properties(layers, node)
    layers.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(out, 900, 900)
print(f"wrote {out}")
