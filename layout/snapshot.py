# Klostrip preamplifier layout picture

import pya

# Show every layer with the kit's colours
view = pya.LayoutView()
view.load_layout("build/gds/preamp.gds", "sg13g2")
view.load_layer_props(pya.Technology.technology_by_name("sg13g2").eff_layer_properties_file())
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# Keep the file small for the documents
view.save_image("doc/preamp_layout.png", 800, 900)
print("wrote doc/preamp_layout.png")
