"""Transient waveforms from ngspice wrdata files."""

from pathlib import Path

import numpy as np

LO_FREQUENCY = 2.44e9
WHOLE_PERIOD_TOLERANCE = 1e-6


class MeasureError(ValueError):
    """A missing or garbled input, or a measurement that cannot be made."""


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_wrdata(path, names, single_scale=False):
    """(time, {name: values}) from wrdata, one 'time value' pair per vector or one time column."""
    path = Path(path)
    names = list(names)
    if not names or len(set(names)) != len(names):
        raise MeasureError(f"{path}: give each vector name once")
    try:
        text = path.read_text(encoding="ascii")
    except OSError as error:
        raise MeasureError(f"{path}: cannot be read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not plain ASCII text") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), start=1)
             if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    # header from 'set wr_vecnames'
    number, fields = lines[0]
    if not _is_number(fields[0]):
        columns = fields[1:] if single_scale else fields[1::2]
        scales = fields[:1] if single_scale else fields[0::2]
        if [c.lower() for c in columns] != [n.lower() for n in names] or len(set(scales)) != 1:
            raise MeasureError(f"{path}:{number}: header names {' '.join(fields)}, not {' '.join(names)}")
        lines = lines[1:]

    width = 1 + len(names) if single_scale else 2 * len(names)
    rows = []
    for number, fields in lines:
        if len(fields) != width:
            raise MeasureError(f"{path}:{number}: {len(fields)} columns where {width} are expected")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: a column is not a number") from None
    data = np.array(rows)
    if len(data) < 2:
        raise MeasureError(f"{path}: fewer than two time points")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")

    time = data[:, 0]
    if not single_scale:
        for column in range(2, width, 2):
            if not np.array_equal(data[:, column], time):
                raise MeasureError(f"{path}: {names[column // 2]} is on other time points than {names[0]}")
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time is not strictly increasing")

    values = {name: data[:, 1 + i] if single_scale else data[:, 2 * i + 1]
              for i, name in enumerate(names)}
    return time, values


def _check_waveform(time, values, start, stop):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 2:
        raise MeasureError("time and values must be equal one-dimensional arrays of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError("the waveform has a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time is not strictly increasing")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(
            f"window {start:g} to {stop:g} s is not inside the waveform ({time[0]:g} to {time[-1]:g} s)")
    return time, values


def resample(time, values, step, start=None, stop=None):
    """Linear interpolation onto start, start + step, ... up to stop."""
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    time, values = _check_waveform(time, values, start, stop)
    if not step > 0:
        raise MeasureError("the step must be positive")
    count = int(np.floor((stop - start) / step * (1 + 1e-12))) + 1
    grid = start + step * np.arange(count)
    return grid, np.interp(grid, time, values)


def tone(time, values, frequency, start, stop, points=None):
    """Amplitude A and phase phi of A cos(2 pi f t + phi) over a window of whole periods.

    A single-bin DFT on a uniform grid of the window, with as many points as
    the waveform has (its median step), or `points` if given.
    """
    time, values = _check_waveform(time, values, start, stop)
    cycles = frequency * (stop - start)
    if round(cycles) < 1 or abs(cycles - round(cycles)) > WHOLE_PERIOD_TOLERANCE:
        raise MeasureError(
            f"the window holds {cycles:.6f} periods of {frequency:g} Hz, not a whole number")

    if points is None:
        inside = time[(time >= start) & (time <= stop)]
        step = np.median(np.diff(inside)) if len(inside) > 1 else stop - start
        points = int(np.ceil((stop - start) / step * (1 - 1e-9)))
    if points < 4 * round(cycles):
        raise MeasureError(f"{points} points cannot resolve {round(cycles)} periods of {frequency:g} Hz")

    grid = start + (stop - start) * np.arange(points) / points
    sampled = np.interp(grid, time, values)
    phasor = 2 * np.mean(sampled * np.exp(-2j * np.pi * frequency * grid))
    return float(abs(phasor)), float(np.angle(phasor))


def average(time, values, start, stop):
    """Exact mean of the piecewise-linear waveform over start to stop."""
    time, values = _check_waveform(time, values, start, stop)
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (stop - start))


def dc_offset(time, differential, stop, periods, lo_frequency=LO_FREQUENCY):
    """DC of a differential waveform over the last whole LO periods before stop."""
    if isinstance(periods, bool) or int(periods) != periods or periods < 1:
        raise MeasureError(f"periods must be a whole number of one or more, not {periods}")
    return average(time, differential, stop - int(periods) / lo_frequency, stop)
