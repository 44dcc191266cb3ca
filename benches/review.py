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
    """At threshold + 5 mV, the output split when the bank drop first reaches 1 mV, and the bank drop at the decision."""
    nodes = ["v(xs07.outa)", "v(xs07.outb)", "v(xs07.da)", "v(xs07.db)", "v(xs07.xa)", "v(xs07.xb)"]
    window = 0.03
    with rig.Rig(context, "early", [7], [0], [0.0], body="slices", saves=nodes + ["v(clk)", "v(clke)"],
                 cycles=search.bisection_steps([-window], [window], RESOLUTION) + 3) as fixture:
        threshold = search.bisect_thresholds(fixture.decide_levels, [-window], [window], RESOLUTION)[0]
        fixture.decide_levels([threshold + 0.005])
        cycle = fixture.cycle - 1
        start = fixture.edge(cycle)
        first = fixture.session.when("v(xs07.da)", 1e-3, True, start)
        fixture.session.send("let split = v(xs07.outa) - v(xs07.outb)")
        split = fixture.session.measure("max", "split", first, first + 1e-12)
        drop = fixture.peak("v(xs07.da)", cycle)
        clock = fixture.session.when("v(clk)", context.vdd / 2, True, start - 0.2e-9)
        # zero input: outputs and latch nodes over the first 100 ps of evaluation
        fixture.decide_levels([threshold])
        zero = fixture.edge(fixture.cycle - 1)
        zero_clock = fixture.session.when("v(clke)", context.vdd / 2, True, zero - 0.2e-9)
        for node in nodes:
            low = fixture.session.measure("min", node, zero_clock, zero_clock + 100e-12)
            rig.print_figure(f"zero_input_{node[7:-1]}_min_100ps_v", low)
    rig.print_figure("threshold_mv", threshold * 1e3)
    rig.print_figure("bank_drop_1mv_after_clock_ps", (first - clock) * 1e12)
    rig.print_figure("split_at_1mv_drop_mv", split * 1e3)
    rig.print_figure("bank_drop_peak_mv", drop * 1e3)


GROUPS = {
    "units": r"x[ir][ab]\d+", "fingers": r"xf[pn]\d", "steering": r"xs[np][ab]\d", "trim_inverters": r"xt[np]\d",
    "latch_nmos": r"xn[ab]", "latch_pmos": r"xp[ab]", "evaluate": r"xe[ab]", "reset": r"xs[abq]",
    "clamps": r"xc[abnp]", "output_inverters": r"xo[ab][np]",
}


def groups(context):
    """Slice 7 of one mismatch sample, with mismatch on one group of slice devices at a time."""
    if not context.seed:
        raise SystemExit("review groups: give a sample, for example NAKEDFLASH_SEED=1")
    whole = context.netlist.read_text()
    start = whole.index(".subckt slice ")
    end = whole.index(".ends slice", start)
    window = 0.4
    for name, pattern in GROUPS.items():
        lines = []
        for line in whole[start:end].split("\n"):
            instance = re.match(r"(x\w+) ", line)
            if instance and "sg13_lv_" in line and not re.fullmatch(pattern, instance.group(1)):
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


RUNS = {"hysteresis": hysteresis, "macro": macro_against_fixture, "early": early_split, "groups": groups}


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
