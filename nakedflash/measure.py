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


def zero_crossings(axis, values):
    """Every place where a sampled curve changes sign, interpolated linearly.

    A run of samples exactly at zero between opposite signs is one crossing, at its first
    sample, and a curve that touches zero without changing sign does not cross.
    """
    axis, values = _waveform(axis, values)
    found = []
    last = None
    for index, value in enumerate(values):
        if value == 0.0:
            continue
        if last is not None and (values[last] > 0.0) != (value > 0.0):
            if last == index - 1:
                first = values[last]
                found.append(axis[last] - first * (axis[index] - axis[last]) / (value - first))
            else:
                found.append(axis[last + 1])
        last = index
    return found


def zero_crossing(axis, values):
    """The one place where a sampled curve changes sign; none or several raise MeasureError."""
    found = zero_crossings(axis, values)
    if not found:
        raise MeasureError(f"no zero crossing from {axis[0]!r} to {axis[-1]!r}")
    if len(found) > 1:
        raise MeasureError(f"{len(found)} zero crossings, at " + ", ".join(f"{x:.6g}" for x in found))
    return found[0]


def zero_crossing_quadratic(axis, values):
    """The one zero crossing of a sampled curve, on the parabola through the two samples
    around it and the neighbour nearer to it.

    A parabola through two samples of opposite sign has exactly one root between them,
    so the answer always lies in the same interval as the linear one.
    """
    linear = zero_crossing(axis, values)
    axis, values = _waveform(axis, values)
    index = max(i for i in range(len(axis) - 1) if axis[i] <= linear)
    if values[index] == 0.0 or len(axis) < 3:
        return linear
    if index == 0:
        third = 2
    elif index == len(axis) - 2:
        third = index - 1
    else:
        third = index - 1 if abs(values[index]) < abs(values[index + 1]) else index + 2
    points = sorted([index, index + 1, third])
    (x0, x1, x2), (y0, y1, y2) = [axis[i] for i in points], [values[i] for i in points]

    # Coefficients of y = a u^2 + b u + c about the left sample of the bracket
    origin, width = axis[index], axis[index + 1] - axis[index]
    u0, u1, u2 = x0 - origin, x1 - origin, x2 - origin
    first = (y1 - y0) / (u1 - u0)
    a = ((y2 - y1) / (u2 - u1) - first) / (u2 - u0)
    b = first - a * (u0 + u1)
    c = y0 - a * u0 * u0 - b * u0
    q = -0.5 * (b + math.copysign(math.sqrt(max(b * b - 4 * a * c, 0.0)), b))
    roots = [c / q] if q else []
    if a:
        roots.append(q / a)
    # Rounding can put the root a hair outside the bracket, where the chord is as good
    inside = [root for root in roots if 0.0 <= root <= width]
    return origin + inside[0] if inside else linear

def settling_time(times, values, fraction):
    """Time from the first sample until the waveform stays within fraction of its last value.

    The last value stands for the final one, so the run must end settled; that is the
    caller's to show. A waveform that never leaves the band settles at once.
    """
    times, values = _waveform(times, values)
    fraction = float(fraction)
    if not (math.isfinite(fraction) and 0.0 < fraction < 1.0):
        raise MeasureError(f"fraction must lie between 0 and 1, got {fraction!r}")
    final = values[-1]
    band = fraction * abs(final)
    if band == 0.0:
        raise MeasureError("the final value is zero, so a relative band is empty")

    # Walk back from the end to the last sample outside the band
    for index in range(len(values) - 2, -1, -1):
        error = values[index] - final
        if abs(error) > band:
            edge = band if error > 0 else -band
            following = values[index + 1] - final
            start, stop = times[index], times[index + 1]
            return start + (edge - error) * (stop - start) / (following - error) - times[0]
    return 0.0


def geometric_limit(samples):
    """Limit of a settling sequence from its last three equally spaced samples (Aitken's delta-squared).

    A sequence whose steps do not shrink by a steady ratio between 0 and 1 (already settled
    within noise, or ringing) gives its last sample.
    """
    samples = _numbers(samples, "samples")
    if len(samples) < 3:
        raise MeasureError(f"need three samples, got {len(samples)}")
    first, second, third = samples[-3:]
    step, last_step = second - first, third - second
    if step == 0.0:
        return third
    ratio = last_step / step
    if not 0.0 < ratio < 1.0:
        return third
    return third + last_step * ratio / (1.0 - ratio)
