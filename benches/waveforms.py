"""Reading ngspice raw files and measuring the digital behaviour of analog waveforms."""

import math
import re
from pathlib import Path

import numpy as np


class WaveformError(Exception):
    pass


def read_raw(path):
    """The real vectors of an ngspice raw file (binary or ascii) as {name: array}, names in lower case."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such raw file")
    data = path.read_bytes()
    header = {}
    names = []
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise WaveformError(f"{path}: the header ends before the data")
        line = data[position:end].decode("latin-1")
        position = end + 1
        if line.startswith("Variables:"):
            count = _number(header.get("no. variables", "-1"), path)
            if count < 1:
                raise WaveformError(f"{path}: no variable count before the variables")
            for _ in range(count):
                end = data.find(b"\n", position)
                fields = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(fields) < 3:
                    raise WaveformError(f"{path}: a garbled variable line")
                names.append(fields[1].lower())
            continue
        if line.startswith("Binary:") or line.startswith("Values:"):
            break
        if ":" in line:
            key, value = line.split(":", 1)
            header[key.strip().lower()] = value.strip()
    if "complex" in header.get("flags", ""):
        raise WaveformError(f"{path}: complex data, not a transient")
    points = _number(header.get("no. points", "-1"), path)
    if points < 2 or not names:
        raise WaveformError(f"{path}: no points")
    if line.startswith("Binary:"):
        values = np.frombuffer(data, dtype="<f8", count=len(names) * points, offset=position) \
            if len(data) - position >= 8 * len(names) * points else None
        if values is None:
            raise WaveformError(f"{path}: {len(data) - position} bytes of data, short of {points} points")
        table = values.reshape(points, len(names))
    else:
        numbers = re.findall(r"[-+0-9.eE]+(?:,[-+0-9.eE]+)?", data[position:].decode("latin-1"))
        numbers = [float(number.split(",")[0]) for number in numbers]
        # Each point starts with its index.
        if len(numbers) < points * (len(names) + 1):
            raise WaveformError(f"{path}: short of {points} points")
        table = np.array(numbers[:points * (len(names) + 1)]).reshape(points, len(names) + 1)[:, 1:]
    vectors = {name: table[:, index].copy() for index, name in enumerate(names)}
    if not np.all(np.isfinite(table)) or np.any(np.diff(vectors[names[0]]) < 0):
        raise WaveformError(f"{path}: the data are not a finite transient")
    return vectors


def _number(text, path):
    try:
        return int(text)
    except ValueError:
        raise WaveformError(f"{path}: a garbled count {text!r} in the header") from None


def vector(vectors, name):
    """A vector by its node or current name, with or without v( )."""
    key = name.lower()
    for candidate in (key, f"v({key})", key[2:-1] if key.startswith("v(") else None):
        if candidate in vectors:
            return vectors[candidate]
    raise WaveformError(f"no vector {name} in the raw file")


def value_at(time, signal, when):
    if when < time[0] or when > time[-1]:
        raise WaveformError(f"{when * 1e9:.3f} ns lies outside the run")
    return float(np.interp(when, time, signal))


def crossings(time, signal, level, rising=True, start=-math.inf, stop=math.inf):
    """Times at which signal crosses level in one direction, interpolated, within [start, stop]."""
    above = signal >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    found = []
    for i in index:
        t = time[i] + (level - signal[i]) * (time[i + 1] - time[i]) / (signal[i + 1] - signal[i])
        if start <= t <= stop:
            found.append(float(t))
    return found


def last_outside(time, signal, low, high, start, stop):
    """The last time in [start, stop] at which signal lies outside [low, high], or None if it never does."""
    window = (time >= start) & (time <= stop)
    outside = window & ((signal < low) | (signal > high))
    index = np.nonzero(outside)[0]
    if not len(index):
        return None
    i = index[-1]
    if i + 1 < len(time) and time[i + 1] <= stop:
        # Interpolate to the band edge between the last point outside and the next one inside
        edge = low if signal[i] < low else high
        if signal[i + 1] != signal[i]:
            return float(time[i] + (edge - signal[i]) * (time[i + 1] - time[i]) / (signal[i + 1] - signal[i]))
    return float(time[i])


def average(time, signal, start, stop):
    """Time average of signal over [start, stop], trapezoidal, on the simulator's own points."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise WaveformError(f"the window {start * 1e9:.3f} to {stop * 1e9:.3f} ns lies outside the run")
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    v = np.concatenate([[np.interp(start, time, signal)], signal[inside], [np.interp(stop, time, signal)]])
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (stop - start))


def peak(time, signal, start, stop):
    window = (time >= start) & (time <= stop)
    if not np.any(window):
        raise WaveformError(f"no point between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    return float(np.max(signal[window]))
