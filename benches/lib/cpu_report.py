#!/usr/bin/env python3
"""CPU-minutes of each bench of a finished `signoff run`, from the cpu_s figure that every run prints
in its own log (decks through benches/lib/cpu_s.py into run.log, command benches from their own
rusage into command.log).

    cpu_report.py build/signoff/NAME [TOTAL_MINUTES]

With TOTAL_MINUTES (the configuration's whole CPU time, from the shell's `times`) the rest is
printed as well: extraction, DRC, LVS, faults and signoff itself. A run with no cpu_s figure (one
that stopped early) is named and left out of its bench's sum."""
import glob
import os
import re
import sys

FIGURE = re.compile(r"^\s*cpu_s\s*=\s*([0-9.]+)\s*$", re.M)


def run_cpu(log):
    with open(log, errors="replace") as f:
        found = FIGURE.findall(f.read())
    return float(found[-1]) if found else None


def main():
    top = sys.argv[1]
    total = float(sys.argv[2]) if len(sys.argv) > 2 else None
    name = os.path.basename(top.rstrip("/"))
    benches = {}
    missing = []
    for log in run_logs(top, "*"):
        bench = log.split(os.sep)[-3]
        seconds = run_cpu(log)
        if seconds is None:
            missing.append(os.path.relpath(log, top))
            continue
        runs, sum_s = benches.get(bench, (0, 0.0))
        benches[bench] = (runs + 1, sum_s + seconds)

    print(f"CPU-minutes of {name}, a bench each (its runs' cpu_s):")
    counted = 0.0
    for bench, (runs, sum_s) in sorted(benches.items(), key=lambda kv: -kv[1][1]):
        counted += sum_s / 60
        print(f"  {bench:14s} {sum_s / 60:7.1f}  ({runs} runs, at most "
              f"{max_run(top, bench) / 60:.1f} a run)")
    print(f"  {'benches':14s} {counted:7.1f}")
    if total is not None:
        print(f"  {'the rest':14s} {total - counted:7.1f}  (extraction, DRC, LVS, faults, signoff)")
        print(f"  {'configuration':14s} {total:7.1f}")
    for log in missing:
        print(f"  no cpu_s in {log}: not counted")


def run_logs(top, bench):
    """Each run's own log: run.log of a deck bench, command.log of a command bench (its folder holds
    one of them)."""
    logs = []
    for folder in sorted(glob.glob(os.path.join(top, "spec", bench, "*", ""))):
        for name in ("run.log", "command.log"):
            if os.path.isfile(os.path.join(folder, name)):
                logs.append(os.path.join(folder, name))
                break
    return logs


def max_run(top, bench):
    values = [run_cpu(log) or 0.0 for log in run_logs(top, bench)]
    return max(values, default=0.0)


if __name__ == "__main__":
    main()
