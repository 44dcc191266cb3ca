#!/usr/bin/env python3
"""Decision delay bench"""

import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from nakedflash import rig, search  # noqa: E402

SLICES = [0, 7, 14]
WINDOW = 0.03
RESOLUTION = 1e-4
OVERDRIVE = 0.005
FAR = 0.05


def main():
    context = rig.Context.from_environment("delay")
    start = time.process_time()
    ideals = [rig.ideal(n) for n in SLICES]
    steps = search.bisection_steps([v - WINDOW for v in ideals], [v + WINDOW for v in ideals], RESOLUTION)
    rig.progress(f"delay: {context.corner}, slices {SLICES}")
    saves = ["v(clk)"] + [f"v(xs{n:02d}.{node})" for n in SLICES for node in ("outa", "outb", "xa", "xb", "da", "db")]
    with rig.Rig(context, "delay", SLICES, [0] * len(SLICES), ideals, body="slices",
                 cycles=search.TRIM_BITS + steps + 5, saves=saves) as fixture:
        # trim, then find each trimmed threshold
        codes = [result.code for result in search.trim_search(fixture.decide_codes, SLICES)]
        fixture.set_codes(codes)
        thresholds = search.bisect_thresholds(fixture.decide_levels, [v - WINDOW for v in ideals],
                                              [v + WINDOW for v in ideals], RESOLUTION)

        # flip every latch with 5 mV of overdrive, each way
        delays = []
        for sign in (1, -1):
            fixture.decide_levels([v - sign * FAR for v in thresholds])
            fixture.set_levels([v + sign * OVERDRIVE for v in thresholds])
            clock = fixture.edge(fixture.cycle)
            decided = fixture.run_cycle()
            if decided != [sign > 0] * len(SLICES):
                raise SystemExit(f"delay: slices decided {decided} at {sign * OVERDRIVE * 1e3:+.0f} mV overdrive")
            reference = fixture.session.when("v(clk)", context.vdd / 2, True, clock - 0.2e-9)
            for n in SLICES:
                crossing = fixture.session.when(f"v(therm_{n:02d})", context.vdd / 2, sign > 0, reference)
                delays.append(crossing - reference)
                rig.progress(f"delay: slice {n} {'rise' if sign > 0 else 'fall'} {(crossing - reference) * 1e9:.3f} ns")

    rig.print_figure("delay_ns", max(delays) * 1e9)
    for n, code in zip(SLICES, codes):
        rig.print_figure(f"code_{n:02d}", code)
    rig.print_figure("cpu_s", time.process_time() - start + rig.child_seconds())


if __name__ == "__main__":
    main()
