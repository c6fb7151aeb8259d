"""Measurements of the model bench on ngspice output: logs, plateaus, crossings and fits."""

import bisect
import math
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import hfs_wave

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class MeasureError(Exception):
    pass


def read_figures(path, names):
    """The last value printed as "name = number" for each of `names` in an ngspice log."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path, errors="replace") as handle:
        lines = handle.read().splitlines()
    for line in lines:
        if line.startswith("error:") or "simulation(s) aborted" in line or "Error:" in line:
            raise MeasureError(f"{path}: {line.strip()}")
    figures = {}
    for line in lines:
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise MeasureError(f"{path}: {match.group(1)} is not a number: {match.group(2)}")
            if math.isnan(value) or math.isinf(value):
                raise MeasureError(f"{path}: {match.group(1)} is not finite")
            figures[match.group(1)] = value
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return figures


def read_columns(path, signals):
    """An ngspice wrdata file of `signals` vectors as (time, [columns])."""
    try:
        return hfs_wave.read_wrdata(path, signals)
    except hfs_wave.WaveformError as error:
        raise MeasureError(str(error))


def value_at(time, values, at):
    """Value of a piecewise-linear waveform at one time inside the run."""
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"{at:.4g} s lies outside the run")
    index = max(1, bisect.bisect_left(time, at))
    span = time[index] - time[index - 1]
    if span <= 0:
        return values[index]
    return values[index - 1] + (values[index] - values[index - 1]) * (at - time[index - 1]) / span


def window_mean(time, values, start, stop):
    """Time average of a piecewise-linear waveform over [start, stop]."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
    total = 0.0
    for index in range(1, len(time)):
        left = max(time[index - 1], start)
        right = min(time[index], stop)
        if right <= left:
            continue
        span = time[index] - time[index - 1]
        value_left = values[index - 1] + (values[index] - values[index - 1]) * (left - time[index - 1]) / span
        value_right = values[index - 1] + (values[index] - values[index - 1]) * (right - time[index - 1]) / span
        total += 0.5 * (value_left + value_right) * (right - left)
    return total / (stop - start)


def settled_mean(time, values, stop, length, tolerance, floor=0.0):
    """Mean over [stop - length, stop], which must agree with the window before it.

    A plateau still moving by more than `tolerance` of its value (or `floor` in
    absolute terms, whichever is larger) is not settled, and that is an error.
    """
    last = window_mean(time, values, stop - length, stop)
    before = window_mean(time, values, stop - 2 * length, stop - length)
    if abs(last - before) > max(tolerance * abs(last), floor):
        raise MeasureError(f"plateau ending at {stop:.4g} s not settled: {before:.5g} then {last:.5g}")
    return last


def zero_crossing(x_first, y_first, x_second, y_second):
    """x at which the straight line through two points crosses zero."""
    if y_first == y_second:
        raise MeasureError("flat line has no zero crossing")
    return x_first - y_first * (x_second - x_first) / (y_second - y_first)


def first_crossing(xs, ys, level=0.0):
    """First x at which ys passes `level`, linearly interpolated."""
    for index in range(1, len(xs)):
        below = ys[index - 1] - level
        above = ys[index] - level
        if below == 0:
            return xs[index - 1]
        if (below < 0) != (above < 0):
            return xs[index - 1] + (xs[index] - xs[index - 1]) * below / (below - above)
    raise MeasureError(f"no crossing of {level:.4g}")


def interpolate(x, xs, ys):
    """Linear interpolation in a table sorted by xs, extrapolated from the end segments."""
    if len(xs) < 2 or len(xs) != len(ys):
        raise MeasureError("interpolation needs two points or more")
    if any(later <= earlier for earlier, later in zip(xs, xs[1:])):
        raise MeasureError("interpolation table is not sorted")
    index = 1
    while index < len(xs) - 1 and x > xs[index]:
        index += 1
    fraction = (x - xs[index - 1]) / (xs[index] - xs[index - 1])
    return ys[index - 1] + fraction * (ys[index] - ys[index - 1])


