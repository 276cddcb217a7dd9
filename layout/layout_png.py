# Layout picture

import pya

# Show every level of the top cell on white
view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()

# Write a small square PNG of the near-square core
view.save_image(png, 900, 860)
print(f"layout_png: wrote {png}")
