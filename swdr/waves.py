"""Waveforms written by ngspice's wrdata, and the edge arithmetic on them."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np


class WaveError(ValueError):
    """The waveform file is missing, empty or garbled, or a wanted signal is absent."""


@dataclass
class Waves:
    time: np.ndarray
    signals: dict

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.signals:
            raise WaveError(f"no signal {name} in the waveform file (there are {len(self.signals)})")
        return self.signals[key]

    def __contains__(self, name):
        return name.lower() in self.signals


def load(path):
    """Read a file from `wrdata` with wr_singlescale and wr_vecnames set: a header of names, then rows of numbers."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such waveform file")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if len(names) < 2 or names[0].lower() != "time":
        raise WaveError(f"{path}: the first line must name time and the signals, as wr_vecnames writes")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(names):
            raise WaveError(f"{path}:{number}: {len(words)} columns where the header has {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise WaveError(f"{path}:{number}: not a number in '{line.strip()[:60]}'") from None
    if len(rows) < 2:
        raise WaveError(f"{path}: fewer than two time points")
    table = np.array(rows)
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) < 0):
        raise WaveError(f"{path}: values that are not finite, or time that runs backwards")
    return Waves(table[:, 0], {name.lower(): table[:, column] for column, name in enumerate(names) if column})


def crossings(time, values, level, edge="either"):
    """Times at which values cross level, by linear interpolation; edge is 'rise', 'fall' or 'either'."""
    above = values > level
    turns = np.nonzero(above[1:] != above[:-1])[0]
    found = []
    for index in turns:
        rising = bool(above[index + 1])
        if edge == "rise" and not rising or edge == "fall" and rising:
            continue
        v0, v1 = values[index], values[index + 1]
        t0, t1 = time[index], time[index + 1]
        found.append(float(t0 + (level - v0) * (t1 - t0) / (v1 - v0)))
    return found


def value_at(time, values, when):
    """The waveform's value at a time inside the run."""
    if not time[0] <= when <= time[-1]:
        raise WaveError(f"{when:.4g} s lies outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    return float(np.interp(when, time, values))
