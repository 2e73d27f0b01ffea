# ----------------------------------------------------------------------------
# test_records.py    Record measurements and the records document
# ----------------------------------------------------------------------------

import shutil
from pathlib import Path

import numpy as np
import pytest

from penlow import measure, plots, records, records_doc

CASES = Path(__file__).parent / "cases"
RECORD = CASES / "records_tt"


def spectrum_of(amplitudes, size=64):
    spectrum = np.zeros(size, dtype=complex)
    for index, amplitude in amplitudes.items():
        spectrum[index] = amplitude
    return spectrum


# ----------------------------------------------------------------------------
# Folding
# ----------------------------------------------------------------------------

def test_folded_below_half_rate_stays():
    assert records.folded(309, 2048) == 309


def test_folded_above_half_rate_mirrors():
    # HD10 of bin 103 lies at 1030, past 1024, so it folds to 2048 - 1030
    assert records.folded(1030, 2048) == 1018
    assert records.folded(2048 + 5, 2048) == 5


def test_harmonics_of_the_record_land_apart():
    places = [records.folded(order * records.CYCLES, records.SAMPLES) for order in range(1, 20)]
    assert len(set(places)) == len(places)


def test_folded_negative_bin_fails():
    with pytest.raises(measure.MeasureError):
        records.folded(-1, 2048)


# ----------------------------------------------------------------------------
# Two-tone IM3
# ----------------------------------------------------------------------------

def test_im3_each_product_against_its_own_tone():
    # Tones 50 and 40 mV; 0.5 mV below against 50 mV is -40 dBc, 0.2 mV above against 40 mV is -46.02 dBc
    spectrum = spectrum_of({19: 0.05, 21: 0.04, 17: 0.0005, 23: 0.0002})
    worst, lower, upper = records.im3_dbc(spectrum, 19, 21)
    assert lower == pytest.approx(-40.0, abs=1e-6)
    assert upper == pytest.approx(-46.021, abs=1e-3)
    assert worst == pytest.approx(-40.0, abs=1e-6)


def test_im3_worst_in_the_other_order():
    spectrum = spectrum_of({19: 0.05, 21: 0.04, 17: 0.0002, 23: 0.0005})
    worst, lower, upper = records.im3_dbc(spectrum, 19, 21)
    assert lower == pytest.approx(-47.959, abs=1e-3)
    assert upper == pytest.approx(-38.062, abs=1e-3)
    assert worst == pytest.approx(-38.062, abs=1e-3)


def test_im3_of_a_cubic_through_the_coherent_spectrum():
    # y = x - c x^3 on two tones of A: products (3/4) c A^3, tones A - (9/4) c A^3
    amplitude, cubic = 0.05, 2.0
    period = 1e-5
    time = np.linspace(0, 2 * period, 40001)
    x = amplitude * (np.cos(2 * np.pi * 19e5 * time) + np.cos(2 * np.pi * 21e5 * time))
    spectrum = measure.coherent_spectrum(time, x - cubic * x ** 3, 0.5 * period, period, 1, points_per_period=4096)
    expected = 20 * np.log10(0.75 * cubic * amplitude ** 2 / (1 - 2.25 * cubic * amplitude ** 2))
    worst, lower, upper = records.im3_dbc(spectrum, 19, 21)
    assert lower == pytest.approx(expected, abs=0.01)
    assert upper == pytest.approx(expected, abs=0.01)
    assert worst == pytest.approx(-48.42, abs=0.01)


def test_im3_swapped_tones_fail():
    spectrum = spectrum_of({19: 0.05, 21: 0.04, 17: 0.0005, 23: 0.0002})
    with pytest.raises(measure.MeasureError, match="rising"):
        records.im3_dbc(spectrum, 21, 19)


def test_im3_product_outside_spectrum_fails():
    with pytest.raises(measure.MeasureError, match="outside"):
        records.im3_dbc(spectrum_of({2: 0.05, 5: 0.05}), 2, 5)


