#!/usr/bin/env python3
"""Trim pin toggles on the whole macro"""

import sys
import time
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from nakedflash import measure, ngspice, rig, search, toggles  # noqa: E402

# Code-0 grid of every slice's threshold and slope. A parabola through three points 25 mV apart
# places a threshold within 0.2 uV of the one on a 1 mV grid (slices 0, 7 and 14 at tt).
REFERENCE_SWEEP = (-0.5, 0.5, 0.025)
# A bit's move over its weight is one step, and every single step must lie in the window of
# the trim_step rows, so a bit wired one place off (a factor of 2) or reversed falls outside.
LOWEST_STEP = 1.5e-3
HIGHEST_STEP = 3e-3
# No other slice shares a DC path with a trim pin, so a tenth of the smallest step is a wiring fault.
STRAY = 0.15e-3
# Each pin's three input levels span its slice's move from zero up to this step a code, and this
# much either side for the slice's own offset from its ideal threshold.
SPAN_STEP = 3.5e-3
SPAN_MARGIN = 10e-3
# The header's relative tolerance of 1e-3 left 40 uV of Newton error in an output difference after
# a 0.5 V input step, which reads as 0.4 mV of threshold, so this deck converges a hundred times tighter.
TOLERANCE = ".option reltol=1e-5"
DATA = "differences.txt"


@dataclass(frozen=True)
class Point:
    """One point of the sweep: its input level, the pin it belongs to (None on the code-0 grid),
    that pin's drive as a fraction of vdd, and its role."""

    level: float
    pin: tuple | None = None
    drive: float = 0.0
    role: str = "grid"


def pin_levels(pin):
    """The three input levels of a pin, ascending, about its slice's ideal threshold."""
    n, bit = pin
    move = SPAN_STEP * toggles.weight(bit)
    centre = search.ideal_threshold(n)
    low = centre + min(move, 0.0) - SPAN_MARGIN
    high = centre + max(move, 0.0) + SPAN_MARGIN
    return [low, (low + high) / 2, high]


def schedule(pins=toggles.PINS):
    """Every point of the one DC sweep, in sweep order.

    The sweep starts with the code-0 grid, then visits the pins from the top slice down, going up
    and down their levels in turn so that the input moves little between points. A pin is set at
    its first level, held through its levels and released in two steps, with a code-0 point at
    its first and at its last level. A pin that fell from vdd to 0 in one step stopped Newton at
    4 of 12 pins tried, and each such point cost a full gmin stepping, hence the half-way point.
    The first code-0 point is taken twice, because a point reached by a large input step carries
    more Newton error than the tolerance suggests.
    """
    start, stop, step = REFERENCE_SWEEP
    count = round((stop - start) / step) + 1
    points = [Point(start + index * step) for index in range(count)]
    ordered = sorted(pins, key=lambda pin: (-pin[0], pin[1]))
    for number, pin in enumerate(ordered):
        levels = pin_levels(pin)
        if number % 2 == 0:
            levels.reverse()
        points.append(Point(levels[0], pin, 0.0, "settle"))
        points.append(Point(levels[0], pin, 0.0, "before"))
        points += [Point(level, pin, 1.0, "set") for level in levels]
        points.append(Point(levels[-1], pin, 0.5, "release"))
        points.append(Point(levels[-1], pin, 0.0, "after"))
    return points


def pin_drive(points, pin):
    """Index and drive pairs of one pin for a pwl table, empty for a pin that is never set.

    A pwl function of a B source extends its end segments in a straight line, so the table
    starts before the first index and ends after the last, both at zero.
    """
    pairs = [(-1, 0.0)]
    previous = 0.0
    for index, point in enumerate(points):
        drive = point.drive if point.pin == pin else 0.0
        if drive != previous:
            for pair in ((index - 1, previous), (index, drive)):
                if pairs[-1] != pair:
                    pairs.append(pair)
            previous = drive
    if len(pairs) == 1:
        return []
    if pairs[-1] != (len(points), 0.0):
        pairs.append((len(points), 0.0))
    return pairs


