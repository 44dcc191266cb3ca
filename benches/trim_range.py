#!/usr/bin/env python3
"""Trim range bench"""

import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from nakedflash import rig, search  # noqa: E402

SLICE = 7
RESOLUTION = 1e-4
HALF_WIDTH = 3.2e-3
WIDENINGS = 6


def main():
    context = rig.Context.from_environment("trim_range")
    start = time.process_time()
    codes = list(range(search.CODE_MIN, search.CODE_MAX + 1))

    # Take the DC threshold at every code in one batch run
    rig.progress(f"trim_range: {context.corner}, slice {SLICE}, DC thresholds at {len(codes)} codes")
    found = rig.dc_thresholds(context, "dc", [SLICE], [[code] for code in codes], body="slices")
    dc = {code: row[0][0] for code, row in zip(codes, found)}

    # Bisect each code in transient about its DC threshold
    most = search.bracket_decisions(HALF_WIDTH, RESOLUTION, widenings=WIDENINGS)
    rig.progress(f"trim_range: at most {most} decisions a code")
    thresholds = {}
    with rig.Rig(context, "trim_range", [SLICE], [codes[0]], [dc[codes[0]]], body="slices",
                 cycles=len(codes) * most + 1, change_after=rig.CHANGE_AFTER) as fixture:
        for code in codes:
            fixture.set_codes([code])
            thresholds[code] = search.bracket_thresholds(fixture.decide_levels, [dc[code]], HALF_WIDTH, RESOLUTION,
                                                         widenings=WIDENINGS)[0]
            rig.progress(f"trim_range: code {code:+d} DC {dc[code] * 1e3:.2f} mV, transient {thresholds[code] * 1e3:.2f} mV")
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
    shifts = [(thresholds[code] - dc[code]) * 1e3 for code in codes]
    rig.print_figure("from_dc_min_mv", min(shifts))
    rig.print_figure("from_dc_max_mv", max(shifts))
    rig.print_figure("decisions", decisions)
    rig.print_figure("unresolved", unresolved)
    rig.print_figure("cpu_s", time.process_time() - start + rig.child_seconds())


if __name__ == "__main__":
    main()
