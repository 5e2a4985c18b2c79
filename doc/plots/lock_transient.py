#!/usr/bin/env python3
"""Plot of the lock transient from a loop bench run: WELL, output frequency and phase error.

Usage: lock_transient.py RUN_FOLDER [OUT.png]
RUN_FOLDER is a loop bench run (it holds lock.csv, written by benches/loop.py); the plot's title
names it. Default output: doc/lock_tt.png.
"""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main():
    if len(sys.argv) < 2:
        sys.exit(__doc__)
    run = sys.argv[1]
    out = sys.argv[2] if len(sys.argv) > 2 else os.path.join(os.path.dirname(__file__), "..", "lock_tt.png")
    path = os.path.join(run, "lock.csv")
    with open(path) as f:
        head = f.readline().lstrip("# ").strip()
    d = np.genfromtxt(path, delimiter=",", skip_header=2)
    t, well, perr, fout = d[:, 0] * 1e6, d[:, 1], d[:, 2] * 1e12, d[:, 3] / 1e6
    fig, ax = plt.subplots(3, 1, figsize=(6.4, 6.0), sharex=True)
    ax[0].plot(t, well, lw=1)
    ax[0].set_ylabel("WELL (V)")
    ax[1].plot(t, fout, lw=1)
    ax[1].axhline(800, color="gray", lw=0.5, ls="--")
    ax[1].set_ylabel("f out (MHz)")
    ax[2].plot(t, perr, ".", ms=2)
    ax[2].set_ylabel("FB - REF (ps)")
    ax[2].set_ylim(-1000, 1000)
    ax[2].axhspan(-100, 100, color="green", alpha=0.15)
    ax[2].set_xlabel("time (us)")
    fig.suptitle(f"Lock transient: {head}\nrun: {os.path.normpath(run)}", fontsize=8)
    fig.tight_layout()
    fig.savefig(out, dpi=80)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