def test_im3_missing_product_fails():
    with pytest.raises(measure.MeasureError, match="missing"):
        records.im3_dbc(spectrum_of({19: 0.05, 21: 0.04, 17: 0.0005}), 19, 21)


def test_im3_garbled_spectrum_fails():
    spectrum = spectrum_of({19: 0.05, 21: 0.04, 17: 0.0005, 23: 0.0002})
    spectrum[30] = np.nan
    with pytest.raises(measure.MeasureError, match="finite"):
        records.im3_dbc(spectrum, 19, 21)


def test_intercept_known_answer():
    # -40 dBc at 50 mV: the products meet the tones 20 dB up, at 500 mV
    assert records.intercept(0.05, -40) == pytest.approx(0.5, rel=1e-9)
    assert records.intercept(0.05, -46.0206) == pytest.approx(0.5 * 2 ** 0.5, rel=1e-4)


def test_intercept_of_positive_im3_fails():
    with pytest.raises(measure.MeasureError):
        records.intercept(0.05, 3.0)


# ----------------------------------------------------------------------------
# SFDR
# ----------------------------------------------------------------------------

def test_sfdr_larger_spur_above():
    spectrum = spectrum_of({0: 5.0, 10: 1.0, 5: 0.002, 30: 0.01})
    assert records.sfdr_db(spectrum, 10) == (pytest.approx(40.0, abs=1e-9), 30)


def test_sfdr_larger_spur_below():
    spectrum = spectrum_of({0: 5.0, 10: 1.0, 5: 0.01, 30: 0.002})
    assert records.sfdr_db(spectrum, 10) == (pytest.approx(40.0, abs=1e-9), 5)


def test_sfdr_tells_a_factor_of_two():
    spectrum = spectrum_of({10: 0.5, 30: 0.01})
    assert records.sfdr_db(spectrum, 10)[0] == pytest.approx(33.979, abs=1e-3)


def test_sfdr_of_a_sampled_tone():
    # 103 periods in 2048 samples at 40 MS/s, HD3 at 1/300 of the tone
    rate, count, cycles = 40e6, 2048, 103
    time = np.arange(count + 1) / rate
    phase = 2 * np.pi * cycles * rate / count * time
    wave = 0.7 + 0.1 * np.sin(phase) + 0.1 / 300 * np.sin(3 * phase)
    spectrum = measure.coherent_spectrum(time, wave, 0, count / rate, 1, points_per_period=count)
    assert records.sfdr_db(spectrum, cycles) == (pytest.approx(49.542, abs=1e-3), 309)


def test_sfdr_without_tone_fails():
    with pytest.raises(measure.MeasureError):
        records.sfdr_db(spectrum_of({30: 0.01}), 10)


def test_sfdr_tone_outside_spectrum_fails():
    with pytest.raises(measure.MeasureError, match="outside"):
        records.sfdr_db(spectrum_of({10: 1.0, 30: 0.01}), 64)


def test_largest_other_skips_dc_and_folded_harmonics():
    # 128 samples, tone at bin 10: HD3 at 30 and HD7 folded from 70 to 58 are harmonics, 25 and 41 are not
    spectrum = spectrum_of({0: 5.0, 10: 1.0, 30: 0.01, 58: 0.1, 25: 0.001, 41: 0.0001}, size=65)
    assert records.largest_other_dbc(spectrum, 10, 128) == pytest.approx(-60.0, abs=1e-9)


def test_largest_other_in_the_other_order():
    spectrum = spectrum_of({0: 5.0, 10: 1.0, 30: 0.01, 25: 0.0001, 41: 0.002}, size=65)
    assert records.largest_other_dbc(spectrum, 10, 128) == pytest.approx(-53.979, abs=1e-3)


def test_largest_other_with_only_harmonics_fails():
    with pytest.raises(measure.MeasureError, match="nothing beside"):
        records.largest_other_dbc(spectrum_of({10: 1.0, 30: 0.01}, size=65), 10, 128)


