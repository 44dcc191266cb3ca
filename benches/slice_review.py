#!/usr/bin/env python3
"""Slice review runs"""

import argparse
import concurrent.futures
import dataclasses
import os
import re
import statistics
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from nakedflash import ngspice, rig, search  # noqa: E402

WINDOW = 0.03
RESOLUTION = 1e-4
# Supply and temperature points of the drift runs, nominal first
POINTS = [(1.2, 27.0), (1.08, 0.0), (1.08, 70.0), (1.32, 0.0), (1.32, 70.0)]
SHIFT = 0.01


def at_point(context, name, vdd, temp, netlist=None):
    """The context moved to another supply and temperature, in a folder of its own."""
    folder = context.folder / f"{name}_{vdd:g}V_{temp:g}C"
    header = ngspice.own_header(folder, context.process, temp, vdd, context.seed)
    return dataclasses.replace(context, folder=folder, header=header, vdd=vdd, temp=temp,
                               netlist=netlist or context.netlist)


def thresholds(context, name, slices, saves=(), window=WINDOW):
    """Transient thresholds of the given slices at code 0, and the rig for probing the last cycle."""
    centres = [rig.ideal(n) for n in slices]
    low = [centre - window for centre in centres]
    high = [centre + window for centre in centres]
    steps = search.bisection_steps(low, high, RESOLUTION)
    fixture = rig.Rig(context, name, slices, [0] * len(slices), centres, body="slices", cycles=steps + 2, saves=saves)
    found = search.bisect_thresholds(fixture.decide_levels, low, high, RESOLUTION)
    return found, fixture


def slice_subcircuit(netlist):
    whole = netlist.read_text()
    start = whole.index(".subckt slice ")
    end = whole.index(".ends slice", start)
    return whole, start, end


def patched(context, name, change):
    """A copy of the cells with the slice subcircuit's lines passed through change."""
    whole, start, end = slice_subcircuit(context.netlist)
    lines = change(whole[start:end].split("\n"))
    path = context.folder / f"cells_{name}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(whole[:start] + "\n".join(lines) + "\n" + whole[end:])
    return path


def points(context):
    """Thresholds of slices 3 and 7 and their bank drop in reset over supply and temperature, no mismatch."""
    saves = [f"v(xs{n:02d}.{node})" for n in (3, 7) for node in ("da", "db")]
    nominal = None
    for vdd, temp in POINTS:
        here = at_point(context, "points", vdd, temp)
        found, fixture = thresholds(here, "points", [3, 7], saves)
        with fixture:
            # Read the bank drop just before the last release, where the slice sits in reset at its threshold
            before = fixture.edge(fixture.cycle - 1) - 0.1e-9
            drops = {n: fixture.session.at(f"v(xs{n:02d}.da)", before) for n in (3, 7)}
        nominal = nominal or found
        for n, threshold, reference in zip((3, 7), found, nominal):
            label = f"{n:02d}_{vdd:g}V_{temp:g}C".replace(".", "p")
            rig.print_figure(f"threshold_{label}_mv", threshold * 1e3)
            rig.print_figure(f"move_{label}_mv", (threshold - reference) * 1e3)
            rig.print_figure(f"bank_drop_{label}_mv", drops[n] * 1e3)


def shifted_gate(device, gate, shift):
    """Lines with a source of shift volts in series with one latch gate."""
    def change(lines):
        out = []
        for line in lines:
            if line.startswith(f"{device} "):
                fields = line.split()
                fields[2] = f"{gate}_shifted"
                line = " ".join(fields)
                out.append(f"vshift {gate}_shifted {gate} {shift}")
            out.append(line)
        return out
    return change


def latch_shift(context):
    """Threshold move of slice 7 for 10 mV in series with one latch nMOS and one latch pMOS gate."""
    variants = {"none": None, "nmos": ("xna", "outb"), "pmos": ("xpa", "outb")}
    for vdd, temp in POINTS:
        found = {}
        for variant, target in variants.items():
            here = at_point(context, f"shift_{variant}", vdd, temp)
            if target:
                here = dataclasses.replace(here, netlist=patched(here, variant, shifted_gate(*target, SHIFT)))
            result, fixture = thresholds(here, f"shift_{variant}", [7], window=12 * SHIFT)
            fixture.close()
            found[variant] = result[0]
        label = f"{vdd:g}V_{temp:g}C".replace(".", "p")
        for variant in ("nmos", "pmos"):
            rig.print_figure(f"referral_{variant}_{label}", (found[variant] - found["none"]) / SHIFT)


