# ----------------------------------------------------------------------------
# snapshot.py    PNG picture of a GDS cell
# ----------------------------------------------------------------------------
# Usage: $PYTHON_EXE layout/snapshot.py IN.gds OUT.png [WIDTH_PX]

import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", ""),
                                "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def main(argv):
    if len(argv) not in (3, 4):
        sys.exit("usage: snapshot.py IN.gds OUT.png [WIDTH_PX]")
    source, target = argv[1], argv[2]
    width = int(argv[3]) if len(argv) == 4 else 800

    view = lay.LayoutView()
    view.load_layout(source, True)
    if os.path.exists(LAYER_PROPERTIES):
        view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()

    box = view.active_cellview().cell.dbbox()
    height = int(width * box.height() / box.width())
    view.save_image(target, width, height)
    print(f"snapshot: {target} {width} x {height} px")


if __name__ == "__main__":
    main(sys.argv)