# ----------------------------------------------------------------------------
# Records document
# ----------------------------------------------------------------------------

def corners(tmp_path, change=None):
    """The tt case copied to every corner's run folder, with one corner's files changed."""
    for corner in records_doc.CORNERS:
        folder = records_doc.run_folder(tmp_path, "records", corner)
        shutil.copytree(RECORD, folder)
        if change and corner in change:
            change[corner](folder)
    return tmp_path


def test_read_known_case():
    record = records_doc.read(RECORD, "tt")
    assert record.figures["code"] == 36
    assert record.figures["hd3_transistors_dbc"] == pytest.approx(-48.4996)
    assert record.tables["hd3_amplitude"].shape[1] == 3
    assert record.tables["im3"].shape == (6, 5)


def test_document_marks_points_over_the_limit(tmp_path):
    out = tmp_path / "records.md"
    assert records_doc.main(["--runs", str(corners(tmp_path)), "--out", str(out)]) == 0
    text = out.read_text()
    assert text.startswith("<!-- Generated by python3 -m penlow.records_doc")
    assert "| 300 | -28.5 (over -34) |" in text
    assert "tt: model HD3 at 300 mV and 2 MHz, -28.5 dBc.\n" in text.split("listed for\ninformation:")[1]
    assert "the row's own point (100 mV at 2 MHz) lies under -34 dBc at every corner" in text
    assert "| tt | 36 | -48.5 | -49.8 | -1.3 |" in text


def test_transistor_point_over_the_limit_is_a_failure(tmp_path):
    def worse(folder):
        log = folder / "command.log"
        log.write_text(log.read_text().replace("hd3_transistors_dbc = -48.4996", "hd3_transistors_dbc = -31.2"))
    out = tmp_path / "records.md"
    records_doc.main(["--runs", str(corners(tmp_path, {"slow": worse})), "--out", str(out)])
    assert "slow: HD3 at 100 mV and 2 MHz on the extracted core, -31.2 dBc, fails" in out.read_text()


def test_missing_corner_is_listed_and_fails(tmp_path):
    out = tmp_path / "records.md"
    status = records_doc.main(["--runs", str(corners(tmp_path, {"fast": lambda folder: (folder / "im3.txt").unlink()})),
                               "--out", str(out)])
    assert status == 1
    assert "fast: the records run failed (fast: im3.txt was not written)." in out.read_text()


def test_failed_bench_is_listed(tmp_path):
    def crash(folder):
        (folder / "command.log").write_text("records bench failed: tone_2000k_100m: timestep too small\n")
    out = tmp_path / "records.md"
    assert records_doc.main(["--runs", str(corners(tmp_path, {"slow": crash})), "--out", str(out)]) == 1
    assert "slow: the records run failed (slow: records bench failed: tone_2000k_100m: timestep too small)" in out.read_text()


def test_garbled_table_fails(tmp_path):
    folder = tmp_path / "tt"
    shutil.copytree(RECORD, folder)
    (folder / "hd3_amplitude.txt").write_text("25 24.7 -75.9\n50 49.3 oops\n100 98.7 -51.8\n")
    with pytest.raises(records_doc.RecordError, match="garbled"):
        records_doc.read(folder, "tt")


def test_missing_figure_fails(tmp_path):
    folder = tmp_path / "tt"
    shutil.copytree(RECORD, folder)
    log = folder / "command.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines() if not line.startswith("sfdr_db")))
    with pytest.raises(records_doc.RecordError, match="sfdr_db"):
        records_doc.read(folder, "tt")


# ----------------------------------------------------------------------------
# Datasheet plots
# ----------------------------------------------------------------------------

def test_plots_without_runs_fail(tmp_path):
    assert plots.main(["--runs", str(tmp_path / "none"), "--out", str(tmp_path)]) == 1
    assert not list(tmp_path.glob("*.png"))
