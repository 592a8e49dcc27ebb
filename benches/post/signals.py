"""Waveform measures shared by the post-processing scripts of the benches."""

import argparse
import math
import os
import sys
import warnings
from collections import namedtuple

import numpy as np


class SignalError(ValueError):
    """A record or a measure that cannot give a figure."""


Fit = namedtuple("Fit", "offset amplitudes phases residual")


# Records

def locate(name):
    """Path of a run file, relative names taken from $SIGNOFF_DIR."""
    if os.path.isabs(name):
        return name
    return os.path.join(os.environ.get("SIGNOFF_DIR") or os.curdir, name)


def read_wrdata(path):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames) by name."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise SignalError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise SignalError(f"{path} is not a text file") from None

    if not lines or not lines[0].split():
        raise SignalError(f"{path} has no column names on its first line")
    names = lines[0].split()
    if _is_number(names[0]):
        raise SignalError(f"{path} has no column names (set wr_vecnames before wrdata)")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise SignalError(f"{path} repeats column {repeated[0]}")

    # numpy's loader is fast but counts rows loosely in its messages, so we
    # scan a failed file again to name the offending line.
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            rows = np.loadtxt(lines[1:], dtype=float, comments=None, ndmin=2)
    except ValueError:
        raise SignalError(f"{path} {_first_fault(lines, len(names))}") from None
    if rows.size == 0:
        raise SignalError(f"{path} holds no data rows")
    if rows.shape[1] != len(names):
        raise SignalError(f"{path} has {rows.shape[1]} values a row for {len(names)} column names")

    finite = np.isfinite(rows)
    if not finite.all():
        row, column = np.argwhere(~finite)[0]
        number = _line_number(lines, row)
        raise SignalError(f"{path} line {number}: {names[column]} is not finite")
    return {name: rows[:, index].copy() for index, name in enumerate(names)}


def load(name, *columns):
    """Time and the named columns of a transient record."""
    path = locate(name)
    record = read_wrdata(path)
    scale = next(iter(record))
    if scale != "time":
        raise SignalError(f"{path} has scale {scale}, not time")
    missing = [column for column in columns if column not in record]
    if missing:
        found = " ".join(record)
        raise SignalError(f"{path} has no column {missing[0]} (found {found})")
    time = record["time"]
    backwards = np.flatnonzero(np.diff(time) < 0)
    if backwards.size:
        raise SignalError(f"{path}: time goes backwards after {time[backwards[0]]:g} s")
    return time, [record[column] for column in columns]


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _first_fault(lines, width):
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != width:
            return f"line {number} has {len(fields)} values for {width} columns"
        for field in fields:
            if not _is_number(field):
                return f"line {number}: {field!r} is not a number"
    return "unreadable data"


def _line_number(lines, row):
    # the loader skips blank lines
    seen = -1
    for number, line in enumerate(lines[1:], 2):
        if line.split():
            seen += 1
            if seen == row:
                return number
    return row + 2


# Checks

