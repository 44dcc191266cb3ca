#!/usr/bin/env python3
"""Trim controller reset test"""

import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from nakedflash import rig  # noqa: E402
from ctrl_bench import BenchError, run, summary_counts, folder  # noqa: E402

SOURCES = [ROOT / "rtl" / "trim_ctrl.sv", ROOT / "tb" / "trim_ctrl_reset_tb.sv"]
TOP = "trim_ctrl_reset_tb"
# two checks in each of the four reset cases
CHECKS = 8


def parse_reset(text):
    """Unknown output bits after reset, from the test's own summary lines."""
    counts, _ = summary_counts(text, ("checks", "wrong_values", "unknown_outputs"))
    if counts["checks"] != CHECKS:
        raise BenchError(f"the reset test made {counts['checks']} checks, expected {CHECKS}")
    if counts["wrong_values"]:
        raise BenchError(f"{counts['wrong_values']} checks found known outputs away from their reset values")
    return counts["unknown_outputs"]


def main():
    start = time.process_time()
    work = folder("ctrl_reset")
    work.mkdir(parents=True, exist_ok=True)

    # compile and run
    program = work / "trim_ctrl_reset_tb.vvp"
    rig.progress(f"ctrl_reset: compiling {TOP} in {work}")
    run(["iverilog", "-g2012", "-s", TOP, "-o", program] + SOURCES, work / "compile.log")
    rig.progress("ctrl_reset: running")
    unknown = parse_reset(run(["vvp", "-n", program], work / "reset.log"))

    rig.print_figure("unknown_outputs", unknown)
    rig.print_figure("cpu_s", time.process_time() - start + rig.child_seconds())


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"ctrl_reset: {error}", file=sys.stderr)
        sys.exit(1)
