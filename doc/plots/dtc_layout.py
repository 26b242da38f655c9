"""Draws the DTC's layout, as built by `make layout`, into a small PNG with the kit's layer colours.

usage: $PYTHON_EXE doc/plots/dtc_layout.py build/layout/dtc.gds OUT.png
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

# diffusion, poly, local interconnect, metal 1 to 4 and the MIM layer, in GDS numbers
SHOWN = {(65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44), (64, 20)}


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    gds, out = argv[1], argv[2]
    if not os.path.isfile(gds):
        print(f"{gds}: no such layout; run make layout first", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    layout = view.cellview(0).layout()
    for props in view.each_layer():
        info = layout.get_info(props.layer_index()) if props.layer_index() >= 0 else None
        props.visible = info is not None and (info.layer, info.datatype) in SHOWN
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    width = 900
    height = int(width * box.height() / box.width()) + 20
    view.save_image(out, width, height)
    print(f"{layout.top_cell().name}: {box.width():.1f} um by {box.height():.1f} um, {box.width() * box.height():.0f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