def _trace(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise SignalError("time and signal must be vectors of equal length, two samples or more")
    if not (np.isfinite(t).all() and np.isfinite(v).all()):
        raise SignalError("time or signal is not finite")
    if (np.diff(t) < 0).any():
        raise SignalError("time goes backwards")
    return t, v


def check_window(t, t0, t1):
    """The window [t0, t1] clipped to the record, which must hold it."""
    if not (math.isfinite(t0) and math.isfinite(t1) and t0 < t1):
        raise SignalError(f"window [{t0:g}, {t1:g}] s is empty")
    slack = 1e-9 * (t[-1] - t[0])
    if t0 < t[0] - slack or t1 > t[-1] + slack:
        raise SignalError(
            f"window [{t0:g}, {t1:g}] s lies outside the record [{t[0]:g}, {t[-1]:g}] s")
    return max(t0, t[0]), min(t1, t[-1])


def _positive(value, what):
    if not (math.isfinite(value) and value > 0):
        raise SignalError(f"{what} must be positive, not {value:g}")


# Measures

def fit(t, v, freq, count, t0, t1, others=()):
    """Least-squares fit of an offset and harmonics 1..count of freq over [t0, t1].

    Each harmonic k is amplitude * sin(2 pi k freq t + phase), with t the
    record's own time, and the residual is the rms of what the fit leaves.
    Tones at the frequencies in others are fitted alongside and not
    returned. The window should hold whole periods of freq, and of any tone
    present that is not in others, so that what is not fitted averages out.
    """
    t, v = _trace(t, v)
    _positive(freq, "frequency")
    if count < 1:
        raise SignalError("at least one harmonic must be fitted")
    t0, t1 = check_window(t, t0, t1)
    cycles = (t1 - t0) * freq
    if cycles < 1 - 1e-9:
        raise SignalError(f"window of {t1 - t0:g} s is under one period of {freq:g} Hz")

    # The record must resolve the top harmonic, or what the fit leaves out
    # aliases onto it.
    first = max(np.searchsorted(t, t0, side="right") - 1, 0)
    last = min(np.searchsorted(t, t1, side="left"), t.size - 1)
    largest = np.diff(t[first:last + 1]).max()
    for other in others:
        _positive(other, "frequency")
    top = max([count * freq, *others])
    if largest > 1 / (8 * top):
        raise SignalError(f"record is too coarse for {top:g} Hz (a step of {largest:g} s)")

    # We fit the simulator's own points, each weighted by the time it stands
    # for, so that stretches of short steps do not dominate. Resampling onto
    # a uniform grid instead would attenuate the tone by the interpolation.
    inside = (t >= t0) & (t <= t1)
    times = t[inside]
    samples = v[inside]
    edges = np.concatenate(([t0], (times[1:] + times[:-1]) / 2, [t1]))
    weights = np.sqrt(np.diff(edges))

    basis = [np.ones(times.size)]
    for tone_freq in [harmonic * freq for harmonic in range(1, count + 1)] + list(others):
        angle = 2 * np.pi * tone_freq * times
        basis += [np.sin(angle), np.cos(angle)]
    basis = np.column_stack(basis)
    coefficients = np.linalg.lstsq(basis * weights[:, None], samples * weights, rcond=None)[0]

    sines = coefficients[1:2 * count:2]
    cosines = coefficients[2:2 * count + 1:2]
    residual = (samples - basis @ coefficients) * weights
    return Fit(
        offset=float(coefficients[0]),
        amplitudes=np.hypot(sines, cosines),
        phases=np.arctan2(cosines, sines),
        residual=float(np.sqrt(np.sum(residual ** 2) / (t1 - t0))),
    )


def check_tone(result, name, freq, t0, t1):
    """Refuse a fit whose fundamental carries under a tenth of the signal's AC power.

    A wrong frequency or window would otherwise give a finite but
    meaningless figure. Other tones may share the window (a stop tone added
    on a pass tone), so the test is loose.
    """
    power = result.amplitudes[0] ** 2 / 2
    if not power > 0.1 * (power + result.residual ** 2):
        raise SignalError(f"{name} holds no {freq:g} Hz tone in [{t0:g}, {t1:g}] s")


def tone(t, v, freq, t0, t1, others=()):
    """Amplitude and phase (rad, of a sine at t = 0) of the tone at freq over [t0, t1]."""
    result = fit(t, v, freq, 1, t0, t1, others)
    return float(result.amplitudes[0]), float(result.phases[0])


def harmonics(t, v, freq, count, t0, t1):
    """Amplitudes of harmonics 1..count of freq over [t0, t1], fitted together."""
    return fit(t, v, freq, count, t0, t1).amplitudes


def average(t, v, t0, t1):
    """Mean of the linearly interpolated signal over [t0, t1]."""
    t, v = _trace(t, v)
    t0, t1 = check_window(t, t0, t1)
    inside = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inside], [t1]))
    values = np.concatenate(([np.interp(t0, t, v)], v[inside], [np.interp(t1, t, v)]))
    area = np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2
    return float(area / (t1 - t0))


def settle_time(t, v, target, tolerance, start):
    """First time after start from which |v - target| stays within tolerance."""
    t, v = _trace(t, v)
    _positive(tolerance, "tolerance")
    if not math.isfinite(target):
        raise SignalError("target is not finite")
    if not (math.isfinite(start) and t[0] <= start < t[-1]):
        raise SignalError(f"start {start:g} s lies outside the record [{t[0]:g}, {t[-1]:g}] s")

    later = t > start
    times = np.concatenate(([start], t[later]))
    error = np.concatenate(([np.interp(start, t, v)], v[later])) - target
    outside = np.abs(error) > tolerance
    if outside.all():
        raise SignalError(f"never comes within {tolerance:g} of {target:g}")
    if outside[-1]:
        raise SignalError(f"not settled at the end of the record ({t[-1]:g} s)")
    if not outside.any():
        return float(start)

    # last excursion, placed where the line between its samples crosses the band
    index = np.flatnonzero(outside)[-1]
    bound = tolerance if error[index] > 0 else -tolerance
    fraction = (error[index] - bound) / (error[index] - error[index + 1])
    return float(times[index] + fraction * (times[index + 1] - times[index]))


# Scripts

class Parser(argparse.ArgumentParser):
    """Argument parser that reports a usage error on one line."""

    def error(self, message):
        self.exit(2, f"{self.prog}: {message}\n")


def number(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number") from None
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"{text!r} is not finite")
    return value


def positive(text):
    value = number(text)
    if value <= 0:
        raise argparse.ArgumentTypeError(f"{text!r} is not positive")
    return value


def whole_number(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"{text!r} is under one")
    return value


def run(measure, arguments, prog):
    """Print the figures of measure(arguments), or fail on one line with none printed."""
    try:
        figures = measure(arguments)
    except SignalError as error:
        sys.exit(f"{prog}: {error}")
    for name, value in figures:
        if not math.isfinite(value):
            sys.exit(f"{prog}: {name} is not finite")
    for name, value in figures:
        print(f"{name} = {value:.6g}")
