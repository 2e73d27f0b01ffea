# ----------------------------------------------------------------------------
# table.py    Results table from the sign-off's values files
# ----------------------------------------------------------------------------

import csv
import sys
from pathlib import Path


def rows(paths):
    found = {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise FileNotFoundError(f"{path} not found")
        with path.open() as handle:
            for row in csv.DictReader(handle):
                found[(row["row"], row["where"])] = row
    return found


def main(argv):
    if not argv:
        print("usage: python3 -m penlow.table VALUES.csv ...", file=sys.stderr)
        return 2
    found = rows(argv)
    if not found:
        print("no figures found", file=sys.stderr)
        return 1
    print(f"{'row':<24} {'corner':<8} {'value':>12} {'unit':<5} netlist")
    for (name, where), row in sorted(found.items()):
        print(f"{name:<24} {where:<8} {float(row['value']):>12.4g} {row['unit']:<5} {row['netlist']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
