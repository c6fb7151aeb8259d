"""Waveform measurements shared by the post scripts of the ring benches."""

import bisect
import math
import os
import sys


class WaveformError(Exception):
    pass


def read_wrdata(path, signals, single_scale=False):
    """Read an ngspice wrdata file of `signals` vectors into (scale, [columns]).

    With single_scale the file was written under wr_singlescale, one scale column a line.
    """
    if not os.path.isfile(path):
        raise WaveformError(f"{path}: no such file")
    width = 1 + signals if single_scale else 2 * signals
    time = []
    columns = [[] for _ in range(signals)]
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != width:
                raise WaveformError(f"{path}:{number}: {len(fields)} fields, expected {width}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise WaveformError(f"{path}:{number}: not a number")
            if any(math.isnan(value) or math.isinf(value) for value in values):
                raise WaveformError(f"{path}:{number}: not a finite number")
            if time and values[0] < time[-1]:
                raise WaveformError(f"{path}:{number}: time runs backwards")
            time.append(values[0])
            for index in range(signals):
                columns[index].append(values[1 + index if single_scale else 2 * index + 1])
    if len(time) < 2:
        raise WaveformError(f"{path}: fewer than two samples")
    return time, columns


def read_clock(path):
    """Read a wrdata file of a clock and its supply into (time, clock, supply level)."""
    time, (clock, supply) = read_wrdata(path, 2)
    level = supply[-1]
    if level <= 0.5:
        raise WaveformError(f"{path}: supply at {level} V")
    return time, clock, level


def rising_edges(time, values, low, high):
    """Times at which a full-swing rise passes the midpoint.

    A rise counts only once the signal has been below `low` and then reaches
    `high`, so partial swings and glitches at the midpoint are not edges.
    """
    if not low < high:
        raise WaveformError("low threshold must be below the high one")
    middle = 0.5 * (low + high)
    edges = []
    armed = values[0] <= low
    crossing = None
    for index in range(1, len(time)):
        value = values[index]
        previous = values[index - 1]
        if armed:
            if crossing is None and previous < middle <= value:
                fraction = (middle - previous) / (value - previous)
                crossing = time[index - 1] + fraction * (time[index] - time[index - 1])
            if value >= high:
                edges.append(crossing if crossing is not None else time[index])
                armed = False
                crossing = None
            elif value <= low:
                crossing = None
        elif value <= low:
            armed = True
    return edges


def shortest_pulses(time, values, low, high, start, stop):
    """Shortest high and low time at the midpoint, over full-swing pulses inside [start, stop].

    A pulse counts only between two full-swing edges, so the partial swings at
    the ends of the window and glitches at the midpoint are not pulses.
    """
    rises = [edge for edge in rising_edges(time, values, low, high) if start <= edge <= stop]
    inverted = [-value for value in values]
    falls = [edge for edge in rising_edges(time, inverted, -high, -low) if start <= edge <= stop]
    high_times = following_gaps(rises, falls)
    low_times = following_gaps(falls, rises)
    if not high_times or not low_times:
        raise WaveformError(f"fewer than two full-swing edges between {start} and {stop} s")
    return min(high_times), min(low_times)


def following_gaps(first, second):
    """Time from each edge of `first` to the next edge of `second`."""
    gaps = []
    for edge in first:
        index = bisect.bisect_right(second, edge)
        if index < len(second):
            gaps.append(second[index] - edge)
    return gaps


def full_cycles(time, values, low, high, start, stop):
    """Number of full-swing cycles, counted as rises inside [start, stop]."""
    return sum(1 for edge in rising_edges(time, values, low, high) if start <= edge <= stop)


def binned_frequency(edges, bins):
    """Mean frequency between the first and last edge inside each (start, stop) bin."""
    result = []
    for start, stop in bins:
        inside = [edge for edge in edges if start <= edge <= stop]
        if len(inside) < 3:
            result.append(0.0)
        else:
            result.append((len(inside) - 1) / (inside[-1] - inside[0]))
    return result


def strictly_rising(values):
    return all(later > earlier for earlier, later in zip(values, values[1:]))


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def run_post(file_name, measure, number_format="{}"):
    """Measure SIGNOFF_DIR/file_name and print each figure as name = number."""
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = measure(os.path.join(folder, file_name))
    except WaveformError as error:
        fail(str(error))
    for name, value in figures.items():
        print(f"{name} = {number_format.format(value)}")