def deck(context, points):
    slices = range(search.SLICES)
    trims = " ".join(f"trim_{n:02d}_{bit}" for n, bit in toggles.PINS)
    therms = " ".join(f"therm_{n:02d}" for n in slices)
    lines = [f"* trim pin toggles at {context.corner}", f".include {context.header}", f".include {context.netlist}",
             rig.SOLVER, TOLERANCE, f".include {ngspice.ROOT / 'cells' / 'nakedflash.spice'}",
             f"xq vinp vinn vrefp vrefn clk {trims} {therms} code_0 code_1 code_2 code_3 vdd vss nakedflash"]

    # Drive the input and the pins from the sweep index
    lines.append("vindex index 0 0")
    table = ", ".join(f"{index}, {point.level:.9g}" for index, point in enumerate(points))
    lines.append(f"bdiff diff 0 v = pwl(v(index), {table})")

    # Differential input about the common mode, through the source resistance
    lines += [f"vcm cm 0 {rig.VCM}", "eip ip cm diff 0 0.5", "ein in cm diff 0 -0.5",
              "rip ip vinp 200", "rin in vinn 200"]

    # Clock held low, so every slice sits in reset
    lines += rig.supply_lines() + ["vclk clk_source 0 0", "rclk clk_source clk 100"]

    # Set each trim pin to vdd times its drive, or hold it at 0 if it is never set
    for n, bit in toggles.PINS:
        pairs = pin_drive(points, (n, bit))
        if pairs:
            table = ", ".join(f"{index}, {{vdd * {drive:g}}}" for index, drive in pairs)
            lines.append(f"bt_{n:02d}_{bit} ts_{n:02d}_{bit} 0 v = pwl(v(index), {table})")
        else:
            lines.append(f"vt_{n:02d}_{bit} ts_{n:02d}_{bit} 0 0")
        lines.append(f"rt_{n:02d}_{bit} ts_{n:02d}_{bit} trim_{n:02d}_{bit} 1k")

    # Output loads
    lines += [f"cload{n:02d} therm_{n:02d} 0 10f" for n in slices]
    lines += [f"xbuf{bit} pin_{bit} code_{bit} vdd vss sg13g2_buf_1" for bit in range(4)]

    # Sweep the index once, so that only the first point needs a full operating point
    pin_nodes = [f"v(trim_{n:02d}_{bit})" for n, bit in toggles.PINS]
    lines += [".control",
              "save " + " ".join(f"v(xq.xs{n:02d}.outa) v(xq.xs{n:02d}.outb)" for n in slices)
              + " v(diff) " + " ".join(pin_nodes),
              f"dc vindex 0 {len(points) - 1} 1"]
    lines += [f"let d{n:02d} = v(xq.xs{n:02d}.outa) - v(xq.xs{n:02d}.outb)" for n in slices]
    lines += [f"wrdata {DATA} " + " ".join(f"d{n:02d}" for n in slices) + " v(diff) " + " ".join(pin_nodes),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def check_points(points, scale, levels, pins, vdd):
    """Raise unless every row of the data is the planned point, with only its own pin driven.

    The pins draw no DC current, so each sits at its source level within a millivolt.
    """
    if len(scale) != len(points):
        raise SystemExit(f"trim_pins: {len(scale)} points in {DATA}, expected {len(points)}")
    for index, point in enumerate(points):
        if abs(scale[index] - index) > 1e-6 or abs(levels[index] - point.level) > 1e-9:
            raise SystemExit(f"trim_pins: row {index} of {DATA} is at input {levels[index]!r}, expected {point.level!r}")
        for pin, values in zip(toggles.PINS, pins):
            expected = vdd * point.drive if pin == point.pin else 0.0
            if abs(values[index] - expected) > 1e-3:
                raise SystemExit(f"trim_pins: row {index} of {DATA} has trim_{pin[0]:02d}_{pin[1]} at "
                                 f"{values[index]:.4f} V, expected {expected:.4f} V")


def thresholds(levels, differences):
    """Each slice's code-0 threshold, where its outputs cross."""
    found = []
    for n, difference in enumerate(differences):
        try:
            found.append(measure.zero_crossing_quadratic(levels, difference))
        except measure.MeasureError as error:
            raise SystemExit(f"trim_pins: slice {n} at code 0: {error}")
    return found


def slope(levels, values, level):
    """Slope of a sampled curve over the grid interval that holds level."""
    for index in range(len(levels) - 1):
        if levels[index] <= level <= levels[index + 1]:
            return (values[index + 1] - values[index]) / (levels[index + 1] - levels[index])
    raise ValueError(f"level {level!r} lies outside the grid {levels[0]!r} to {levels[-1]!r}")


def shift(before, after, gradient):
    """Input shift of a curve from its change at one input level, to first order."""
    return -(after - before) / gradient


def pin_thresholds(pin, rows, reference, grid):
    """Every slice's threshold with one pin set.

    The slice of the pin crosses among the pin's own levels. Each other slice is read at the
    pin's first and last level against code 0 there, and its change over the local slope of its
    code-0 curve is its threshold move. A trim pin acts on a bank conductance, which shifts a
    slice's curve along the input, so that ratio is the move wherever the slice is read.
    """
    levels, differences = grid
    rows = [row for row in rows if row[0].pin == pin]
    set_rows = [row for row in rows if row[0].role == "set"]
    before = next(row for row in rows if row[0].role == "before")
    after = next(row for row in rows if row[0].role == "after")
    ends = [(before, set_rows[0]), (after, set_rows[-1])]
    found = []
    for n in range(search.SLICES):
        if n == pin[0]:
            order = sorted(set_rows, key=lambda row: row[0].level)
            try:
                found.append(measure.zero_crossing_quadratic([row[0].level for row in order],
                                                             [row[1][n] for row in order]))
            except measure.MeasureError:
                found.append(None)
            continue
        shifts = [shift(code_zero[1][n], toggled[1][n], slope(levels, differences[n], code_zero[0].level))
                  for code_zero, toggled in ends]
        found.append(reference[n] + sum(shifts) / len(shifts))
    return found


def main():
    context = rig.Context.from_environment("trim_pins")
    start = time.process_time()
    points = schedule()
    rig.progress(f"trim_pins: {context.corner}, code 0 and {len(toggles.PINS)} single pins, "
                 f"one DC sweep of {len(points)} points")
    folder = context.folder / "trim_pins"
    ngspice.run_batch(deck(context, points), folder, "trim_pins")

    # Check the rows against the plan
    scale, vectors = ngspice.read_wrdata(folder / DATA, search.SLICES + 1 + len(toggles.PINS))
    differences, levels, pins = vectors[:search.SLICES], vectors[search.SLICES], vectors[search.SLICES + 1:]
    check_points(points, scale, levels, pins, context.vdd)
    rows = [(point, [difference[index] for difference in differences]) for index, point in enumerate(points)]

    # Find the code-0 thresholds and curves on the grid
    grid_rows = [index for index, point in enumerate(points) if point.role == "grid"]
    grid = ([levels[index] for index in grid_rows], [[difference[index] for index in grid_rows] for difference in differences])
    reference = thresholds(*grid)

    # Judge every slice's move for every pin
    wrong = 0
    steps = []
    stray = 0.0
    checked = 0
    for pin in toggles.PINS:
        name = f"trim_{pin[0]:02d}_{pin[1]}"
        found = pin_thresholds(pin, rows, reference, grid)
        checked += 1
        for move in toggles.moves(pin, reference, found):
            reason = toggles.wrong(move, LOWEST_STEP, HIGHEST_STEP, STRAY)
            if reason:
                wrong += 1
                rig.progress(f"trim_pins: {name}: slice {move.slice} {reason}")
            if move.move is None:
                continue
            if move.toggled:
                steps.append(move.step)
                rig.progress(f"trim_pins: {name} moved slice {move.slice} by {move.move * 1e3:+.3f} mV")
            else:
                stray = max(stray, abs(move.move))

    rig.print_figure("wrong_moves", wrong)
    rig.print_figure("checked", checked)
    if steps:
        rig.print_figure("step_mv", sum(steps) / len(steps) * 1e3)
        rig.print_figure("step_min_mv", min(steps) * 1e3)
        rig.print_figure("step_max_mv", max(steps) * 1e3)
    rig.print_figure("stray_max_mv", stray * 1e3)
    for n, threshold in enumerate(reference):
        rig.print_figure(f"dc_threshold_{n:02d}_mv", threshold * 1e3)
    rig.print_figure("cpu_s", time.process_time() - start + rig.child_seconds())


if __name__ == "__main__":
    main()