BRANCHES = {
    "pull_ups": r"xpu[ab] ", "latch": r"xh ", "output_stage": r"x(d[ab][pr]|i[ab]p) ",
}


def supply(context):
    """Supply current of slice 7 by phase and branch at 200 MS/s, decisions alternating 20 mV each side."""
    def change(lines):
        out = []
        for line in lines:
            for branch, pattern in BRANCHES.items():
                if re.match(pattern, line):
                    fields = line.split()
                    # The pull-up has its supply last before the subcircuit name, a MOS its source third
                    place = len(fields) - 2 if branch == "pull_ups" else 3
                    fields[place] = f"vdd_{branch}"
                    line = " ".join(fields)
            out.append(line)
        out += [f"vam_{branch} vdd vdd_{branch} 0" for branch in BRANCHES]
        return out
    here = dataclasses.replace(context, netlist=patched(context, "supply", change))
    cycles = 20
    saves = ["i(vsupply)", "i(vparked)"] + [f"i(v.xs07.vam_{branch})" for branch in BRANCHES]
    with rig.Rig(here, "supply", [7], [0], [0.0], body="slices", cycles=cycles + 1, saves=saves) as fixture:
        for cycle in range(cycles):
            fixture.decide_levels([rig.ideal(7) + (0.02 if cycle % 2 else -0.02)])
        first, last = 4, cycles - 1
        phases = {"evaluate": 0.0, "reset": fixture.period / 2}
        totals = {}
        for phase, offset in phases.items():
            for vector in saves:
                total = 0.0
                for cycle in range(first, last):
                    start = fixture.edge(cycle) + offset
                    total += fixture.session.measure("avg", vector, start, start + fixture.period / 2)
                totals[(phase, vector)] = total / (last - first)
    for phase in phases:
        # Parked pull-ups of the absent slices draw from vdd too, so they are taken out of the total
        whole = -totals[(phase, "i(vsupply)")] - totals[(phase, "i(vparked)")]
        rig.print_figure(f"{phase}_total_uw", whole * context.vdd / 2 * 1e6)
        for branch in BRANCHES:
            rig.print_figure(f"{phase}_{branch}_uw", totals[(phase, f"i(v.xs07.vam_{branch})")] * context.vdd / 2 * 1e6)


GROUPS = {
    "latch": r"x[np][ab]$|xh$", "banks": r"x[ir][ab]\d+$", "pull_ups": r"x(source|switch)$",
    "trim": r"xs[np][ab]\d$|xf$",
}
# Transient bracket about the ideal threshold, widened up to 100 mV each way
SPLIT_HALF_WIDTH = 3.2e-3
SPLIT_WIDENINGS = 6
SPLIT_LIMIT = 0.1


def split_sample(context):
    """Offset of slice 7 in one mismatch sample for each device group, as {group: (offset, saturated)}."""
    whole = context.netlist.read_text()
    centre = rig.ideal(7)
    most = search.bracket_decisions(SPLIT_HALF_WIDTH, RESOLUTION, widenings=SPLIT_WIDENINGS)
    found = {}
    for name, pattern in GROUPS.items():
        lines = []
        for line in whole.split("\n"):
            instance = re.match(r"(x\w+) ", line)
            if instance and "sg13_lv_" in line and not re.match(pattern, instance.group(1)):
                line = re.sub(r"(sg13_lv_[np]mos)", r"\1 mm_ok=0", line)
            lines.append(line)
        netlist = context.folder / f"cells_{name}.spice"
        netlist.parent.mkdir(parents=True, exist_ok=True)
        netlist.write_text("\n".join(lines))
        only = dataclasses.replace(context, netlist=netlist)

        # Bracket from the ideal threshold
        saturated = []
        with rig.Rig(only, f"group_{name}", [7], [0], [centre], body="slices", cycles=most + 1,
                     change_after=rig.CHANGE_AFTER) as fixture:
            threshold = search.bracket_thresholds(fixture.decide_levels, [centre], SPLIT_HALF_WIDTH, RESOLUTION,
                                                  [centre - SPLIT_LIMIT], [centre + SPLIT_LIMIT],
                                                  widenings=SPLIT_WIDENINGS, saturated=saturated)[0]
            if fixture.unresolved:
                raise ngspice.SimulationError(f"{fixture.session.folder}: {fixture.unresolved} decisions unresolved")
        found[name] = (threshold - centre, bool(saturated))
        rig.progress(f"slice review group_split: sample {context.seed}, {name} {found[name][0] * 1e3:+.2f} mV")
    return found


