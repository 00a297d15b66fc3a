"""Waveform measurements shared by the modulator benches."""

import math

import numpy as np

PERIOD_NS = 100.0


def read_table(path):
    """Read an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    with open(path) as handle:
        header = handle.readline().split()
        if len(header) < 2:
            raise ValueError(f"{path}: no vector names in the first line")
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise ValueError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number: {line.strip()}") from None
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two time points")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: a value is not finite")
    table = {name.lower(): data[:, column] for column, name in enumerate(header)}
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise ValueError(f"{path}: time runs backwards")
    return table


def sample(time, values, instants):
    """Linear interpolation at instants that must lie inside the record."""
    instants = np.atleast_1d(np.asarray(instants, dtype=float))
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise ValueError("sample instant outside the record")
    return np.interp(instants, time, values)


def logic_levels(values, vdd):
    """0 or 1 for each value; a level between 30% and 70% of vdd is undefined and fails."""
    values = np.asarray(values, dtype=float)
    high = values > 0.7 * vdd
    low = values < 0.3 * vdd
    if not np.all(high | low):
        bad = values[~(high | low)]
        raise ValueError(f"undefined logic level {bad[0]:.3f} V at vdd {vdd} V")
    return high.astype(int)


def thermometer_counts(time, bits, instants, vdd):
    """Ones count of a thermometer code, one count per sample instant."""
    if not bits:
        raise ValueError("no bits given")
    counts = np.zeros(len(np.atleast_1d(instants)), dtype=int)
    for bit in bits:
        counts += logic_levels(sample(time, bit, instants), vdd)
    return counts


def code_to_fs(counts, levels=9):
    """DAC level in full-scale units of a ones count, (k - 4) / 4 for nine levels."""
    half = (levels - 1) / 2
    return (np.asarray(counts, dtype=float) - half) / half


def dc_error_pct(counts, dc_input_fs):
    """Mean code against the DC input, in percent of full scale, as a magnitude."""
    counts = np.asarray(counts)
    if counts.size == 0:
        raise ValueError("no codes")
    return 100.0 * abs(float(np.mean(code_to_fs(counts))) - dc_input_fs)


def code_changes(counts):
    """Number of clocks on which the code differs from the clock before."""
    counts = np.asarray(counts)
    return int(np.count_nonzero(np.diff(counts)))


def settle_time(time, values, start, end, tolerance):
    """Time after start at which values enter, for good, the band final +- tolerance.

    The final value is the one at end. A signal that is never outside the band settles at 0.
    """
    if not start < end:
        raise ValueError("settling window is empty")
    if tolerance <= 0:
        raise ValueError("tolerance must be positive")
    inside = (time > start) & (time < end)
    window_time = np.concatenate(([start], time[inside], [end]))
    window_values = np.interp(window_time, time, values)
    final = window_values[-1]
    error = np.abs(window_values - final) - tolerance
    outside = np.nonzero(error > 0)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    # interpolate the crossing into the band between the last point out and the next in
    t0, t1 = window_time[last], window_time[last + 1]
    e0, e1 = error[last], error[last + 1]
    crossing = t0 + (t1 - t0) * e0 / (e0 - e1)
    return crossing - start


def first_crossing(time, values, level, after, rising=True):
    """Time of the first crossing of level after a given time."""
    select = time >= after
    t = time[select]
    v = values[select] - level
    if t.size < 2:
        raise ValueError("no record after the given time")
    if rising:
        hits = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    else:
        hits = np.nonzero((v[:-1] > 0) & (v[1:] <= 0))[0]
    if hits.size == 0:
        raise ValueError("no crossing found")
    k = hits[0]
    return t[k] + (t[k + 1] - t[k]) * (-v[k]) / (v[k + 1] - v[k])


def crossings(time, values, level, rising=True):
    """Times of every crossing of level in one direction."""
    v = np.asarray(values, dtype=float) - level
    if rising:
        hits = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    else:
        hits = np.nonzero((v[:-1] > 0) & (v[1:] <= 0))[0]
    return time[hits] + (time[hits + 1] - time[hits]) * (-v[hits]) / (v[hits + 1] - v[hits])


def edges_near(edges, nominal, window):
    """The one edge within +- window of each nominal time; none or two fails."""
    found = []
    for expected in np.atleast_1d(nominal):
        near = edges[np.abs(edges - expected) <= window]
        if near.size != 1:
            raise ValueError(f"{near.size} edges within {window:.3g} s of {expected:.6g} s, expected one")
        found.append(near[0])
    return np.array(found)


def clock_charges(time, current, bounds):
    """Charge through a source in each interval between consecutive bounds.

    ngspice counts a source's current into its positive terminal, so a supply that
    delivers charge gives a negative figure here.
    """
    bounds = np.asarray(bounds, dtype=float)
    if bounds.size < 2 or np.any(np.diff(bounds) <= 0):
        raise ValueError("clock bounds must rise")
    if bounds[0] < time[0] or bounds[-1] > time[-1]:
        raise ValueError("clock bounds outside the record")
    grid = np.union1d(time[(time > bounds[0]) & (time < bounds[-1])], bounds)
    values = np.interp(grid, time, current)
    steps = 0.5 * (values[1:] + values[:-1]) * np.diff(grid)
    running = np.concatenate(([0.0], np.cumsum(steps)))
    at_bounds = running[np.searchsorted(grid, bounds)]
    return np.diff(at_bounds)


def clock_power(time, sources, bounds, max_current):
    """Power delivered in each clock by sources given as (voltage, current) traces.

    Each source's charge in a clock is taken times its voltage, the clock's mean.
    A charge that is not finite, or a mean current beyond max_current, is no
    physical reading and fails the run rather than being dropped.
    """
    bounds = np.asarray(bounds, dtype=float)
    lengths = np.diff(bounds)
    total = np.zeros(lengths.size)
    for voltage, current in sources:
        charge = clock_charges(time, current, bounds)
        if not np.all(np.isfinite(charge)):
            raise ValueError(f"charge not finite in clock {int(np.argmin(np.isfinite(charge)))}")
        mean_current = charge / lengths
        worst = int(np.argmax(np.abs(mean_current)))
        if abs(mean_current[worst]) > max_current:
            raise ValueError(f"clock {worst}: mean current {mean_current[worst]:.4g} A is beyond "
                             f"{max_current:.3g} A, not a physical reading")
        level = clock_charges(time, voltage, bounds) / lengths
        total += -level * charge / lengths
    return total


def window_mean(time, values, start, end):
    """Mean of a trace over a window, by the trapezoid rule."""
    return float(clock_charges(time, values, [start, end])[0]) / (end - start)


def figure_line(name, value):
    """One figure as signoff reads it; a value that is not finite fails here."""
    if not math.isfinite(value):
        raise ValueError(f"{name} is not finite")
    return f"{name} = {value:.6g}"
