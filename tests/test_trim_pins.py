"""Trim pin sweep plan and threshold reading"""

import sys

import pytest

from conftest import ROOT
from nakedflash import search, toggles

sys.path.insert(0, str(ROOT / "benches"))
import trim_pins  # noqa: E402

MV = 1e-3
STEP = 2.0 * MV
OFFSET = 1.5 * MV
VDD = 1.2


def curve(threshold):
    """Output difference of a slice in reset, bent like the extracted slice's at tt."""
    return lambda level: -0.054 * (level - threshold) - 0.015 * (level - threshold) ** 2 + 0.01 * (level - threshold) ** 3


def thresholds(pin, moved):
    """Every slice's threshold at a point, with the given slices moved while pin is set."""
    base = [search.ideal_threshold(n) + OFFSET for n in range(search.SLICES)]
    if pin is None:
        return base
    return [value + moved.get(n, 0.0) for n, value in enumerate(base)]


def sweep(points, moves):
    """Rows of a simulated sweep, with moves[pin] giving the slices each pin moves."""
    rows = []
    for point in points:
        pin = point.pin if point.drive == 1.0 else None
        levels = thresholds(pin, moves.get(point.pin, {}))
        rows.append((point, [curve(threshold)(point.level) for threshold in levels]))
    return rows


def read(points, rows):
    grid_rows = [row for row in rows if row[0].role == "grid"]
    grid = ([row[0].level for row in grid_rows], [[row[1][n] for row in grid_rows] for n in range(search.SLICES)])
    return trim_pins.thresholds(*grid), grid


def test_levels_cover_the_step_window():
    for n, bit in toggles.PINS:
        low, middle, high = trim_pins.pin_levels((n, bit))
        move = toggles.weight(bit) * trim_pins.HIGHEST_STEP
        centre = search.ideal_threshold(n)
        assert low < middle < high
        assert low < centre + min(move, 0.0) - OFFSET and high > centre + max(move, 0.0) + OFFSET
        assert trim_pins.REFERENCE_SWEEP[0] < low and high < trim_pins.REFERENCE_SWEEP[1]
    print("every pin's levels hold its slice's threshold from no move to the highest step")


def test_schedule_sets_each_pin_once_alone():
    points = trim_pins.schedule()
    for pin in toggles.PINS:
        roles = [point.role for point in points if point.pin == pin]
        assert roles == ["settle", "before", "set", "set", "set", "release", "after"]
        assert [point.drive for point in points if point.pin == pin] == [0.0, 0.0, 1.0, 1.0, 1.0, 0.5, 0.0]
    print(f"{len(points)} points, each of {len(toggles.PINS)} pins set once")


def test_input_steps_stay_small():
    points = trim_pins.schedule()
    largest = max(abs(later.level - earlier.level) for earlier, later in zip(points, points[1:]))
    print(f"largest input step {largest * 1e3:.1f} mV")
    assert largest < 0.15


def test_pin_drive_table_is_zero_outside_its_pin():
    points = trim_pins.schedule()
    pin = (9, 3)
    pairs = trim_pins.pin_drive(points, pin)
    indices = [index for index, _ in pairs]
    assert indices == sorted(set(indices))
    assert pairs[0] == (-1, 0.0) and pairs[-1] == (len(points), 0.0)

    # Interpolate the table as the B source does
    def drive(index):
        for (x0, y0), (x1, y1) in zip(pairs, pairs[1:]):
            if x0 <= index <= x1:
                return y0 + (y1 - y0) * (index - x0) / (x1 - x0)
        raise AssertionError(index)
    for index, point in enumerate(points):
        assert drive(index) == (point.drive if point.pin == pin else 0.0)
    assert trim_pins.pin_drive(points[:10], pin) == []
    print(f"trim_09_3 table: {pairs}")


def test_check_points_finds_a_wrong_pin():
    points = trim_pins.schedule([(2, 1), (2, 2)])
    scale = list(range(len(points)))
    levels = [point.level for point in points]
    pins = [[VDD * point.drive if point.pin == pin else 0.0 for point in points] for pin in toggles.PINS]
    trim_pins.check_points(points, scale, levels, pins, VDD)
    index = next(index for index, point in enumerate(points) if point.role == "set")
    pins[toggles.PINS.index((2, 3))][index] = VDD
    with pytest.raises(SystemExit, match="trim_02_3"):
        trim_pins.check_points(points, scale, levels, pins, VDD)
    with pytest.raises(SystemExit, match="points"):
        trim_pins.check_points(points, scale[:-1], levels[:-1], [values[:-1] for values in pins], VDD)
    print("a second pin and a short data file both stop the bench")


@pytest.mark.parametrize("pin", [(0, 0), (0, 5), (7, 3), (14, 4)])
def test_right_pin_reads_true_moves(pin):
    points = trim_pins.schedule([pin])
    moves = {pin: {pin[0]: STEP * toggles.weight(pin[1])}}
    rows = sweep(points, moves)
    reference, grid = read(points, rows)
    found = trim_pins.pin_thresholds(pin, rows, reference, grid)
    errors = [found[n] - value - moves[pin].get(n, 0.0) for n, value in enumerate(thresholds(None, {}))]
    print(f"{pin}: largest error {max(abs(error) for error in errors) / MV:.5f} mV")
    assert max(abs(error) for error in errors) < 0.01 * MV
    reasons = [toggles.wrong(move, trim_pins.LOWEST_STEP, trim_pins.HIGHEST_STEP, trim_pins.STRAY)
               for move in toggles.moves(pin, reference, found)]
    assert reasons == [None] * search.SLICES


def test_stray_and_missing_move_are_wrong():
    pin = (4, 2)
    points = trim_pins.schedule([pin])
    moves = {pin: {5: 4 * STEP, 12: -0.3 * MV}}
    rows = sweep(points, moves)
    reference, grid = read(points, rows)
    found = trim_pins.pin_thresholds(pin, rows, reference, grid)
    reasons = {move.slice: toggles.wrong(move, trim_pins.LOWEST_STEP, trim_pins.HIGHEST_STEP, trim_pins.STRAY)
               for move in toggles.moves(pin, reference, found)}
    print({n: reason for n, reason in reasons.items() if reason})
    assert set(n for n, reason in reasons.items() if reason) == {4, 5, 12}
    assert found[5] - reference[5] == pytest.approx(4 * STEP, abs=0.02 * MV)
    assert found[12] - reference[12] == pytest.approx(-0.3 * MV, abs=0.01 * MV)


def test_move_beyond_the_levels_has_no_threshold():
    pin = (6, 3)
    points = trim_pins.schedule([pin])
    rows = sweep(points, {pin: {6: -STEP * toggles.weight(3)}})
    reference, grid = read(points, rows)
    found = trim_pins.pin_thresholds(pin, rows, reference, grid)
    assert found[6] is None
    print("a reversed bit leaves its slice's threshold outside the pin's levels")


def test_slope_outside_the_grid_is_an_error():
    with pytest.raises(ValueError):
        trim_pins.slope([0.0, 0.1], [1.0, 2.0], 0.2)
    assert trim_pins.slope([0.0, 0.1, 0.2], [1.0, 2.0, 4.0], 0.15) == pytest.approx(20.0)
