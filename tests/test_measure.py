"""Measurement tests."""

import math

import pytest

from nakedflash.measure import (
    MeasureError,
    average,
    crossing_time,
    delay,
    geometric_limit,
    power_mw,
    settling_time,
    sigma,
    worst_abs,
    zero_crossing,
    zero_crossing_quadratic,
    zero_crossings,
)

NS = 1e-9

# Triangle from 0 V at 0 ns up to 1.2 V at 4 ns and down to 0 V at 10 ns
TRIANGLE_TIMES = [0.0, 1 * NS, 2 * NS, 4 * NS, 7 * NS, 10 * NS]
TRIANGLE_VALUES = [0.0, 0.3, 0.6, 1.2, 0.6, 0.0]


# Crossings

def test_crossing_on_ramp():
    times = [0.0, 10 * NS]
    values = [0.0, 1.2]
    found = crossing_time(times, values, 0.3, rising=True)
    print(f"ramp crosses 0.3 V at {found / NS:.4f} ns")
    assert found == pytest.approx(2.5 * NS, rel=1e-12)


def test_crossing_edges_differ():
    rising = crossing_time(TRIANGLE_TIMES, TRIANGLE_VALUES, 0.9, rising=True)
    falling = crossing_time(TRIANGLE_TIMES, TRIANGLE_VALUES, 0.9, rising=False)
    print(f"0.9 V rising at {rising / NS:.3f} ns, falling at {falling / NS:.3f} ns")
    assert rising == pytest.approx(3.0 * NS, rel=1e-12)
    assert falling == pytest.approx(5.5 * NS, rel=1e-12)


def test_crossing_after():
    times = [0.0, 1 * NS, 2 * NS, 3 * NS, 4 * NS]
    values = [0.0, 1.0, 0.0, 1.0, 0.0]
    assert crossing_time(times, values, 0.5, True) == pytest.approx(0.5 * NS, rel=1e-12)
    assert crossing_time(times, values, 0.5, True, after=0.6 * NS) == pytest.approx(2.5 * NS, rel=1e-12)
    assert crossing_time(times, values, 0.5, True, after=2.5 * NS) == pytest.approx(2.5 * NS, rel=1e-12)
    assert crossing_time(times, values, 0.5, False, after=1.6 * NS) == pytest.approx(3.5 * NS, rel=1e-12)


def test_crossing_on_sample():
    times = [0.0, 1 * NS, 2 * NS]
    values = [0.0, 0.5, 1.0]
    assert crossing_time(times, values, 0.5, True) == pytest.approx(1 * NS, rel=1e-12)


@pytest.mark.parametrize(
    "times, values, level, rising, after",
    [
        ([0.0, 1 * NS], [0.0, 1.0], 1.5, True, 0.0),
        ([0.0, 1 * NS], [0.0, 1.0], 0.5, False, 0.0),
        ([0.0, 1 * NS], [0.0, 1.0], 0.5, True, 0.6 * NS),
        ([0.0, 1 * NS], [0.0, float("nan")], 0.5, True, 0.0),
        ([0.0, 1 * NS, 2 * NS], [0.0, 1.0], 0.5, True, 0.0),
        ([0.0], [0.0], 0.5, True, 0.0),
        ([1 * NS, 0.0], [0.0, 1.0], 0.5, True, 0.0),
        ([0.0, 1 * NS], ["0", "x"], 0.5, True, 0.0),
    ],
)
def test_crossing_fails(times, values, level, rising, after):
    with pytest.raises(MeasureError):
        crossing_time(times, values, level, rising, after)


def test_delay():
    times = [0.0, 1 * NS, 1.1 * NS, 1.2 * NS, 1.4 * NS, 3 * NS]
    clock = [0.0, 0.0, 1.2, 1.2, 1.2, 1.2]
    output = [1.2, 1.2, 1.2, 1.2, 0.0, 0.0]
    found = delay(times, clock, output, 0.6, 0.6, True, False)
    print(f"clock to output delay {found / NS:.4f} ns")
    assert found == pytest.approx(0.25 * NS, rel=1e-9)

    # Swap the output edge, which never occurs
    with pytest.raises(MeasureError):
        delay(times, clock, output, 0.6, 0.6, True, True)


