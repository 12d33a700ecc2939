"""Reading ngspice wrdata tables, finding crossings in them, and printing a post script's figures."""
import math
import os
import sys
from pathlib import Path

import numpy as np


class WaveError(Exception):
    pass


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"missing simulation output {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise WaveError(f"{path} holds no data")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise WaveError(f"{path}:{number}: {error}") from None
        if not all(math.isfinite(value) for value in values):
            raise WaveError(f"{path}:{number}: value is not finite")
        rows.append(values)
    data = np.array(rows)
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def column(table, name):
    key = name.lower()
    if key not in table:
        raise WaveError(f"no column {name} in the simulation output")
    return table[key]


def crossings(time, values, level, direction):
    """Times at which values cross level, rising (+1) or falling (-1), by linear interpolation."""
    above = values > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def crossings_between(time, values, level, direction, start, stop):
    """Crossings as in crossings(), kept only where they lie strictly inside (start, stop)."""
    return [t for t in crossings(time, values, level, direction) if start < t < stop]


def value_at(time, values, when):
    if when < time[0] or when > time[-1]:
        raise WaveError(f"time {when:.4g} s lies outside the simulation")
    return float(np.interp(when, time, values))


def minimum_between(time, values, start, stop):
    """Lowest value over [start, stop], with both ends interpolated."""
    inside = (time > start) & (time < stop)
    candidates = list(values[inside]) + [value_at(time, values, start), value_at(time, values, stop)]
    return min(candidates)


def mean_between(time, values, start, stop):
    """Time-weighted mean over [start, stop]."""
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([value_at(time, values, start)], values[inside], [value_at(time, values, stop)]))
    return float(np.trapezoid(v, t) / (stop - start))


def sense_trip(wave):
    """Mean of the spare bitline's level where its inverter output passes mid-supply going down and up.

    The bench ramps the spare bitline up and back down, so the output's lag behind the ramp
    shifts the two crossings by equal and opposite amounts and the mean cancels it.
    """
    time = column(wave, "time")
    sweep = column(wave, "v(trip_rbl)")
    output = column(wave, "v(xtrip.so)")
    vdd = float(column(wave, "v(vdd)")[0])
    falling = crossings(time, output, vdd / 2, -1)
    rising = crossings(time, output, vdd / 2, +1)
    if len(falling) != 1 or len(rising) != 1:
        raise WaveError(f"sense trip: {len(falling)} falling and {len(rising)} rising crossings of mid-supply")
    if rising[0] < falling[0]:
        raise WaveError("sense trip: the inverter output rises before it falls")
    return (value_at(time, sweep, falling[0]) + value_at(time, sweep, rising[0])) / 2


def post_main(bench, figures):
    """Run a post script: figures(folder) on the folder named first on the command line, else
    $SIGNOFF_DIR, and print each figure as 'name = value'. A WaveError ends it with the bench's name."""
    directory = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        result = figures(directory)
    except WaveError as error:
        sys.exit(f"{bench}: {error}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
