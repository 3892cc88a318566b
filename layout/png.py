# ------------------------------------------------------------------------------
# png.py  renders the drawn word slice for the notes
# ------------------------------------------------------------------------------
# klayout -zz -r layout/png.py -rd gds=... -rd lyp=... -rd png=...

import pya

view = pya.LayoutView()
view.load_layout(gds, False)
view.load_layer_props(lyp)
view.max_hier()

# Fill and text layers only: markers such as prBoundary would hide the cells
for layer in view.each_layer():
    if layer.source_layer in (189, 235) or layer.source_datatype in (2, 25):
        layer.visible = False

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 2400, 170)
