#!/usr/bin/env python3
"""Trim range bench"""

import re
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from nakedflash import ngspice, rig, search  # noqa: E402

SLICE = 7
RESOLUTION = 1e-4
# Codes with no earlier code of the same low bits start from a wide bracket
OPEN_HALF_WIDTH = 3.2e-3
OPEN_WIDENINGS = 6
# Later codes start from the transient shift of the last code with the same low bits, which it repeats to about 0.5 mV
HALF_WIDTH = 0.4e-3
WIDENINGS = 9
PATTERNS = (8, 4)
DC_WINDOW = 0.2
DC_STEP = 0.02


def dc_thresholds(context, codes):
    """The slice's threshold in reset at every code, from one DC sweep nested in a sweep of the trim word.

    One sweep costs one operating point, where a sweep a code costs 64, and the levels and
    the crossing search are those of rig.dc_thresholds.
    """
    name = "dc"
    n = f"{SLICE:02d}"
    lines = [f"* {name} at {context.corner}, thresholds in reset over the trim codes", f".include {context.header}",
             f".include {context.netlist}", rig.SOLVER]
    body, prefix = rig.body_lines([SLICE], "slices", context.netlist)
    lines += body

    # Sweep the input pair about the ideal threshold
    centre = rig.ideal(SLICE)
    lines += rig.swept_inputs([SLICE], [centre])
    lines += rig.supply_lines() + ["vclk clk_source 0 0", "rclk clk_source clk 100"]

    # Decode the trim pins from the swept six-bit word
    lines.append("vword word 0 0")
    for bit in range(rig.BITS):
        word = "floor(v(word) + 0.5)"
        level = f"floor({word} / {1 << bit}) - 2 * floor({word} / {2 << bit})"
        lines += [f"bt_{n}_{bit} ts_{n}_{bit} 0 v = {{vdd}} * ({level})", f"rt_{n}_{bit} ts_{n}_{bit} trim_{n}_{bit} 1k"]
    lines.append(f".save v({prefix}xs{n}.outa) v({prefix}xs{n}.outb)")

    # Write the difference as plain columns
    lines += [".control", "unset wr_vecnames", "unset wr_singlescale",
              f"dc vsweep {-DC_WINDOW:.9g} {DC_WINDOW:.9g} {DC_STEP:.9g} vword 0 {search.WORD_MAX} 1",
              f"let d{n} = v({prefix}xs{n}.outb) - v({prefix}xs{n}.outa)", f"wrdata {name}.txt d{n}",
              ".endc", ".end"]
    folder = context.folder / name
    log = ngspice.run_batch("\n".join(lines) + "\n", folder, name)
    temperatures = [float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", log)]
    if not temperatures or any(abs(value - context.temp) > 0.01 for value in temperatures):
        raise ngspice.SimulationError(f"{folder}: ran at {temperatures} C, not {context.temp} C")

    # Split the rows into one sweep a word
    levels, (differences,) = ngspice.read_wrdata(folder / f"{name}.txt", 1)
    points = round(2 * DC_WINDOW / DC_STEP) + 1
    if len(levels) != points * (search.WORD_MAX + 1):
        raise ngspice.SimulationError(f"{folder}: {len(levels)} rows, expected {points} for each of {search.WORD_MAX + 1} words")
    found = {}
    for code in codes:
        first = (code & search.WORD_MAX) * points
        try:
            level, side = search.sweep_threshold(levels[first:first + points], differences[first:first + points])
        except (search.SearchError, ValueError) as error:
            raise ngspice.SimulationError(f"{folder}: code {code}: {error}") from None
        if side:
            raise ngspice.SimulationError(f"{folder}: code {code}: threshold outside the sweep of +-{DC_WINDOW} V")
        found[code] = centre + level
    return found


def bracket(code, dc, shifts):
    """Centre, half width and widenings of the first bracket of a code."""
    for back in PATTERNS:
        if code - back in shifts:
            return dc[code] + shifts[code - back], HALF_WIDTH, WIDENINGS
    return dc[code] + shifts.get(code - 1, 0.0), OPEN_HALF_WIDTH, OPEN_WIDENINGS


def main():
    context = rig.Context.from_environment("trim_range")
    start = time.process_time()
    codes = list(range(search.CODE_MIN, search.CODE_MAX + 1))

    # Take the DC threshold at every code in one batch run
    rig.progress(f"trim_range: {context.corner}, slice {SLICE}, DC thresholds at {len(codes)} codes")
    dc = dc_thresholds(context, codes)

    # Bisect each code in transient from the shift of the last code with the same low bits
    most = max(search.bracket_decisions(OPEN_HALF_WIDTH, RESOLUTION, widenings=OPEN_WIDENINGS),
               search.bracket_decisions(HALF_WIDTH, RESOLUTION, widenings=WIDENINGS))
    rig.progress(f"trim_range: at most {most} decisions a code")
    thresholds = {}
    shifts = {}
    with rig.Rig(context, "trim_range", [SLICE], [codes[0]], [dc[codes[0]]], body="slices",
                 cycles=len(codes) * most + 1, change_after=rig.CHANGE_AFTER) as fixture:
        for code in codes:
            centre, half_width, widenings = bracket(code, dc, shifts)
            fixture.set_codes([code])
            first = fixture.cycle
            thresholds[code] = search.bracket_thresholds(fixture.decide_levels, [centre], half_width, RESOLUTION,
                                                         widenings=widenings)[0]
            shifts[code] = thresholds[code] - dc[code]
            rig.progress(f"trim_range: code {code:+d} DC {dc[code] * 1e3:.2f} mV, transient {thresholds[code] * 1e3:.2f} mV"
                         f" from {centre * 1e3:.2f} mV in {fixture.cycle - first} decisions")
        decisions = fixture.cycle
        unresolved = fixture.unresolved

    steps = [thresholds[code + 1] - thresholds[code] for code in codes if code < search.CODE_MAX]
    rig.print_figure("up_mv", (thresholds[search.CODE_MAX] - thresholds[0]) * 1e3)
    rig.print_figure("down_mv", (thresholds[0] - thresholds[search.CODE_MIN]) * 1e3)
    rig.print_figure("step_min_mv", min(steps) * 1e3)
    rig.print_figure("step_max_mv", max(steps) * 1e3)
    rig.print_figure("step_mean_mv", (thresholds[search.CODE_MAX] - thresholds[search.CODE_MIN]) / (len(codes) - 1) * 1e3)
    for code in (-32, -1, 0, 31):
        lower = code if code < search.CODE_MAX else code - 1
        name = f"step_at_{'m' if code < 0 else 'p'}{abs(code)}_mv"
        rig.print_figure(name, (thresholds[lower + 1] - thresholds[lower]) * 1e3)
    rig.print_figure("threshold_code0_mv", thresholds[0] * 1e3)
    dc_steps = [dc[code + 1] - dc[code] for code in codes if code < search.CODE_MAX]
    rig.print_figure("dc_step_min_mv", min(dc_steps) * 1e3)
    rig.print_figure("dc_step_max_mv", max(dc_steps) * 1e3)
    rig.print_figure("from_dc_min_mv", min(shifts.values()) * 1e3)
    rig.print_figure("from_dc_max_mv", max(shifts.values()) * 1e3)
    rig.print_figure("decisions", decisions)
    rig.print_figure("unresolved", unresolved)
    rig.print_figure("cpu_s", time.process_time() - start + rig.child_seconds())


if __name__ == "__main__":
    main()
