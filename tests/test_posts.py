# ----------------------------------------------------------------------------
# test_posts.py    Phase margin and data file reading
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from penlow import absorb, bench, measure, ngspice, settle, tian

FREQUENCY = np.logspace(5, np.log10(2e9), 300)


def loop(dc, pole_one, pole_two):
    s = 2j * np.pi * FREQUENCY
    return dc / ((1 + s / (2 * np.pi * pole_one)) * (1 + s / (2 * np.pi * pole_two)))


def test_phase_margin_of_two_pole_loop():
    # |T| = 1 at 23.37 MHz, so PM = 180 - atan(23.37 / 0.4) - atan(23.37 / 100) = 77.83 degrees
    crossing, margin = tian.phase_margin(FREQUENCY, loop(60, 0.4e6, 100e6))
    assert crossing == pytest.approx(23.37e6, rel=0.005)
    assert margin == pytest.approx(77.83, abs=0.1)


def test_lower_second_pole_lowers_margin():
    _, high = tian.phase_margin(FREQUENCY, loop(60, 0.4e6, 100e6))
    _, low = tian.phase_margin(FREQUENCY, loop(60, 0.4e6, 25e6))
    assert low < high - 20


def test_swapped_sign_fails():
    with pytest.raises(measure.MeasureError, match="not negative"):
        tian.phase_margin(FREQUENCY, -loop(60, 0.4e6, 100e6))


def test_loop_under_unity_fails():
    with pytest.raises(measure.MeasureError):
        tian.phase_margin(FREQUENCY, loop(0.5, 1e6, 100e6))


def test_loop_that_never_crosses_fails():
    with pytest.raises(measure.MeasureError):
        tian.phase_margin(FREQUENCY[:50], loop(1000, 100e6, 1e9)[:50])


def test_missing_and_garbled_data_files_fail(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="not written"):
        ngspice.read_complex(tmp_path / "loop.txt")
    (tmp_path / "loop.txt").write_text("1e5 1.0 0.0\n1e6 0.5\n")
    with pytest.raises(ngspice.SimulationError):
        ngspice.read_complex(tmp_path / "loop.txt")
    (tmp_path / "short.txt").write_text("1e5 1.0 0.0\n")
    with pytest.raises(ngspice.SimulationError):
        ngspice.read_complex(tmp_path / "short.txt")


def test_real_columns_drop_repeated_scale(tmp_path):
    rows = "\n".join(f"{t:e} {t * 2:e} {t:e} {t * 3:e}" for t in (0.0, 1.0, 2.0, 3.0))
    (tmp_path / "wave.txt").write_text(rows + "\n")
    time, first, second = ngspice.read_real(tmp_path / "wave.txt", 2)
    assert list(first) == [0, 2, 4, 6] and list(second) == [0, 3, 6, 9]


def test_bench_prints_figures(capsys):
    bench.entry("trim", lambda: {"f0_mhz": 9.6088, "code": 43})
    assert capsys.readouterr().out == "f0_mhz = 9.6088\ncode = 43\n"


def test_bench_failure_exits_non_zero(capsys):
    def broken():
        raise ngspice.SimulationError("search.log: Error: timestep too small")
    with pytest.raises(SystemExit) as stop:
        bench.entry("trim", broken)
    assert stop.value.code == 1
    assert "trim bench failed" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Stab deck values from the core
# ----------------------------------------------------------------------------

def test_stab_takes_c2_from_the_core():
    values = tian.core_values(Path(__file__).parent / "cases" / "absorb_core.spice")
    assert values == {"c2_w": "12u", "c2_l": "12u"}


def test_stab_refuses_a_core_without_c2(tmp_path):
    core = tmp_path / "core.spice"
    core.write_text(".subckt penlow_core n1 out vss\nxc1 n1 vss cap_cmim w=12u l=12u\n.ends\n")
    with pytest.raises(absorb.AbsorbError):
        tian.core_values(core)


def start(time, final, delay):
    """A bias current that rises from zero to final after delay, with a 50 ns time constant."""
    return np.where(time < delay, 0.0, final * (1 - np.exp(-(time - delay) / 50e-9)))


def test_settling_of_both_starts():
    time = np.linspace(0, 2e-6, 2001)
    found = settle.figures(time, start(time, 26e-6, 0.5e-6), start(time, 26e-6, 0.0))
    # 2% band: 50 ns * ln(50) = 195.6 ns after each start
    assert found["settle_held_us"] == pytest.approx(0.1956, abs=0.002)
    assert found["settle_ramp_us"] == pytest.approx(0.6956, abs=0.002)
    assert found["settle_us"] == found["settle_ramp_us"]


def test_held_copy_that_begins_live_fails():
    time = np.linspace(0, 2e-6, 2001)
    live = np.full_like(time, 26e-6)
    with pytest.raises(measure.MeasureError, match="hold did not hold"):
        settle.figures(time, start(time, 26e-6, 0.5e-6), live)


def test_dead_held_copy_gets_the_run_length():
    time = np.linspace(0, 2e-6, 2001)
    dead = np.full_like(time, 1.5e-6)
    found = settle.figures(time, start(time, 26e-6, 0.5e-6), dead)
    assert found["settle_us"] == pytest.approx(2.0)
