# ----------------------------------------------------------------------------
# datasheet.py    Electrical table of the datasheet from a sign-off run
# ----------------------------------------------------------------------------

import argparse
import sys
import tomllib
from pathlib import Path

from . import ngspice, table

TABLES = ("specification", "project")
CORNERS = ("tt", "slow", "fast")

# Figures of the model bench, as (label, printed name)
OTA = [
    ("Gm (uS)", "gm_us"),
    ("third-order coefficient gm3 (uA/V^3)", "gm3"),
    ("output conductance Go (uS)", "go_us"),
    ("output capacitance Co (fF)", "co_ff"),
    ("input capacitance Ci (fF)", "ci_ff"),
    ("excess delay tau (ps)", "tau_ps"),
    ("damping OTA Gm (uS)", "gd_us"),
    ("damping OTA tau (ps)", "gd_tau_ps"),
]
POWERDOWN = [
    ("supply current with en low (nA)", "idd_off_na"),
    ("wake-up, the slowest of the four charge states (us)", "wake_us"),
    ("wake-up with n1 and out at vss (us)", "wake_low_us"),
    ("wake-up with n1 and out at vdd (us)", "wake_high_us"),
    ("wake-up with n1 at vss and out at vdd (us)", "wake_n1_low_us"),
    ("wake-up with n1 at vdd and out at vss (us)", "wake_n1_high_us"),
]
HELD = [
    ("code chosen at 1.2 V and 27 C (T1 tens, T2 units)", "code"),
    ("f0 there (MHz)", "f0_trim_mhz"),
    ("f0 at 1.14 V, 0 C (MHz)", "f0_low_cold_mhz"),
    ("f0 at 1.14 V, 85 C (MHz)", "f0_low_hot_mhz"),
    ("f0 at 1.32 V, 0 C (MHz)", "f0_high_cold_mhz"),
    ("f0 at 1.32 V, 85 C (MHz)", "f0_high_hot_mhz"),
    ("drift, greatest less least over the trimmed f0 (%)", "drift_pct"),
]
AGREEMENT = [
    ("f0 of the model at the mid code (MHz)", "f0_mhz"),
    ("f0 of the extracted core at the mid code (MHz)", "f0_transistors_mhz"),
    ("model f0 against the extracted core (%)", "f0_err_pct"),
]

# Benches whose figure is not a circuit's as simulated
DECLARED = {
    "model": "model against extracted",
    "landing": "landing model",
}


class DatasheetError(ValueError):
    pass


def specs(config, origin="project"):
    """Every [[spec]] of a configuration (signoff/NAME.toml, with paths from the root above it) and the
    files it includes, as {name: spec}. Each spec gets its origin: "specification" from an included
    limits file, "project" from the configuration."""
    config = Path(config)
    if not config.is_file():
        raise DatasheetError(f"{config} not found")
    data = tomllib.loads(config.read_text())
    found = {}
    for include in ([data["include"]] if isinstance(data.get("include"), str) else data.get("include", [])):
        found.update(specs(config.parent.parent / include, "specification"))
    for spec in data.get("spec", []):
        found[spec["name"]] = {**spec, "origin": origin}
    return found


def all_drawn(config):
    """True when every library cell of a configuration has a layout, so that the netlists that the
    sign-off calls "configured" are Magic's extractions."""
    data = tomllib.loads(Path(config).read_text())
    library = data.get("library", {})
    layouts = {cell["name"]: cell.get("layout", library.get("layout", "")) for cell in data.get("cell", [])}
    return all(layouts.get(name, library.get("layout", "")) for name in library.get("cells", []))


def source(bench, netlists, drawn):
    """What a row's figures were simulated on, as the sign-off names it, or what the bench declares."""
    if bench in DECLARED:
        return DECLARED[bench]
    return ", ".join(sorted({"extracted" if drawn and netlist == "configured" else netlist for netlist in netlists}))


