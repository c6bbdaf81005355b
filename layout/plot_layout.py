"""Generates doc/oradet_core_layout.png from the built GDS of the sensor core."""

import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/oradet_core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/oradet_core_layout.png"

# Show every layer with the default colours
print(f"reading {gds}")
view = lay.LayoutView()
view.load_layout(gds, True)
view.max_hier()
view.add_missing_layers()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()

# Write a small picture
view.save_image(png, 600, 1000)
print(f"wrote {png}")
