# ----------------------------------------------------------------------------
# waves.py    Reader for ngspice wrdata tables
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A waveform or window that no figure can be taken from."""


def read_table(path, names):
    """Columns of a wrdata table with one time scale and a header of names."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    with path.open() as stream:
        header = stream.readline().split()
        if not header:
            raise MeasureError(f"{path}: empty waveform file")
        try:
            data = np.loadtxt(stream, ndmin=2)
        except ValueError as error:
            raise MeasureError(f"{path}: unreadable row ({error})") from None

    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns under {len(header)} names")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not a finite number")

    columns = {name.lower(): data[:, index] for index, name in enumerate(header)}
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")

    time = columns[header[0].lower()]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return time, {name: columns[name.lower()] for name in names}


def integral(time, values, start, stop):
    """Trapezoidal integral of a sampled signal from start to stop."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, values)
    return float(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(points)))


def mean(time, values, start, stop):
    return integral(time, values, start, stop) / (stop - start)


def crossings(time, values, level, rising=True):
    """Interpolated times at which a signal crosses a level in one direction."""
    above = values > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def report(tool, compute):
    """Print the figures that compute returns, or say why there are none and return 1."""
    try:
        figures = compute()
        for name, value in figures.items():
            if isinstance(value, float) and not math.isfinite(value):
                raise MeasureError(f"figure {name} is not a number")
    except MeasureError as error:
        print(f"{tool}: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


def print_figures(figures):
    """One 'name = value' line per figure, as the sign-off reads them."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
