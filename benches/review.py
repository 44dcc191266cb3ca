#!/usr/bin/env python3
"""Design review runs"""

import argparse
import dataclasses
import re
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from nakedflash import rig, search  # noqa: E402

RESOLUTION = 1e-4
DECISION = 0.4e-9


def hysteresis(context):
    """Bisect slice 7 twice, once after a cycle at +50 mV before every step and once after -50 mV."""
    found = {}
    for before in (0.05, -0.05):
        with rig.Rig(context, f"hysteresis_{'up' if before > 0 else 'down'}", [7], [0], [0.0], body="slices",
                     cycles=2 * search.bisection_steps([-0.06], [0.06], RESOLUTION) + 2) as fixture:
            def decide(levels):
                fixture.decide_levels([levels[0] + before])
                return fixture.decide_levels(levels)
            found[before] = search.bisect_thresholds(decide, [-0.06], [0.06], RESOLUTION)[0]
        rig.print_figure(f"threshold_after_{'plus' if before > 0 else 'minus'}50_mv", found[before] * 1e3)
    rig.print_figure("hysteresis_mv", (found[0.05] - found[-0.05]) * 1e3)


def macro_against_fixture(context):
    """Thresholds of slices 0, 7 and 14 without mismatch, on the whole macro and on the fixture."""
    slices = list(range(search.SLICES))
    ideals = [rig.ideal(n) for n in slices]
    window = 0.05
    steps = search.bisection_steps([-window], [window], RESOLUTION)
    with rig.Rig(context, "fixture", slices, [0] * len(slices), ideals, cycles=steps + 1) as fixture:
        fixed = search.bisect_thresholds(fixture.decide_levels, [v - window for v in ideals],
                                         [v + window for v in ideals], RESOLUTION)
    for n in (0, 7, 14):
        with rig.Macro(context, f"macro_{n:02d}", [0] * len(slices), 2 * steps + 2) as macro:
            probes = {}

            def decide(levels):
                macro.set_level(levels[0])
                macro.session.run_to(macro.edge(macro.cycle) + DECISION, macro.stop)
                probes.update(zip(("vinp", "vinn", "vrefp", "vrefn"),
                                  macro.session.values(["v(vinp)", "v(vinn)", "v(vrefp)", "v(vrefn)"])))
                macro.run_cycle(rig.PERIOD * 0.6)
                return [macro.session.values([f"v(therm_{n:02d})"])[0] > context.vdd / 2]

            threshold = search.bisect_thresholds(decide, [ideals[n] - window], [ideals[n] + window], RESOLUTION)[0]
        rig.print_figure(f"slice_{n:02d}_fixture_mv", fixed[n] * 1e3)
        rig.print_figure(f"slice_{n:02d}_macro_mv", threshold * 1e3)
        rig.print_figure(f"slice_{n:02d}_difference_mv", (threshold - fixed[n]) * 1e3)
        rig.print_figure(f"slice_{n:02d}_vinp_at_decision_v", probes["vinp"])
        rig.print_figure(f"slice_{n:02d}_vinn_at_decision_v", probes["vinn"])
        rig.print_figure(f"slice_{n:02d}_reference_at_decision_mv", (probes["vrefp"] - probes["vrefn"]) * 1e3)


def early_split(context):
    """At threshold + 5 mV, the output split and bank drop around the release, and the nodes at zero input."""
    nodes = ["v(xs07.outa)", "v(xs07.outb)", "v(xs07.da)", "v(xs07.db)", "v(xs07.xa)", "v(xs07.xb)"]
    window = 0.03
    with rig.Rig(context, "early", [7], [0], [0.0], body="slices", saves=nodes + ["v(clk)", "v(rst)"],
                 cycles=search.bisection_steps([-window], [window], RESOLUTION) + 3) as fixture:
        session = fixture.session
        threshold = search.bisect_thresholds(fixture.decide_levels, [-window], [window], RESOLUTION)[0]

        # Split at 5 mV overdrive, timed from the equalizer's release
        fixture.decide_levels([threshold + 0.005])
        cycle = fixture.cycle - 1
        clock = session.when("v(clk)", context.vdd / 2, True, fixture.edge(cycle) - 0.2e-9)
        release = session.when("v(rst)", context.vdd / 2, False, clock)
        session.send("let split = v(xs07.outa) - v(xs07.outb)")
        split = session.at("split", release)
        split_later = session.at("split", release + 100e-12)
        drop = session.at("v(xs07.da)", release)
        peak = fixture.peak("v(xs07.da)", cycle)

        # Zero input, nodes over the first 100 ps after the release
        fixture.decide_levels([threshold])
        zero = session.when("v(rst)", context.vdd / 2, False, fixture.edge(fixture.cycle - 1) - 0.2e-9)
        for node in nodes:
            low = session.measure("min", node, zero, zero + 100e-12)
            rig.print_figure(f"zero_input_{node[7:-1]}_min_100ps_v", low)
    rig.print_figure("threshold_mv", threshold * 1e3)
    rig.print_figure("release_after_clock_ps", (release - clock) * 1e12)
    rig.print_figure("split_at_release_mv", split * 1e3)
    rig.print_figure("split_100ps_after_release_mv", split_later * 1e3)
    rig.print_figure("bank_drop_at_release_mv", drop * 1e3)
    rig.print_figure("bank_drop_peak_mv", peak * 1e3)


