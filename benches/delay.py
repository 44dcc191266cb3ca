#!/usr/bin/env python3
"""Decision delay bench"""

import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from nakedflash import rig, search  # noqa: E402

SLICES = [0, 7, 14]
RESOLUTION = 1e-4
HALF_WIDTH = 3.2e-3
WIDENINGS = 4
OVERDRIVE = 0.005
FAR = 0.05


def main():
    context = rig.Context.from_environment("delay")
    start = time.process_time()
    ideals = [rig.ideal(n) for n in SLICES]
    most = search.bracket_decisions(HALF_WIDTH, RESOLUTION, widenings=WIDENINGS)
    rig.progress(f"delay: {context.corner}, slices {SLICES}")
    with rig.Rig(context, "delay", SLICES, [0] * len(SLICES), ideals, body="slices",
                 cycles=search.TRIM_BITS + most + 5, saves=["v(clk)"], change_after=rig.CHANGE_AFTER) as fixture:
        # Trim
        codes = [result.code for result in search.trim_search(fixture.decide_codes, SLICES)]
        fixture.set_codes(codes)

        # Take each trimmed DC threshold, then bisect in transient about it
        found = rig.dc_thresholds(context, "dc", SLICES, [codes], body="slices")[0]
        dc = [threshold for threshold, _ in found]
        thresholds = search.bracket_thresholds(fixture.decide_levels, dc, HALF_WIDTH, RESOLUTION, widenings=WIDENINGS)
        for n, threshold, level in zip(SLICES, thresholds, dc):
            rig.progress(f"delay: slice {n} code {codes[SLICES.index(n)]:+d}, DC {level * 1e3:.2f} mV, "
                         f"transient {threshold * 1e3:.2f} mV")

        # Flip every latch with 5 mV of overdrive, each way
        delays = []
        for sign in (1, -1):
            fixture.decide_levels([v - sign * FAR for v in thresholds])
            fixture.set_levels([v + sign * OVERDRIVE for v in thresholds])
            clock = fixture.edge(fixture.cycle)
            decided = fixture.run_cycle()
            if decided != [sign > 0] * len(SLICES):
                raise SystemExit(f"delay: slices decided {decided} at {sign * OVERDRIVE * 1e3:+.0f} mV overdrive")
            fixture.finish_cycle()
            reference = fixture.session.when("v(clk)", context.vdd / 2, True, clock - 0.2e-9)
            for n in SLICES:
                crossing = fixture.session.when(f"v(therm_{n:02d})", context.vdd / 2, sign > 0, reference)
                delays.append(crossing - reference)
                rig.progress(f"delay: slice {n} {'rise' if sign > 0 else 'fall'} {(crossing - reference) * 1e9:.3f} ns")
        unresolved = fixture.unresolved

    rig.print_figure("delay_ns", max(delays) * 1e9)
    shifts = [(threshold - level) * 1e3 for threshold, level in zip(thresholds, dc)]
    rig.print_figure("from_dc_min_mv", min(shifts))
    rig.print_figure("from_dc_max_mv", max(shifts))
    rig.print_figure("unresolved", unresolved)
    for n, code in zip(SLICES, codes):
        rig.print_figure(f"code_{n:02d}", code)
    rig.print_figure("cpu_s", time.process_time() - start + rig.child_seconds())


if __name__ == "__main__":
    main()
