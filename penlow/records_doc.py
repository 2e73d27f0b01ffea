# ----------------------------------------------------------------------------
# records_doc.py    doc/records.md from the records runs
# ----------------------------------------------------------------------------

import argparse
import dataclasses
import datetime
import sys
from pathlib import Path

import numpy as np

from . import hd3, measure, ngspice, records

CORNERS = ["tt", "slow", "fast"]
LIMIT_DBC = -34.0       # the specification's HD3 limit, 100 mV peak at 2 MHz
ROW_POINT = (round(1e3 * hd3.PEAK_V), round(hd3.TONE_HZ / 1e3))

# Data files of a run and their columns
TABLES = {
    "hd3_amplitude": 3,
    "hd3_frequency": 4,
    "im3": 5,
    "spectrum": 2,
}
NEEDED = ["code", "f0_mhz", "model_f0_mhz", "model_f0_err_pct", "spectrum_tone_khz", "spectrum_tone_mv", "sfdr_db",
          "sfdr_spur_khz", "spectrum_other_max_dbc", "hd3_transistors_dbc", "hd3_model_dbc", "hd3_model_error_db",
          *(f"spectrum_h{order}_dbc" for order in records.HARMONICS)]


class RecordError(RuntimeError):
    pass


@dataclasses.dataclass
class Record:
    corner: str
    date: str
    figures: dict
    tables: dict


def run_folder(runs, bench, corner):
    return Path(runs) / f"penlow.sim.{bench}-{corner}" / "spec" / bench / corner


def command(bench, corner):
    return (f"signoff sim signoff/penlow.toml {bench} --corner {corner} --samples 0 "
            f"--out build/signoff/penlow.sim.{bench}-{corner}")


def read(folder, corner):
    """One corner's figures and data files. A missing, failed or garbled run raises."""
    folder = Path(folder)
    log = folder / "command.log"
    if not log.exists():
        raise RecordError(f"{corner}: {log} was not written")
    text = log.read_text()
    failed = [line for line in text.splitlines() if "bench failed" in line]
    if failed:
        raise RecordError(f"{corner}: {failed[-1].strip()}")
    try:
        figures = ngspice.read_print(log)
        tables = {name: np.stack(ngspice.read_columns(folder / f"{name}.txt", count), axis=1)
                  for name, count in TABLES.items()}
    except ngspice.SimulationError as error:
        raise RecordError(f"{corner}: {error}") from None
    if missing := [name for name in NEEDED if name not in figures]:
        raise RecordError(f"{corner}: command.log lacks {', '.join(missing)}")
    if not all(np.all(np.isfinite(table)) for table in tables.values()):
        raise RecordError(f"{corner}: a data file holds nan or inf")
    date = datetime.datetime.fromtimestamp(log.stat().st_mtime, datetime.timezone.utc).date().isoformat()
    return Record(corner, date, figures, tables)


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def over(value):
    return value > LIMIT_DBC


def dbc(value):
    return f"{value:.1f}" + (" (over -34)" if over(value) else "")


def lookup(table, *key):
    """The row of a data table whose first columns equal key, to 0.1%."""
    rows = [row for row in table if all(abs(row[index] - value) <= 1e-3 * abs(value) for index, value in enumerate(key))]
    if len(rows) != 1:
        raise RecordError(f"{len(rows)} rows at {key}, not one")
    return rows[0]


def resolved(record, order):
    value = record.figures[f"spectrum_h{order}_dbc"]
    return f"{value:.1f}" + (" (unresolved)" if value < record.figures["spectrum_other_max_dbc"] else "")


def markdown(header, rows, left=1):
    """A table with its first left columns aligned left and the rest right."""
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * left + "---:|" * (len(header) - left)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines) + "\n"


def failures(done):
    """Points over the HD3 limit: those at the row's own point (100 mV at 2 MHz), which fail, and the
    others, which the limit does not cover."""
    failing, informative = [], []
    for record in done:
        transistors = record.figures["hd3_transistors_dbc"]
        if over(transistors):
            failing.append(f"{record.corner}: HD3 at 100 mV and 2 MHz on the extracted core, {transistors:.1f} dBc, "
                           "fails the specification's limit of -34 dBc.")
        for amplitude, _, value in record.tables["hd3_amplitude"]:
            if not over(value):
                continue
            if (round(amplitude), ROW_POINT[1]) == ROW_POINT:
                failing.append(f"{record.corner}: model HD3 at 100 mV and 2 MHz, {value:.1f} dBc, is over the limit.")
            else:
                informative.append(f"{record.corner}: model HD3 at {amplitude:g} mV and 2 MHz, {value:.1f} dBc.")
        for frequency, _, value, _ in record.tables["hd3_frequency"]:
            if over(value) and round(frequency) != ROW_POINT[1]:
                informative.append(f"{record.corner}: model HD3 at 100 mV and {frequency / 1e3:g} MHz, {value:.1f} dBc.")
    return failing, informative


