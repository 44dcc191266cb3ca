#!/usr/bin/env python3
"""Trim controller bench"""

import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from nakedflash import rig, search  # noqa: E402

SOURCES = [ROOT / "model" / "nakedflash.sv", ROOT / "rtl" / "trim_ctrl.sv", ROOT / "tb" / "trim_ctrl_tb.sv"]
TOP = "trim_ctrl_tb"
MV = 1e-3

# offsets and steps of the sign-bit cases, in mV
OFFSETS = (-80.0, -40.0, -10.0, -1.1, -1.0, 0.0, 10.0, 40.0, 70.0)
STEPS = (1.5, 2.1, 3.0)
PAIRS = [(offset, step) for step in STEPS for offset in OFFSETS]
CLEAN_SETS = 9

# A decision takes 1.46 ns at 5 mV and longer nearer the threshold, so an early sample would fail.
T0 = 1.0e-9
TAU = 1.0e-10
V1 = 0.5
CODE_DELAY = 0.5e-9

# reset state, the ignored index 15 and one search of every slice
TRIALS_PER_SET = 2 + search.SLICES


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Set:
    name: str
    offsets: tuple
    steps: tuple
    noise_uv: float = 0.0
    seed: int = 1


@dataclass(frozen=True)
class Summary:
    trials: int
    failures: int
    missed: tuple


def plan():
    """Every parameter set of the bench, offsets and steps in mV."""
    sets = []

    # sign-bit cases, each pair five times over the slices
    for number in range(CLEAN_SETS):
        chosen = [PAIRS[(search.SLICES * number + n) % len(PAIRS)] for n in range(search.SLICES)]
        sets.append(Set(f"clean{number}", tuple(o for o, _ in chosen), tuple(s for _, s in chosen)))

    # the same cases with a little noise
    chosen = [PAIRS[(2 * n + 1) % len(PAIRS)] for n in range(search.SLICES)]
    sets.append(Set("noise300", tuple(o for o, _ in chosen), tuple(s for _, s in chosen), 300.0, 7))

    # A final threshold within half a sigma of the input, so votes split
    for noise_uv, seed in ((500.0, 11), (1500.0, 12)):
        offsets, steps = [], []
        for n in range(search.SLICES):
            step = STEPS[n % len(STEPS)]
            code = (5 * n) % 41 - 20
            nudge = ((n % 5) - 2) * 0.25 * noise_uv * 1e-3
            offsets.append(-step * (code + 0.5) + nudge)
            steps.append(step)
        sets.append(Set(f"noise{noise_uv:.0f}", tuple(offsets), tuple(steps), noise_uv, seed))
    return sets


def parameter_text(chosen):
    lines = [f"# ctrl_bench set {chosen.name}"]
    for n, (offset, step) in enumerate(zip(chosen.offsets, chosen.steps)):
        # the code-0 threshold holds the half step
        lines.append(f"vth0 {n} {search.ideal_threshold(n) + (offset + step / 2) * MV!r}")
        lines.append(f"step {n} {step * MV!r}")
    lines += [f"t0 {T0!r}", f"tau {TAU!r}", f"v1 {V1!r}", f"code_delay {CODE_DELAY!r}"]
    return "\n".join(lines) + "\n"


def summary_counts(text, keys, lists=()):
    """Counts named in keys, and names under lists, from the summary lines of a logic bench."""
    counts = {}
    named = {key: [] for key in lists}
    for line in text.splitlines():
        if not line.startswith("summary "):
            continue
        words = line.split()
        if len(words) != 3:
            raise BenchError(f"garbled summary line: {line!r}")
        key, value = words[1], words[2]
        if key in named:
            named[key].append(value)
        elif key in keys:
            if key in counts:
                raise BenchError(f"summary {key} printed twice")
            if not re.fullmatch(r"\d+", value):
                raise BenchError(f"summary {key} is not a count: {value!r}")
            counts[key] = int(value)
        else:
            raise BenchError(f"unknown summary line: {line!r}")
    for key in keys:
        if key not in counts:
            raise BenchError(f"no summary {key} line")
    return counts, named


def parse_summary(text):
    """Trials, failures and missed trial names from the bench's own summary lines."""
    counts, named = summary_counts(text, ("trials", "failures"), ("missed",))
    if counts["failures"] > counts["trials"]:
        raise BenchError(f"{counts['failures']} failures in {counts['trials']} trials")
    if len(named["missed"]) != counts["failures"]:
        raise BenchError(f"{counts['failures']} failures but {len(named['missed'])} missed trials named")
    return Summary(counts["trials"], counts["failures"], tuple(named["missed"]))


def folder(bench):
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"])
    return ROOT / "build" / "run" / bench


def run(command, log):
    """Run a tool, echo its output to the progress stream and keep it in log."""
    result = subprocess.run([str(part) for part in command], capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    for line in (result.stdout + result.stderr).splitlines():
        rig.progress(line)
    if result.returncode != 0:
        raise BenchError(f"{Path(command[0]).name} exited with {result.returncode}, see {log}")
    return result.stdout


def main():
    start = time.process_time()
    work = folder("ctrl_bench")
    work.mkdir(parents=True, exist_ok=True)

    # compile once
    program = work / "trim_ctrl_tb.vvp"
    rig.progress(f"ctrl_bench: compiling {TOP} in {work}")
    run(["iverilog", "-g2012", "-s", TOP, "-o", program] + SOURCES, work / "compile.log")

    # one run a parameter set
    trials = 0
    failures = 0
    missed = []
    sets = plan()
    for number, chosen in enumerate(sets, 1):
        parameters = work / f"{chosen.name}.params"
        parameters.write_text(parameter_text(chosen))
        rig.progress(f"ctrl_bench: set {number} of {len(sets)}, {chosen.name}")
        command = ["vvp", "-n", program, f"+nakedflash_params={parameters}", f"+ctrl_set={chosen.name}"]
        if chosen.noise_uv:
            command += [f"+nakedflash_noise_uv={chosen.noise_uv:g}", f"+nakedflash_seed={chosen.seed}"]
        summary = parse_summary(run(command, work / f"{chosen.name}.log"))
        if summary.trials != TRIALS_PER_SET:
            raise BenchError(f"set {chosen.name} ran {summary.trials} trials, expected {TRIALS_PER_SET}")
        trials += summary.trials
        failures += summary.failures
        missed += summary.missed

    for name in missed:
        rig.progress(f"ctrl_bench: missed {name}")
    rig.progress(f"ctrl_bench: {failures} of {trials} trials failed")
    rig.print_figure("failures", failures)
    rig.print_figure("trials", trials)
    rig.print_figure("cpu_s", time.process_time() - start + rig.child_seconds())


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"ctrl_bench: {error}", file=sys.stderr)
        sys.exit(1)
