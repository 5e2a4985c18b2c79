#!/usr/bin/env python3
"""Post script of the loop step decks: phase_error_max_ps from the run's steps.txt.

The deck writes `wrdata steps.txt v(ref) v(fb) v(well)` in its run folder ($SIGNOFF_DIR); this
prints the worst |REF edge - FB edge| over the last 40 reference cycles and the final WELL.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "lib"))
import edges  # noqa: E402

run = os.environ.get("SIGNOFF_DIR", ".")
vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
d = edges.read_wrdata(os.path.join(run, "steps.txt"), ["ref", "fb", "well"])
worst, err = edges.phase_error_max_ps(d["t"], d["ref"], d["fb"], vdd / 2, cycles=40)
print(f"phase_error_max_ps = {worst:.2f}")
print(f"phase_error_mean_ps = {float(np.mean(err)) * 1e12:.2f}")
print(f"well_end_v = {float(d['well'][-1]):.4f}")