def write(done, broken, out):
    columns = [record.corner for record in done]
    first = done[0] if done else None

    out.write("<!-- Generated by python3 -m penlow.records_doc from the records runs (make records); "
              "do not edit by hand. -->\n\n")
    out.write("# Penlow records\n\n")
    out.write(
        "These records hold the figures that take too long for CI. They run on the Verilog-A model of the biquad\n"
        "(model/penlow_ota.va), whose five OTAs are set at each corner from ota_char on the extracted OTA cells and\n"
        "whose MIMs and trim arrays are the kit's cells, as the model bench builds it. Each record takes the\n"
        "trim code that the search chose on the extracted core at the same corner, so it sits at the code of\n"
        "the datasheet's rows. Every tone is read over whole periods after 2 us of settling, so each spectrum\n"
        "is coherent. The model's cubic is fitted by ota_char over +/-100 mV at the OTA input, so every figure\n"
        "above 100 mV peak is extrapolated. The model is noiseless in a transient, so its spectra are the\n"
        "deterministic part only. The specification's HD3 limit of -34 dBc applies to a 100 mV peak tone at\n"
        "2 MHz alone, and every other point is compared with it for information.\n\n")

    # Runs
    out.write("## 1. Runs\n\n")
    out.write("Each corner was run by the command in the table below, on the date given.\n\n")
    rows = [[record.corner, f"`{command('records', record.corner)}`", record.date,
             f"{record.figures['code']:.0f}", f"{record.figures['f0_mhz']:.2f}", f"{record.figures['model_f0_mhz']:.2f}"]
            for record in done]
    rows += [[corner, f"`{command('records', corner)}`", "failed", "", "", ""] for corner, _ in broken]
    out.write(markdown(["corner", "command", "date", "code", "f0, extracted (MHz)", "f0, model (MHz)"], rows, left=3))
    out.write("\nThe code gives the T1 word in the tens and the T2 word in the units.\n\n")
    if not done:
        out.write("No corner produced a record.\n\n")

    # HD3 against amplitude
    out.write("## 2. HD3 against amplitude\n\n")
    out.write("The table below gives the model's HD3 at the output for a 2 MHz tone of each peak amplitude.\n\n")
    if first is not None:
        rows = []
        for amplitude in first.tables["hd3_amplitude"][:, 0]:
            note = "row point" if round(amplitude) == ROW_POINT[0] else ("extrapolated" if amplitude > 1e3 * records.FIT_RANGE_V else "")
            rows.append([f"{amplitude:g}", *(dbc(lookup(record.tables["hd3_amplitude"], amplitude)[2]) for record in done), note])
        out.write(markdown(["amplitude (mV peak)", *(f"{corner} (dBc)" for corner in columns), "note"], rows) + "\n")

    # HD3 against frequency
    out.write("## 3. HD3 against frequency\n\n")
    out.write(
        "HD3 of a lowpass is taken at its output, so the third harmonic of a tone above about 3.3 MHz lies past\n"
        "f0 and is attenuated by the filter itself. The last column gives that attenuation at tt, as the model's\n"
        "gain at 3f less its gain at f. The table below gives the model's HD3 for a 100 mV peak tone.\n\n")
    if first is not None:
        rows = []
        for frequency, _, _, fall in first.tables["hd3_frequency"]:
            rows.append([f"{frequency / 1e3:g}", *(dbc(lookup(record.tables["hd3_frequency"], frequency)[2]) for record in done),
                         f"{fall:.1f}"])
        out.write(markdown(["tone (MHz)", *(f"{corner} (dBc)" for corner in columns), f"gain at 3f against f, {first.corner} (dB)"],
                           rows) + "\n")

    # IM3
    out.write("## 4. Two-tone IM3\n\n")
    out.write(
        "Two tones of equal amplitude, 200 kHz apart, drive the model in series through the 200 ohm source.\n"
        "Each product (2 f1 - f2 and 2 f2 - f1) is taken against the tone beside it, and the table below gives\n"
        "the worse of the two, with the lower and the upper product in parentheses.\n\n")
    if first is not None:
        rows = []
        for low, high, level, _, _ in first.tables["im3"]:
            cells = []
            for record in done:
                _, _, _, lower, upper = lookup(record.tables["im3"], low, high, level)
                cells.append(f"{max(lower, upper):.1f} ({lower:.1f} / {upper:.1f})")
            rows.append([f"{low / 1e3:g} and {high / 1e3:g}", f"{level:g}", f"{2 * level:g}", *cells])
        out.write(markdown(["tones (MHz)", "each (mV peak)", "together (mV peak)", *(f"{corner} (dBc)" for corner in columns)],
                           rows) + "\n")
        out.write("The table below gives the input third-order intercept, from the 50 mV points: the tone level\n"
                  "raised by half the magnitude of IM3.\n\n")
        names = sorted({name for record in done for name in record.figures if name.startswith("iip3_")})
        rows = [[f"{name.split('_')[1].removesuffix('mhz')}", *(f"{record.figures[name]:.0f}" if name in record.figures else "missing"
                                                                   for record in done)] for name in names]
        out.write(markdown(["tones centred on (MHz)", *(f"{corner} (mV peak)" for corner in columns)], rows) + "\n")

    # Spectrum
    out.write("## 5. Output spectrum\n\n")
    if first is not None:
        tone = first.figures["spectrum_tone_khz"]
        out.write(
            f"One tone of 100 mV peak at {tone / 1e3:.5f} MHz ({records.CYCLES} periods in {records.SAMPLES} samples) is\n"
            f"sampled at 40 MS/s, as the ADC takes it, over {1e6 * records.SAMPLES / records.RATE:g} us, which gives the\n"
            "spectrum to 20 MHz in bins of 19.5 kHz. The counts are coprime, so every harmonic folds onto a bin of\n"
            "its own. It is the model's deterministic spectrum only, with no noise. The largest bin that is neither\n"
            "DC nor a harmonic bounds what the record resolves, and a harmonic under it is marked unresolved. The\n"
            "table below lists the tone, the spurious-free range to the largest other bin above DC, and each\n"
            "harmonic below 20 MHz.\n\n")
        rows = [["tone at the output (mV peak)", *(f"{record.figures['spectrum_tone_mv']:.2f}" for record in done)],
                ["SFDR (dB)", *(f"{record.figures['sfdr_db']:.1f}" for record in done)],
                ["largest spur (MHz)", *(f"{record.figures['sfdr_spur_khz'] / 1e3:.3f}" for record in done)],
                ["largest bin neither DC nor a harmonic (dBc)", *(f"{record.figures['spectrum_other_max_dbc']:.1f}" for record in done)]]
        for order in records.HARMONICS:
            place = records.folded(order * records.CYCLES, records.SAMPLES) * records.RATE / records.SAMPLES / 1e6
            rows.append([f"HD{order} at {place:.3f} MHz (dBc)", *(resolved(record, order) for record in done)])
        out.write(markdown(["figure", *columns], rows) + "\n")

    # Model against transistors
    out.write("## 6. Model against the extracted core\n\n")
    out.write(
        "The hd3 row's point, 100 mV peak at 2 MHz, was run on the extracted core too, by the hd3 bench's own\n"
        "transient at the same corner and code. The table below sets it beside the model.\n\n")
    rows = [[record.corner, f"{record.figures['code']:.0f}", dbc(record.figures["hd3_transistors_dbc"]),
             dbc(record.figures["hd3_model_dbc"]), f"{record.figures['hd3_model_error_db']:+.1f}",
             f"{record.figures['model_f0_err_pct']:.2f}"] for record in done]
    out.write(markdown(["corner", "code", "extracted (dBc)", "model (dBc)", "model less extracted (dB)",
                        "model f0 against extracted (%)"], rows) + "\n")

    # Failures
    out.write("## 7. Failures\n\n")
    failing, informative = failures(done)
    failing = [f"{corner}: the records run failed ({message})." for corner, message in broken] + failing
    if failing:
        out.write("The following runs and points fail:\n\n")
        out.write("".join(f"- {line}\n" for line in failing) + "\n")
    else:
        out.write("Every corner ran, and the row's own point (100 mV at 2 MHz) lies under -34 dBc at every corner,\n"
                  "on the extracted core and on the model.\n\n")
    if informative:
        out.write("The following points lie over -34 dBc. The limit does not cover them, and they are listed for\n"
                  "information:\n\n")
        out.write("".join(f"- {line}\n" for line in informative))
    else:
        out.write("No other point lies over -34 dBc.\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m penlow.records_doc", description="doc/records.md from the records runs")
    parser.add_argument("--runs", default="build/signoff", help="folder of the sign-off's run folders")
    parser.add_argument("--out", default="-", help="Markdown file, or - for standard output")
    args = parser.parse_args(argv)
    done, broken = [], []
    for corner in CORNERS:
        try:
            done.append(read(run_folder(args.runs, "records", corner), corner))
        except (RecordError, measure.MeasureError) as error:
            broken.append((corner, str(error)))
    try:
        if args.out == "-":
            write(done, broken, sys.stdout)
        else:
            with open(args.out, "w") as out:
                write(done, broken, out)
    except RecordError as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    for corner, message in broken:
        print(f"records {corner} failed: {message}", file=sys.stderr)
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
