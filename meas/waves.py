"""Waveform reading and the timing and trip measurements built on it."""

import math
from pathlib import Path


class MeasureError(Exception):
    """A waveform is missing, garbled, or does not hold the event asked for."""


def read_wrdata(path, names):
    """Read an ngspice `wrdata` file written with wr_singlescale and wr_vecnames.

    Returns a dict of column name to list of floats, with the scale under 'time'.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasureError(f"empty waveform file {path}")

    header = lines[0].split()
    if len(header) < 2:
        raise MeasureError(f"{path}: no column names in the first line")
    columns = {name: [] for name in header}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, {len(header)} expected")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from None
        if any(math.isnan(value) for value in values):
            raise MeasureError(f"{path}:{number}: not a number")
        for name, value in zip(header, values):
            columns[name].append(value)

    if len(columns[header[0]]) < 2:
        raise MeasureError(f"{path}: fewer than two points")
    waves = {"time": columns[header[0]]}
    for name in names:
        key = _find_column(columns, name)
        if key is None:
            raise MeasureError(f"{path}: no column {name} (have {', '.join(header)})")
        waves[name] = columns[key]
    return waves


def _find_column(columns, name):
    wanted = name.lower()
    for key in columns:
        if key.lower() in (wanted, f"v({wanted})", f"i({wanted})"):
            return key
    return None


def crossings(time, values, level, edge):
    """Times at which values cross level, linearly interpolated.

    edge is 'rise' (upward through level) or 'fall' (downward).
    """
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    if len(time) != len(values):
        raise MeasureError("time and values differ in length")
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1] - level, values[index] - level
        upward = before < 0 <= after
        downward = before > 0 >= after
        if (edge == "rise" and upward) or (edge == "fall" and downward):
            share = before / (before - after)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def value_at(time, values, when):
    """Linear interpolation of values at time when."""
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"time {when} lies outside {time[0]} to {time[-1]}")
    for index in range(1, len(time)):
        if time[index] >= when:
            span = time[index] - time[index - 1]
            if span <= 0:
                return values[index]
            share = (when - time[index - 1]) / span
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def logic_edges(time, rail, signal, edge, share=0.5):
    """Times at which a rail-level logic signal crosses share of the rail, on one edge."""
    relative = [
        level / supply if supply > 0.1 else 0.0 for level, supply in zip(signal, rail)
    ]
    return crossings(time, relative, share, edge)


def trip_points(time, rail, output, start=0.0, rising=True):
    """Falling and rising trips of a detector whose output follows the rail.

    The output falls when the rail falls through the falling trip and rises
    when it rises through the rising trip. Returns (falling, rising), the rail
    at the first such edge of each kind after start; rising is None when it is
    not asked for.
    """
    falls = [t for t in logic_edges(time, rail, output, "fall") if t >= start]
    if not falls:
        raise MeasureError("the output never falls after the start")
    if not rising:
        return value_at(time, rail, falls[0]), None
    rises = [t for t in logic_edges(time, rail, output, "rise") if t >= start]
    if not rises:
        raise MeasureError("the output never rises after the start")
    return value_at(time, rail, falls[0]), value_at(time, rail, rises[0])


def settle_time(time, values, final, tolerance, start):
    """Time after start until values stay within tolerance (a share) of final."""
    if final == 0:
        raise MeasureError("cannot settle to a share of zero")
    band = abs(final) * tolerance
    if time[-1] <= start:
        raise MeasureError("the waveform ends before the start time")
    last_out = None
    for moment, value in zip(time, values):
        if moment >= start and abs(value - final) > band:
            last_out = moment
    if last_out is None:
        return 0.0
    if last_out >= time[-1]:
        raise MeasureError("the waveform never settles inside the band")
    return last_out - start


def worst(values, key=abs):
    """The value with the largest key, the first of equals."""
    values = list(values)
    if not values:
        raise MeasureError("no values to pick a worst from")
    return max(values, key=key)
