#!/usr/bin/env python3
"""Trim controller through the stock flow"""

import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from nakedflash import rig  # noqa: E402

FLOW = ROOT / "flow"
DESIGN = "trim_ctrl"
PLATFORM = "ihp-sg13g2"
CORNER_LIBS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
ROUTE_METRIC = "detailedroute__route__drc_errors"


class FlowError(RuntimeError):
    pass


def folder():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]) / "flow"
    return ROOT / "build" / "flow"


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowError(f"FLOW_HOME does not hold OpenROAD-flow-scripts: {home!r}")
    return Path(home)


def run_flow(home, work):
    """Synthesis to the final report, with progress a step at a time."""
    target = work / "logs" / PLATFORM / DESIGN / "base" / "6_report.log"
    command = ["make", "-f", str(home / "Makefile"), f"FLOW_HOME={home}", f"DESIGN_CONFIG={FLOW / 'config.mk'}",
               f"WORK_HOME={work}", str(target)]
    rig.progress(f"flow: {' '.join(command)}")
    log = work / "make.log"
    with open(log, "w") as record, subprocess.Popen(command, cwd=work, stdout=subprocess.PIPE,
                                                    stderr=subprocess.STDOUT, text=True) as make:
        for line in make.stdout:
            record.write(line)
            step = re.match(r"Running \S+, stage (\S+)|\S+/synth\.sh \S+ \S+/(\w+)\.log", line)
            if step:
                rig.progress(f"flow: stage {step.group(1) or step.group(2)}")
    if make.returncode != 0:
        raise FlowError(f"the flow stopped with exit code {make.returncode}, see {log}")
    return work / "results" / PLATFORM / DESIGN / "base", work / "logs" / PLATFORM / DESIGN / "base"


def route_violations(logs):
    metrics = logs / "5_2_route.json"
    if not metrics.is_file():
        raise FlowError(f"no routing metrics in {metrics}")
    value = json.loads(metrics.read_text()).get(ROUTE_METRIC)
    if not isinstance(value, int) or isinstance(value, bool):
        raise FlowError(f"{metrics} has no integer {ROUTE_METRIC}: {value!r}")
    return value


def parse_slacks(text, corner):
    """Setup and hold slack of one corner from the timing script's output."""
    slacks = {}
    for kind in ("setup", "hold"):
        found = re.findall(rf"^corner {corner} {kind} (\S+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"expected one {kind} slack at the {corner} corner, found {len(found)}")
        try:
            slacks[kind] = float(found[0])
        except ValueError:
            raise FlowError(f"{kind} slack at the {corner} corner is not a number: {found[0]!r}") from None
        if not abs(slacks[kind]) < 1e6:
            raise FlowError(f"{kind} slack at the {corner} corner is {found[0]}, so no path was timed")
    if re.search(r"unconstrained|no clock", text, re.IGNORECASE):
        raise FlowError(f"the {corner} corner has unconstrained endpoints or unclocked registers")
    return slacks["setup"], slacks["hold"]


def corner_slacks(home, results, work, corner):
    """Worst slacks at one Liberty corner, read afresh on the routed database."""
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"the flow left no {results / name}")
    environment = dict(os.environ, CORNER_NAME=corner,
                       CORNER_LIB=str(home / "platforms" / PLATFORM / "lib" / CORNER_LIBS[corner]),
                       FINAL_ODB=str(results / "6_final.odb"), FINAL_SPEF=str(results / "6_final.spef"),
                       CONSTRAINTS=str(FLOW / "constraint.sdc"))
    rig.progress(f"flow: timing at the {corner} corner")
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(FLOW / "sta.tcl")], cwd=work,
                            env=environment, capture_output=True, text=True)
    (work / f"sta_{corner}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"timing at the {corner} corner stopped with exit code {result.returncode}")
    return parse_slacks(result.stdout, corner)


def main():
    start = time.process_time()
    home = flow_home()
    work = folder()

    # start from an empty work folder, so that make reruns every step
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    results, logs = run_flow(home, work)
    violations = route_violations(logs)
    setup, hold = zip(*(corner_slacks(home, results, work, corner) for corner in CORNER_LIBS))

    rig.print_figure("route_violations", violations)
    rig.print_figure("setup_slack_ns", min(setup))
    rig.print_figure("hold_slack_ns", min(hold))
    rig.print_figure("cpu_s", time.process_time() - start + rig.child_seconds())


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