LSB = 0.05
# Full-scale swings, then the mid-scale steps that toggle every binary pin
SEQUENCE = [7, 8, 0, 15, 1, 14, 2, 13, 3, 12, 4, 11, 5, 10, 6, 9, 7, 8, 15, 0, 8, 7, 12, 3]
WARM_UP = 2
CHANGE_AFTER = 0.3


def centre(code):
    return -0.375 + LSB * code


def open_macro(context, name, saves):
    return rig.Macro(context, name, [0] * search.SLICES, len(SEQUENCE) + 1, extra_lines=[".save " + " ".join(saves)])


def convert_sequence(macro, name):
    """Codes at the pins for the code-centre sequence, trim code 0, run on to the edge after the last cycle.

    The input moves 0.3 of a period after each rising edge, once the slices have decided,
    so each centre settles over most of the cycle as in the codes bench.
    """
    macro.set_level(centre(SEQUENCE[0]))
    codes = []
    for index, code in enumerate(SEQUENCE):
        following = centre(SEQUENCE[index + 1]) if index + 1 < len(SEQUENCE) else None
        codes.append(macro.run_cycle(macro.period - 0.2e-9, macro.period * CHANGE_AFTER, following))
        rig.progress(f"review {name}: centre {code:2d} gave {codes[-1]:2d}")
    macro.session.run_to(macro.edge(len(SEQUENCE)) + 0.1e-9, macro.stop, rig.STEP)
    rig.check_temperature(macro, macro.context.temp)
    return codes


def reference(context):
    """Largest move of vrefp - vrefn from its source value while the slices decide, whole macro."""
    detectors = [f"v(xq.{side}_{n:02d})" for n in range(search.SLICES) for side in ("above", "below")]
    with open_macro(context, "reference", ["v(xq.rst)", "v(clk)"] + detectors) as macro:
        codes = convert_sequence(macro, "reference")
        session = macro.session
        session.send("let reference = v(vrefp) - v(vrefn)",
                     *(f"let fired_{n:02d} = v(xq.above_{n:02d}) + v(xq.below_{n:02d})" for n in range(search.SLICES)))
        source = rig.VREFP - rig.VREFN
        at_release = []
        deciding = []
        decided_after = []
        for cycle in range(WARM_UP, len(SEQUENCE)):
            clock = session.when("v(clk)", context.vdd / 2, True, macro.edge(cycle) - 0.2e-9)
            release = session.when("v(xq.rst)", context.vdd / 2, False, clock)
            last = max(session.when(f"fired_{n:02d}", context.vdd / 2, True, release) for n in range(search.SLICES))
            at_release.append(session.at("reference", release) - source)
            deciding += [session.measure(kind, "reference", release, last) - source for kind in ("max", "min")]
            decided_after.append(last - clock)
            rig.progress(f"review reference: cycle {cycle}, {at_release[-1] * 1e3:+.3f} mV at the release, "
                         f"{max(deciding[-2:], key=abs) * 1e3:+.3f} mV until the last slice decided "
                         f"{decided_after[-1] * 1e9:.2f} ns after the clock edge")
    rig.print_figure("reference_at_release_mv", max(at_release, key=abs) * 1e3)
    rig.print_figure("reference_deciding_mv", max(deciding, key=abs) * 1e3)
    rig.print_figure("last_decision_ns", max(decided_after) * 1e9)
    rig.print_figure("wrong_cycles", sum(code != found for code, found in list(zip(SEQUENCE, codes))[WARM_UP:]))


