#!/usr/bin/env python3
"""Trim pin toggles on the whole macro"""

import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from nakedflash import measure, ngspice, rig, search, toggles  # noqa: E402

# The sweep holds slice 0 with its sign bit set up to a step of 6 mV. A parabola through three
# points of a 100 mV grid places a threshold within 0.06 mV of one on a 50 mV grid at tt.
SWEEP = (-0.55, 0.55, 0.1)
# A bit's move over its weight is one step, and every single step must lie in the window of
# the trim_step rows, so a bit wired one place off (a factor of 2) or reversed falls outside.
LOWEST_STEP = 1.5e-3
HIGHEST_STEP = 3e-3
# No other slice shares a DC path with a trim pin, so a tenth of the smallest step is a wiring fault.
STRAY = 0.15e-3
DATA = "differences.txt"


def deck(context):
    slices = range(search.SLICES)
    trims = " ".join(f"trim_{n:02d}_{bit}" for n, bit in toggles.PINS)
    therms = " ".join(f"therm_{n:02d}" for n in slices)
    lines = [f"* trim pin toggles at {context.corner}", f".include {context.header}", f".include {context.netlist}",
             f".include {ngspice.ROOT / 'cells' / 'nakedflash.spice'}",
             f"xq vinp vinn vrefp vrefn clk {trims} {therms} code_0 code_1 code_2 code_3 vdd vss nakedflash"]

    # Differential input about the common mode, through the source resistance
    lines += [f"vcm cm 0 {rig.VCM}", "vdiff diff 0 0", "eip ip cm diff 0 0.5", "ein in cm diff 0 -0.5",
              "rip ip vinp 200", "rin in vinn 200"]

    # Clock held low, so every slice sits in reset
    lines += rig.supply_lines() + ["vclk clk_source 0 0", "rclk clk_source clk 100"]

    # Trim pins: selector 0 leaves every code at 0, selector k sets pin k alone
    lines.append("vselect select 0 0")
    for index, (n, bit) in enumerate(toggles.PINS, 1):
        lines.append(f"bt_{n:02d}_{bit} ts_{n:02d}_{bit} 0 v = (v(select) > {index - 0.5} && v(select) < {index + 0.5}) ? {{vdd}} : 0")
        lines.append(f"rt_{n:02d}_{bit} ts_{n:02d}_{bit} trim_{n:02d}_{bit} 1k")

    # Output loads
    lines += [f"cload{n:02d} therm_{n:02d} 0 10f" for n in slices]
    lines += [f"xbuf{bit} pin_{bit} code_{bit} vdd vss sg13g2_buf_1" for bit in range(4)]

    # Sweep the input inside a sweep of the selector, which needs one operating point in all
    start, stop, step = SWEEP
    lines += [".control",
              "save " + " ".join(f"v(xq.xs{n:02d}.outa) v(xq.xs{n:02d}.outb)" for n in slices) + " v(select)",
              f"dc vdiff {start} {stop} {step} vselect 0 {len(toggles.PINS)} 1"]
    lines += [f"let d{n:02d} = v(xq.xs{n:02d}.outa) - v(xq.xs{n:02d}.outb)" for n in slices]
    lines += [f"wrdata {DATA} " + " ".join(f"d{n:02d}" for n in slices) + " v(select)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def thresholds(levels, differences, strict):
    """Each slice's DC threshold, where its outputs cross; None for a missing one unless strict."""
    found = []
    for n, difference in enumerate(differences):
        try:
            found.append(measure.zero_crossing_quadratic(levels, difference))
        except measure.MeasureError as error:
            if strict:
                raise SystemExit(f"trim_pins: slice {n} at code 0: {error}")
            found.append(None)
    return found


def main():
    context = rig.Context.from_environment("trim_pins")
    start = time.process_time()
    runs = len(toggles.PINS) + 1
    rig.progress(f"trim_pins: {context.corner}, code 0 and {len(toggles.PINS)} single pins, one DC sweep each")
    folder = context.folder / "trim_pins"
    ngspice.run_batch(deck(context), folder, "trim_pins")

    # Split the nested sweep into one block a selector value
    scale, vectors = ngspice.read_wrdata(folder / DATA, search.SLICES + 1)
    selector = vectors[-1]
    points = round((SWEEP[1] - SWEEP[0]) / SWEEP[2]) + 1
    if len(scale) != runs * points:
        raise SystemExit(f"trim_pins: {len(scale)} points in {DATA}, expected {runs} sweeps of {points}")
    blocks = []
    for run in range(runs):
        part = slice(run * points, (run + 1) * points)
        if any(abs(value - run) > 1e-6 for value in selector[part]):
            raise SystemExit(f"trim_pins: sweep {run} of {DATA} is not at selector {run}")
        blocks.append((scale[part], [vector[part] for vector in vectors[:-1]]))

    # Judge every slice's move for every pin
    reference = thresholds(*blocks[0], strict=True)
    wrong = 0
    steps = []
    stray = 0.0
    for pin, block in zip(toggles.PINS, blocks[1:]):
        name = f"trim_{pin[0]:02d}_{pin[1]}"
        for move in toggles.moves(pin, reference, thresholds(*block, strict=False)):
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
    rig.print_figure("checked", len(blocks) - 1)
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
