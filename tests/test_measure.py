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


# edges

def test_crossings_both_directions():
    time = np.linspace(0, 10, 1001)
    values = np.sin(2 * np.pi * time / 5)  # down through 0 at 2.5 and 7.5
    assert measure.crossings(time, values, 0.0, rising=False) == pytest.approx([2.5, 7.5], abs=1e-6)
    assert measure.crossings(time, values, 0.5, rising=True) == pytest.approx([5 / 12, 5 + 5 / 12], abs=1e-3)


def test_edges_near_picks_one_edge_each():
    edges = np.array([0.5, 100.5, 200.6])
    assert list(measure.edges_near(edges, [0, 100, 200], 10)) == [0.5, 100.5, 200.6]
    with pytest.raises(ValueError, match="0 edges"):
        measure.edges_near(edges, [300], 10)
    with pytest.raises(ValueError, match="2 edges"):
        measure.edges_near(np.array([99.0, 101.0]), [100], 10)


# power, charge counted over each clock

def clock_grid(clocks=10, points=400):
    return np.linspace(0, clocks * 100e-9, clocks * points + 1)


def test_clock_charges_of_steady_and_pulsed_currents():
    time = clock_grid()
    bounds = np.arange(0, 11) * 100e-9
    steady = np.full_like(time, -2e-3)
    assert measure.clock_charges(time, steady, bounds) == pytest.approx(np.full(10, -2e-10))
    # a 10 ns, 1 mA pulse across the boundary between clocks 3 and 4
    pulse = np.where((time > 395e-9) & (time < 405e-9), -1e-3, 0.0)
    charges = measure.clock_charges(time, pulse, bounds)
    assert charges[3] == pytest.approx(-5e-12, rel=0.06)
    assert charges[4] == pytest.approx(-5e-12, rel=0.06)
    assert sum(charges) == pytest.approx(-1e-11, rel=0.06)
    assert charges[0] == 0.0 and charges[9] == 0.0


def test_clock_charges_between_time_points():
    # bounds fall between the solver's points; the current is interpolated there
    time = np.array([0.0, 30e-9, 130e-9, 230e-9])
    current = np.array([0.0, 3e-3, 3e-3, 3e-3])
    charges = measure.clock_charges(time, current, [0.0, 100e-9, 200e-9])
    assert charges == pytest.approx([0.5 * 3e-3 * 30e-9 + 3e-3 * 70e-9, 3e-3 * 100e-9])


def test_clock_charges_refuse_bounds_outside_or_unordered():
    time = clock_grid(2)
    with pytest.raises(ValueError):
        measure.clock_charges(time, np.zeros_like(time), [0.0, 300e-9])
    with pytest.raises(ValueError):
        measure.clock_charges(time, np.zeros_like(time), [100e-9, 0.0])


def sources(time, supply=-1e-3, vdd=1.2):
    return [(np.full_like(time, vdd), np.full_like(time, supply)),
            (np.full_like(time, 0.8), np.full_like(time, -20e-6)),
            (np.full_like(time, 0.4), np.full_like(time, 20e-6))]


def test_clock_power_known_answer():
    time = clock_grid()
    bounds = np.arange(0, 11) * 100e-9
    power = measure.clock_power(time, sources(time), bounds, 20e-3)
    # 1.2 mW from the supply, 16 uW from vrefp, 8 uW returned into vrefn
    assert power == pytest.approx(np.full(10, 1.2e-3 + 16e-6 - 8e-6))


def test_clock_power_uses_each_source_voltage():
    time = clock_grid()
    bounds = np.arange(0, 11) * 100e-9
    assert measure.clock_power(time, sources(time, vdd=1.08), bounds, 20e-3)[0] == pytest.approx(
        1.08e-3 + 8e-6)


@pytest.mark.parametrize("clock", [0, 9])
def test_clock_power_refuses_a_spike(clock):
    # one unconverged point carrying 1e6 A, in the first or the last clock
    time = clock_grid()
    bounds = np.arange(0, 11) * 100e-9
    supply = np.full_like(time, -1e-3)
    supply[clock * 400 + 200] = -1e6
    with pytest.raises(ValueError, match=f"clock {clock}"):
        measure.clock_power(time, [(np.full_like(time, 1.2), supply)], bounds, 20e-3)


def test_clock_power_refuses_a_non_finite_charge():
    time = clock_grid()
    supply = np.full_like(time, -1e-3)
    supply[1000] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        measure.clock_power(time, [(np.full_like(time, 1.2), supply)], np.arange(0, 11) * 100e-9, 20e-3)


def test_clock_power_bound_is_on_the_mean_current():
    time = clock_grid()
    bounds = np.arange(0, 11) * 100e-9
    supply = np.full_like(time, -19e-3)
    assert measure.clock_power(time, [(np.full_like(time, 1.2), supply)], bounds, 20e-3)[0] == \
        pytest.approx(22.8e-3)
    with pytest.raises(ValueError):
        measure.clock_power(time, [(np.full_like(time, 1.2), supply * 1.1)], bounds, 20e-3)


def test_figure_line():
    assert measure.figure_line("err_pct", 0.125) == "err_pct = 0.125"
    with pytest.raises(ValueError):
        measure.figure_line("err_pct", float("nan"))


def test_clock_power_over_unequal_clocks():
    time = clock_grid(3)
    supply = np.where(time > 150e-9, -2e-3, -1e-3)
    power = measure.clock_power(time, [(np.full_like(time, 1.0), supply)], [0.0, 100e-9, 300e-9], 20e-3)
    assert power == pytest.approx([1e-3, 1.75e-3], rel=1e-3)
