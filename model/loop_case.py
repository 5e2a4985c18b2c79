#!/usr/bin/env python3
"""Writes tests/cases/loop_tt27.json, the ring's side of the loop at tt 27 C, from a finished run
of the model bench (its command.log): for each ratio N the trim's pump code and |Kvco|/(N fref) at
the lock point, the well's capacitance and the pole of the well's path.

    python3 model/loop_case.py build/signoff/RUN/spec/model/tt_temp_27.0/command.log

model/check_pm.py --bench reads the file, beside the filter and pump that it measures itself, so
that a fault in the filter shows in the phase margin without a run of the whole model bench. The
file is generated: run this again when the ring, the trim or the model bench changes, and name the
run in the commit."""
import json
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
OUT = os.path.join(HERE, "..", "tests", "cases", "loop_tt27.json")
RATIOS = (8, 10, 12, 14, 16)


def main():
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    log = sys.argv[1]
    with open(log) as f:
        figures = dict(re.findall(r"^(\w+) = ([-+0-9.eE]+)$", f.read(), re.M))

    def need(name):
        if name not in figures:
            sys.exit(f"loop_case: {log} has no {name}")
        return float(figures[name])

    case = {
        "generated_by": "model/loop_case.py",
        "source": os.path.relpath(log),
        "point": "tt 27 C",
        "cwell_pf": need("cwell_pf"),
        "pole_mhz": need("well_pole_mhz") if int(need("well_pole_fits")) else None,
        "pole_fraction": need("well_pole_fraction") if int(need("well_pole_fits")) else 0.0,
        "ratios": {str(n): {"icp_code": int(need(f"icp_code_n{n}")),
                            "kappa_per_v": need(f"kappa_n{n}_per_v"),
                            "pm_deg": need(f"pm_n{n}_deg")} for n in RATIOS},
        "phase_margin_min_deg": need("phase_margin_min_deg"),
    }
    with open(OUT, "w") as f:
        json.dump(case, f, indent=1)
        f.write("\n")
    print(f"wrote {os.path.relpath(OUT)} from {log}")


if __name__ == "__main__":
    main()
