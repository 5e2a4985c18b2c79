#!/usr/bin/env python3
"""The loop's least phase margin over N = 8 to 16 at tt 27 C, from the filter and pump measured in
transistors and the ring's side of the loop from a case file: is it at least 55 deg?

The filter's R, C1 and C2 and the pump's current at its codes come from the model bench's blocks
deck (model/bench.py, measure_blocks), run at tt 27 C on the netlists as they are now; for each
ratio the trim's pump code, |Kvco| at the lock point, the well's capacitance and the pole of the
well's path come from tests/cases/loop_tt27.json, which model/loop_case.py writes from a finished
model bench run at tt 27 C. The phase margin is model/loop.py's, as in the model bench: with the
case's own filter the figure is the model bench's to its printed digits.

    python3 model/check_pm.py --bench          the command bench filter_pm (signoff runs it in
                                               $SIGNOFF_DIR; prints phase_margin_min_deg)
    python3 model/check_pm.py --run DIR        run that bench at tt 27 C into DIR, then check it
    python3 model/check_pm.py DIR              check a finished run of it

Serves as the fault filter_shunt_c1_half's own test: the clean project passes it, a filter whose
shunt capacitor is C1/2 (tests/faults/filter_shunt_c1_half.patch) fails it with its figure. The
blocks deck takes about 10 CPU-s, where the whole model bench took 400 or more, twice (clean and
planted) in every sign-off run. Exits 0 when the margin is at least the limit, 1 when it is under
it (printing the figure), 2 when the run has no such figure (printing why: a run that measured
nothing never passes).
"""
import argparse
import json
import math
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
CASE = os.path.join(HERE, "..", "tests", "cases", "loop_tt27.json")
BENCH = "filter_pm"
LIMIT_DEG = 55.0
POINT = ("tt", "27")     # corner and temperature of the run read


def bench():
    """The command bench: the blocks deck at this corner, then the loop at each ratio of the case."""
    sys.path.insert(0, HERE)
    import bench as model_bench   # model/bench.py: its blocks deck and pump interpolation
    import loop                   # model/loop.py
    with open(CASE) as f:
        case = json.load(f)
    try:
        b = model_bench.measure_blocks(model_bench.signoff_point())
    except model_bench.BenchError as err:
        sys.exit(f"check_pm: {err}")
    print(f"r_filter_ohm = {b['r']:.1f}")
    print(f"c1_pf = {b['c1'] * 1e12:.2f}")
    print(f"c2_pf = {b['c2'] * 1e12:.3f}")
    poles = []
    if case["pole_mhz"] is not None:
        tau = 1 / (2 * math.pi * case["pole_mhz"] * 1e6)
        poles = model_bench.well_poles(case["pole_fraction"], tau)
    worst = None
    for n, r in sorted(case["ratios"].items(), key=lambda kv: int(kv[0])):
        n = int(n)
        icp = model_bench.icp_of_code(b, r["icp_code"])
        kvco = r["kappa_per_v"] * n * model_bench.F_REF
        lp = loop.Loop(icp=icp, kvco=kvco, r=b["r"], c1=b["c1"], c2=b["c2"], n=n,
                       cwell=case["cwell_pf"] * 1e-12, poles=tuple(poles))
        fc = loop.crossover(lp)
        pm = loop.phase_margin_deg(lp, fc)
        if not (math.isfinite(fc) and math.isfinite(pm)):
            sys.exit(f"check_pm: the loop at N = {n} has no finite crossover or phase margin")
        print(f"fc_n{n}_mhz = {fc / 1e6:.4f}")
        print(f"pm_n{n}_deg = {pm:.3f}")
        worst = pm if worst is None else min(worst, pm)
    print(f"phase_margin_min_deg = {worst:.3f}")
    print(f"case_phase_margin_min_deg = {case['phase_margin_min_deg']:.3f}")
    print(f"cpu_s = {model_bench.ngrun.cpu_s():.1f}")


def figure_from_log(run_dir):
    """phase_margin_min_deg from the bench's own output, and the notes it printed."""
    spec = os.path.join(run_dir, "spec", BENCH)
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
             if line.startswith("note:") or line.startswith("check_pm:") or
             line.startswith("model bench:")]
    m = re.search(r"^phase_margin_min_deg\s*=\s*([-+0-9.eE]+)\s*$", text, re.M)
    return (float(m.group(1)) if m else None), notes


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("dir", nargs="?", help="the run's folder (signoff sim ... --out DIR)")
    ap.add_argument("--run", action="store_true", help="run the bench at tt 27 C into DIR first")
    ap.add_argument("--bench", action="store_true", help="the command bench itself")
    ap.add_argument("--limit", type=float, default=LIMIT_DEG)
    args = ap.parse_args(argv)
    if args.bench:
        bench()
        return 0
    if not args.dir:
        ap.error("a run folder is needed")
    if args.run:
        cmd = ["signoff", "sim", "signoff/ringpll.toml", BENCH, "--corner", POINT[0],
               "--at", f"temp={POINT[1]}", "--out", args.dir]
        print("running: " + " ".join(cmd), flush=True)
        subprocess.run(cmd)
    pm, notes = figure_from_log(args.dir)
    if pm is None:
        print(f"check_pm: no phase_margin_min_deg in the {BENCH} run in {args.dir}: not checked")
        for line in notes:
            print(f"  {line}")
        return 2
    if pm >= args.limit:
        print(f"check_pm: phase margin {pm:.3f} deg at tt 27 C, at least {args.limit:g} deg: met")
        return 0
    print(f"check_pm: phase margin {pm:.3f} deg at tt 27 C, under {args.limit:g} deg")
    return 1


if __name__ == "__main__":
    sys.exit(main())
