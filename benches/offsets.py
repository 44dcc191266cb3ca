#!/usr/bin/env python3
"""Offsets bench"""

import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from nakedflash import rig, search  # noqa: E402

WINDOW = 0.4
RESOLUTION = 5e-4


def main():
    context = rig.Context.from_environment("offsets")
    start = time.process_time()
    slices = list(range(search.SLICES))
    ideals = [rig.ideal(n) for n in slices]
    steps = search.bisection_steps([v - WINDOW for v in ideals], [v + WINDOW for v in ideals], RESOLUTION)

    # bisect every slice at code 0, one decision a step
    rig.progress(f"offsets: {context.corner} sample {context.seed}, {steps} decisions")
    with rig.Rig(context, "offsets", slices, [0] * len(slices), ideals, cycles=steps + 1) as fixture:
        saturated = []
        thresholds = search.bisect_thresholds(fixture.decide_levels, [v - WINDOW for v in ideals],
                                              [v + WINDOW for v in ideals], RESOLUTION, saturated)

    # report each threshold against its ideal
    for n, threshold, ideal in zip(slices, thresholds, ideals):
        rig.print_figure(f"offset_{n:02d}_mv", (threshold - ideal) * 1e3)
    # a slice that never turned is reported at the window edge, so its offset is a lower bound
    rig.print_figure("saturated", len(saturated))
    rig.print_figure("cpu_s", time.process_time() - start + rig.child_seconds())


if __name__ == "__main__":
    main()
