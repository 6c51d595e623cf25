# Layout picture for the documents

import os

import pya

# size in pixels, small enough to commit
WIDTH = 900
HEIGHT = 1060

print(f"layout_png: reading {gds}")
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()

# hide the implant and marker layers, which cover the drawing in flat colour
for layer in view.each_layer():
    if layer.source_layer in (81, 86, 93, 94, 95, 235):
        layer.visible = False

view.save_image(png, WIDTH, HEIGHT)
print(f"layout_png: wrote {png} ({os.path.getsize(png)} bytes)")
