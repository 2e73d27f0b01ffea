# ----------------------------------------------------------------------------
# plots.py    Datasheet plots from the curves, records and transfer runs
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np

from . import ngspice, records, records_doc, search, step, transfer

CORNERS = records_doc.CORNERS
COLOURS = {"tt": "#1f4e9c", "slow": "#c0392b", "fast": "#2e8b57"}
SIZE = (6.0, 4.0)
DPI = 100
STYLE = {
    "font.size": 8,
    "axes.titlesize": 9,
    "axes.grid": True,
    "grid.color": "#d0d0d0",
    "grid.linewidth": 0.5,
    "lines.linewidth": 1.2,
    "legend.fontsize": 7,
    "legend.frameon": False,
    "savefig.dpi": DPI,
}


class PlotError(RuntimeError):
    pass


def figures(folder):
    try:
        return ngspice.read_print(Path(folder) / "command.log")
    except ngspice.SimulationError as error:
        raise PlotError(f"{folder}: {error}") from None


def columns(folder, name, count):
    try:
        return ngspice.read_columns(Path(folder) / name, count)
    except ngspice.SimulationError as error:
        raise PlotError(f"{folder}: {error}") from None


def save(figure, path):
    figure.savefig(path, dpi=DPI, pil_kwargs={"optimize": True})
    plt.close(figure)
    return path


def code_label(printed):
    return f"code {printed:02.0f}"


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