def typical(figures):
    return figures["tt"][0] if "tt" in figures else None


def number(value):
    return "" if value is None or value == "" else f"{float(value):.4g}"


def electrical(config, run, origin="specification"):
    """The rows of one origin as a markdown table."""
    rows = table.rows(Path(run) / "spec")
    spec = specs(config)
    drawn = all_drawn(config)
    lines = ["| row | limit | least | typical | greatest | unit | from | bench | verdict |",
             "|---|---|---:|---:|---:|---|---|---|---|"]
    for row in rows:
        if row["name"] is None:
            named = [name for name, one in spec.items() if one.get("about") == row["about"]]
            if len(named) != 1:
                raise DatasheetError(f"the unmeasured row {row['about']!r} matches {len(named)} rows of {config}")
            row["name"] = named[0]
        if row["name"] not in spec:
            raise DatasheetError(f"row {row['name']} is in the run but not in {config}")
        one = spec[row["name"]]
        if one["origin"] != origin:
            continue
        bench = one["figure"].split(".")[0]
        if row["figures"] and not all(row["netlists"]):
            raise DatasheetError(f"row {row['name']} names no netlist for some of its figures")
        name = row["about"] + (f" ({', '.join(one['corners'])} only)" if "corners" in one else "") + (" (stretch)" if one.get("stretch") else "")
        lines.append(f"| {name} | {row['limit']} | {number(row['least'])} | {number(typical(row['figures']))} | "
                     f"{number(row['greatest'])} | {row['unit']} | {source(bench, row['netlists'], drawn)} | {bench} | {table.verdict(row['status'])} |")
    return lines


def bench_table(run, bench, figures, corners=CORNERS):
    """One bench's printed figures at each corner, as a markdown table with a column per corner."""
    printed = {}
    for corner in corners:
        try:
            printed[corner] = ngspice.read_print(Path(run) / "spec" / bench / corner / "command.log")
        except ngspice.SimulationError as error:
            raise DatasheetError(f"{bench} at {corner}: {error}") from None
    lines = ["| figure | " + " | ".join(corners) + " |", "|---|" + "---:|" * len(corners)]
    for label, name in figures:
        missing = [corner for corner in corners if name not in printed[corner]]
        if missing:
            raise DatasheetError(f"{bench} printed no {name} at {', '.join(missing)}")
        lines.append(f"| {label} | " + " | ".join(number(printed[corner][name]) for corner in corners) + " |")
    return lines


def tables(config, run):
    """Every generated table of the datasheet, by its marker's name."""
    found = {f"{origin} rows": electrical(config, run, origin) for origin in TABLES}
    found["OTA figures"] = bench_table(run, "model", OTA)
    found["model agreement"] = bench_table(run, "model", AGREEMENT)
    found["power-down figures"] = bench_table(run, "powerdown", POWERDOWN)
    found["held trim figures"] = bench_table(run, "held", HELD)
    return found


def fill(document, name, lines):
    """Replace the lines between a document's markers of one table."""
    begin, end = f"<!-- {name}: generated by python3 -m penlow.datasheet -->", f"<!-- end of {name} -->"
    text = Path(document).read_text()
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise DatasheetError(f"{document} needs one '{begin}' and one '{end}', in that order")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    Path(document).write_text(head + begin + "\n" + "\n".join(lines) + "\n" + end + tail)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m penlow.datasheet")
    parser.add_argument("config", help="the configuration, such as signoff/penlow.toml")
    parser.add_argument("run", help="its sign-off run folder, such as build/signoff/penlow")
    parser.add_argument("--into", help="a document whose electrical table is replaced")
    args = parser.parse_args(argv)
    try:
        for name, lines in tables(args.config, args.run).items():
            if args.into:
                fill(args.into, name, lines)
            else:
                print("\n".join(lines) + "\n")
    except (DatasheetError, table.TableError, FileNotFoundError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
