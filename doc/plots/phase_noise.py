#!/usr/bin/env python3
"""Plot of the closed-loop phase noise by source at 800 MHz, from the noise budget of a run.

Usage: phase_noise.py RUN_FOLDER [OUT.png]
         RUN_FOLDER holds noise_budget.json, written by the model bench's call of
         model/noise_budget.py write_json(); default output doc/phase_noise_800.png.
       phase_noise.py --case CASE.toml RUN_FOLDER [OUT.png]
         runs budget() on a hand-made case (e.g. tests/cases/noise_budget_hand.toml), writes
         RUN_FOLDER/noise_budget.json, then plots it; default output RUN_FOLDER/phase_noise_800.png.
Each source's L(f) (dBc/Hz, single sideband, L = S_phi / 2) and their sum; the legend gives each
source's jitter over the band, shaded. The title names the run folder the figures came from.
"""
import os
import sys
import tomllib

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "..", "model"))
import noise_budget as nb  # noqa: E402

NAMES = {"ring": "ring (ISF)", "pump": "pump and detector", "filter_r": "filter resistor",
         "vbn": "VBN", "vbp": "VBP", "vring": "VRING", "ref": "reference"}


def plot(doc, run, out):
    f = doc["f_grid_hz"]
    fig, ax = plt.subplots(figsize=(6.4, 4.2))
    order = sorted(doc["by_source"], key=lambda k: -doc["by_source"][k])
    for name in order:
        ax.semilogx(f, doc["l_dbc_hz"][name], lw=1,
                    label=f"{NAMES.get(name, name)}: {doc['by_source'][name]:.2f} ps")
    ax.semilogx(f, doc["l_total_dbc_hz"], "k", lw=1.6, label=f"sum: {doc['jitter_ps']:.2f} ps rms")
    lo, hi = doc["band_hz"]
    ax.axvspan(lo, hi, color="gray", alpha=0.08)
    top = float(np.max(doc["l_total_dbc_hz"]))
    ax.set_ylim(top - 90, top + 5)
    ax.set_xlim(f[0], f[-1])
    ax.set_xlabel("offset from the carrier (Hz)")
    ax.set_ylabel("L(f), closed loop (dBc/Hz)")
    ax.grid(True, which="major", lw=0.3)
    ax.legend(fontsize=7, loc="lower left")
    f0 = doc.get("f0_hz", 800e6)
    ax.set_title(f"Closed-loop phase noise by source at {f0 / 1e6:.0f} MHz; jitter over "
                 f"{lo / 1e3:g} kHz to {hi / 1e6:g} MHz (shaded)\nrun: {run}", fontsize=8)
    fig.tight_layout()
    fig.savefig(out, dpi=80, pil_kwargs={"optimize": True})
    print(f"wrote {out}")


def main():
    args = sys.argv[1:]
    if not args:
        sys.exit(__doc__)
    if args[0] == "--case":
        if len(args) < 3:
            sys.exit(__doc__)
        case_path, run = args[1], args[2]
        out = args[3] if len(args) > 3 else os.path.join(run, "phase_noise_800.png")
        with open(case_path, "rb") as fh:
            case = tomllib.load(fh)
        m, loop_h = nb.m_from_case(case)
        os.makedirs(run, exist_ok=True)
        nb.write_json(nb.budget(m, loop_h), os.path.join(run, "noise_budget.json"),
                      meta={"case": os.path.normpath(case_path)})
    else:
        run = args[0]
        out = args[1] if len(args) > 1 else os.path.join(HERE, "..", "phase_noise_800.png")
    doc = nb.read_json(os.path.join(run, "noise_budget.json"))
    label = os.path.normpath(run)
    if "case" in doc.get("meta", {}):
        label += f" (hand-made case {doc['meta']['case']})"
    plot(doc, label, out)


if __name__ == "__main__":
    main()
