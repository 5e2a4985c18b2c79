#!/usr/bin/env python3
"""Tuning curves of the ring: frequency against WELL, one curve per band (six band bits: bands 0..63).

Reads the `f_bK_wJ_mhz = number` lines of a ring-bench log and writes doc/tuning_tt.png.

    python3 doc/plots/tuning_curves.py [LOG] [-o PNG]

LOG defaults to build/signoff/ringpll.sim.ring/spec/ring/tt_temp_27/run.log. The well voltage of point J
is the bench's: VRING - 0.20, -0.11, -0.06 (the middle preset), -0.015 and +0.15 V with VRING = 1.40 V.
Each band's points are sorted by well voltage before they are drawn.
"""
import argparse
import re
import sys
from pathlib import Path

WELL_V = [1.20, 1.29, 1.34, 1.385, 1.55]
DEFAULT_LOG = "build/signoff/ringpll.sim.ring/spec/ring/tt_temp_27/run.log"


def read_points(text):
    """{band: {point: f_mhz}} from the log's f_bK_wJ_mhz lines."""
    bands = {}
    for m in re.finditer(r"^f_b(\d+)_w(\d+)_mhz\s*=\s*([-+0-9.eE]+)\s*$", text, re.M):
        bands.setdefault(int(m.group(1)), {})[int(m.group(2))] = float(m.group(3))
    return bands


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("log", nargs="?", default=DEFAULT_LOG)
    ap.add_argument("-o", "--out", default="doc/tuning_tt.png")
    args = ap.parse_args()
    log = Path(args.log)
    if not log.is_file():
        sys.exit(f"no log at {log}")
    bands = read_points(log.read_text(errors="replace"))
    if not bands:
        sys.exit(f"{log} has no f_bK_wJ_mhz lines")
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(5.2, 3.6), dpi=90)
    cmap = plt.get_cmap("viridis")
    nb = max(bands) + 1
    for b in sorted(bands):
        pts = sorted(bands[b].items())
        ax.plot([WELL_V[j] for j, _ in pts], [f for _, f in pts], color=cmap(b / max(nb - 1, 1)),
                lw=0.9, marker=".", ms=3)
    ax.axhspan(400, 800, color="0.9", zorder=0)
    ax.set_xlabel("WELL (V)")
    ax.set_ylabel("frequency (MHz)")
    # name the run: the log's folder below spec/ (bench/corner[/point]) or the file's path
    parts = log.resolve().parts
    run = "/".join(parts[parts.index("spec") + 1:-1]) if "spec" in parts else str(log)
    ax.set_title(f"ring tuning curves, bands 0..{nb - 1}: {run}", fontsize=8)
    sm = plt.cm.ScalarMappable(cmap=cmap, norm=plt.Normalize(0, nb - 1))
    fig.colorbar(sm, ax=ax, label="band code")
    ax.grid(alpha=0.3)
    fig.tight_layout()
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(args.out)
    print(f"wrote {args.out} from {log} ({len(bands)} bands)")


if __name__ == "__main__":
    main()
