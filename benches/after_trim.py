#!/usr/bin/env python3
"""Post-trim threshold bench"""

import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from nakedflash import measure, rig, search  # noqa: E402

POINTS = [(1.08, 0.0), (1.08, 70.0), (1.32, 0.0), (1.32, 70.0)]
WINDOW = 0.25
RESOLUTION = 5e-4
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

    # run the production search at 27 C and 1.2 V with the input at each ideal threshold
    rig.progress(f"after_trim: {context.corner} sample {context.seed}, search")
    with rig.Rig(context, "search", slices, [0] * len(slices), ideals, cycles=search.TRIM_BITS + 1,
                 extra_lines=conditions(SEARCH_VDD, SEARCH_TEMP)) as fixture:
        results = search.trim_search(fixture.decide_codes, slices)
        rig.check_temperature(fixture, SEARCH_TEMP)
    codes = [result.code for result in results]
    rig.progress("after_trim: codes " + " ".join(f"{code:+d}" for code in codes))

    # bisect every trimmed threshold at each corner of supply and temperature
    errors = []
    saturated = []
    steps = search.bisection_steps([v - WINDOW for v in ideals], [v + WINDOW for v in ideals], RESOLUTION)
    for vdd, temp in POINTS:
        name = f"v{vdd * 100:.0f}_t{temp:.0f}"
        rig.progress(f"after_trim: {vdd} V {temp:g} C")
        with rig.Rig(context, name, slices, codes, ideals, cycles=steps + 1, extra_lines=conditions(vdd, temp),
                     saves=["v(xf.xs07.da)", "v(xf.xs07.db)"]) as fixture:
            fixture.vdd = vdd
            thresholds = search.bisect_thresholds(fixture.decide_levels, [v - WINDOW for v in ideals],
                                                  [v + WINDOW for v in ideals], RESOLUTION, saturated)
            rig.check_temperature(fixture, temp)
            drop = fixture.peak("v(xf.xs07.da)", fixture.cycle - 1)
        point = [(threshold - ideal) * 1e3 for threshold, ideal in zip(thresholds, ideals)]
        errors += point
        rig.print_figure(f"error_{name}_mv", measure.worst_abs(point))
        rig.print_figure(f"bank_drop_{name}_mv", drop * 1e3)

    rig.print_figure("error_mv", measure.worst_abs(errors))
    rig.print_figure("saturated", len(saturated))
    rig.print_figure("flagged", sum(result.out_of_range for result in results))
    for n, code in zip(slices, codes):
        rig.print_figure(f"code_{n:02d}", code)
    rig.print_figure("cpu_s", time.process_time() - start + rig.child_seconds())


if __name__ == "__main__":
    main()
