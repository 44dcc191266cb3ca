#!/usr/bin/env python3
"""Fixture against the whole macro"""

import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from nakedflash import measure, rig, search  # noqa: E402

SLICES = [0, 7, 14]
RESOLUTION = 1e-4
NARROW = 0.0128
WIDE = 0.0512


def bisect(decide, centres, saturated_note):
    """Thresholds around the centres, first in a narrow window and then, if one stays on a side, a wide one."""
    saturated = []
    found = search.bisect_thresholds(decide, [c - NARROW for c in centres], [c + NARROW for c in centres],
                                     RESOLUTION, saturated)
    if saturated:
        rig.progress(f"{saturated_note}: outside the {NARROW * 1e3:.1f} mV window, searching wide")
        found = search.bisect_thresholds(decide, [c - WIDE for c in centres], [c + WIDE for c in centres], RESOLUTION)
    return found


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


def fixture_thresholds(context, ideals):
    saves = ["v(xf.rst)", "v(vrefp)", "v(vrefn)"]
    saves += [f"v(xf.xs{n:02d}.{node})" for n in SLICES for node in ("outa", "outb")]
    saves += [f"v(vinp_{n:02d})" for n in SLICES] + [f"v(vinn_{n:02d})" for n in SLICES]
    slices = list(range(search.SLICES))
    cycles = search.bisection_steps([-NARROW], [NARROW], RESOLUTION) + search.bisection_steps([-WIDE], [WIDE], RESOLUTION) + 1
    with rig.Rig(context, "fixture", slices, [0] * len(slices), ideals, cycles=cycles, saves=saves) as fixture:
        found = bisect(fixture.decide_levels, ideals, "fixture")
        last = fixture.edge(fixture.cycle - 1)
        probes = {}
        for n in SLICES:
            probes[n] = probe_decision(fixture.session, "xf.", n, f"v(vinp_{n:02d})", f"v(vinn_{n:02d})", last, context.vdd)
            probes[n]["level"] = fixture.levels[n]
        rig.check_temperature(fixture, context.temp)
    return [found[n] for n in SLICES], probes


def macro_thresholds(context, centres):
    saves = ["v(xq.rst)"] + [f"v(xq.xs{n:02d}.{node})" for n in SLICES for node in ("outa", "outb")]
    narrow = search.bisection_steps([-NARROW], [NARROW], RESOLUTION)
    wide = search.bisection_steps([-WIDE], [WIDE], RESOLUTION)
    found = []
    probes = {}
    with rig.Macro(context, "macro", [0] * search.SLICES, len(SLICES) * (narrow + wide + 1),
                   extra_lines=[".save " + " ".join(saves)]) as macro:
        for n, centre in zip(SLICES, centres):
            applied = {}

            def decide(levels):
                applied["level"] = levels[0]
                macro.set_level(levels[0])
                macro.run_cycle(0.6 * macro.period)
                return [macro.session.values([f"v(therm_{n:02d})"])[0] > context.vdd / 2]

            # Let the input settle from the last slice's level for a whole cycle before the search
            decide([centre])
            rig.progress(f"fixture_agreement: macro slice {n} from {centre * 1e3:.2f} mV")
            found.append(bisect(decide, [centre], f"fixture_agreement: macro slice {n}")[0])
            last = macro.edge(macro.cycle - 1)
            probes[n] = probe_decision(macro.session, "xq.", n, "v(vinp)", "v(vinn)", last, context.vdd)
            probes[n]["level"] = applied["level"]
        rig.check_temperature(macro, context.temp)
    return found, probes


def main():
    context = rig.Context.from_environment("fixture_agreement")
    start = time.process_time()
    ideals = [rig.ideal(n) for n in range(search.SLICES)]

    rig.progress(f"fixture_agreement: {context.corner}, fixture with all slices side by side")
    fixed, fixture_probes = fixture_thresholds(context, ideals)
    rig.progress("fixture_agreement: fixture " + ", ".join(f"slice {n} {v * 1e3:.2f} mV" for n, v in zip(SLICES, fixed)))
    whole, macro_probes = macro_thresholds(context, fixed)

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
