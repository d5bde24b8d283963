# Klostrip layout picture of one drawn cell, named by -rd cell=NAME

import pya

# Show every layer with the kit's colours
view = pya.LayoutView()
view.load_layout(f"build/gds/{cell}.gds", "sg13g2")  # noqa: F821 (set by klayout -rd)
view.load_layer_props(pya.Technology.technology_by_name("sg13g2").eff_layer_properties_file())
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# Keep the file small for the documents, with the cell's own aspect
box = view.active_cellview().cell.dbbox()
width = 800
height = max(200, min(1200, int(width * box.height() / box.width())))
view.save_image(f"doc/{cell}_layout.png", width, height)  # noqa: F821
print(f"wrote doc/{cell}_layout.png")
