import pathlib

import numpy as np
import pytest

import measure

CASES = pathlib.Path(__file__).resolve().parent / "cases"
VDD = 1.2


# reading ngspice tables

def test_read_table_names_and_values():
    table = measure.read_table(CASES / "wrdata_ok.txt")
    assert set(table) == {"time", "v(a)", "v(b)"}
    assert table["v(a)"][1] == pytest.approx(0.6)
    assert table["time"][2] == pytest.approx(2e-9)


def test_read_table_missing_file_fails():
    with pytest.raises(OSError):
        measure.read_table(CASES / "no_such_table.txt")


def test_read_table_garbled_number_fails():
    with pytest.raises(ValueError, match="not a number"):
        measure.read_table(CASES / "wrdata_garbled.txt")


def test_read_table_short_row_fails():
    with pytest.raises(ValueError, match="fields"):
        measure.read_table(CASES / "wrdata_short_row.txt")


# codes

def clocked_bits(codes, vdd=VDD):
    """Thermometer bits as step waveforms, one code per 100 ns period."""
    time = np.arange(len(codes) * 100 + 1, dtype=float) * 1e-9
    period = np.minimum((time * 1e9 // 100).astype(int), len(codes) - 1)
    counts = np.asarray(codes)[period]
    bits = [np.where(counts > k, vdd, 0.0) for k in range(8)]
    return time, bits


def test_counts_follow_codes():
    codes = [0, 8, 3, 5, 4]
    time, bits = clocked_bits(codes)
    instants = (np.arange(len(codes)) * 100 + 50) * 1e-9
    assert list(measure.thermometer_counts(time, bits, instants, VDD)) == codes


def test_counts_fail_on_undefined_level():
    time, bits = clocked_bits([4, 4])
    bits[3] = np.full_like(time, 0.6)
    with pytest.raises(ValueError, match="undefined"):
        measure.thermometer_counts(time, bits, [50e-9], VDD)


def test_counts_fail_outside_record():
    time, bits = clocked_bits([4, 4])
    with pytest.raises(ValueError, match="outside"):
        measure.thermometer_counts(time, bits, [300e-9], VDD)


def test_counts_fail_without_bits():
    with pytest.raises(ValueError):
        measure.thermometer_counts(np.arange(3.0), [], [1.0], VDD)


def test_dc_error_of_exact_code_is_zero():
    assert measure.dc_error_pct([6] * 128, 0.5) == pytest.approx(0.0)
    assert measure.dc_error_pct([2] * 128, -0.5) == pytest.approx(0.0)


def test_dc_error_catches_swapped_sign_and_scale():
    # code 6 is +0.5 FS: a sign slip reads 100% and a factor of two reads 50%
    assert measure.dc_error_pct([6] * 128, -0.5) == pytest.approx(100.0)
    assert measure.dc_error_pct([6] * 128, 0.25) == pytest.approx(25.0)


def test_dc_error_of_off_level_mean():
    # 0.3 FS is code 5.2: four fives and one six per five clocks
    codes = [5, 5, 5, 5, 6] * 25
    assert measure.dc_error_pct(codes, 0.3) == pytest.approx(0.0, abs=1e-12)
    assert measure.dc_error_pct(codes, 0.31) == pytest.approx(1.0)


def test_dc_error_fails_on_no_codes():
    with pytest.raises(ValueError):
        measure.dc_error_pct([], 0.5)


def test_code_changes():
    assert measure.code_changes([4, 4, 5, 4, 4, 3]) == 3
    assert measure.code_changes([4] * 10) == 0


# settling

def exponential(tau, start=10e-9, end=60e-9, step=1.0, points=20001):
    time = np.linspace(0, 100e-9, points)
    values = np.where(time < start, 0.0, step * (1 - np.exp(-(time - start) / tau)))
    return time, values


def test_settle_time_of_one_pole():
    tau = 3e-9
    time, values = exponential(tau)
    final = 1 - np.exp(-50e-9 / tau)
    measured = measure.settle_time(time, values, 10e-9, 60e-9, 1e-3)
    expected = -tau * np.log(1e-3)  # final is within 6e-8 of 1
    assert measured == pytest.approx(expected, rel=2e-3)
    assert final > 0.99999


def test_settle_time_scales_with_tau():
    time, fast = exponential(2e-9)
    _, slow = exponential(4e-9)
    t_fast = measure.settle_time(time, fast, 10e-9, 60e-9, 1e-3)
    t_slow = measure.settle_time(time, slow, 10e-9, 60e-9, 1e-3)
    assert t_slow == pytest.approx(2 * t_fast, rel=1e-2)


def test_settle_time_of_a_falling_step():
    time, values = exponential(3e-9, step=-0.4)
    rising = measure.settle_time(time, -values, 10e-9, 60e-9, 4e-4)
    falling = measure.settle_time(time, values, 10e-9, 60e-9, 4e-4)
    assert falling == pytest.approx(rising)
    assert falling == pytest.approx(-3e-9 * np.log(1e-3), rel=2e-3)


def test_settle_time_sees_a_late_excursion():
    time, values = exponential(1e-9)
    values = values + np.where((time > 40e-9) & (time < 42e-9), 0.01, 0.0)
    measured = measure.settle_time(time, values, 10e-9, 60e-9, 1e-3)
    assert measured == pytest.approx(32e-9, abs=0.02e-9)


def test_settle_time_of_a_quiet_signal_is_zero():
    time = np.linspace(0, 1e-6, 101)
    assert measure.settle_time(time, np.ones_like(time), 0.1e-6, 0.9e-6, 1e-3) == 0.0


def test_settle_time_fails_on_an_empty_window():
    time, values = exponential(1e-9)
    with pytest.raises(ValueError):
        measure.settle_time(time, values, 60e-9, 10e-9, 1e-3)
    with pytest.raises(ValueError):
        measure.settle_time(time, values, 10e-9, 60e-9, 0.0)


def test_first_crossing_edges():
    time = np.linspace(0, 10, 1001)
    values = np.sin(2 * np.pi * time / 10)  # up through 0 at 0, down at 5
    assert measure.first_crossing(time, values, 0.0, 1.0, rising=False) == pytest.approx(5.0, abs=1e-6)
    assert measure.first_crossing(time, values, 0.5, 0.0, rising=True) == pytest.approx(10 / 12, abs=1e-3)
    assert measure.first_crossing(time, values, 0.5, 0.0, rising=False) == pytest.approx(5 * 10 / 12, abs=1e-3)
    with pytest.raises(ValueError):
        measure.first_crossing(time, values, 2.0, 0.0)


# power

def test_mean_power_of_a_window():
    time = np.linspace(0, 10e-6, 10001)
    supply = np.where(time < 2e-6, 5e-3, 2e-3)
    reference = np.full_like(time, 0.1e-3)
    assert measure.mean_power(time, [supply, reference], 4e-6, 8e-6) == pytest.approx(2.1e-3)
    assert measure.mean_power(time, [supply], 0.0, 4e-6) == pytest.approx(3.5e-3, rel=1e-3)


def test_mean_power_fails_on_an_empty_window():
    time = np.linspace(0, 1, 11)
    with pytest.raises(ValueError):
        measure.mean_power(time, [time], 0.5, 0.5)


def test_figure_line():
    assert measure.figure_line("err_pct", 0.125) == "err_pct = 0.125"
    with pytest.raises(ValueError):
        measure.figure_line("err_pct", float("nan"))
