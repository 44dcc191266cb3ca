#!/usr/bin/env python3
"""Post-trim threshold bench"""

import math
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from nakedflash import measure, rig, search  # noqa: E402

POINTS = [(1.08, 0.0), (1.08, 70.0), (1.32, 0.0), (1.32, 70.0)]
WINDOW = 0.25
RESOLUTION = 5e-4
# The transient threshold lay 5 mV under to 29 mV over the DC one, with a median of 11 mV (offsets in
# the CI run of commit e274b0d, 20 samples at tt, extracted slice), so each bracket starts at 10 +- 16 mV
# about the DC threshold.
EXPECTED_SHIFT = 10e-3
HALF_WIDTH = 16e-3
# Widen until the bracket can reach either window edge
WIDENINGS = math.ceil(math.log2(2 * WINDOW / HALF_WIDTH))
SEARCH_VDD = 1.2
SEARCH_TEMP = 27.0


def conditions(vdd, temp):
    """Lines after the header that move the run to another supply and temperature."""
    return [f".temp {temp}", f".param vdd={vdd}"]


def main():
    context = rig.Context.from_environment("after_trim")
    start = time.process_time()
    slices = list(range(search.SLICES))
    ideals = [rig.ideal(n) for n in slices]
    lowest = [v - WINDOW for v in ideals]
    highest = [v + WINDOW for v in ideals]

    # Run the production search at 27 C and 1.2 V with the input at each ideal threshold
    rig.progress(f"after_trim: {context.corner} sample {context.seed}, search")
    with rig.Rig(context, "search", slices, [0] * len(slices), ideals, cycles=search.TRIM_BITS + 1,
                 extra_lines=conditions(SEARCH_VDD, SEARCH_TEMP), change_after=rig.CHANGE_AFTER,
                 vdd=SEARCH_VDD, temp=SEARCH_TEMP) as fixture:
        results = search.trim_search(fixture.decide_codes, slices)
        rig.check_temperature(fixture, SEARCH_TEMP)
        unresolved = fixture.unresolved
    codes = [result.code for result in results]
    rig.progress("after_trim: codes " + " ".join(f"{code:+d}" for code in codes))

    # Find every trimmed threshold at each corner of supply and temperature
    errors = []
    shifts = []
    saturated = []
    most = search.bracket_decisions(HALF_WIDTH, RESOLUTION, widenings=WIDENINGS)
    for vdd, temp in POINTS:
        name = f"v{vdd * 100:.0f}_t{temp:.0f}"
        lines = conditions(vdd, temp)

        # Take the DC thresholds in the same session, then bisect in transient about them
        rig.progress(f"after_trim: {vdd} V {temp:g} C, DC thresholds, then at most {most} decisions")
        with rig.Rig(context, name, slices, codes, ideals, cycles=most + 1, extra_lines=lines,
                     saves=["v(xf.xs07.da)"], change_after=rig.CHANGE_AFTER, vdd=vdd, temp=temp) as fixture:
            dc = [threshold for threshold, _ in fixture.dc_thresholds([codes])[0]]
            centres = [min(max(v + EXPECTED_SHIFT, low), high) for v, low, high in zip(dc, lowest, highest)]
            thresholds = search.bracket_thresholds(fixture.decide_levels, centres, HALF_WIDTH, RESOLUTION, lowest,
                                                   highest, widenings=WIDENINGS, saturated=saturated)
            rig.check_temperature(fixture, temp)
            fixture.finish_cycle()
            drop = fixture.peak("v(xf.xs07.da)", fixture.cycle - 1)
            unresolved += fixture.unresolved
        point = [(threshold - ideal) * 1e3 for threshold, ideal in zip(thresholds, ideals)]
        errors += point
        shifts += [(threshold - level) * 1e3 for threshold, level in zip(thresholds, dc)]
        rig.progress(f"after_trim: {vdd} V {temp:g} C, errors " + " ".join(f"{value:+.2f}" for value in point) + " mV")
        rig.print_figure(f"error_{name}_mv", measure.worst_abs(point))
        rig.print_figure(f"bank_drop_{name}_mv", drop * 1e3)

    rig.print_figure("error_mv", measure.worst_abs(errors))
    rig.print_figure("from_dc_min_mv", min(shifts))
    rig.print_figure("from_dc_max_mv", max(shifts))
    rig.print_figure("saturated", len(saturated))
    rig.print_figure("unresolved", unresolved)
    rig.print_figure("flagged", sum(result.out_of_range for result in results))
    for n, code in zip(slices, codes):
        rig.print_figure(f"code_{n:02d}", code)
    rig.print_figure("cpu_s", time.process_time() - start + rig.child_seconds())


if __name__ == "__main__":
    main()