def test_delay_takes_next_output_edge():
    times = [0.0, 1 * NS, 2 * NS, 3 * NS, 4 * NS, 5 * NS]
    clock = [0.0, 0.0, 0.0, 1.0, 1.0, 1.0]
    output = [0.0, 1.0, 1.0, 1.0, 0.0, 1.0]
    found = delay(times, clock, output, 0.5, 0.5, True, True)
    print(f"delay to the rising output edge after the clock {found / NS:.3f} ns")
    assert found == pytest.approx(2.0 * NS, rel=1e-9)
    assert delay(times, clock, output, 0.5, 0.5, True, False) == pytest.approx(1.0 * NS, rel=1e-9)


# Averages and power

def test_average_of_ramp():
    times = [0.0, 1.0]
    values = [0.0, 2.0]
    assert average(times, values, 0.25, 0.75) == pytest.approx(1.0, rel=1e-12)
    assert average(times, values, 0.0, 0.5) == pytest.approx(0.5, rel=1e-12)


def test_average_of_triangle():
    found = average(TRIANGLE_TIMES, TRIANGLE_VALUES, 0.0, 10 * NS)
    print(f"triangle average {found:.4f} V")
    assert found == pytest.approx(0.6, rel=1e-12)
    assert average(TRIANGLE_TIMES, TRIANGLE_VALUES, 4 * NS, 10 * NS) == pytest.approx(0.6, rel=1e-12)
    assert average(TRIANGLE_TIMES, TRIANGLE_VALUES, 1 * NS, 2 * NS) == pytest.approx(0.45, rel=1e-12)


def test_average_of_step():
    times = [0.0, 1.0, 1.0, 2.0]
    values = [0.0, 0.0, 1.0, 1.0]
    assert average(times, values, 0.0, 2.0) == pytest.approx(0.5, rel=1e-12)
    assert average(times, values, 0.5, 2.0) == pytest.approx(2 / 3, rel=1e-12)


@pytest.mark.parametrize("start, stop", [(-0.1, 1.0), (0.0, 1.1), (0.5, 0.5), (0.7, 0.3)])
def test_average_window_outside(start, stop):
    with pytest.raises(MeasureError):
        average([0.0, 1.0], [1.0, 1.0], start, stop)


def test_average_garbled():
    with pytest.raises(MeasureError):
        average([0.0, 1.0], [1.0, float("inf")], 0.0, 1.0)


def test_power_drawn_negative():
    # 2 mA for the first half, 4 mA for the second, as ngspice reports it
    times = [0.0, 5 * NS, 5 * NS, 10 * NS]
    current = [-2e-3, -2e-3, -4e-3, -4e-3]
    found = power_mw(times, current, 1.2, 0.0, 10 * NS)
    print(f"power {found:.4f} mW")
    assert found == pytest.approx(3.6, rel=1e-12)
    assert power_mw(times, current, 1.2, 5 * NS, 10 * NS) == pytest.approx(4.8, rel=1e-12)


def test_power_drawn_positive():
    times = [0.0, 10 * NS]
    current = [1e-3, 3e-3]
    found = power_mw(times, current, 1.08, 0.0, 10 * NS, drawn_is_negative=False)
    print(f"power {found:.4f} mW")
    assert found == pytest.approx(2.16, rel=1e-12)


def test_power_sign_conventions_differ():
    times = [0.0, 10 * NS]
    current = [-1.5e-3, -1.5e-3]
    assert power_mw(times, current, 1.32, 0.0, 10 * NS) == pytest.approx(1.98, rel=1e-12)
    assert power_mw(times, current, 1.32, 0.0, 10 * NS, drawn_is_negative=False) == pytest.approx(-1.98, rel=1e-12)


@pytest.mark.parametrize("vdd", [0.0, -1.2, float("nan")])
def test_power_bad_supply(vdd):
    with pytest.raises(MeasureError):
        power_mw([0.0, 1.0], [-1e-3, -1e-3], vdd, 0.0, 1.0)


def test_power_window_outside():
    with pytest.raises(MeasureError):
        power_mw([0.0, 1.0], [-1e-3, -1e-3], 1.2, 0.0, 2.0)


# Worst and spread

@pytest.mark.parametrize(
    "values, expected",
    [
        ([3.0, -7.5, 2.0], 7.5),
        ([-7.5, 3.0, 2.0], 7.5),
        ([2.0, 3.0, -7.5], 7.5),
        ([-2.0, 9.25, -7.5], 9.25),
        ([-7.5, 9.25, -2.0], 9.25),
        ([0.004], 0.004),
    ],
)
def test_worst_abs(values, expected):
    assert worst_abs(values) == expected
    assert worst_abs(list(reversed(values))) == expected


