#!/usr/bin/env python3
"""Filter design from the measured oscillator gain: R, C1 (C2 = C1/20) and the trim's target.

The gain trim keeps G = Icp |Kvco| / N constant (architecture, section 4; DR7), and the pump's unit
current comes from VREF across a copy of R, so Icp R holds over the corners (DR5). The loop then
depends on G R (the crossover), on R C1 (the zero, which moves with the resistor and MIM corners),
on C2/C1 = 1/20, on the well's own capacitance (DR4), on the Tref/2 sampling delay and on the well
path's poles (replica bias, swing loop). With |Kvco| = kappa f and f = N fref, |Kvco|/N = kappa
fref, so the pump current the trim asks for, Icp = G / (kappa fref), does not depend on N.

The design:
  1. fc from the bandwidth target (bandwidth about 1.48 fc);
  2. R from the pump's code range: the largest kappa's code no lower than code_min (quantisation),
     the smallest kappa's code, with the gain's tolerance on top, no higher than code_max;
  3. for each ratio x = fc/fz, C1 = x / (2 pi R fc), and G such that the nominal bandwidth is the
     target; the phase margin, bandwidth and phase-step settling at the ends of the R and C corners
     and of the gain's tolerance (trim and Icp R tracking);
  4. the lowest x (highest fz: the shortest slow tail, tau about R C1) whose worst margin is at
     least pm_min + guard; C1 rounded to whole groups of 20 MIM units, so C2 = C1/20 by count.

  python3 model/filter_design.py --kappa 0.45 0.57 0.9 --cwell 1.0e-12 --pole 100e6:1
"""
import argparse
import itertools
import math
import os
import sys
from dataclasses import replace

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loop  # noqa: E402

MIM_UNIT = 1.269e-12    # one cap_mim_m3_1 of 25 x 25 um (xschem/loop_filter.sch)


def corner_loops(nominal, r_tol, c_tol, gain_lo, gain_hi):
    """The loop at each end of R, C and the gain: R and C scale the filter, and the pump's current
    scales as 1/R (its unit current is VREF over a copy of R), times the gain's tolerance."""
    out = []
    for rf, cf, gf in itertools.product((1 - r_tol, 1 + r_tol), (1 - c_tol, 1 + c_tol),
                                        (gain_lo, gain_hi)):
        out.append(((rf, cf, gf), replace(nominal, r=nominal.r * rf, c1=nominal.c1 * cf,
                                          c2=nominal.c2 * cf, icp=nominal.icp * gf / rf)))
    return out


def loop_for(g, r, c1, args, n=16, kappa=1.0):
    """A loop of gain G = Icp |Kvco| / N, written at ratio n and kappa (only G matters)."""
    kvco = kappa * n * args.fref
    return loop.Loop(icp=g * n / kvco, kvco=kvco, r=r, c1=c1, c2=c1 / 20, n=n, cwell=args.cwell,
                     delay=0.5 / args.fref, poles=tuple(args.pole))


def gain_for_bandwidth(r, c1, args):
    """G that gives the nominal loop the target bandwidth (bisection on a log scale)."""
    fc0 = args.bw / 1.48
    g0 = 2 * math.pi * fc0 / r

    def bw_minus(g):
        return loop.bandwidth_3db(loop_for(g, r, c1, args)) - args.bw

    lo, hi = g0 / 4, g0 * 4
    for _ in range(60):
        mid = math.sqrt(lo * hi)
        if bw_minus(mid) > 0:
            hi = mid
        else:
            lo = mid
    return math.sqrt(lo * hi)


