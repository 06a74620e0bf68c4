# ============================================================================
# plot_dac_core.py  -  Picture of the drawn DAC core
# ============================================================================
import os
import pya

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
source = os.path.join(root, "build", "layout", "dac_core.gds")
target = os.path.join(root, "doc", "dac_core.png")
layer_properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(source, True)
view.load_layer_props(layer_properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()

# Metal5 and TopMetal1 cover the whole array, so they are drawn hollow to
# leave the MIMs, the lines and the switches visible.
for layer in view.each_layer():
    if layer.source_layer in (67, 126):
        layer.dither_pattern = 1
view.save_image(target, 900, 800)
print(f"wrote {target}, {os.path.getsize(target)} bytes")
