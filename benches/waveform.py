# ----------------------------------------------------------------------------
# waveform.py    Reading and measuring bench waveform tables
# ----------------------------------------------------------------------------

import math


class WaveformError(Exception):
    pass


def read_table(path, columns):
    """Columns by name from an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error.strerror}") from None
    if len(lines) < 2:
        raise WaveformError(f"{path} holds no samples")

    header = lines[0]
    missing = [name for name in columns if name not in header]
    if missing:
        raise WaveformError(f"{path} has no column {', '.join(missing)}; it has {', '.join(header)}")

    table = {name: [] for name in header}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise WaveformError(f"{path} line {number}: {len(fields)} fields, not {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{path} line {number}: not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise WaveformError(f"{path} line {number}: not a finite number")
        for name, value in zip(header, values):
            table[name].append(value)

    time = table[header[0]]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise WaveformError(f"{path}: time does not increase")
    return time, {name: table[name] for name in columns}


def crossings(time, values, level, rising):
    """Times where values pass level upwards (rising) or downwards, by linear interpolation."""
    found = []
    for index in range(1, len(values)):
        before, after = values[index - 1], values[index]
        if (before < level <= after) if rising else (before > level >= after):
            share = (level - before) / (after - before)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def first_crossing(time, values, level, rising, after=None):
    for moment in crossings(time, values, level, rising):
        if after is None or moment >= after:
            return moment
    return None


def window(time, values, start, stop):
    """The samples within start to stop; a window that the run does not reach is an error."""
    if start >= stop:
        raise WaveformError(f"empty window {start} to {stop}")
    if not time or time[0] > start or time[-1] < stop:
        raise WaveformError(f"the run does not cover the window {start:.4g} to {stop:.4g} s")
    return [value for moment, value in zip(time, values) if start <= moment <= stop]


def bursts(edges, period):
    """Groups of rising clock edges no more than 1.5 periods apart, as lists of edge times."""
    groups = []
    for edge in edges:
        if groups and edge - groups[-1][-1] <= 1.5 * period:
            groups[-1].append(edge)
        else:
            groups.append([edge])
    return groups