def evaluate(x, r, args, steps=True, c1=None):
    """The design at ratio x = fc/fz (or at a given C1): G for the target bandwidth and the figures
    at the nominal point and at the corner ends; the phase-step settling only where steps."""
    if c1 is None:
        fc = args.bw / 1.48
        c1 = x / (2 * math.pi * r * fc)
        for _ in range(3):
            g = gain_for_bandwidth(r, c1, args)
            fc = loop.crossover(loop_for(g, r, c1, args))
            c1 = x / (2 * math.pi * r * fc)
    g = gain_for_bandwidth(r, c1, args)
    nominal = loop_for(g, r, c1, args)
    rows = [("nominal", nominal)] + [(f"R x{rf:.3f} C x{cf:.3f} gain x{gf:.3f}", lp)
                                     for (rf, cf, gf), lp in corner_loops(
                                         nominal, args.r_tol, args.c_tol,
                                         args.gain_lo, args.gain_hi)]
    figs = []
    for name, lp in rows:
        fcx = loop.crossover(lp)
        fig = {"name": name, "fc": fcx, "fz": lp.fz, "pm": loop.phase_margin_deg(lp, fcx),
               "tau": lp.r * lp.c1}
        if steps:
            fig["bw"] = loop.bandwidth_3db(lp)
            t, e = loop.step_response(lp)
            m = loop.step_metrics(t, e)
            # 1 %-settling: the slow tail's share
            out = [k for k in range(len(e)) if abs(e[k]) >= 0.01]
            fig["ts1"] = t[out[-1] + 1] if out and out[-1] + 1 < len(t) else float("nan")
            fig["peak"], fig["ts10"] = m["peak"], m["t_settle"]
        figs.append(fig)
    return {"x": nominal.fz and loop.crossover(nominal) / nominal.fz, "c1": c1, "g": g,
            "figs": figs}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--kappa", type=float, nargs=3, metavar=("MIN", "NOM", "MAX"), required=True,
                    help="|Kvco|/f at the lock point, per volt: least, typical, greatest over "
                         "corners, temperatures and bands")
    ap.add_argument("--cwell", type=float, default=1.0e-12,
                    help="the well's own capacitance, F (the largest measured)")
    ap.add_argument("--pole", type=lambda s: tuple(map(float, s.split(":"))), action="append",
                    default=[], metavar="F:A",
                    help="a pole in the well's path, Hz, and the fraction of the gain it carries")
    ap.add_argument("--fref", type=float, default=50e6)
    ap.add_argument("--bw", type=float, default=2.0e6, help="nominal closed-loop bandwidth, Hz")
    ap.add_argument("--pm-min", type=float, default=55.0)
    ap.add_argument("--guard", type=float, default=1.0, help="degrees kept above pm-min")
    ap.add_argument("--mim-unit", type=float, default=MIM_UNIT, help="one MIM unit, F")
    ap.add_argument("--r-tol", type=float, default=0.20)
    ap.add_argument("--c-tol", type=float, default=0.115)
    ap.add_argument("--gain-lo", type=float, default=0.9 * 0.95,
                    help="least gain over the target: trim -10 %%, Icp R -5 %%")
    ap.add_argument("--gain-hi", type=float, default=1.1 * 1.05)
    ap.add_argument("--icp-lsb", type=float, default=2e-6, help="pump current a code step at tt, A")
    ap.add_argument("--code-min", type=int, default=16)
    ap.add_argument("--code-max", type=int, default=63)
    ap.add_argument("--r", type=float, default=None, help="take this R instead of choosing it")
    args = ap.parse_args(argv)
    kmin, knom, kmax = args.kappa

    # 2. R from the code range: code = G / (kappa fref lsb) and G ~ 2 pi fc / R
    fc = args.bw / 1.48
    if args.r is None:
        r_lo = 2 * math.pi * fc * args.gain_hi / (args.code_max * kmin * args.fref * args.icp_lsb)
        r_hi = 2 * math.pi * fc / (args.code_min * kmax * args.fref * args.icp_lsb)
        if r_lo > r_hi:
            print(f"note: kappa spans {kmax / kmin:.2f}x, more than codes {args.code_min} to "
                  f"{args.code_max} hold with the gain's tolerance; R at the lower bound")
        # the lowest R (the least resistor noise, DR3) that keeps the smallest kappa in range
        r = 10 * round(r_lo / 10 + 0.5)
    else:
        r = args.r

    # 3. and 4. the ratio x = fc/fz, on the exact C1; then C1 rounded to whole groups of 20 units
    table = [evaluate(0.25 * k, r, args, steps=False) for k in range(10, 33)]
    good = [d for d in table if min(f["pm"] for f in d["figs"]) >= args.pm_min + args.guard]
    if good:
        pick = good[0]
    else:
        pick = max(table, key=lambda d: min(f["pm"] for f in d["figs"]))
        print(f"note: no ratio fc/fz keeps {args.pm_min + args.guard:.1f} deg at every corner "
              "end; the best one is taken")
    print("ratio scan: fc/fz (nominal), worst phase margin over the corner ends (deg)")
    for d in table:
        print(f"  {d['x']:5.2f}  {min(f['pm'] for f in d['figs']):6.2f}")
    units = max(20, 20 * round(pick["c1"] / args.mim_unit / 20))
    d = evaluate(None, r, args, steps=True, c1=units * args.mim_unit)
    g = d["g"]
    print()
    print("design")
    print(f"  R                = {r:.0f} ohm")
    print(f"  C1               = {d['c1'] * 1e12:.1f} pF ({units} MIM units of "
          f"{args.mim_unit * 1e12:.3f} pF; exact {pick['c1'] * 1e12:.1f} pF)")
    print(f"  C2               = {d['c1'] / 20 * 1e12:.2f} pF ({units // 20} units), C1/20")
    print(f"  fc/fz            = {d['x']:.2f} (nominal)")
    print(f"  G = Icp|Kvco|/N  = {g:.4g} A Hz/V")
    for k in (kmin, knom, kmax):
        icp = g / (k * args.fref)
        print(f"  kappa {k:5.3f}/V: Icp = {icp * 1e6:6.1f} uA, code {icp / args.icp_lsb:5.1f}, "
              f"Icp R = {icp * r:.4f} V")
    print(f"  Cwell {args.cwell * 1e12:.2f} pF; poles in the well's path: "
          f"{', '.join(f'{f / 1e6:.1f} MHz x {a:.2f}' for f, a in args.pole) or 'none'}; "
          f"delay {0.5 / args.fref * 1e9:.1f} ns")
    print()
    print("at the corner ends: fc (MHz), fz (kHz), PM (deg), bandwidth (MHz), overshoot (% of step), "
          "10 %- and 1 %-settling (us), R C1 (us)")
    for f in d["figs"]:
        print(f"  {f['name']:32s} {f['fc'] / 1e6:6.3f} {f['fz'] / 1e3:7.1f} {f['pm']:6.2f}"
              f" {f['bw'] / 1e6:6.3f} {f['peak'] * 100:6.1f} {f['ts10'] * 1e6:6.3f}"
              f" {f['ts1'] * 1e6:6.3f} {f['tau'] * 1e6:6.3f}")
    pm = min(f["pm"] for f in d["figs"])
    bws = [f["bw"] for f in d["figs"]]
    # DR4: drawn C2 at least 10 times the well's own capacitance
    c2 = d["c1"] / 20
    print()
    if c2 >= 10 * args.cwell:
        print(f"DR4: C2 {c2 * 1e12:.2f} pF >= 10 Cwell ({10 * args.cwell * 1e12:.2f} pF): met")
    else:
        fc_nom = d["figs"][0]["fc"]
        r_dr4 = d["x"] / (2 * math.pi * fc_nom * 200 * args.cwell)
        lsb = g * args.gain_hi / (kmin * args.fref * args.code_max)
        g_dr4 = g * r / r_dr4
        lsb_dr4 = g_dr4 * args.gain_hi / (kmin * args.fref * args.code_max)
        print(f"DR4: C2 {c2 * 1e12:.2f} pF < 10 Cwell ({10 * args.cwell * 1e12:.2f} pF): NOT met."
              f" At this fc/fz it needs R <= {r_dr4:.0f} ohm (C1 >= "
              f"{200 * args.cwell * 1e12:.0f} pF), and then a pump step of at least "
              f"{lsb_dr4 * 1e6:.2f} uA (now {lsb * 1e6:.2f} uA would do) for code "
              f"{args.code_max} to reach kappa {kmin}")
    print(f"worst phase margin = {pm:.2f} deg (at least {args.pm_min})")
    print(f"bandwidth from {min(bws) / 1e6:.3f} to {max(bws) / 1e6:.3f} MHz (1 to 4)")
    return 0 if pm >= args.pm_min and min(bws) >= 1e6 and max(bws) <= 4e6 else 1


if __name__ == "__main__":
    sys.exit(main())