@pytest.mark.parametrize("values", [[], [1.0, float("nan")], [None]])
def test_worst_abs_fails(values):
    with pytest.raises(MeasureError):
        worst_abs(values)


def test_sigma():
    values = [2.0, 4.0, 4.0, 4.0, 5.0, 5.0, 7.0, 9.0]
    found = sigma(values)
    print(f"sigma {found:.6f}")
    assert found == pytest.approx(math.sqrt(32 / 7), rel=1e-12)
    assert sigma([1e-3, 3e-3]) == pytest.approx(math.sqrt(2) * 1e-3, rel=1e-12)


@pytest.mark.parametrize("values", [[], [1.0], [1.0, float("nan")]])
def test_sigma_fails(values):
    with pytest.raises(MeasureError):
        sigma(values)


# Zero crossings

GRID = [-0.45 + 0.05 * index for index in range(19)]


@pytest.mark.parametrize("slope", [-0.136, 0.136, -2.0])
def test_zero_crossing_of_line(slope):
    found = zero_crossing(GRID, [slope * (x - 0.0123) for x in GRID])
    print(f"slope {slope}: crossing at {found * 1e3:.6f} mV")
    assert found == pytest.approx(0.0123, abs=1e-12)


def test_zero_crossing_of_curve_between_samples():
    # A parabola through zero at 20 mV, sampled every 50 mV: the chord gives the known answer
    values = [(x - 0.02) * (x + 1.0) for x in GRID]
    found = zero_crossing(GRID, values)
    first, second = (0.0 - 0.02) * 1.0, (0.05 - 0.02) * 1.05
    assert found == pytest.approx(0.0 - first * 0.05 / (second - first), abs=1e-12)
    assert found == pytest.approx(0.02, abs=1e-3)


def test_zero_crossing_on_a_sample():
    assert zero_crossing([0.0, 1.0, 2.0], [1.0, 0.0, -1.0]) == 1.0
    assert zero_crossing([0.0, 1.0, 2.0, 3.0], [1.0, 0.0, 0.0, -1.0]) == 1.0


def test_touching_zero_is_no_crossing():
    assert zero_crossings([0.0, 1.0, 2.0], [1.0, 0.0, 1.0]) == []
    with pytest.raises(MeasureError):
        zero_crossing([0.0, 1.0, 2.0], [1.0, 0.0, 1.0])


def test_zero_crossings_lists_each():
    found = zero_crossings([0.0, 1.0, 2.0, 3.0], [1.0, -1.0, -1.0, 3.0])
    assert found == [pytest.approx(0.5), pytest.approx(2.25)]


@pytest.mark.parametrize(
    "axis, values",
    [
        ([0.0, 1.0, 2.0], [1.0, 2.0, 3.0]),
        ([0.0, 1.0, 2.0], [-1.0, 1.0, -1.0]),
        ([0.0, 1.0, 2.0], [1.0, float("nan"), -1.0]),
        ([0.0, 1.0], [1.0, -1.0, 2.0]),
        ([0.0], [0.0]),
        ([0.0, 1.0], ["1", "minus one"]),
    ],
)
def test_zero_crossing_fails(axis, values):
    with pytest.raises(MeasureError):
        zero_crossing(axis, values)


# Settling

def test_settling_of_exponential():
    tau = 50 * NS
    times = [index * 0.1 * NS for index in range(20001)]
    values = [0.6 * (1 - math.exp(-time / tau)) for time in times]
    found = settling_time(times, values, 0.01)
    print(f"1 % settling of a 50 ns exponential {found / NS:.2f} ns")
    assert found == pytest.approx(tau * math.log(100), rel=1e-3)
    assert settling_time(times, values, 0.001) == pytest.approx(tau * math.log(1000), rel=1e-3)


def test_settling_after_a_late_excursion():
    times = [0.0, 10 * NS, 20 * NS, 30 * NS, 40 * NS, 50 * NS]
    values = [0.0, 1.0, 1.0, 0.9, 1.0, 1.0]
    # leaves the 1 % band after 20 ns and re-enters at 0.99 V, 39 ns
    assert settling_time(times, values, 0.01) == pytest.approx(39 * NS, rel=1e-9)


