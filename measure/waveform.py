"""Transistor waveform samples"""

from pathlib import Path

import numpy as np

from measure.errors import MeasureError


def _running_integral(time, value, at):
    """Integral of the piecewise-linear waveform from time[0] to each point of at."""
    steps = np.diff(time) * (value[1:] + value[:-1]) / 2
    cumulative = np.concatenate([[0.0], np.cumsum(steps)])

    # Find the segment of each point and integrate into it
    segment = np.clip(np.searchsorted(time, at, side="right") - 1, 0, len(time) - 2)
    into = at - time[segment]
    slope = (value[segment + 1] - value[segment]) / (time[segment + 1] - time[segment])
    value_at = value[segment] + slope * into
    return cumulative[segment] + into * (value[segment] + value_at) / 2


def samples_from_waveform(time, vdiff, first_edge, period, count):
    """Mean of vdiff over each of count periods, the first starting at first_edge."""
    time = np.asarray(time, dtype=float)
    vdiff = np.asarray(vdiff, dtype=float)

    # Check the arrays
    if time.ndim != 1 or vdiff.ndim != 1:
        raise MeasureError("time and vdiff must be one-dimensional")
    if time.size == 0 or vdiff.size == 0:
        raise MeasureError("waveform is empty")
    if time.size != vdiff.size:
        raise MeasureError(f"time holds {time.size} points, vdiff {vdiff.size}")
    if time.size < 2:
        raise MeasureError("waveform holds a single point")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(vdiff))):
        raise MeasureError("waveform holds a NaN or infinite value")
    if not np.all(np.diff(time) > 0):
        raise MeasureError("time is not strictly increasing")
    if not period > 0 or count < 1:
        raise MeasureError(f"period {period} and count {count} must be positive")

    # Check coverage
    edges = first_edge + period * np.arange(count + 1)
    tolerance = 1e-6 * period
    if edges[0] < time[0] - tolerance or edges[-1] > time[-1] + tolerance:
        raise MeasureError(
            f"waveform spans {time[0]:.6g} to {time[-1]:.6g} s, "
            f"{count} periods need {edges[0]:.6g} to {edges[-1]:.6g} s")

    # Average over each period
    return np.diff(_running_integral(time, vdiff, edges)) / period


def _overlap(samples, codes, lag):
    """Pairs samples[n + lag] with codes[n] where both exist."""
    first = max(0, -lag)
    last = min(len(codes), len(samples) - lag)
    if last <= first:
        return samples[:0], codes[:0]
    return samples[first + lag:last + lag], codes[first:last]


def _correlation(samples, codes):
    samples = samples - samples.mean()
    codes = codes - codes.mean()
    norm = np.sqrt(np.sum(samples ** 2) * np.sum(codes ** 2))
    if norm == 0:
        raise MeasureError("a constant stream cannot be aligned")
    return float(np.sum(samples * codes) / norm)


