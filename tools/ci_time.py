#!/usr/bin/env python3
"""Processor time by bench of a signoff run, from the cpu_s that each run prints.

Reads every command.log and post.log under the folders given (signoff run
writes build/signoff/NAME) and prints the README's table. A run that printed
no cpu_s is counted and named on stderr, so the table says which benches it
leaves out.
"""
import re
import sys
from collections import defaultdict
from pathlib import Path

CPU = re.compile(r"^cpu_s = (\S+)$", re.M)


def collect(folders):
    found = defaultdict(lambda: [0, 0.0, 0])   # runs, seconds, runs without a figure
    for folder in folders:
        for run in sorted({log.parent for name in ("command.log", "run.log") for log in Path(folder).rglob(name)}):
            texts = [(run / name).read_text(errors="replace") for name in ("command.log", "post.log")
                     if (run / name).exists()]
            bench = run.parent.name
            group = "faults" if "fault" in str(run.relative_to(folder)) else "rows"
            entry = found[(group, bench)]
            entry[0] += 1
            seconds = [float(value) for text in texts for value in CPU.findall(text)]
            if seconds:
                entry[1] += sum(seconds)
            else:
                entry[2] += 1
                print(f"no cpu_s: {run}", file=sys.stderr)
    return found


def main():
    found = collect(sys.argv[1:])
    if not found:
        raise SystemExit("no runs found")
    print("| Bench | Runs | Processor minutes | Runs without a figure |")
    print("|---|---|---|---|")
    total = 0.0
    for (group, bench), (runs, seconds, missing) in sorted(found.items(), key=lambda item: -item[1][1]):
        total += seconds
        name = bench if group == "rows" else f"{bench} (faults)"
        print(f"| {name} | {runs} | {seconds / 60:.1f} | {missing} |")
    print(f"| all | {sum(v[0] for v in found.values())} | {total / 60:.1f} | {sum(v[2] for v in found.values())} |")


if __name__ == "__main__":
    main()
