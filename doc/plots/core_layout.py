# ============================================================================
# core_layout.py   PNG of the drawn core from its GDS
# ============================================================================

import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# Fill and marker layers hide the devices, so only these are drawn
DEVICES = {(1, 0), (5, 0), (6, 0), (7, 0), (14, 0), (24, 0), (28, 0), (31, 0), (36, 0), (128, 0), (129, 0)}
METALS  = {(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)}
VIAS    = {(19, 0), (29, 0), (49, 0), (66, 0), (125, 0), (133, 0)}
SHOWN   = DEVICES | METALS | VIAS


def main(argv):
    if len(argv) != 3:
        print("usage: core_layout.py CORE.gds OUT.png", file=sys.stderr)
        return 2
    source, target = argv[1:]
    if not os.path.isfile(source):
        print(f"core_layout.py: {source} is missing; run make layout first", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(source, True)
    view.load_layer_props(LAYER_PROPERTIES)
    layout = view.cellview(0).layout()
    for properties in view.each_layer():
        info = layout.get_info(properties.layer_index()) if properties.layer_index() >= 0 else None
        properties.visible = info is not None and (info.layer, info.datatype) in SHOWN
    view.max_hier()
    view.zoom_fit()
    view.save_image(target, 800, 700)
    box = layout.top_cell().dbbox()
    print(f"{os.path.basename(target)}: {box.width():.1f} x {box.height():.1f} um, {box.area() / 1e6:.4f} mm^2")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
