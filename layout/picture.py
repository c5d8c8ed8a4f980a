"""Picture of a drawn cell"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
WIDTH = 1200


def main(arguments):
    if len(arguments) != 2:
        print("usage: picture.py CELL.gds PICTURE.png", file=sys.stderr)
        return 2
    gds, picture = arguments
    if not os.path.isfile(gds):
        print("%s is missing" % gds, file=sys.stderr)
        return 1

    # Load the cell with the kit's colours
    print("reading %s" % gds, flush=True)
    view = lay.LayoutView()
    view.load_layout(gds, True)
    if os.path.isfile(LAYER_PROPERTIES):
        view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()

    # Keep the aspect of the cell
    box = view.active_cellview().cell.dbbox()
    height = max(200, int(WIDTH * box.height() / max(box.width(), 1e-9)))
    view.save_image(picture, WIDTH, height)
    print("wrote %s (%d x %d, cell %.1f x %.1f um)" % (picture, WIDTH, height, box.width(), box.height()), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
