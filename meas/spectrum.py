# ------------------------------------------------------------------------------
# spectrum.py    tone amplitudes of unevenly sampled transient waveforms
# ------------------------------------------------------------------------------

import math
import os
import sys

import numpy as np

MAX_STEP_FRACTION = 1 / 16
PERIOD_TOLERANCE  = 1e-6
MIN_ROWS          = 2


class MeasurementError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------------------

def resolve(path):
    if os.path.isabs(path):
        return path
    return os.path.join(os.environ.get("SIGNOFF_DIR") or ".", path)


def read_wrdata(path, names):
    """Time and the named columns of a file from wrdata with wr_singlescale and wr_vecnames."""
    with open(resolve(path)) as handle:
        header = handle.readline().split()
        if not header or header[0] != "time":
            raise MeasurementError(f"{path}: first line is not a header starting with time")

        missing = [name for name in names if name not in header]
        if missing:
            raise MeasurementError(f"{path}: no column {' '.join(missing)} (has {' '.join(header)})")

        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasurementError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasurementError(f"{path}:{number}: non-numeric field") from None

    if len(rows) < MIN_ROWS:
        raise MeasurementError(f"{path}: {len(rows)} data rows, at least {MIN_ROWS} needed")

    data = np.array(rows)
    return data[:, 0], [data[:, header.index(name)] for name in names]


# ------------------------------------------------------------------------------
# Windows
# ------------------------------------------------------------------------------

def _checked(time, values, start, stop):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)

    if time.ndim != 1 or time.shape != values.shape or len(time) < MIN_ROWS:
        raise MeasurementError("time and values must be two equal 1-D arrays of two points or more")
    if not (np.isfinite(time).all() and np.isfinite(values).all()):
        raise MeasurementError("waveform holds a value that is not finite")

    backward = np.flatnonzero(np.diff(time) <= 0)
    if backward.size:
        raise MeasurementError(f"time not strictly increasing at {time[backward[0]]:.9g} s")

    if not start < stop:
        raise MeasurementError(f"window start {start:g} s is not before stop {stop:g} s")
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(
            f"window {start:g} to {stop:g} s not covered by data from {time[0]:g} to {time[-1]:g} s")

    return time, values


def _window(time, values, start, stop):
    inside = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, values)
    window_time = np.concatenate(([start], time[inside], [stop]))
    window_values = np.concatenate(([edges[0]], values[inside], [edges[1]]))
    return window_time, window_values


def _largest_step(time, start, stop):
    first = np.searchsorted(time, start, side="right") - 1
    last = np.searchsorted(time, stop, side="left")
    return np.diff(time[first:last + 1]).max()


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def mean(time, values, start, stop):
    time, values = _checked(time, values, start, stop)
    window_time, window_values = _window(time, values, start, stop)
    return np.trapezoid(window_values, window_time) / (stop - start)


def tone(time, values, frequency, start, stop, max_step_fraction=MAX_STEP_FRACTION):
    """Complex peak amplitude c of one tone, with values near Re(c exp(j 2 pi f t))."""
    if not frequency > 0:
        raise MeasurementError(f"tone frequency {frequency:g} Hz is not positive")
    time, values = _checked(time, values, start, stop)

    periods = (stop - start) * frequency
    whole = round(periods)
    if whole < 1 or abs(periods - whole) > PERIOD_TOLERANCE * whole:
        raise MeasurementError(
            f"window {start:g} to {stop:g} s holds {periods:.6f} periods of {frequency:g} Hz, "
            f"not a whole number")

    step = _largest_step(time, start, stop)
    if step > max_step_fraction / frequency:
        raise MeasurementError(
            f"time step {step:.4g} s in the window is coarser than {max_step_fraction:.4g} "
            f"of the {frequency:g} Hz period")

    window_time, window_values = _window(time, values, start, stop)

    # Subtract the window mean first. On an uneven grid the trapezoid rule leaks
    # a large DC level (the IF common mode) into every bin.
    window_values = window_values - np.trapezoid(window_values, window_time) / (stop - start)

    rotated = window_values * np.exp(-2j * np.pi * frequency * window_time)
    return 2 * np.trapezoid(rotated, window_time) / (stop - start)


def decibels(ratio):
    if not ratio > 0:
        raise MeasurementError(f"ratio {ratio:g} has no level in dB")
    return 20 * math.log10(ratio)


# ------------------------------------------------------------------------------
# Scripts
# ------------------------------------------------------------------------------

def run(main):
    """Run a script, turning a refused measurement into a message and exit status 1."""
    try:
        main()
    except (ValueError, OSError) as error:
        sys.exit(f"{os.path.basename(sys.argv[0])}: {error}")
