#!/usr/bin/env python3
"""Time and transient points of each bench's runs in a signoff output folder.

A run's time is from its command file to the last write of its log. Each ngspice run is one
thread that keeps its core busy, so on a machine with a core for every run this stands for its
CPU time; with fewer cores it overstates it.
"""

import re
import sys
from pathlib import Path

POINTS = re.compile(r"^transient time points: (\d+)", re.M)


def runs(folder):
    # decks log to run.log, the project's own commands (the offset search) to command.log
    commands = list(Path(folder).glob("**/run.log.cmd")) + list(Path(folder).glob("**/command.log.cmd"))
    for command in sorted(commands):
        log = command.with_name(command.name[:-len(".cmd")])
        if not log.exists():
            continue
        text = log.read_text(errors="replace")
        points = [int(value) for value in POINTS.findall(text)]
        bench = command.parent.parent.name
        yield bench, log.stat().st_mtime - command.stat().st_mtime, points


def main():
    if len(sys.argv) < 2:
        sys.exit("usage: run_times.py SIGNOFF_OUTPUT_FOLDER ...")
    table = {}
    for folder in sys.argv[1:]:
        if not Path(folder).is_dir():
            sys.exit(f"no folder {folder}")
        for bench, seconds, points in runs(folder):
            entry = table.setdefault(bench, [0, 0.0, 0, 0])
            entry[0] += 1
            entry[1] += seconds
            entry[2] += sum(points)
            entry[3] = max([entry[3]] + points)
    if not table:
        sys.exit("no runs found")
    print("| Bench | Runs | Minutes | Time points, all runs | Most in one run |")
    print("|---|---|---|---|---|")
    total = 0.0
    for bench, (count, seconds, points, most) in sorted(table.items(), key=lambda item: -item[1][1]):
        total += seconds
        print(f"| {bench} | {count} | {seconds / 60:.1f} | {points or '-'} | {most or '-'} |")
    print(f"| all | {sum(entry[0] for entry in table.values())} | {total / 60:.1f} | | |")


if __name__ == "__main__":
    main()
