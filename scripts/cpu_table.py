#!/usr/bin/env python3
"""CPU time of each bench in a sign-off run"""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def collect(folder):
    """CPU seconds of every run, by bench, from the cpu_s figure each command log ends with."""
    runs = defaultdict(list)
    missing = []
    for log in sorted(folder.glob("spec/*/*/command.log")):
        bench = log.parent.parent.name
        found = re.findall(r"^cpu_s = (\S+)$", log.read_text(), re.M)
        if found:
            runs[bench].append(float(found[-1]))
        else:
            missing.append(str(log.relative_to(folder)))
    return runs, missing


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path, nargs="?", default=ROOT / "build" / "signoff" / "nakedflash")
    arguments = parser.parse_args()
    runs, missing = collect(arguments.folder)
    if not runs:
        raise SystemExit(f"cpu_table: no command logs with cpu_s under {arguments.folder}")

    # One row a bench, longest first
    total = sum(sum(values) for values in runs.values())
    print("| Bench | Runs | CPU a run (s) | CPU in all (min) |")
    print("|---|---|---|---|")
    for bench, values in sorted(runs.items(), key=lambda item: -sum(item[1])):
        print(f"| {bench} | {len(values)} | {min(values):.0f} to {max(values):.0f} | {sum(values) / 60:.1f} |")
    print(f"| all benches | {sum(len(values) for values in runs.values())} | | {total / 60:.1f} |")
    for log in missing:
        print(f"cpu_table: no cpu_s in {log}", file=sys.stderr)
    if missing:
        sys.exit(1)


if __name__ == "__main__":
    main()
