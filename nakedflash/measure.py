"""Waveform measurements."""

import bisect
import math


class MeasureError(ValueError):
    pass


def _numbers(values, what):
    try:
        numbers = [float(value) for value in values]
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{what} is not a list of numbers: {error}") from None
    if not all(math.isfinite(value) for value in numbers):
        raise MeasureError(f"{what} holds a value that is not a finite number")
    return numbers


def _waveform(times, values):
    times = _numbers(times, "time axis")
    values = _numbers(values, "waveform")
    if len(times) != len(values):
        raise MeasureError(f"{len(times)} time points but {len(values)} values")
    if len(times) < 2:
        raise MeasureError("a waveform needs at least two points")
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError("time axis runs backwards")
    return times, values


def _value_at(times, values, time):
    index = bisect.bisect_right(times, time) - 1
    if index >= len(times) - 1:
        return values[-1]
    start, stop = times[index], times[index + 1]
    if stop == start:
        return values[index + 1]
    return values[index] + (values[index + 1] - values[index]) * (time - start) / (stop - start)


def crossing_time(times, values, level, rising, after=0.0):
    """First time at or after `after` where the waveform crosses level in the given direction."""
    times, values = _waveform(times, values)
    for index in range(len(times) - 1):
        start, stop = times[index], times[index + 1]
        if stop < after:
            continue
        first, second = values[index], values[index + 1]
        crossed = first < level <= second if rising else first > level >= second
        if not crossed:
            continue
        time = start + (level - first) * (stop - start) / (second - first)
        if time >= after:
            return time
    edge = "rising" if rising else "falling"
    raise MeasureError(f"no {edge} crossing of {level!r} after {after!r}")


def delay(times, ref, out, ref_level, out_level, ref_rising, out_rising, after=0.0):
    """Time from the ref crossing to the next out crossing."""
    start = crossing_time(times, ref, ref_level, ref_rising, after)
    return crossing_time(times, out, out_level, out_rising, start) - start


def average(times, values, start, stop):
    """Trapezoidal time average of the waveform from start to stop."""
    times, values = _waveform(times, values)
    if not start < stop:
        raise MeasureError(f"empty window {start!r} to {stop!r}")
    if start < times[0] or stop > times[-1]:
        raise MeasureError(f"window {start!r} to {stop!r} leaves the data ({times[0]!r} to {times[-1]!r})")

    points = [(start, _value_at(times, values, start))]
    points += [(time, value) for time, value in zip(times, values) if start < time < stop]
    points.append((stop, _value_at(times, values, stop)))

    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def power_mw(times, supply_current, vdd, start, stop, drawn_is_negative=True):
    """Average power in mW drawn from a supply of vdd volts.

    ngspice gives the current into the positive terminal of a voltage source,
    so a supply that delivers power shows a negative current.
    """
    vdd = float(vdd)
    if not (math.isfinite(vdd) and vdd > 0):
        raise MeasureError(f"supply voltage must be positive, got {vdd!r}")
    sign = -1.0 if drawn_is_negative else 1.0
    drawn = [sign * current for current in _numbers(supply_current, "supply current")]
    return 1e3 * vdd * average(times, drawn, start, stop)


def worst_abs(values):
    """Largest magnitude of the values."""
    values = _numbers(values, "values")
    if not values:
        raise MeasureError("no values")
    return max(abs(value) for value in values)


def sigma(values):
    """Sample standard deviation, with n - 1 in the denominator."""
    values = _numbers(values, "values")
    if len(values) < 2:
        raise MeasureError(f"sigma needs at least two values, got {len(values)}")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
