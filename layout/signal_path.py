"""Places the drawn cells of the signal path side by side as they will sit in the macro (build/gds/signal_path.gds)
and writes doc/signal_path.png. A picture of the floorplan, not a routed block: run make layout first."""
import os

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds")
PNG = os.path.join(ROOT, "doc", "signal_path.png")
PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech",
                          "sky130A.lyp")
SHOWN = {(64, 20), (65, 20), (66, 20), (66, 13), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}

# placements in the core's coordinates: (cell, x, y of the cell's lower-left corner, label)
# trim_tap sits 2 um above the core at the shift of ip/tap_wires.sp; the input chopper and the feedback chopper
# sit left of the core beside GP/GN and SP/SN; the buffers above trim_tap beside its outputs, the demodulator and
# the two sample switches to their right
PLACES = [
    ("ina_core", None, None, "ina_core"),
    ("trim_tap", -2.05, 0.8, "trim_tap"),
    ("srf_buf", -10.0, 52.0, "srf_buf N"),
    ("srf_buf", 232.0, 52.0, "srf_buf P"),
    ("chopper", 474.0, 90.0, "chopper (demodulator)"),
    ("srf_sw", 502.0, 52.0, "srf_sw P"),
    ("srf_sw", 552.0, 52.0, "srf_sw N"),
    ("chopper_in", -58.0, -80.0, "chopper_in"),
    ("chopper", -58.0, -20.0, "chopper (feedback)"),
]


def main():
    layout = db.Layout()
    top = layout.create_cell("signal_path")
    cells = {}
    for name, x, y, text in PLACES:
        if name not in cells:
            source = db.Layout()
            source.read(os.path.join(GDS, f"{name}.gds"))
            cell = layout.create_cell(name)
            cell.copy_tree(source.top_cell())
            cells[name] = cell
        cell = cells[name]
        box = cell.dbbox()
        shift = db.DVector(0, 0) if x is None else db.DVector(x - box.left, y - box.bottom)
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(shift)))
        placed = box.moved(shift)
        outline = layout.layer(235, 4)
        top.shapes(outline).insert(db.DPath([placed.p1, db.DPoint(placed.left, placed.top), placed.p2,
                                             db.DPoint(placed.right, placed.bottom), placed.p1], 1.0))
        top.shapes(layout.layer(235, 5)).insert(db.DText(text, db.DTrans(placed.left, placed.top + 3)))
    path = os.path.join(GDS, "signal_path.gds")
    layout.write(path)
    area = top.dbbox()
    print(f"signal_path: {area.width():.0f} x {area.height():.0f} um")

    view = lay.LayoutView()
    view.load_layout(path, True)
    if os.path.exists(PROPERTIES):
        view.load_layer_props(PROPERTIES)
    view.add_missing_layers()
    loaded = view.cellview(0).layout()
    for node in view.each_layer():
        info = loaded.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        node.visible = info is not None and ((info.layer, info.datatype) in SHOWN or info.layer == 235)
        if info is not None and info.layer == 235:
            node.fill_color = node.frame_color = 0x000000
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "6")
    view.save_image(PNG, 1400, 900)
    print(f"wrote {PNG} ({os.path.getsize(PNG) // 1024} kB)")


if __name__ == "__main__":
    main()
