# ----------------------------------------------------------------------------
# extracted.py    Which core each whole-filter run simulated
# ----------------------------------------------------------------------------
"""Reads the cells file of every bench run under a sign-off folder and says whether the core that
ngspice used was the extracted one.

The sign-off marks a row "on the schematic" as soon as one cell of its bench has no layout, and
the bias is kept a schematic leaf, so its tables cannot say which runs had the drawn core. ngspice
keeps a subcircuit's first definition, so the core a run used is the first penlow_core in its
cells file; Magic's extraction heads its netlist with "* penlow_core, extracted by Magic".
"""

import argparse
import sys
from collections import Counter
from pathlib import Path

def core_of(path, cell="penlow_core"):
    """'extracted', 'schematic', or None when the run has no such cell (by default the core)."""
    previous = ""
    for line in Path(path).read_text().splitlines():
        if line.lower().startswith(f".subckt {cell} "):
            return "extracted" if previous.strip().lower() == f"* {cell}, extracted by magic" else "schematic"
        if line.strip():
            previous = line
    return None


def survey(folder, cell="penlow_core"):
    """{bench: Counter of 'extracted', 'schematic' and 'no core'} over every run of the folder."""
    runs = sorted(Path(folder).glob("spec/*/*/cells.spice"))
    if not runs:
        raise FileNotFoundError(f"no bench runs under {folder}/spec")
    found = {}
    for path in runs:
        bench = path.parent.parent.name
        found.setdefault(bench, Counter())[core_of(path, cell) or "no core"] += 1
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m penlow.extracted", description=__doc__.split("\n")[0])
    parser.add_argument("folder", help="a sign-off run folder, such as build/signoff/penlow")
    args = parser.parse_args(argv)
    try:
        found = survey(args.folder)
    except FileNotFoundError as error:
        print(f"extracted: {error}", file=sys.stderr)
        return 1
    failed = False
    for bench, counts in sorted(found.items()):
        runs = sum(counts.values())
        if counts["schematic"]:
            failed = True
            print(f"{bench}: schematic core in {counts['schematic']} of {runs} runs")
        elif counts["extracted"]:
            print(f"{bench}: extracted core in {counts['extracted']} of {runs} runs")
        else:
            print(f"{bench}: no core in its {runs} runs")
    if not any(counts["extracted"] for counts in found.values()):
        print("extracted: no run simulated the extracted core", file=sys.stderr)
        failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
