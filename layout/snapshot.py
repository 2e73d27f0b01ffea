# ----------------------------------------------------------------------------
# snapshot.py    PNG picture of a GDS cell
# ----------------------------------------------------------------------------
# Usage: $PYTHON_EXE layout/snapshot.py IN.gds OUT.png [WIDTH_PX]

import os
import struct
import sys
import zlib

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", ""),
                                "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def add_comment(path, text):
    """Insert a tEXt chunk after IHDR, so that the picture names its generator."""
    with open(path, "rb") as handle:
        data = handle.read()
    payload = b"Comment\0" + text.encode("latin-1")
    chunk = struct.pack(">I", len(payload)) + b"tEXt" + payload
    chunk += struct.pack(">I", zlib.crc32(b"tEXt" + payload) & 0xFFFFFFFF)
    end_of_header = 8 + 4 + 4 + 13 + 4
    with open(path, "wb") as handle:
        handle.write(data[:end_of_header] + chunk + data[end_of_header:])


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
    add_comment(target, f"Written by layout/snapshot.py from {source}")
    print(f"snapshot: {target} {width} x {height} px")


if __name__ == "__main__":
    main(sys.argv)
