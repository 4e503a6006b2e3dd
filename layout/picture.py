"""Picture of a drawn cell from its GDS: python3 layout/picture.py GDS PNG [WIDTH]."""

import os
import sys

import klayout.lay as lay

LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")


def main(arguments):
    if len(arguments) not in (2, 3):
        print(__doc__, file=sys.stderr)
        return 2
    gds, png = arguments[:2]
    width = int(arguments[2]) if len(arguments) == 3 else 1200
    if not os.path.isfile(gds):
        print(f"picture: {gds} is missing", file=sys.stderr)
        return 1
    if not os.path.isfile(LAYERS):
        print(f"picture: the kit's layer properties {LAYERS} are missing", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds)
    view.load_layer_props(LAYERS)
    view.max_hier()
    box = view.active_cellview().layout().top_cell().dbbox().enlarged(2.0, 2.0)
    height = max(1, round(width * box.height() / box.width()))
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(png, width, height)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
