#!/usr/bin/env python3
"""Fixture against the whole macro"""

import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from nakedflash import measure, rig, search  # noqa: E402

SLICES = [0, 7, 14]
# A fifth of the 1 mV limit. Behind 3 kohm the fixture's input at the decision moves by about 0.3 mV
# with the slice's last decision, so a finer step mostly resolves the search path, at one cycle a search.
RESOLUTION = 2e-4
# The fixture's transient threshold lay 5 mV under to 29 mV over its DC one, with a median of 11 mV
# (offsets in the CI run of commit e274b0d, 20 samples at tt), so its brackets start at 10 +- 16 mV about it
EXPECTED_SHIFT = 0.010
FIXTURE_WIDTH = 0.016
FIXTURE_WIDENINGS = 2
# Sized for a design that meets the row; a larger difference costs one more decision a doubling
MACRO_WIDTH = 0.0016
MACRO_WIDENINGS = 5


def bracket(decide, centres, width, widenings, where):
    try:
        return search.bracket_thresholds(decide, centres, width, RESOLUTION, widenings=widenings)
    except search.SearchError as error:
        raise SystemExit(f"fixture_agreement: {where}: {error}") from None


def probe_decision(session, prefix, n, vinp, vinn, edge, vdd):
    """Inputs and references when the equalizer opens, and the largest input move until the slice has decided."""
    opened = session.when(f"v({prefix}rst)", vdd / 2, False, edge)
    values = {"vinp": session.at(vinp, opened), "vinn": session.at(vinn, opened),
              "reference": session.at("v(vrefp)", opened) - session.at("v(vrefn)", opened)}
    session.send(f"let split = abs(v({prefix}xs{n:02d}.outa) - v({prefix}xs{n:02d}.outb))",
                 f"let input = {vinp} - {vinn}")
    decided = session.when("split", vdd / 2, True, opened)
    highest = session.measure("max", "input", opened, decided)
    lowest = session.measure("min", "input", opened, decided)
    start = values["vinp"] - values["vinn"]
    values["kick"] = highest - start if abs(highest - start) > abs(lowest - start) else lowest - start
    values["decided"] = decided - opened
    return values


def fixture_thresholds(context, ideals, bias_level):
    saves = ["v(xf.rst)", "v(vrefp)", "v(vrefn)"]
    saves += [f"v(xf.xs{n:02d}.{node})" for n in SLICES for node in ("outa", "outb")]
    saves += [f"v(vinp_{n:02d})" for n in SLICES] + [f"v(vinn_{n:02d})" for n in SLICES]
    slices = list(range(search.SLICES))
    cycles = search.bracket_decisions(FIXTURE_WIDTH, RESOLUTION, widenings=FIXTURE_WIDENINGS) + 1
    with rig.Rig(context, "fixture", slices, [0] * len(slices), ideals, cycles=cycles, saves=saves,
                 bias_level=bias_level) as fixture:

        def decide(levels):
            decisions = fixture.decide_levels(levels)
            rig.progress(f"fixture_agreement: fixture cycle {fixture.cycle}, " + ", ".join(
                f"slice {n} {levels[n] * 1e3:.2f} mV {'above' if decisions[n] else 'below'}" for n in SLICES))
            return decisions

        # Bisect all fifteen slices side by side about their DC thresholds
        dc = [threshold for threshold, _ in fixture.dc_thresholds([[0] * len(slices)])[0]]
        found = bracket(decide, [level + EXPECTED_SHIFT for level in dc], FIXTURE_WIDTH, FIXTURE_WIDENINGS, "fixture")
        rig.progress(f"fixture_agreement: fixture done after {fixture.cycle} cycles")

        last = fixture.edge(fixture.cycle - 1)
        probes = {}
        for n in SLICES:
            probes[n] = probe_decision(fixture.session, "xf.", n, f"v(vinp_{n:02d})", f"v(vinn_{n:02d})", last, context.vdd)
            probes[n]["level"] = fixture.levels[n]
        rig.check_temperature(fixture, context.temp)
    return [found[n] for n in SLICES], probes


