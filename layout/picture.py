# Amplifier layout picture

import os

import pya

SOURCE = "build/layout/amplifier.gds"
TARGET = "doc/amplifier_layout.png"
LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# load the layout with the kit's colours
view = pya.LayoutView()
view.load_layout(SOURCE, True)
if os.path.isfile(LAYER_PROPERTIES):
    view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()
view.zoom_fit()

# hide heat and text marker layers
for layer in view.each_layer():
    if layer.source_layer in (51, 52, 63):
        layer.visible = False

# save a small picture
view.save_image(TARGET, 600, 1200)
print(f"wrote {TARGET}: {os.path.getsize(TARGET) // 1024} kB")
