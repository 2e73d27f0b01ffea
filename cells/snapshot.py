#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# snapshot.py    PNG picture of an xschem schematic
# ----------------------------------------------------------------------------
# Usage: python3 cells/snapshot.py IN.sch OUT.png
# Needs xschem, rsvg-convert (Debian librsvg2-bin) and ImageMagick's magick.

import os
import re
import shutil
import subprocess
import sys
import tempfile

XSCHEMRC = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2/libs.tech/xschem/xschemrc")
ZOOM = 3
COLORS = 32
BORDER_PX = 20

# xschem 3.4.7 prints the rppd symbol's expr_eng() resistance formula as raw
# text, a line longer than the drawing, so it is left out of the picture.
FORMULA = re.compile(r"<text[^>]*>\s*R=expr_eng\(.*?</text>\s*", re.S)


def run(command):
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        sys.exit(f"snapshot: {command[0]} failed\n{result.stdout}{result.stderr}")


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: snapshot.py IN.sch OUT.png")
    source, target = argv[1], argv[2]
    if not os.path.isfile(source):
        sys.exit(f"snapshot: no schematic {source}")
    for tool in ("xschem", "rsvg-convert", "magick"):
        if shutil.which(tool) is None:
            sys.exit(f"snapshot: {tool} is not on PATH")

    with tempfile.TemporaryDirectory() as folder:
        svg = os.path.join(folder, "schematic.svg")
        raw = os.path.join(folder, "raw.png")

        # Light colour scheme, so the background is white
        run(["xschem", "-q", "-x", "--rcfile", XSCHEMRC,
             "--tcl", "set dark_colorscheme 0; set undo_type memory",
             "--svg", "--plotfile", svg, source])

        # xschem exits 0 even when it wrote nothing
        if not os.path.isfile(svg):
            sys.exit(f"snapshot: xschem wrote no SVG for {source}")
        with open(svg) as handle:
            text = handle.read()
        if "<svg" not in text:
            sys.exit(f"snapshot: xschem wrote no SVG for {source}")
        text = FORMULA.sub("", text)
        with open(svg, "w") as handle:
            handle.write(text)

        run(["rsvg-convert", "--zoom", str(ZOOM), "--background-color", "white", "--output", raw, svg])
        run(["magick", raw, "-trim", "+repage", "-bordercolor", "white", "-border", str(BORDER_PX),
             "+dither", "-colors", str(COLORS),
             "-set", "comment", f"Written by cells/snapshot.py from {source}",
             "-define", "png:exclude-chunks=date,time", "PNG8:" + target])

    print(f"snapshot: {target}")


if __name__ == "__main__":
    main(sys.argv)