def test_settling_counts_from_the_first_sample():
    times = [100 * NS, 110 * NS, 120 * NS]
    values = [1.2, 0.6, 0.6]
    assert settling_time(times, values, 0.01) == pytest.approx(9.9 * NS, rel=1e-9)
    assert settling_time(times, [0.6, 0.6, 0.6], 0.01) == 0.0


def test_settling_from_above_and_below_differ():
    times = [0.0, 10 * NS, 20 * NS]
    assert settling_time(times, [2.0, 1.0, 1.0], 0.1) == pytest.approx(9 * NS, rel=1e-9)
    assert settling_time(times, [0.0, 1.0, 1.0], 0.1) == pytest.approx(9 * NS, rel=1e-9)
    assert settling_time(times, [0.0, -1.0, -1.0], 0.1) == pytest.approx(9 * NS, rel=1e-9)


@pytest.mark.parametrize(
    "times, values, fraction",
    [
        ([0.0, 1.0], [1.0, 1.0], 0.0),
        ([0.0, 1.0], [1.0, 1.0], 1.5),
        ([0.0, 1.0], [1.0, 0.0], 0.01),
        ([0.0, 1.0], [1.0, float("nan")], 0.01),
        ([0.0, 1.0, 2.0], [1.0, 1.0], 0.01),
        ([1.0, 0.0], [1.0, 1.0], 0.01),
    ],
)
def test_settling_fails(times, values, fraction):
    with pytest.raises(MeasureError):
        settling_time(times, values, fraction)


@pytest.mark.parametrize("root", [-0.4213, -0.0417, 0.0123, 0.3981])
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_quadratic_crossing_is_exact_on_a_parabola(root, sign):
    grid = [-0.55 + 0.1 * index for index in range(12)]
    values = [sign * (x - root) * (x + 1.7) * 0.2 for x in grid]
    found = zero_crossing_quadratic(grid, values)
    chord = zero_crossing(grid, values)
    print(f"root {root * 1e3:+.2f} mV: parabola {found * 1e3:+.6f} mV, chord {chord * 1e3:+.6f} mV")
    assert found == pytest.approx(root, abs=1e-12)


def test_quadratic_crossing_beats_the_chord_on_a_cubic():
    grid = [-0.55 + 0.1 * index for index in range(12)]
    values = [-0.136 * (x - 0.2987) - 0.02 * (x - 0.2987) ** 2 + 0.01 * (x - 0.2987) ** 3 for x in grid]
    error = abs(zero_crossing_quadratic(grid, values) - 0.2987)
    chord = abs(zero_crossing(grid, values) - 0.2987)
    print(f"errors: parabola {error * 1e6:.3f} uV, chord {chord * 1e6:.3f} uV")
    assert error < 5e-5
    assert error < chord / 5


def test_quadratic_crossing_at_the_ends_of_the_sweep():
    grid = [0.0, 0.1, 0.2, 0.3]
    assert zero_crossing_quadratic(grid, [(x - 0.05) * (x + 1) for x in grid]) == pytest.approx(0.05, abs=1e-12)
    assert zero_crossing_quadratic(grid, [(x - 0.25) * (x + 1) for x in grid]) == pytest.approx(0.25, abs=1e-12)
    assert zero_crossing_quadratic([0.0, 1.0], [1.0, -1.0]) == pytest.approx(0.5)


@pytest.mark.parametrize(
    "axis, values",
    [
        ([0.0, 1.0, 2.0], [1.0, 2.0, 3.0]),
        ([0.0, 1.0, 2.0, 3.0], [-1.0, 1.0, -1.0, 1.0]),
        ([0.0, 1.0, 2.0], [1.0, float("inf"), -1.0]),
    ],
)
def test_quadratic_crossing_fails(axis, values):
    with pytest.raises(MeasureError):
        zero_crossing_quadratic(axis, values)


def test_geometric_limit_of_a_settling_sequence():
    samples = [0.437 + 0.02 * 0.7 ** k for k in range(3)]
    assert geometric_limit(samples) == pytest.approx(0.437)


def test_geometric_limit_keeps_a_settled_or_ringing_sequence():
    assert geometric_limit([0.5, 0.5, 0.5]) == 0.5
    assert geometric_limit([0.5, 0.6, 0.5]) == 0.5


def test_geometric_limit_needs_three_samples():
    with pytest.raises(MeasureError):
        geometric_limit([0.5, 0.4])
