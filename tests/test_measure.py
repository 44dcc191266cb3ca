"""Measurement tests."""

import math

import pytest

from nakedflash.measure import (
    MeasureError,
    average,
    crossing_time,
    delay,
    power_mw,
    sigma,
    worst_abs,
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
