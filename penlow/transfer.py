# ----------------------------------------------------------------------------
# transfer.py    DC transfer of the whole filter, static compression
# ----------------------------------------------------------------------------

import math

import numpy as np

from . import bench, fixture, measure, ngspice, records, search

CODE = (3, 3)        # at DC the code only moves capacitors, so no search is run
SPAN = 0.25
STEP = 0.005
LEVELS = {"m200": -0.2, "m100": -0.1, "p100": 0.1, "p200": 0.2}
CURVE_FROM = 0.02    # the compression curve leaves out the points where out(v) - out(0) is small


def sweep(environment, name="transfer"):
    """vin and out over one dc sweep of the source about the common level."""
    control = [".control", "set num_threads=1", f"dc vsig {-SPAN:g} {SPAN:g} {STEP:g}",
               f"wrdata {name}_sweep.txt v(vin) v(out)", ".endc"]
    deck = fixture.deck(environment, "\n".join(control), code=CODE, signal="dc 0", title="penlow transfer")
    folder = environment["SIGNOFF_DIR"]
    ngspice.run(deck, folder, name)
    return read_sweep(f"{folder}/{name}_sweep.txt")


def read_sweep(path):
    """Source level, vin and out of the sweep file, which must hold every point of the sweep."""
    source, vin, out = ngspice.read_real(path, 2)
    count = round(2 * SPAN / STEP) + 1
    if len(source) != count or not np.allclose(source, np.linspace(-SPAN, SPAN, count), atol=1e-9):
        raise ngspice.SimulationError(f"{path} holds {len(source)} points, not the {count} of the sweep")
    return source, vin, out


def compression_figures(source, vin, out):
    """dc_gain_db and the compression at each level, and each size's larger magnitude of both signs."""
    center = float(np.interp(0.0, source, vin))
    slope, found = measure.static_compression(vin, out, center, list(LEVELS.values()))
    figures = {"dc_gain_db": 20 * math.log10(slope)}
    figures.update({f"compression_{name}_pct": 100 * value for name, value in zip(LEVELS, found)})
    for size in ("100", "200"):
        worst = max(abs(figures[f"compression_m{size}_pct"]), abs(figures[f"compression_p{size}_pct"]))
        figures[f"compression_{size}m_pct"] = worst
    return figures, center, slope


def write_curves(folder, vin, out, center):
    """The swept curve and its compression, for the datasheet."""
    offset = vin - center
    records.write_table(f"{folder}/transfer.txt", ["vin_offset_mv", "vin_v", "out_v"],
                        np.column_stack([1e3 * offset, vin, out]))
    kept = np.abs(offset) >= CURVE_FROM
    _, curve = measure.static_compression(vin, out, center, list(offset[kept]))
    records.write_table(f"{folder}/transfer_compression.txt", ["vin_offset_mv", "compression_pct"],
                        np.column_stack([1e3 * offset[kept], 100 * np.array(curve)]))


def main():
    environment = ngspice.environment()
    source, vin, out = sweep(environment)
    figures, center, _ = compression_figures(source, vin, out)
    write_curves(environment["SIGNOFF_DIR"], vin, out, center)
    return {"code": search.code_number(CODE), **figures}


if __name__ == "__main__":
    bench.entry("transfer", main)
