#!/usr/bin/env python3
"""Reset memory bench"""

import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from nakedflash import rig, search  # noqa: E402

SLICES = [0, 7, 14]
CODES = [search.CODE_MIN, 0, search.CODE_MAX]
# Saturates the latch, yet a step this size leaves only about 0.2 mV at the next decision behind 3 kohm
AGGRESSOR = 0.04
# A tenth of the 2 mV limit; 0.1 mV cost about 80 s more a corner
RESOLUTION = 2e-4
# Each code's DC sweep is centred on its expected threshold and kept within 0.1 V of it, because
# sweeps reaching 0.15 V past it met singular matrices at ss_hot (slice 14, code -32)
STEP = 2.1e-3
WINDOW = 0.1
SWEEP_STEP = 0.01
# The transient threshold lay up to 22 mV from the DC one (signoff sim memory at tt), so the first
# search starts wide. Later searches start from the last transient result, which a code moves by a few mV.
FIRST_WIDTH = 3.2e-3
NEAR_WIDTH = 1.6e-3
WIDENINGS = 6


class AggressorError(RuntimeError):
    pass


def code_name(code):
    return f"{'m' if code < 0 else 'p'}{abs(code)}"


def aggressed(decide, sign, brackets, references, margin=AGGRESSOR):
    """decide(levels) for bracket_thresholds, with a cycle margin above (sign +1) or below (-1) before every step.

    decide(levels, role) runs one cycle, role being "aggressor" or "step". Each aggressor sits margin
    beyond the slice's reference (its DC threshold), the level to be decided and the bound that the
    slice's bracket holds on its threshold, whichever is furthest out.
    """
    def step(levels):
        # Place the aggressors beyond the reference and the known bounds
        if sign > 0:
            aggressors = [max(bracket.above(level, margin), reference + margin)
                          for bracket, level, reference in zip(brackets, levels, references)]
        else:
            aggressors = [min(bracket.below(level, margin), reference - margin)
                          for bracket, level, reference in zip(brackets, levels, references)]
        decisions = list(decide(aggressors, "aggressor"))
        if decisions != [sign > 0] * len(levels):
            raise AggressorError(f"aggressors at {', '.join(f'{level * 1e3:+.2f}' for level in aggressors)} mV "
                                 f"decided {decisions}, expected all {'above' if sign > 0 else 'below'}")

        # Decide the step and keep its bounds
        decisions = list(decide(levels, "step"))
        for bracket, level, above in zip(brackets, levels, decisions):
            bracket.record(level, above)
        return decisions
    return step


def main():
    context = rig.Context.from_environment("memory")
    start = time.process_time()

    first = search.bracket_decisions(FIRST_WIDTH, RESOLUTION, widenings=WIDENINGS)
    near = search.bracket_decisions(NEAR_WIDTH, RESOLUTION, widenings=WIDENINGS)
    cycles = 2 * (first + (2 * len(CODES) - 1) * near) + 1
    probes = [f"v(vinp_{n:02d})" for n in SLICES] + [f"v(vinn_{n:02d})" for n in SLICES] + ["v(rst)"]
    thresholds = {}
    errors = {}
    steps = []
    expected = {code: [rig.ideal(n) + STEP * (code + 0.5) for n in SLICES] for code in CODES}
    with rig.Rig(context, "memory", SLICES, [CODES[0]] * len(SLICES), expected[CODES[0]],
                 body="slices", cycles=cycles, saves=probes, change_after=rig.CHANGE_AFTER) as fixture:
        # Take the DC thresholds at both end codes and code 0 before the transient
        rig.progress(f"memory: {context.corner}, slices {SLICES}, DC thresholds at codes {CODES}")
        dc = {}
        for code in CODES:
            row = fixture.dc_thresholds([[code] * len(SLICES)], expected[code], window=WINDOW, step=SWEEP_STEP)[0]
            for n, (threshold, side) in zip(SLICES, row):
                if side:
                    raise SystemExit(f"memory: slice {n} code {code:+d}, DC threshold beyond the sweep at "
                                     f"{threshold * 1e3:.1f} mV")
                dc[code, n] = threshold
        rig.progress(f"memory: at most {first} steps in the first search and {near} in the others, {cycles} cycles")

        session = fixture.session
        label = ""

        def decide(levels, role):
            cycle = fixture.cycle
            decisions = fixture.decide_levels(levels)

            # Read vinp - vinn where the equalizer lets go
            release = session.when("v(rst)", context.vdd / 2, False, fixture.edge(cycle))
            inputs = [session.at(f"v(vinp_{n:02d})", release) - session.at(f"v(vinn_{n:02d})", release) for n in SLICES]
            rig.progress(f"memory: cycle {cycle} {label}, {role}: " + ", ".join(
                f"slice {n} {level * 1e3:+.2f} mV, vinp - vinn {applied * 1e3:+.3f} mV, {'above' if above else 'below'}"
                for n, level, applied, above in zip(SLICES, levels, inputs, decisions)))
            if role == "step":
                steps.append([applied - level for applied, level in zip(inputs, levels)])
            return decisions

        # Search after each aggressor side, each from the last transient result
        offsets = None
        for code in CODES:
            fixture.set_codes([code] * len(SLICES))
            centres = [dc[code, n] for n in SLICES]
            width = FIRST_WIDTH
            if offsets is not None:
                centres = [centre + offset for centre, offset in zip(centres, offsets)]
                width = NEAR_WIDTH
            for sign, side in ((1, "above"), (-1, "below")):
                label = f"code {code:+d} after {side}"
                brackets = [search.Bracket(centre, centre) for centre in centres]
                references = [dc[code, n] for n in SLICES]
                try:
                    result = search.bracket_thresholds(aggressed(decide, sign, brackets, references), centres, width,
                                                       RESOLUTION, widenings=WIDENINGS)
                except AggressorError as error:
                    raise SystemExit(f"memory: {label}: {error}") from None
                for n, threshold, residual in zip(SLICES, result, steps[-1]):
                    thresholds[code, n, sign] = threshold
                    errors[code, n, sign] = residual
                    rig.progress(f"memory: slice {n} {label}: DC {dc[code, n] * 1e3:.2f} mV, "
                                 f"transient {threshold * 1e3:.2f} mV")
                centres = result
                width = NEAR_WIDTH
            offsets = [thresholds[code, n, 1] - dc[code, n] for n in SLICES]
        decisions = fixture.cycle
        unresolved = fixture.unresolved

    # Report the shift above minus below, and its largest magnitude
    shifts = {}
    for code in CODES:
        for n in SLICES:
            shifts[code, n] = (thresholds[code, n, 1] - thresholds[code, n, -1]) * 1e3
            rig.print_figure(f"shift_s{n:02d}_{code_name(code)}_mv", shifts[code, n])
    rig.print_figure("shift_mv", max(abs(value) for value in shifts.values()))

    # Report the input's share, from the last step of each search
    rig.print_figure("input_shift_max_mv", max(abs(errors[code, n, 1] - errors[code, n, -1])
                                               for code in CODES for n in SLICES) * 1e3)
    rig.print_figure("input_error_max_mv", max(abs(error) for row in steps for error in row) * 1e3)
    from_dc = [(threshold - dc[code, n]) * 1e3 for (code, n, _), threshold in thresholds.items()]
    rig.print_figure("from_dc_min_mv", min(from_dc))
    rig.print_figure("from_dc_max_mv", max(from_dc))
    rig.print_figure("decisions", decisions)
    rig.print_figure("unresolved", unresolved)
    rig.print_figure("cpu_s", time.process_time() - start + rig.child_seconds())


if __name__ == "__main__":
    main()
