# Layout picture

import pya

# Show every level of the top cell on white
view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()

# Write a wide, small PNG, since the core is a long strip
view.save_image(png, 1600, 260)
print(f"layout_png: wrote {png}")