def line_fit(xs, ys):
    """Least-squares slope and intercept of ys against xs."""
    if len(xs) < 2 or len(xs) != len(ys):
        raise MeasureError("a line fit needs two points or more")
    count = len(xs)
    mean_x = sum(xs) / count
    mean_y = sum(ys) / count
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0:
        raise MeasureError("a line fit needs two distinct x")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    return slope, mean_y - slope * mean_x


def ramp_capacitance(current_rising, current_falling, slew):
    """Node capacitance from the source current at one voltage on a rising and a falling ramp.

    The held node's own current is the same on both ramps, and C dV/dt adds
    with opposite signs, so their difference is 2 C |dV/dt|.
    """
    if slew <= 0:
        raise MeasureError("ramp slew must be positive")
    capacitance = (current_falling - current_rising) / (2 * slew)
    if capacitance <= 0:
        raise MeasureError(f"ramp gives a capacitance of {capacitance:.4g} F")
    return capacitance


def window_frequency(edges, start, stop):
    """Mean frequency of the rising edges inside [start, stop]; at least three edges."""
    frequency = hfs_wave.binned_frequency(edges, [(start, stop)])[0]
    if frequency <= 0:
        raise MeasureError(f"fewer than three ring edges between {start:.4g} and {stop:.4g} s")
    return frequency


def gated_charge_variance(frequencies, densities, gate):
    """Variance of a noise current's charge over a gate of `gate` seconds.

    densities are one-sided current noise densities in A/sqrt(Hz), taken as
    straight lines in log-log between the points and held beyond the ends. The
    gate's window is |W(f)|^2 = (sin(pi f T) / (pi f))^2, integrated on a fine
    grid up to 20 / T and replaced by its average 1 / (2 (pi f)^2) above.
    """
    if len(frequencies) < 2 or len(frequencies) != len(densities):
        raise MeasureError("noise spectrum needs two points or more")
    if frequencies[0] <= 0 or any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise MeasureError("noise spectrum frequencies are not positive and rising")
    if any(not density > 0 or math.isinf(density) for density in densities):
        raise MeasureError("noise spectrum has a density that is not positive and finite")
    logs_f = [math.log(f) for f in frequencies]
    logs_power = [2 * math.log(density) for density in densities]

    def power(f):
        if f <= frequencies[0]:
            return densities[0] ** 2
        if f >= frequencies[-1]:
            return densities[-1] ** 2
        return math.exp(interpolate(math.log(f), logs_f, logs_power))

    def window(f):
        if f == 0:
            return gate ** 2
        return (math.sin(math.pi * f * gate) / (math.pi * f)) ** 2

    knee = 20 / gate
    steps = 20000
    width = knee / steps
    total = 0.0
    for index in range(steps):
        low = index * width
        high = low + width
        total += 0.5 * (power(low) * window(low) + power(high) * window(high)) * width

    def averaged(f):
        return power(f) / (2 * (math.pi * f) ** 2)

    points = [knee] + [f for f in frequencies if f > knee]
    if points[-1] < frequencies[-1]:
        points.append(frequencies[-1])
    for low, high in zip(points, points[1:]):
        exponent = math.log(averaged(high) / averaged(low)) / math.log(high / low)
        if abs(exponent + 1) < 1e-9:
            total += averaged(low) * low * math.log(high / low)
        else:
            total += averaged(low) * low / (exponent + 1) * ((high / low) ** (exponent + 1) - 1)
    # above the last point the held density falls as 1 / f^2 through the window
    total += averaged(points[-1]) * points[-1]
    return total


def worst(values, key=abs):
    """The value of largest `key`, the first of equals."""
    if not values:
        raise MeasureError("no values to take the worst of")
    best = values[0]
    for value in values[1:]:
        if key(value) > key(best):
            best = value
    return best
