#!/usr/bin/env python3
# ------------------------------------------------------------------------
# plot_mixcore.py   generates doc/mixcore_layout.png from the core's GDS
# ------------------------------------------------------------------------

import os
import sys

import klayout.lay as lay

PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
WIDTH = 600


def main(argv):
    if len(argv) != 3:
        print("usage: plot_mixcore.py IN.gds OUT.png", file=sys.stderr)
        return 2
    view = lay.LayoutView()
    view.load_layout(argv[1], True)
    if os.path.isfile(PROPERTIES):
        view.load_layer_props(PROPERTIES)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()

    box = view.active_cellview().cell.dbbox()
    height = round(WIDTH * box.height() / box.width())
    view.save_image(argv[2], WIDTH, height)
    print(f"plot_mixcore: wrote {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