def response(curves, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, folder in curves.items():
        frequency, extracted, _, modelled, _ = columns(folder, "response.txt", 5)
        label = code_label(figures(folder)["code"])
        axes.semilogx(frequency, extracted, color=COLOURS[corner], label=f"{corner}, extracted, {label}")
        axes.semilogx(frequency, modelled, color=COLOURS[corner], linestyle="--", label=f"{corner}, model, {label}")
    axes.axhline(-3, color="grey", linewidth=0.6, linestyle=":")
    axes.axvline(search.ATTEN_HZ, color="grey", linewidth=0.6, linestyle=":")
    axes.set_xlim(1e5, 2e8)
    axes.set_ylim(-50, 5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain, out against vin (dB)")
    axes.set_title("Frequency response at each corner's trim code (extracted core, model dashed)")
    axes.legend(loc="lower left", ncol=2)
    figure.tight_layout()
    return save(figure, out / "response.png")


def codes(curves, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, folder in curves.items():
        first, second, f0, _, _ = columns(folder, "codes.txt", 5)
        index = 8 * first + second
        for word in range(8):
            group = first == word
            axes.plot(index[group], f0[group] / 1e6, color=COLOURS[corner], marker=".", markersize=3,
                      label=f"{corner}, extracted" if word == 0 else None)
        printed = figures(folder)["code"]
        chosen = (index == 8 * (printed // 10) + printed % 10)
        axes.plot(index[chosen], f0[chosen] / 1e6, color=COLOURS[corner], marker="o", markersize=6, fillstyle="none",
                  linestyle="none", label=f"{corner}, chosen {code_label(printed)}")
    axes.axhspan(9.5, 10.5, color="#e8e8e8", zorder=0)
    axes.set_xticks(range(0, 64, 8), [f"T1 = {word}" for word in range(8)])
    axes.set_xlabel("trim code (T1 word, then T2 word 0 to 7 within each group)")
    axes.set_ylabel("f0, -3 dB (MHz)")
    axes.set_title("f0 of every trim code (extracted core); shaded, 9.5 to 10.5 MHz")
    axes.legend(loc="upper right", ncol=2)
    figure.tight_layout()
    return save(figure, out / "f0_codes.png")


def noise(curves, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, folder in curves.items():
        frequency, density = columns(folder, "noise.txt", 2)
        total = figures(folder)["noise_uvrms"]
        axes.loglog(frequency, 1e9 * density, color=COLOURS[corner],
                    label=f"{corner}, extracted, {total:.0f} uVrms from 1 kHz to 20 MHz")
    axes.set_xlim(1e3, 2e7)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise density (nV/sqrt(Hz))")
    axes.set_title("Output noise at each corner's trim code (extracted core, .noise)")
    axes.legend(loc="lower left")
    figure.tight_layout()
    return save(figure, out / "noise.png")


def hd3_amplitude(kept, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, folder in kept.items():
        amplitude, _, hd3 = columns(folder, "hd3_amplitude.txt", 3)
        axes.plot(amplitude, hd3, color=COLOURS[corner], linestyle="--", marker=".", label=f"{corner}, model")
        axes.plot([100], [figures(folder)["hd3_transistors_dbc"]], color=COLOURS[corner], marker="o", linestyle="none",
                  label=f"{corner}, extracted core")
    axes.plot([100], [records_doc.LIMIT_DBC], color="black", marker="_", markersize=16, markeredgewidth=1.5,
              linestyle="none", label="limit at 100 mV, 2 MHz")
    axes.axvspan(1e3 * records.FIT_RANGE_V, 310, color="#f0f0f0", zorder=0)
    axes.text(205, -23, "model extrapolated past the +/-100 mV fit", ha="center", color="grey")
    axes.set_xlim(0, 310)
    axes.set_ylim(-90, -20)
    axes.set_xlabel("tone amplitude (mV peak)")
    axes.set_ylabel("HD3 at the output (dBc)")
    axes.set_title("HD3 of a 2 MHz tone against amplitude (model dashed, extracted core at 100 mV)")
    axes.legend(loc="lower right")
    figure.tight_layout()
    return save(figure, out / "hd3_amplitude.png")


def steps(curves, out):
    points, _ = step.source()
    source_time, source_level = np.array(points).T
    figure, panels = plt.subplots(1, len(step.STEPS), figsize=SIZE, sharey=True)
    for panel, size in zip(panels, step.STEPS):
        outward = [edge for edge in step.edges() if edge.size == size and edge.level != 0]
        for edge in outward:
            style = "-" if edge.sign == "up" else "--"
            for corner, folder in curves.items():
                time, output = columns(folder, "step.txt", 2)
                window = (time >= edge.start - 20e-9) & (time <= edge.start + edge.hold)
                before = np.interp(edge.start, time, output)
                panel.plot(1e9 * (time[window] - edge.start), 1e3 * (output[window] - before), color=COLOURS[corner],
                           linestyle=style, label=f"{corner}, extracted, {edge.sign}")
            grid = np.linspace(edge.start - 20e-9, edge.start + edge.hold, 400)
            level = np.interp(grid, source_time, source_level) - np.interp(edge.start, source_time, source_level)
            panel.plot(1e9 * (grid - edge.start), 1e3 * level, color="grey", linewidth=0.8, linestyle=":",
                       label="source, 1 ns edge" if edge.sign == "up" else None)
        panel.set_title(f"{1e3 * size:.0f} mV steps from rest, up and down")
        panel.set_xlabel("time from the edge (ns)")
    panels[0].set_ylabel("output change (mV)")
    panels[-1].legend(loc="center right")
    figure.suptitle("Step response through the 200 ohm source (extracted core, down dashed)", fontsize=9)
    figure.tight_layout()
    return save(figure, out / "step.png")


def transfers(swept, out):
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE)
    for corner, folder in swept.items():
        offset, _, output = columns(folder, "transfer.txt", 3)
        level, compression = columns(folder, "transfer_compression.txt", 2)
        label = f"{corner}, extracted, {code_label(figures(folder)['code'])}"
        left.plot(offset, 1e3 * (output - np.interp(0, offset, output)), color=COLOURS[corner], label=label)
        right.plot(level, compression, color=COLOURS[corner], marker=".", markersize=2, label=label)
    reach = 1e3 * transfer.SPAN
    left.plot([-reach, reach], [-reach, reach], color="grey", linewidth=0.8, linestyle=":", label="gain of 1")
    left.set_xlabel("vin less the common level (mV)")
    left.set_ylabel("out less its level at rest (mV)")
    left.legend(loc="upper left")
    right.axhline(1, color="black", linewidth=0.8, linestyle="--", label="row limit at 100 and 200 mV")
    for edge in (-200, -100, 100, 200):
        right.axvline(edge, color="grey", linewidth=0.6, linestyle=":")
    right.set_ylim(bottom=-1)
    right.set_xlabel("vin less the common level (mV)")
    right.set_ylabel("static compression (%)")
    right.legend(loc="upper center")
    figure.suptitle("DC transfer at code 33 and its static compression (extracted core)", fontsize=9)
    figure.tight_layout()
    return save(figure, out / "transfer.png")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m penlow.plots", description="datasheet plots")
    parser.add_argument("--runs", default="build/signoff", help="folder of the sign-off's run folders")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    args = parser.parse_args(argv)
    out = Path(args.out)
    curves = {corner: records_doc.run_folder(args.runs, "curves", corner) for corner in CORNERS}
    kept = {corner: records_doc.run_folder(args.runs, "records", corner) for corner in CORNERS}
    swept = {corner: records_doc.run_folder(args.runs, "transfer", corner) for corner in CORNERS}
    plt.rcdefaults()
    plt.rcParams.update(STYLE)
    try:
        written = [response(curves, out), codes(curves, out), noise(curves, out), hd3_amplitude(kept, out), steps(curves, out),
                   transfers(swept, out)]
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
