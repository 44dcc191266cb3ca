#!/usr/bin/env python3
"""Corner crossings run"""

import argparse
import concurrent.futures
import datetime
import os
import shlex
import shutil
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from nakedflash import ngspice  # noqa: E402

CONFIG = ROOT / "signoff" / "nakedflash.toml"
OUT = ROOT / "build" / "crossings"
DOC = ROOT / "doc" / "crossings.md"
# The bias bench lists every cell of the macro, so its netlist serves all three benches
NETLIST_BENCH = "bias"


@dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    vdd: float
    temp: float
    passives: str
    case: str


CROSSINGS = [
    Crossing("ss_1v32_0c", "ss", 1.32, 0, "wcs", "slow and cold at the high supply"),
    Crossing("ff_1v08_70c", "ff", 1.08, 70, "bcs", "fast and hot at the low supply"),
    Crossing("sf_1v08_0c", "sf", 1.08, 0, "typ", "slow nMOS, fast pMOS, low supply, cold"),
    Crossing("fs_1v08_0c", "fs", 1.08, 0, "typ", "fast nMOS, slow pMOS, low supply, cold"),
    Crossing("sf_1v32_70c", "sf", 1.32, 70, "typ", "slow nMOS, fast pMOS, high supply, hot"),
    Crossing("fs_1v32_70c", "fs", 1.32, 70, "typ", "fast nMOS, slow pMOS, high supply, hot"),
    Crossing("ff_wcs_1v32_0c", "ff", 1.32, 0, "wcs", "fast transistors against slow passives"),
]

# Shortest bench of each block, and the figures that go into the table
BENCHES = {
    "delay": ["delay_ns"],
    "codes": ["correct_centres", "wrong_cycles", "code_valid_ns", "power_mw", "ref_disturbance_mv"],
    "bias": ["startup_ns", "operating_points", "end_spread_pct"],
}
DIODES = {"tt": "tt", "ss": "ss", "ff": "ff", "sf": "tt", "fs": "tt"}


def read_config(path=CONFIG):
    """Bench commands and the limits of rows with a figure, from the configuration and its include."""
    config = tomllib.loads(path.read_text())
    rows = list(config.get("spec", []))
    if config.get("include"):
        rows += tomllib.loads((ROOT / config["include"]).read_text()).get("spec", [])
    commands = {bench["name"]: bench["command"] for bench in config.get("bench", []) if "command" in bench}
    limits = {}
    for row in rows:
        if row.get("stretch") or row.get("samples") or row.get("corners"):
            continue
        limits.setdefault(row["figure"], []).append((row["name"], row.get("min"), row.get("max")))
    return commands, limits


def parse_figures(text):
    """Figures printed as 'name = number', last value of a name winning."""
    figures = {}
    for line in text.splitlines():
        name, equals, value = line.partition("=")
        if not equals:
            continue
        try:
            figures[name.strip()] = float(value)
        except ValueError:
            continue
    return figures


def judge(bench, figures, limits):
    """Names of the rows missed by the bench's figures; a row whose figure is absent counts as missed."""
    missed = []
    for figure, rows in limits.items():
        owner, _, name = figure.partition(".")
        if owner != bench:
            continue
        for row, lowest, highest in rows:
            value = figures.get(name)
            if value is None or (lowest is not None and value < lowest) or (highest is not None and value > highest):
                missed.append(row)
    return sorted(missed)


def header_text(crossing, seed_options):
    models = ngspice.MODELS
    lines = [
        f"* {crossing.name}: {crossing.process} {crossing.vdd} V {crossing.temp} C, {crossing.passives} passives",
        f".lib {models}/cornerMOSlv.lib mos_{crossing.process}",
        f".lib {models}/cornerMOShv.lib mos_{crossing.process}",
        f".lib {models}/cornerRES.lib res_{crossing.passives}",
        f".lib {models}/cornerCAP.lib cap_{crossing.passives}",
        f".lib {models}/cornerHBT.lib hbt_{crossing.passives}",
        f".lib {models}/cornerDIO.lib dio_{DIODES[crossing.process]}",
        f".include {models}/sg13g2_bondpad.lib",
        f".option seed=1 {seed_options}",
        f".temp {crossing.temp:g}",
        f".param vdd={crossing.vdd:g}",
    ]
    return "\n".join(lines) + "\n"


def find_netlist():
    """The netlist signoff last wrote for the bias bench, at any corner."""
    found = sorted((ROOT / "build" / "signoff" / f"nakedflash.sim.{NETLIST_BENCH}" / "spec" / NETLIST_BENCH).glob("*/cells.spice"))
    if not found:
        raise SystemExit(f"crossings: no netlist yet; run signoff sim signoff/nakedflash.toml {NETLIST_BENCH} --corner tt first")
    return found[0]


def netlist_kind(text):
    return "extracted slice" if "extracted by Magic" in text else "schematic slice"


@dataclass
class Result:
    crossing: Crossing
    bench: str
    figures: dict
    missed: list
    error: str | None
    seconds: float