def align(samples, codes, expected_lag, search):
    """Overlapping samples and codes, samples[n + expected_lag] against codes[n].

    The lag is searched over expected_lag - search to expected_lag + search
    and must peak in magnitude at expected_lag with a positive correlation.
    """
    samples = np.asarray(samples, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if samples.ndim != 1 or codes.ndim != 1:
        raise MeasureError("samples and codes must be one-dimensional")
    if not (np.all(np.isfinite(samples)) and np.all(np.isfinite(codes))):
        raise MeasureError("samples or codes hold a NaN or infinite value")
    if search < 1:
        raise MeasureError(f"search {search} must cover at least one lag either side")

    # Correlate at every lag
    lags = range(expected_lag - search, expected_lag + search + 1)
    correlations = {}
    for lag in lags:
        pair = _overlap(samples, codes, lag)
        if len(pair[0]) < 2:
            raise MeasureError(f"samples and codes do not overlap at lag {lag}")
        correlations[lag] = _correlation(*pair)

    # Pick the strongest lag
    best = max(lags, key=lambda lag: abs(correlations[lag]))
    if best != expected_lag:
        raise MeasureError(
            f"best lag {best} (correlation {correlations[best]:.4f}), "
            f"expected {expected_lag} (correlation {correlations[expected_lag]:.4f})")
    if correlations[best] <= 0:
        raise MeasureError(
            f"correlation {correlations[best]:.4f} at lag {best} is not positive, "
            "the output is inverted")
    return _overlap(samples, codes, expected_lag)


def read_wrdata(path, columns):
    """Time and one array per name of an ngspice wrdata file.

    The file must hold a time and a value column for each name, in order,
    without a header (wr_vecnames unset) and with wr_singlescale unset.
    """
    path = Path(path)
    columns = list(columns)
    if not columns or "time" in columns:
        raise MeasureError(f"column names {columns} must be given and exclude time")
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error

    # Parse every non-blank line
    width = 2 * len(columns)
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        tokens = line.split()
        if not tokens:
            continue
        if len(tokens) != width:
            raise MeasureError(f"{path}:{number}: {len(tokens)} fields, expected {width}")
        try:
            rows.append([float(token) for token in tokens])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
    if not rows:
        raise MeasureError(f"{path} holds no data")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds a NaN or infinite value")

    # Check that every value shares the first time column
    time = table[:, 0]
    for index, name in enumerate(columns):
        if not np.array_equal(table[:, 2 * index], time):
            raise MeasureError(f"{path}: time column of {name} differs from the first")
    data = {"time": time}
    for index, name in enumerate(columns):
        data[name] = table[:, 2 * index + 1]
    return data


def _checked(time, **values):
    """Time and named values as float arrays, checked as one waveform."""
    time = np.asarray(time, dtype=float)
    arrays = {name: np.asarray(value, dtype=float) for name, value in values.items()}
    for name, array in {"time": time, **arrays}.items():
        if array.ndim != 1:
            raise MeasureError(f"{name} must be one-dimensional")
        if array.size == 0:
            raise MeasureError(f"{name} is empty")
        if array.size != time.size:
            raise MeasureError(f"time holds {time.size} points, {name} {array.size}")
        if not np.all(np.isfinite(array)):
            raise MeasureError(f"{name} holds a NaN or infinite value")
    if time.size < 2:
        raise MeasureError("waveform holds a single point")
    if not np.all(np.diff(time) > 0):
        raise MeasureError("time is not strictly increasing")
    return time, *arrays.values()


def _check_span(time, start, stop):
    if not (np.isfinite(start) and np.isfinite(stop) and stop > start):
        raise MeasureError(f"span {start:.6g} to {stop:.6g} s is empty")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(
            f"waveform spans {time[0]:.6g} to {time[-1]:.6g} s, "
            f"not {start:.6g} to {stop:.6g} s")


def mean_over(time, value, start, stop):
    """Mean of a piecewise-linear waveform from start to stop."""
    time, value = _checked(time, value=value)
    _check_span(time, start, stop)
    area = np.diff(_running_integral(time, value, np.array([start, stop])))[0]
    return float(area / (stop - start))


def supply_power(time, vdda, current_vdda, vddd, current_vddd, start, stop):
    """Mean of -(vdda i(vdda) + vddd i(vddd)) from start to stop, in W.

    An ngspice source current flows in at its positive node, so a supply that
    delivers power reads a negative current.
    """
    time, current_vdda, current_vddd = _checked(
        time, current_vdda=current_vdda, current_vddd=current_vddd)
    if not (np.isfinite(vdda) and np.isfinite(vddd)):
        raise MeasureError(f"supply voltages {vdda} and {vddd} must be finite")
    power = -(vdda * current_vdda + vddd * current_vddd)
    return mean_over(time, power, start, stop)


def rising_edge(time, clock, threshold, after):
    """First upward crossing of threshold after the given time, interpolated."""
    time, clock = _checked(time, clock=clock)
    if not (np.isfinite(threshold) and np.isfinite(after)):
        raise MeasureError(f"threshold {threshold} and time {after} must be finite")

    # Interpolate every upward crossing
    below = clock < threshold
    index = np.flatnonzero(below[:-1] & ~below[1:])
    fraction = (threshold - clock[index]) / (clock[index + 1] - clock[index])
    crossings = time[index] + fraction * (time[index + 1] - time[index])

    # Take the first one after the given time
    later = crossings[crossings > after]
    if later.size == 0:
        raise MeasureError(f"no rising clock edge after {after * 1e9:.3f} ns")
    return float(later[0])


def sine_amplitude(time, value, frequency, start, stop):
    """Peak amplitude of a sine of known frequency fitted with an offset from start to stop.

    The piecewise-linear waveform is resampled on a uniform grid much finer than
    its own steps, so the fit weights every instant of the span equally.
    """
    time, value = _checked(time, value=value)
    _check_span(time, start, stop)
    if not (np.isfinite(frequency) and frequency > 0):
        raise MeasureError(f"frequency {frequency} must be positive")
    if (stop - start) * frequency < 1:
        raise MeasureError(
            f"span of {(stop - start) * 1e9:.3f} ns is under one cycle at {frequency / 1e6:.3f} MHz")

    # Resample the span
    inside = np.count_nonzero((time >= start) & (time <= stop))
    grid = np.linspace(start, stop, max(4096, 8 * inside))
    sampled = np.interp(grid, time, value)

    # Fit offset, cosine and sine with trapezoid weights
    weight = np.ones(grid.size)
    weight[[0, -1]] = 0.5
    phase = 2 * np.pi * frequency * (grid - start)
    basis = np.column_stack([np.ones(grid.size), np.cos(phase), np.sin(phase)])
    root = np.sqrt(weight)
    fit = np.linalg.lstsq(basis * root[:, None], sampled * root, rcond=None)[0]
    return float(np.hypot(fit[1], fit[2]))
