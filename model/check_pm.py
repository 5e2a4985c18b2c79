#!/usr/bin/env python3
"""A finished model bench at tt 27 C: is its least phase margin over N = 8 to 16 at least 55 deg?

Reads the run that `signoff sim signoff/ringpll.toml model --corner tt --at temp=27 --out DIR`
wrote: the figure phase_margin_min_deg of the bench's own output (DIR/spec/model/tt_temp_27.0/
command.log), checked against the row's value in DIR/spec/values.csv where that file has it.
Exits 0 when the margin is at least the limit, 1 when it is under it (printing the figure), 2 when
the run has no such figure (printing why: a run that measured nothing never passes).

    python3 model/check_pm.py DIR              a finished run
    python3 model/check_pm.py --run DIR        run the bench into DIR first (its exit status is
                                               not the verdict: other rows of the run may miss)

With --run it serves as a fault's own test: the clean project passes it, a filter whose shunt
capacitor is C1/2 (tests/faults/filter_shunt_c1_half.patch) fails it with its figure.
"""
import argparse
import csv
import os
import re
import subprocess
import sys

LIMIT_DEG = 55.0
POINT = ("tt", "27")     # corner and temperature of the run read


def figure_from_log(run_dir):
    """phase_margin_min_deg from the bench's own output, and the notes it printed."""
    spec = os.path.join(run_dir, "spec", "model")
    if not os.path.isdir(spec):
        return None, [f"no folder {spec}"]
    logs = [os.path.join(spec, d, "command.log") for d in sorted(os.listdir(spec))
            if d.startswith(f"{POINT[0]}_temp_{POINT[1]}")]
    logs = [p for p in logs if os.path.isfile(p)]
    if not logs:
        return None, [f"no command.log of {POINT[0]} at {POINT[1]} C under {spec}"]
    with open(logs[0]) as f:
        text = f.read()
    notes = [line for line in text.splitlines()
             if line.startswith("note:") or line.startswith("model bench:")]
    m = re.search(r"^phase_margin_min_deg\s*=\s*([-+0-9.eE]+)\s*$", text, re.M)
    return (float(m.group(1)) if m else None), notes


def figure_from_values(run_dir):
    """The row phase_margin at tt 27 C from signoff's values.csv, None where it has none."""
    path = os.path.join(run_dir, "spec", "values.csv")
    if not os.path.isfile(path):
        return None
    with open(path) as f:
        for row in csv.DictReader(f):
            where = row.get("where", "")
            if row.get("row") == "phase_margin" and where.startswith(POINT[0]) and \
                    re.search(rf"temp={POINT[1]}(\.0)?\b", where):
                try:
                    return float(row["value"])
                except (KeyError, ValueError):
                    return None
    return None


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("dir", help="the run's folder (signoff sim ... --out DIR)")
    ap.add_argument("--run", action="store_true", help="run the model bench at tt 27 C first")
    ap.add_argument("--limit", type=float, default=LIMIT_DEG)
    args = ap.parse_args(argv)
    if args.run:
        cmd = ["signoff", "sim", "signoff/ringpll.toml", "model", "--corner", POINT[0],
               "--at", f"temp={POINT[1]}", "--out", args.dir]
        print("running: " + " ".join(cmd), flush=True)
        subprocess.run(cmd)
    pm, notes = figure_from_log(args.dir)
    if pm is None:
        print(f"check_pm: no phase_margin_min_deg in the model bench's run in {args.dir}: "
              "not checked")
        for line in notes:
            print(f"  {line}")
        return 2
    row = figure_from_values(args.dir)
    if row is not None and abs(row - pm) > 0.01:
        print(f"check_pm: the run's values.csv gives {row} deg, its log {pm} deg: not checked")
        return 2
    if pm >= args.limit:
        print(f"check_pm: phase margin {pm:.3f} deg at tt 27 C, at least {args.limit:g} deg: met")
        return 0
    print(f"check_pm: phase margin {pm:.3f} deg at tt 27 C, under {args.limit:g} deg")
    return 1


if __name__ == "__main__":
    sys.exit(main())
