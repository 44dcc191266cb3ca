#!/usr/bin/env python3
"""Trim range bench"""

import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from nakedflash import rig, search  # noqa: E402

SLICE = 7
WIDE = 0.2
NARROW = 0.006
RESOLUTION = 1e-4
ENDS = (search.CODE_MIN, 0, search.CODE_MAX)


def bisect_at(fixture, code, low, high):
    fixture.set_codes([code])
    try:
        return search.bisect_thresholds(fixture.decide_levels, [low], [high], RESOLUTION)[0]
    except search.SearchError:
        # retry wide, because a step far from the interpolation is itself the finding
        rig.progress(f"trim_range: code {code:+d} outside its window, searching wide")
        return search.bisect_thresholds(fixture.decide_levels, [-WIDE], [WIDE], RESOLUTION)[0]


def main():
    context = rig.Context.from_environment("trim_range")
    start = time.process_time()
    codes = range(search.CODE_MIN, search.CODE_MAX + 1)
    wide = search.bisection_steps([-WIDE], [WIDE], RESOLUTION)
    narrow = search.bisection_steps([-NARROW], [NARROW], RESOLUTION)
    cycles = len(ENDS) * wide + (len(codes) - len(ENDS)) * narrow + 1
    spare = 4 * wide
    rig.progress(f"trim_range: {context.corner}, slice {SLICE}, {cycles} decisions")

    with rig.Rig(context, "trim_range", [SLICE], [0], [0.0], body="slices", cycles=cycles + spare) as fixture:
        # find the end codes and code 0 in a wide window
        thresholds = {code: bisect_at(fixture, code, -WIDE, WIDE) for code in ENDS}
        low_step = (thresholds[0] - thresholds[search.CODE_MIN]) / -search.CODE_MIN
        high_step = (thresholds[search.CODE_MAX] - thresholds[0]) / search.CODE_MAX

        # find every other code near its interpolated threshold
        for code in codes:
            if code in thresholds:
                continue
            guess = thresholds[0] + code * (low_step if code < 0 else high_step)
            thresholds[code] = bisect_at(fixture, code, guess - NARROW, guess + NARROW)
            rig.progress(f"trim_range: code {code:+d} at {thresholds[code] * 1e3:.2f} mV")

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
    rig.print_figure("cpu_s", time.process_time() - start + rig.child_seconds())


if __name__ == "__main__":
    main()
