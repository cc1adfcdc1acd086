"""Waveform reading and edge times for the bench posts."""
import pathlib

import numpy as np


class MeasureError(Exception):
    """A bench wrote something that a figure cannot be taken from."""


def load(path, names):
    """Read an ngspice wrdata file (one time column before every vector) into a dict of arrays."""
    path = pathlib.Path(path)
    if not path.exists():
        raise MeasureError(f"{path}: no waveform file; the deck did not write it")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable waveform file ({error})") from None
    if data.shape[1] != 2 * len(names):
        raise MeasureError(f"{path}: {data.shape[1]} columns, expected {2 * len(names)} for {len(names)} vectors")
    if data.shape[0] < 2:
        raise MeasureError(f"{path}: fewer than two time points")
    time = data[:, 0]
    if np.any(np.diff(time) < 0) or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: time is not ascending or a value is not finite")
    waves = {"time": time}
    for index, name in enumerate(names):
        waves[name] = data[:, 2 * index + 1]
    return waves


def crossings(time, value, level, edge):
    """Times at which value crosses level, rising ('rise') or falling ('fall'), by linear interpolation."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def level_at(time, value, when):
    """Values of a waveform at given times."""
    return np.interp(when, time, value)


def first_after(times, start, stop=np.inf):
    """The first time in times that lies in (start, stop], or None."""
    chosen = times[(times > start) & (times <= stop)]
    return chosen[0] if chosen.size else None