def macro_thresholds(context, centres, bias_level):
    saves = ["v(xq.rst)"] + [f"v(xq.xs{n:02d}.{node})" for n in SLICES for node in ("outa", "outb")]
    cycles = len(SLICES) * (search.bracket_decisions(MACRO_WIDTH, RESOLUTION, widenings=MACRO_WIDENINGS) + 1) + 1
    found = []
    probes = {}
    with rig.Macro(context, "macro", [0] * search.SLICES, cycles, extra_lines=[".save " + " ".join(saves)],
                   bias_level=bias_level) as macro:
        for n, centre in zip(SLICES, centres):
            applied = {}

            def decide(levels):
                applied["level"] = levels[0]
                macro.set_level(levels[0])
                macro.run_cycle(0.6 * macro.period)
                above = macro.session.values([f"v(therm_{n:02d})"])[0] > context.vdd / 2
                rig.progress(f"fixture_agreement: macro cycle {macro.cycle}, slice {n} {levels[0] * 1e3:.2f} mV "
                             f"{'above' if above else 'below'}")
                return [above]

            # Spend one cycle at the centre before the search and drop its decision. Two
            # nanoseconds after the jump from the last slice's level, the input was still 12 mV short at tt.
            rig.progress(f"fixture_agreement: macro slice {n} from {centre * 1e3:.2f} mV, settling")
            decide([centre])
            found.append(bracket(decide, [centre], MACRO_WIDTH, MACRO_WIDENINGS, f"macro slice {n}")[0])

            last = macro.edge(macro.cycle - 1)
            probes[n] = probe_decision(macro.session, "xq.", n, "v(vinp)", "v(vinn)", last, context.vdd)
            probes[n]["level"] = applied["level"]
        rig.progress(f"fixture_agreement: macro done after {macro.cycle} cycles")
        rig.check_temperature(macro, context.temp)
    return found, probes


def main():
    context = rig.Context.from_environment("fixture_agreement")
    start = time.process_time()
    ideals = [rig.ideal(n) for n in range(search.SLICES)]

    rig.progress(f"fixture_agreement: {context.corner}, fixture with all slices side by side")
    # Find the clocked bias level once, since both circuits carry the same bias cell, clock driver and pull-ups
    bias_level = rig.clocked_bias(context, "bias_start")
    fixed, fixture_probes = fixture_thresholds(context, ideals, bias_level)
    rig.progress("fixture_agreement: fixture " + ", ".join(f"slice {n} {v * 1e3:.2f} mV" for n, v in zip(SLICES, fixed)))
    whole, macro_probes = macro_thresholds(context, fixed, bias_level)

    differences = [b - a for a, b in zip(fixed, whole)]
    rig.print_figure("difference_mv", measure.worst_abs(differences) * 1e3)
    for n, a, b, difference in zip(SLICES, fixed, whole, differences):
        probe = macro_probes[n]
        rig.print_figure(f"difference_{n:02d}_mv", difference * 1e3)
        rig.print_figure(f"fixture_{n:02d}_mv", a * 1e3)
        rig.print_figure(f"macro_{n:02d}_mv", b * 1e3)
        rig.print_figure(f"vinp_{n:02d}_v", probe["vinp"])
        rig.print_figure(f"vinn_{n:02d}_v", probe["vinn"])
        rig.print_figure(f"reference_{n:02d}_mv", probe["reference"] * 1e3)
        rig.print_figure(f"input_error_{n:02d}_mv", (probe["vinp"] - probe["vinn"] - probe["level"]) * 1e3)
        rig.print_figure(f"kick_{n:02d}_mv", probe["kick"] * 1e3)
        rig.print_figure(f"fixture_kick_{n:02d}_mv", fixture_probes[n]["kick"] * 1e3)
        rig.print_figure(f"fixture_input_error_{n:02d}_mv", (fixture_probes[n]["vinp"] - fixture_probes[n]["vinn"]
                                                               - fixture_probes[n]["level"]) * 1e3)
        rig.print_figure(f"decided_{n:02d}_ns", probe["decided"] * 1e9)
    rig.print_figure("cpu_s", time.process_time() - start + rig.child_seconds())


if __name__ == "__main__":
    main()
