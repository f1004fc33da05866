"""Writes doc/ina_core_layout.png, a picture of build/gds/ina_core.gds (make layout first)."""
import os

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds", "ina_core.gds")
PNG = os.path.join(ROOT, "doc", "ina_core_layout.png")
PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech",
                          "sky130A.lyp")

# layers shown: wells, diffusion, poly, resistor marker, metals and the MIM plate
SHOWN = {(64, 20), (64, 18), (65, 20), (65, 44), (66, 20), (66, 13), (67, 20), (68, 20), (69, 20), (70, 20),
         (71, 20), (89, 44)}

view = lay.LayoutView()
view.load_layout(GDS, True)
if os.path.exists(PROPERTIES):
    view.load_layer_props(PROPERTIES)
else:
    view.add_missing_layers()
layout = view.cellview(0).layout()
for node in view.each_layer():
    info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
    node.visible = info is not None and (info.layer, info.datatype) in SHOWN
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.save_image(PNG, 1600, 800)
print(f"wrote {PNG} ({os.path.getsize(PNG) // 1024} kB)")