def settling(context):
    """Time from the rising clock edge until every code pin stays within 10 % of a rail."""
    with open_macro(context, "settling", ["v(clk)"]) as macro:
        codes = convert_sequence(macro, "settling")
        session = macro.session
        low, high = 0.1 * context.vdd, 0.9 * context.vdd
        settled = []
        middle = []
        for cycle in range(WARM_UP, len(SEQUENCE)):
            clock = session.when("v(clk)", context.vdd / 2, True, macro.edge(cycle) - 0.2e-9)

            # Code changes only after the capture, so look from just before it to the next edge
            start, stop = macro.edge(cycle) + macro.period / 2 - 0.3e-9, macro.edge(cycle + 1)
            edges = []
            crossings = []
            for bit in range(4):
                pin = f"v(code_{bit})"
                edges += [session.last_crossing(pin, level, start, stop) for level in (low, high)]
                crossings.append(session.last_crossing(pin, context.vdd / 2, start, stop))
                final = session.at(pin, stop)
                if low < final < high:
                    raise SystemExit(f"review settling: code_{bit} at {final:.3f} V at the end of cycle {cycle}")
            edges = [time for time in edges if time is not None]
            crossings = [time for time in crossings if time is not None]
            settled.append(max(edges) - clock if edges else 0.0)
            middle.append(max(crossings) - clock if crossings else 0.0)
            rig.progress(f"review settling: cycle {cycle}, code {codes[cycle]:2d}, pins settled "
                         f"{settled[-1] * 1e9:.3f} ns after the clock edge")
    rig.print_figure("code_settled_ns", max(settled) * 1e9)
    rig.print_figure("code_valid_ns", max(middle) * 1e9)
    rig.print_figure("wrong_cycles", sum(code != found for code, found in list(zip(SEQUENCE, codes))[WARM_UP:]))


# Instance names of the slice's own devices, and of the fingers and pull-ups in their own subcircuits
GROUPS = {
    "units": r"x[ir][ab]\d+", "fingers": r"slice_chain1\.xf", "steering": r"xs[np][ab]\d",
    "trim_inverters": r"xt[np]\d", "latch_nmos": r"xn[ab]", "latch_pmos": r"xp[ab]|xh",
    "pullups": r"slice_pullup\.x\w+", "equalizer": r"xe[np]|xtie", "detectors": r"xd[ab][pnfr]|xi[ab][np]",
}


def groups(context):
    """Slice 7 of one mismatch sample, with mismatch on one group of slice devices at a time."""
    if not context.seed:
        raise SystemExit("review groups: give a sample, for example NAKEDFLASH_SEED=1")
    whole = context.netlist.read_text()
    start = whole.index(".subckt slice_chain1 ")
    end = whole.index(".ends slice\n", start)
    window = 0.4
    for name, pattern in GROUPS.items():
        lines = []
        subcircuit = None
        for line in whole[start:end].split("\n"):
            opening = re.match(r"\.subckt (\w+)", line)
            if opening:
                subcircuit = opening.group(1)
            instance = re.match(r"(x\w+) ", line)
            if instance and "sg13_lv_" in line:
                device = instance.group(1) if subcircuit == "slice" else f"{subcircuit}.{instance.group(1)}"
                if not re.fullmatch(pattern, device):
                    line = re.sub(r"(sg13_lv_[np]mos)", r"\1 mm_ok=0", line)
            lines.append(line)
        netlist = context.folder / f"cells_{name}.spice"
        netlist.write_text(whole[:start] + "\n".join(lines) + whole[end:])
        only = dataclasses.replace(context, netlist=netlist)
        saturated = []
        with rig.Rig(only, f"groups_{name}", [7], [0], [0.0], body="slices",
                     cycles=search.bisection_steps([-window], [window], 1e-3) + 1) as fixture:
            threshold = search.bisect_thresholds(fixture.decide_levels, [-window], [window], 1e-3, saturated)[0]
        rig.print_figure(f"threshold_{name}_mv", threshold * 1e3)
        rig.print_figure(f"saturated_{name}", len(saturated))


RUNS = {"hysteresis": hysteresis, "macro": macro_against_fixture, "early": early_split, "groups": groups,
        "reference": reference, "settling": settling}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", choices=sorted(RUNS))
    name = parser.parse_args().run
    context = rig.Context.from_environment(f"review_{name}")
    start = time.process_time()
    rig.progress(f"review {name}: {context.corner}")
    RUNS[name](context)
    rig.print_figure("cpu_s", time.process_time() - start + rig.child_seconds())


if __name__ == "__main__":
    main()
