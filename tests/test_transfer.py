# ----------------------------------------------------------------------------
# test_transfer.py    DC transfer and static compression
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from penlow import measure, ngspice, plots, transfer

COMMON = 0.7
SOURCE = np.linspace(-transfer.SPAN, transfer.SPAN, round(2 * transfer.SPAN / transfer.STEP) + 1)


def swept(gain=0.99, even=0.0, odd=0.0):
    """out = 0.69 + gain (v + even v^2 - odd v^3) about the common level. The compression at v is then
    odd v^2 - even v, less the slope's own error over one sweep step."""
    vin = COMMON + SOURCE
    return SOURCE, vin, 0.69 + gain * (SOURCE + even * SOURCE ** 2 - odd * SOURCE ** 3)


def test_cubic_compresses_both_signs_alike():
    # odd = 1 / V^2 gives 1% at 100 mV and 4% at 200 mV
    figures, center, slope = transfer.compression_figures(*swept(odd=1.0))
    assert center == pytest.approx(COMMON)
    assert slope == pytest.approx(0.99, rel=1e-4)
    assert figures["dc_gain_db"] == pytest.approx(20 * math.log10(0.99), abs=1e-3)
    for name, expected in (("m100", 1.0), ("p100", 1.0), ("m200", 4.0), ("p200", 4.0)):
        assert figures[f"compression_{name}_pct"] == pytest.approx(expected, abs=0.005)


def test_even_term_tells_the_signs_apart():
    # even = 0.1 / V with odd = 1 / V^2: 2% at -100 mV, 0% at +100 mV, 6% at -200 mV, 2% at +200 mV
    figures, _, _ = transfer.compression_figures(*swept(even=0.1, odd=1.0))
    assert figures["compression_m100_pct"] == pytest.approx(2.0, abs=0.005)
    assert figures["compression_p100_pct"] == pytest.approx(0.0, abs=0.005)
    assert figures["compression_m200_pct"] == pytest.approx(6.0, abs=0.005)
    assert figures["compression_p200_pct"] == pytest.approx(2.0, abs=0.005)
    assert figures["compression_100m_pct"] == pytest.approx(2.0, abs=0.005)
    assert figures["compression_200m_pct"] == pytest.approx(6.0, abs=0.005)
    flipped, _, _ = transfer.compression_figures(*swept(even=-0.1, odd=1.0))
    assert flipped["compression_p200_pct"] == pytest.approx(6.0, abs=0.005)
    assert flipped["compression_m200_pct"] == pytest.approx(2.0, abs=0.005)
    assert flipped["compression_200m_pct"] == pytest.approx(6.0, abs=0.005)


def test_expansion_reads_as_a_positive_magnitude():
    figures, _, _ = transfer.compression_figures(*swept(odd=-0.5))
    assert figures["compression_p200_pct"] == pytest.approx(-2.0, abs=0.005)
    assert figures["compression_m200_pct"] == pytest.approx(-2.0, abs=0.005)
    assert figures["compression_200m_pct"] == pytest.approx(2.0, abs=0.005)
    assert figures["compression_100m_pct"] == pytest.approx(0.5, abs=0.005)


def test_half_the_gain_reads_six_db_less():
    whole, _, _ = transfer.compression_figures(*swept(gain=1.0))
    half, _, _ = transfer.compression_figures(*swept(gain=0.5))
    assert whole["dc_gain_db"] - half["dc_gain_db"] == pytest.approx(6.0206, abs=1e-3)
    assert half["compression_200m_pct"] == pytest.approx(0, abs=1e-6)


def test_sweep_that_falls_short_or_does_not_follow_fails():
    source, vin, out = swept()
    narrow = np.abs(source) <= 0.15
    with pytest.raises(measure.MeasureError):
        transfer.compression_figures(source[narrow], vin[narrow], out[narrow])
    with pytest.raises(measure.MeasureError):
        transfer.compression_figures(source, vin, np.full_like(out, 0.69))
    with pytest.raises(measure.MeasureError):
        transfer.compression_figures(source, vin, 1.4 - out)
    with pytest.raises(measure.MeasureError):
        transfer.compression_figures(source, vin[::-1], out)
    with pytest.raises(measure.MeasureError):
        measure.static_compression(vin, out, COMMON, [0.1, 0.0])
    broken = out.copy()
    broken[40] = np.nan
    with pytest.raises(measure.MeasureError):
        transfer.compression_figures(source, vin, broken)


def test_sweep_file_must_hold_every_point(tmp_path):
    source, vin, out = swept()
    path = tmp_path / "transfer_sweep.txt"
    np.savetxt(path, np.column_stack([source, vin, source, out]))
    found = transfer.read_sweep(path)
    assert np.allclose(found[2], out)
    np.savetxt(path, np.column_stack([source, vin, source, out])[:-5])
    with pytest.raises(ngspice.SimulationError, match="points"):
        transfer.read_sweep(path)
    path.write_text("-0.25 0.45 -0.25 0.46\n-0.245 oops -0.245 0.47\n0 0.7 0 0.69\n")
    with pytest.raises(ngspice.SimulationError, match="garbled"):
        transfer.read_sweep(path)
    with pytest.raises(ngspice.SimulationError):
        transfer.read_sweep(tmp_path / "missing.txt")


def test_curves_leave_out_the_middle(tmp_path):
    source, vin, out = swept(odd=1.0)
    transfer.write_curves(tmp_path, vin, out, COMMON)
    offset, _, written = np.loadtxt(tmp_path / "transfer.txt").T
    level, compression = np.loadtxt(tmp_path / "transfer_compression.txt").T
    assert len(offset) == len(source) and np.allclose(written, out)
    assert np.min(np.abs(level)) >= 1e3 * transfer.CURVE_FROM - 1e-6
    assert np.interp(-200, level, compression) == pytest.approx(4.0, abs=0.005)


def test_datasheet_curve_from_three_runs(tmp_path):
    runs = {}
    for corner, odd in (("tt", 1.0), ("slow", 2.0), ("fast", 0.5)):
        folder = tmp_path / corner
        folder.mkdir()
        _, vin, out = swept(odd=odd)
        transfer.write_curves(folder, vin, out, COMMON)
        (folder / "command.log").write_text("code = 33\ncompression_200m_pct = 4\n")
        runs[corner] = folder
    plots.plt.rcParams.update(plots.STYLE)
    assert plots.transfers(runs, tmp_path).name == "transfer.png"
    assert (tmp_path / "transfer.png").stat().st_size > 0
    (runs["slow"] / "transfer_compression.txt").unlink()
    with pytest.raises(plots.PlotError):
        plots.transfers(runs, tmp_path)