def sample_context(context, seed):
    """The standalone context of another mismatch sample, in the folder that NAKEDFLASH_SEED would give it."""
    folder = context.folder.parent / f"s{seed}"
    passives = os.environ.get("NAKEDFLASH_PASSIVES") or None
    header = ngspice.own_header(folder, context.process, context.temp, context.vdd, seed, passives)
    return dataclasses.replace(context, folder=folder, header=header, seed=seed)


def group_split(context, samples=None, jobs=1):
    """Slice 7 with mismatch on one device group at a time, for one sample or for samples 1 to N."""
    if not samples:
        if not context.seed:
            raise SystemExit("slice review group_split: give a sample (NAKEDFLASH_SEED=1) or --samples N")
        for name, (offset, saturated) in split_sample(context).items():
            rig.print_figure(f"offset_{name}_mv", offset * 1e3)
            rig.print_figure(f"saturated_{name}", int(saturated))
        return
    if not context.own:
        raise SystemExit("slice review group_split: --samples runs outside signoff only")

    # Run the samples two or more at a time, keeping a failed sample as its error
    def attempt(seed):
        try:
            return split_sample(sample_context(context, seed))
        except (ngspice.SimulationError, search.SearchError) as error:
            rig.progress(f"slice review group_split: sample {seed} failed: {error}")
            return error
    seeds = list(range(1, samples + 1))
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        results = dict(zip(seeds, pool.map(attempt, seeds)))

    for seed, result in results.items():
        if isinstance(result, Exception):
            print(f"sample {seed} failed: {result}", flush=True)
            continue
        for name, (offset, saturated) in result.items():
            rig.print_figure(f"s{seed}_offset_{name}_mv", offset * 1e3)
            if saturated:
                print(f"sample {seed} {name}: threshold beyond {SPLIT_LIMIT * 1e3:.0f} mV", flush=True)

    # Spread of each group over the samples that ran and turned inside the window
    done = [result for result in results.values() if not isinstance(result, Exception)]
    rig.print_figure("samples_run", len(done))
    rig.print_figure("samples_failed", samples - len(done))
    for name in GROUPS:
        offsets = [result[name][0] for result in done if not result[name][1]]
        rig.print_figure(f"saturated_{name}", len(done) - len(offsets))
        if len(offsets) > 1:
            rig.print_figure(f"mean_{name}_mv", statistics.mean(offsets) * 1e3)
            rig.print_figure(f"sigma_{name}_mv", statistics.stdev(offsets) * 1e3)
    return samples - len(done)


RUNS = {"points": points, "latch_shift": latch_shift, "supply": supply, "group_split": group_split}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", choices=sorted(RUNS))
    parser.add_argument("--samples", type=int, help="group_split: mismatch samples 1 to N")
    parser.add_argument("-j", "--jobs", type=int, default=1, help="group_split: samples run at a time")
    arguments = parser.parse_args()
    name = arguments.run
    if arguments.samples and name != "group_split":
        parser.error("--samples applies to group_split only")
    context = rig.Context.from_environment(f"slice_review_{name}")
    start = time.process_time()
    rig.progress(f"slice review {name}: {context.corner}" + (f" sample {context.seed}" if context.seed else ""))
    if name == "group_split":
        failed = group_split(context, arguments.samples, arguments.jobs)
    else:
        failed = RUNS[name](context)
    rig.print_figure("cpu_s", time.process_time() - start + rig.child_seconds())
    if failed:
        sys.exit(f"slice review {name}: {failed} samples failed")


if __name__ == "__main__":
    main()