def run_one(crossing, bench, command, netlist, options, limits):
    folder = OUT / crossing.name / bench
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    header = folder / "header.spice"
    header.write_text(header_text(crossing, options))
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
               SIGNOFF_CORNER=crossing.name, SIGNOFF_PROCESS=crossing.process,
               SIGNOFF_VDD=f"{crossing.vdd:g}", SIGNOFF_TEMP=f"{crossing.temp:g}")
    env.pop("SIGNOFF_SEED", None)
    start = time.time()
    done = subprocess.run(shlex.split(command), cwd=ROOT, env=env, text=True,
                          stdout=subprocess.PIPE, stderr=subprocess.PIPE, check=False)
    (folder / "run.log").write_text(done.stderr + done.stdout)
    figures = parse_figures(done.stdout)
    error = None
    if done.returncode:
        lines = [line for line in done.stderr.strip().splitlines() if line.strip()]
        error = lines[-1] if lines else f"exit status {done.returncode}"
    return Result(crossing, bench, figures, judge(bench, figures, limits), error, time.time() - start)


def cell(result, name):
    value = result.figures.get(name)
    return "-" if value is None else f"{value:.4g}"


def table(results):
    lines = ["| Crossing | Process | Supply (V) | Temperature (C) | Passives | Bench | Figures | Rows missed | CPU (s) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for result in results:
        crossing = result.crossing
        figures = ", ".join(f"{name} {cell(result, name)}" for name in BENCHES[result.bench])
        if result.error:
            missed = f"run failed after {result.seconds:.0f} s: {result.error}"
        else:
            missed = ", ".join(result.missed) or "none"
        lines.append(f"| {crossing.name} | {crossing.process} | {crossing.vdd:g} | {crossing.temp:g} | {crossing.passives} "
                     f"| {result.bench} | {figures} | {missed} | {cell(result, 'cpu_s')} |")
    return "\n".join(lines)


def unmeasured(failed):
    """A sentence on the runs that ended without printing their CPU time."""
    if not failed:
        return ""
    seconds = sum(result.seconds for result in failed)
    runs = "run" if len(failed) == 1 else "runs"
    return (f" The {len(failed)} failed {runs} printed none. Their wall time, {seconds:.0f} s together, "
            "bounds their CPU time, since each bench runs one simulation at a time.")


def document(results, command, kind, date, commit):
    cases = "\n".join(f"| {c.name} | {c.process} | {c.vdd:g} | {c.temp:g} | {c.passives} | {c.case} |" for c in CROSSINGS)
    total = sum(result.figures.get("cpu_s", 0.0) for result in results)
    failed = [result for result in results if "cpu_s" not in result.figures]
    return f"""# Corner crossings

The four sign-off corners pair slow transistors with the low supply and fast transistors with the high supply. The
specification's ranges also allow the crossings below, which no corner holds. Each block's shortest bench is run once
at each of them: delay for the slice with its clock driver and SR latch, codes for the whole macro with the encoder,
and bias for the reset current bias. The benches and the row limits are the same as in sign-off, and a bench that
fails to run counts as a miss.

| Crossing | Transistors | Supply (V) | Temperature (C) | Passives | Case |
|---|---|---|---|---|---|
{cases}

The sf and fs crossings use typical passives. The codes bench searches the trim codes at 1.2 V and 27 C on the
crossing's transistors, as the tester does, and then converts at the crossing's supply and temperature.

## Results

The runs used the {kind} netlist that signoff wrote for the bias bench, with a model header of the same form as
signoff's for each crossing. The runs that printed cpu_s took {total / 60:.1f} CPU minutes in all.{unmeasured(failed)}

{table(results)}

## Command

The table was written on {date}, at commit {commit}, by

    {command}

Each run keeps its deck, log and figures in build/crossings/CROSSING/BENCH.
"""


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--bench", action="append", choices=sorted(BENCHES), help="these benches only")
    parser.add_argument("--crossing", action="append", choices=[c.name for c in CROSSINGS], help="these crossings only")
    parser.add_argument("--doc", type=Path, default=DOC)
    arguments = parser.parse_args()

    # Copy the netlist first, since a later signoff sim empties its folder
    commands, limits = read_config()
    options = tomllib.loads(CONFIG.read_text()).get("spice", {}).get("options", ngspice.OPTIONS)
    OUT.mkdir(parents=True, exist_ok=True)
    netlist = OUT / "cells.spice"
    shutil.copyfile(find_netlist(), netlist)
    kind = netlist_kind(netlist.read_text())
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, text=True,
                            stdout=subprocess.PIPE, check=True).stdout.strip()
    print(f"crossings: {kind} netlist from the {NETLIST_BENCH} bench", file=sys.stderr, flush=True)

    # Run every bench at every crossing, two at a time
    benches = arguments.bench or list(BENCHES)
    crossings = [c for c in CROSSINGS if not arguments.crossing or c.name in arguments.crossing]
    jobs = [(crossing, bench) for crossing in crossings for bench in benches]
    results = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = [pool.submit(run_one, crossing, bench, commands[bench], netlist, options, limits)
                   for crossing, bench in jobs]
        for future in concurrent.futures.as_completed(futures):
            result = future.result()
            results.append(result)
            state = f"failed: {result.error}" if result.error else ("missed " + ", ".join(result.missed) if result.missed else "met")
            print(f"crossings: {result.crossing.name} {result.bench} {state} in {result.seconds:.0f} s",
                  file=sys.stderr, flush=True)

    # Write the table in the order of the crossings
    order = {(crossing.name, bench): index for index, (crossing, bench) in enumerate(jobs)}
    results.sort(key=lambda result: order[(result.crossing.name, result.bench)])
    command = "python3 scripts/crossings.py " + " ".join(shlex.quote(arg) for arg in sys.argv[1:])
    arguments.doc.write_text(document(results, command.strip(), kind, datetime.date.today().isoformat(), commit))
    print(f"crossings: wrote {arguments.doc}", file=sys.stderr, flush=True)
    print(table(results))


if __name__ == "__main__":
    main()
