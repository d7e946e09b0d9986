#!/usr/bin/env python3
# ==============================================================================
# cpu_by_bench.py  CPU time of each bench of a running sign-off
# ==============================================================================
# python3 scripts/cpu_by_bench.py build/signoff/posy_ladder --out cpu.csv
#
# Polls /proc twice a second and charges each process's user and system time
# to the bench whose run folder is its working folder. It stops when the file
# named by --stop appears, then writes one line a bench. A process that lives
# less than one poll is missed, so the figures are a lower bound.

import argparse
import os
import time
from pathlib import Path

TICK = os.sysconf("SC_CLK_TCK")


def bench_of(relative):
    parts = relative.parts
    if len(parts) >= 2 and parts[0] == "spec":
        return parts[1]
    if len(parts) >= 2 and parts[0] == "faults":
        return f"fault {parts[1]}"
    return "other"


def sample(root, seen):
    for entry in os.scandir("/proc"):
        if not entry.name.isdigit():
            continue
        try:
            cwd = Path(os.readlink(f"/proc/{entry.name}/cwd"))
            fields = Path(f"/proc/{entry.name}/stat").read_text().rsplit(")", 1)[1].split()
        except OSError:
            continue
        if not cwd.is_relative_to(root):
            continue
        # fields[0] is the state (stat field 3): utime, stime and starttime
        # are stat fields 14, 15 and 22
        key = (entry.name, fields[19])
        seconds = (int(fields[11]) + int(fields[12])) / TICK
        seen[key] = (bench_of(cwd.relative_to(root)), max(seconds, seen.get(key, ("", 0))[1]))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("root")
    parser.add_argument("--out", required=True)
    parser.add_argument("--stop", required=True)
    arguments = parser.parse_args()
    root = Path(arguments.root).resolve()
    seen = {}
    while not Path(arguments.stop).exists():
        sample(root, seen)
        time.sleep(0.5)
    totals = {}
    for bench, seconds in seen.values():
        totals[bench] = totals.get(bench, 0) + seconds
    with open(arguments.out, "w") as handle:
        handle.write("bench,cpu_s\n")
        for bench in sorted(totals):
            handle.write(f"{bench},{totals[bench]:.1f}\n")


if __name__ == "__main__":
    main()
