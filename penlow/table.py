# ----------------------------------------------------------------------------
# table.py    Results table from the sign-off's tables
# ----------------------------------------------------------------------------

import csv
import re
import sys
from pathlib import Path

COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]


class TableError(ValueError):
    pass


def _table(path):
    lines = [line.strip() for line in path.read_text().split("\n") if line.strip().startswith("|")]
    if len(lines) < 2:
        raise TableError(f"{path} holds no table")
    head = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if head != COLUMNS:
        raise TableError(f"{path}: columns {head}, not {COLUMNS}")
    found = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(COLUMNS):
            raise TableError(f"{path}: garbled line {line!r}")
        found.append(dict(zip(COLUMNS, cells)))
    return found


def rows(folder):
    """Rows of one sign-off spec folder: values.csv gives the names, each corner's figure and the
    netlists simulated, table.md the limit and the verdict, row for row in the same order. A row that was not measured has a
    line in table.md only, and no name."""
    folder = Path(folder)
    for name in ("values.csv", "table.md"):
        if not (folder / name).is_file():
            raise TableError(f"{folder / name} not found")
    values, netlists = {}, {}
    with (folder / "values.csv").open() as handle:
        for line in csv.DictReader(handle):
            try:
                values.setdefault(line["row"], {})[line["where"]] = (float(line["value"]), line["unit"])
                netlists.setdefault(line["row"], set()).add(line["netlist"].strip())
            except (KeyError, TypeError, ValueError):
                raise TableError(f"{folder / 'values.csv'}: garbled line {line}") from None
    table = _table(folder / "table.md")
    measured = [line for line in table if line["Worst"]]
    if len(measured) != len(values):
        raise TableError(f"{folder}: {len(values)} rows in values.csv against {len(measured)} measured in table.md")
    names = iter(values)
    found = []
    for line in table:
        name = next(names) if line["Worst"] else None
        figures = values[name] if name else {}
        if any(unit != line["Unit"] for _, unit in figures.values()):
            raise TableError(f"{folder}: row {name} and table line {line['Row']!r} differ in unit")
        found.append({"name": name, "about": line["Row"], "limit": line["Limit"], "unit": line["Unit"],
                      "least": line["Least"], "greatest": line["Greatest"], "status": line["Status"], "figures": figures,
                      "netlists": netlists.get(name, set())})
    return found


def verdict(status):
    """The sign-off's verdict without the netlist that it names: 'met', 'missed (stretch)'."""
    return re.sub(r"\s+on the [^(]+", " ", status).strip()


def main(argv):
    if not argv:
        print("usage: python3 -m penlow.table SPEC_FOLDER ...", file=sys.stderr)
        return 2
    try:
        found = [row for folder in argv for row in rows(folder)]
    except TableError as error:
        print(error, file=sys.stderr)
        return 1
    if not found:
        print("no figures found", file=sys.stderr)
        return 1
    print(f"{'row':<26} {'where':<20} {'value':>10} {'unit':<5} {'limit':<28} verdict")
    for row in sorted(found, key=lambda one: one["name"] or ""):
        if not row["figures"]:
            print(f"{row['about'][:26]:<26} {'':<20} {'':>10} {row['unit']:<5} {row['limit']:<28} {row['status']}")
        for where, (value, unit) in row["figures"].items():
            print(f"{row['name']:<26} {where:<20} {value:>10.4g} {unit:<5} {row['limit']:<28} {verdict(row['status'])}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
