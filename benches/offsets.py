#!/usr/bin/env python3
"""Offsets bench"""

import math
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from nakedflash import rig, search  # noqa: E402

WINDOW = 0.4
RESOLUTION = 5e-4
# The transient threshold lay 5 mV under to 29 mV over the DC one, with a median of 11 mV (CI run of
# commit e274b0d, 20 samples at tt, extracted slice). A bracket of 10 +- 16 mV about the DC threshold
# holds nearly all of them in 7 decisions, and one widening to 42 mV catches the rest.
EXPECTED_SHIFT = 10e-3
HALF_WIDTH = 16e-3
# Widen until the bracket can reach either window edge
WIDENINGS = math.ceil(math.log2(2 * WINDOW / HALF_WIDTH))


def main():
    context = rig.Context.from_environment("offsets")
    start = time.process_time()
    slices = list(range(search.SLICES))
    ideals = [rig.ideal(n) for n in slices]
    lowest = [v - WINDOW for v in ideals]
    highest = [v + WINDOW for v in ideals]

    # Find every DC threshold at code 0 in the same session, then bisect each in transient about it
    most = search.bracket_decisions(HALF_WIDTH, RESOLUTION, widenings=WIDENINGS)
    rig.progress(f"offsets: {context.corner} sample {context.seed}, DC thresholds, then at most {most} decisions")
    saturated = []
    with rig.Rig(context, "offsets", slices, [0] * len(slices), ideals, cycles=most + 1,
                 change_after=rig.CHANGE_AFTER) as fixture:
        dc = [threshold for threshold, _ in fixture.dc_thresholds([[0] * len(slices)])[0]]
        centres = [min(max(v + EXPECTED_SHIFT, low), high) for v, low, high in zip(dc, lowest, highest)]
        thresholds = search.bracket_thresholds(fixture.decide_levels, centres, HALF_WIDTH, RESOLUTION, lowest,
                                               highest, widenings=WIDENINGS, saturated=saturated)
        decisions = fixture.cycle
        unresolved = fixture.unresolved
    for n, threshold, level in zip(slices, thresholds, dc):
        rig.progress(f"offsets: slice {n} DC {level * 1e3:.2f} mV, transient {threshold * 1e3:.2f} mV")

    # Report each threshold against its ideal
    for n, threshold, ideal in zip(slices, thresholds, ideals):
        rig.print_figure(f"offset_{n:02d}_mv", (threshold - ideal) * 1e3)
    shifts = [(threshold - level) * 1e3 for threshold, level in zip(thresholds, dc)]
    rig.print_figure("from_dc_min_mv", min(shifts))
    rig.print_figure("from_dc_max_mv", max(shifts))
    # A slice that never turned is reported at the window edge, so its offset is a lower bound
    rig.print_figure("saturated", len(saturated))
    rig.print_figure("decisions", decisions)
    rig.print_figure("unresolved", unresolved)
    rig.print_figure("cpu_s", time.process_time() - start + rig.child_seconds())


if __name__ == "__main__":
    main()
