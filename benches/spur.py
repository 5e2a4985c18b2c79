#!/usr/bin/env python3
"""Command bench `spur`: the reference spur at 800 MHz (N = 16, 50 MHz reference) from the
detector, pump and filter in transistors, with the ring's gain measured at this corner.

Run by signoff once for each corner and temperature, in $SIGNOFF_DIR, with $SIGNOFF_HEADER
(models, corner, temperature, {vdd} {vref} {iref}) and $SIGNOFF_NETLIST (the leaf cells). Benches
share no results, so this one measures what it needs itself:

  1. band: the regulator and oscillator (spice/vco.spice) with WELL held at the middle preset tap;
     the band nearest 800 MHz there. The ring's swing loop settles with an overshoot (+3.6 % at
     10 ns, -1 % at 30 ns) and then rings slowly (+-0.2 %, about 50 ns a period, settled by about
     200 ns), so a settled frequency is the mean over SETTLED_PERIODS (50 ns) from T_SETTLE_VCO.
     BAND_SEED holds, by corner and temperature, the band of an earlier run and its neighbour
     across 800 MHz. The band is run long; the neighbour only over the first CHECK_PERIODS of
     those periods, its settled frequency taken as that times the band's own ratio of the two
     windows. The seed stands where that lies across 800 MHz and farther from it by more than
     E_CHECK. Otherwise (a note), long runs settle the choice from the band: its neighbour
     towards 800 MHz, then the band where the line through the two nearest settled points
     crosses 800 MHz, until a band under and the band over 800 MHz are both settled, and the
     nearer of them. At a point with no seed (a note) the sequencer's binary search on short
     trials, each trial's early frequency divided by TRIAL_RATIO, gives the first band of that
     search. The top band is run long only where the search reaches it;
  2. gain and lock point: that band settled at the middle preset and at a second point towards
     the lock point, 30 mV or more so that it lies beyond the lock point for any |Kvco|/f over
     KAPPA_MIN; the lock point is where the line through them gives 800 MHz, and where that lies
     more than 10 mV outside the pair, a third run 30 mV beyond it pairs with the nearer point.
     Every point lies inside the well span; a lock point outside it is no lock at this corner, and
     the bench exits with that reason (no spur figure).
     The well's capacitance at the lock point comes from an AC run of the same circuit at its
     balanced operating point (the ring bench's method);
  3. pump current: icp = round(2 pi N fc / (|Kvco| ICPR_CODE)), the pump's Icp R being ICPR_CODE
     a code at every corner; fc and ICPR_CODE are read from the loop bench (benches/loop.py), so
     that the two benches use the same loop design;
  4. balance: detector, pump and filter in transistors (with the input buffers of REF and FB and
     the lock window, as in spice/pll_analog.spice), VRING an ideal source at the regulator's
     measured output, WELL held at the lock point, FB an ideal 50 MHz clock (50 ps edges, as REF)
     at -10 and +10 ps from REF, one cycle each after a warm-up cycle; the net charge into WELL in
     each, and the offset where the line through them is zero (again through two offsets 5 ps
     either side of it where it lies outside the pair): the static phase offset, the FB edge
     position that balances the pump's static charge, where a locked loop settles;
  5. ripple: the same circuit with WELL released (WELL and C1TOP start at the lock point, the
     well's measured capacitance on WELL, to VRING), FB at the balancing offset: the locked steady
     state. Of RIPPLE_CYCLES reference cycles the last two are read; the drift that the first
     cycles' transient and any residual charge leave is removed (a straight line through the two
     cycles' means) and the last cycle's Fourier series gives the ripple's amplitude A_k at
     k x fref (on the transient's own time points);
  6. spur: each harmonic of the ripple is a sinusoidal FM of the oscillator, narrow-band since
     its peak phase deviation |Kvco| A_k / (k fref) is far below 1 rad, so its sidebands at
     +-k fref sit at 20 log10(|Kvco| A_k / (2 k fref)) dBc (beta_max_rad prints the largest
     deviation). spur_dbc is the worst of k = 1..5 (the first is the reference spur proper, and
     is the largest in every run so far). The ripple here does not include VRING's own ripple
     (ideal rail), nor the ring's response to it.

Signs, as in the cp bench: offsets are t(FB edge) - t(REF edge); positive means REF leads, so
UP is the longer pulse and the pump sinks charge from WELL (Kvco < 0).

Prints figures as `name = number`; exits non-zero if a simulation or a measurement fails.
"""
import ast
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "lib"))
import ngrun  # noqa: E402
from detector import FREF, T_EDGE, Bench, balance, pump_deck, read_columns  # noqa: E402

ROOT = os.getcwd()
NBITS = 6              # band bits B0..B(NBITS-1) of spice/vco.spice: the one line to change
N = 16                 # ratio: 800 MHz from 50 MHz (FREF and T_EDGE: benches/lib/detector.py)
F_TARGET = N * FREF
GAIN_STEP = 0.03       # WELL held this far either side of a point to measure the gain, V
T_SETTLE_VCO = 60e-9   # oscillator runs: the swing loop's start-up (+3.6 % at 10 ns, -1 % at 30 ns)
                       # is over; a slower ringing of +-0.2 % is averaged by SETTLED_PERIODS
SETTLED_PERIODS = 40   # periods read after T_SETTLE_VCO: 50 ns, about one period of the swing
                       # loop's slow ringing (the ring's common mode, +-0.2 % in frequency, tt)
SPAN_BOTTOM = 0.20     # the well span: VRING - SPAN_BOTTOM .. VRING + SPAN_TOP (specification)
SPAN_TOP = 0.15
KAPPA_MIN = 0.3        # least |Kvco|/f expected (ring status, STAGE A: 0.37 to 0.75 per volt):
                       # sets the second gain point beyond the lock point
F_SLOWEST = 0.7 * F_TARGET   # run length: SETTLED_PERIODS after T_SETTLE_VCO of a band this slow
T_TRIAL = 10e-9        # short trial of the band search: the 3rd to the 6th rising crossing
TRIAL_RATIO = 0.971    # a trial's early frequency over the settled one near 800 MHz: 0.970 to 0.972
                       # at bands 35 to 38, 0.988 at band 63 (tt 27 C, build/signoff/base_spur_tt)
BAL_OFFSETS_PS = [-10, 10]   # FB offsets of the balance run, ps, one cycle each after the warm-up
RIPPLE_CYCLES = 6      # reference cycles of the ripple run, the last two read: A_1 within 0.1 dB
                       # of a 10-cycle run (tt 27 C, 2026-12-21)
HARMONICS = 5
# the band nearest 800 MHz at the middle preset and its neighbour across 800 MHz, by corner and
# temperature: the settled runs of the loads at L = 0.38 (signoff sim of d3cbb44, its
# spur/*/bandNN_long.log). A seed only, checked at run time (choose_band)
BAND_SEED = {("tt", -40): (38, 37), ("tt", 27): (37, 36), ("tt", 125): (38, 37),
             ("ss", -40): (52, 51), ("ss", 27): (52, 53), ("ss", 125): (56, 57),
             ("ff", -40): (24, 25), ("ff", 27): (21, 20), ("ff", 125): (23, 22)}
CHECK_PERIODS = 10     # the seed's neighbour runs only to the end of this many settled periods
E_CHECK = 1e6          # its settled frequency, estimated from them with the seed band's ratio of
                       # the SETTLED_PERIODS to these, is taken within this, Hz: 0.09 MHz off its
                       # long run at worst over the nine points (ff 27 C, build/signoff/pn_*)


try:
    HEADER, NETLIST, RUNDIR, VDD, CORNER, TEMP = (ngrun.env(f"SIGNOFF_{k}") for k in
                                                  ("HEADER", "NETLIST", "DIR", "VDD", "CORNER", "TEMP"))
    VDD, TEMP = float(VDD), float(TEMP)
except ngrun.NgspiceError as e:
    sys.exit(f"spur: {e}")


def loop_design():
    """fc, the pump's Icp R a code and the middle preset's drop, as the loop bench holds them: one
    place for the loop's design, which this bench must follow. Numbers or plain arithmetic."""
    path = os.path.join(ROOT, "benches", "loop.py")
    want = {"FC", "ICPR_CODE", "PRESET_MID_DROP"}
    ops = {ast.Add: lambda x, y: x + y, ast.Sub: lambda x, y: x - y,
           ast.Mult: lambda x, y: x * y, ast.Div: lambda x, y: x / y}

    def value(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.BinOp) and type(node.op) in ops:
            return ops[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
            return -value(node.operand)
        raise ValueError(ast.dump(node))

    found = {}
    for node in ast.parse(open(path).read()).body:
        if isinstance(node, ast.Assign) and len(node.targets) == 1 \
                and isinstance(node.targets[0], ast.Name) and node.targets[0].id in want:
            found[node.targets[0].id] = value(node.value)
    if set(found) != want:
        sys.exit(f"spur: {path} does not define {sorted(want - set(found))}")
    return found


DESIGN = loop_design()
PRESET_MID_DROP = DESIGN["PRESET_MID_DROP"]

def run_ngspice(name, text, t_needed=None):
    """Write and run one deck (benches/lib/ngrun.py); return {figure: value}, names in lower case.
    Any measure may fail here (the band trials expect some, on a slow band): its figure is missing.
    With t_needed, a "Timestep too small" at or after t_needed is no error: the transient ran past
    every window read (ngspice 45 sometimes gives it on the detector-and-pump runs' very last
    point, 1.25e-23 s, and then reports the run aborted after the control section has run)."""
    try:
        _, figures = ngrun.run_deck(RUNDIR, name, text, may_fail=r"\S+", t_needed=t_needed)
    except ngrun.NgspiceError as e:
        sys.exit(f"spur: {e}")
    return {k.lower(): v for k, v in figures.items()}


# KLU in the detector and pump decks as well: at tt 27 C the same figures in 16 % (balance) and
# 4 % (ripple) less time; at ss -40 C the drift moved in its fourth digit, spur_dbc the same
BENCH = Bench("spur", HEADER, NETLIST, CORNER, RUNDIR, run_ngspice,
              "* KLU as the solver (same figures, less time)\n.options klu")


def bits(value, n):
    return [(value >> k) & 1 for k in range(n)]


def supplies():
    return """vdd vdd 0 {vdd}
vref vref 0 {vref}
* IREF: 10 uA into the IP's pin
iref vdd iref {iref}
"""


# ---- 1, 2: the oscillator at one band and well point ----

def settled_frequency(span, freq, periods, figure):
    """The frequency over the first `periods` whole periods after T_SETTLE_VCO, printed as figure."""
    return f"""let {span} = -1
meas tran {span} trig v(dif) val=0 rise=1 td={T_SETTLE_VCO:.4g} targ v(dif) val=0 rise={periods + 1} td={T_SETTLE_VCO:.4g}
if {span} > 0
  let {freq} = {periods}/{span}
  echo "{figure} = $&{freq}"
end
"""


def vco_deck(title, band, drop, long=False, ac=False, f_guess=F_SLOWEST, check=False):
    """Regulator and oscillator, WELL held at VRING - drop. Prints the early frequency of the
    ring's differential output (between its 3rd and 6th rising crossings, the short trial), and
    for a long run also the settled frequency (SETTLED_PERIODS periods after T_SETTLE_VCO) and
    VRING; a long or a check run prints the frequency over the first CHECK_PERIODS of those
    periods, where a check run stops; or (ac) the well's capacitance at the balanced operating
    point."""
    bsrc = "\n".join(f"vb{i} b{i} 0 {VDD * v}" for i, v in enumerate(bits(band, NBITS)))
    bnodes = " ".join(f"b{i}" for i in range(NBITS))
    t_step = 1 / F_TARGET / 50
    if ac:
        analysis = """ac lin 1 1e6 1e6
let cw = abs(imag(i(vwac)))/(2*pi*1e6)*1e12
echo "well_cap_pf = $&cw"
"""
    else:
        t_stop = T_SETTLE_VCO + (SETTLED_PERIODS + 1.5) / (0.95 * f_guess) if long else \
            T_SETTLE_VCO + (CHECK_PERIODS + 1.5) / (0.95 * f_guess) if check else T_TRIAL
        analysis = f"""tran {t_step:.4g} {t_stop:.4g} 0 {t_step:.4g}
let tper = -1
meas tran tper trig v(dif) val=0 rise=3 targ v(dif) val=0 rise=6
if tper > 0
  let fe = 3/tper
  echo "f_early_hz = $&fe"
end
"""
        if long:
            analysis += settled_frequency("tset", "fs", SETTLED_PERIODS, "f_settled_hz")
            analysis += f"""meas tran vring_avg avg v(vring) from={T_SETTLE_VCO:.4g} to={t_stop:.4g}
echo "vring_v = $&vring_avg"
"""
        if long or check:
            analysis += settled_frequency("tchk", "fc", CHECK_PERIODS, "f_check_hz")
    return f"""* spur bench, {title}: band {band}, WELL = VRING - {drop:.4f} V, corner {CORNER}
.include {HEADER}
.include {NETLIST}
* KLU as the solver, as in the ring bench (same figures, less time)
.options klu
.include {ROOT}/spice/vco.spice
{supplies()}
ven en 0 {{vdd}}
{bsrc}
xldo vdd 0 vref iref en vring nbias ldo
* WELL held at the point; vwac carries the AC test of the well's capacitance
bwell wsrc 0 v = v(vring) - {drop:.5f}
vwac well wsrc dc 0 ac 1
xvco vdd vdd vdd 0 vring vring vring well nbias en {bnodes} clk vco
cload clk 0 100f
* the ring's differential output, whose period is the frequency's
bdiff dif 0 v = v(xvco.outp) - v(xvco.outn)
* kick: start the ring away from its balanced point (xschem/ring.sch)
.ic v(xvco.xring.a1)=1.3 v(xvco.xring.a1n)=0.7
.control
set num_threads=1
option method=trap
{analysis}.endc
.end
"""


def settled(band, drop, tag, f_guess=F_SLOWEST):
    """A long run: the settled frequency, the early one and VRING. Its length is set from f_guess;
    a band slower than 0.95 f_guess is run again at the length for F_SLOWEST."""
    fig = run_ngspice(tag, vco_deck("settled frequency", band, drop, long=True, f_guess=f_guess))
    if "f_settled_hz" not in fig and f_guess > F_SLOWEST:
        fig = run_ngspice(tag, vco_deck("settled frequency", band, drop, long=True))
    if "f_settled_hz" not in fig or "vring_v" not in fig or "f_early_hz" not in fig:
        sys.exit(f"spur: {tag}: the oscillator gave no settled frequency (see {tag}.log)")
    return fig


def refine(guess, top, settled_f):
    """The band nearest F_TARGET on settled frequencies, from a guess; the top band is taken to be
    at or over F_TARGET until it is run. The second step runs the guess's neighbour towards
    F_TARGET, each later one the band where the line through the two bands run last (ln f
    against the band) crosses F_TARGET, kept inside the bracket, until a band under
    and the band above it are both settled; then the nearer of the two. settled_f(b) runs or
    recalls band b; settled_f.known() lists the bands run, in order."""
    b_hi, b_lo = top, None
    b = min(max(guess, 0), top)
    for _ in range(8):
        f = settled_f(b)
        if f >= F_TARGET:
            b_hi = min(b_hi, b)
        else:
            b_lo = b if b_lo is None else max(b_lo, b)
        if b_hi == 0 or (b_lo is not None and b_hi - b_lo <= 1):
            break
        lower = 0 if b_lo is None else b_lo + 1
        upper = b_hi - 1
        # the neighbour of the first band run, then the secant through the two bands run last,
        # kept in the bracket
        order = settled_f.known()
        if len(order) > 1:
            pa, pb = order[-1], order[-2]
            fa, fb = settled_f(pa), settled_f(pb)
        if len(order) == 1:
            nxt = b - 1 if f >= F_TARGET else b + 1
        elif fa > 0 and fb > 0 and fa != fb:
            nxt = round(pa + (math.log(F_TARGET) - math.log(fa)) * (pb - pa) / (math.log(fb) - math.log(fa)))
        else:
            nxt = (lower + upper) // 2
        nxt = min(max(nxt, lower), upper)
        if nxt in settled_f.known():
            nxt = (lower + upper) // 2
            if nxt in settled_f.known():
                break
        b = nxt
    if b_lo is not None and b_hi - b_lo == 1 and \
            F_TARGET - settled_f(b_lo) < settled_f(b_hi) - F_TARGET:
        return b_lo
    return b_hi


class Settled:
    """Settled frequencies of the bands at one well point, each run once."""

    def __init__(self, drop):
        self.drop, self.runs = drop, {}

    def __call__(self, band):
        if band not in self.runs:
            self.runs[band] = settled(band, self.drop, f"band{band}_long", 0.95 * F_TARGET)
        return self.runs[band]["f_settled_hz"]

    def known(self):
        return list(self.runs)


def choose_band(drop):
    """The band nearest 800 MHz with WELL at VRING - drop, on settled frequencies. Where BAND_SEED
    has this corner and temperature, its band runs long and its neighbour's check confirms it, or
    (a note) refine() goes on from it. Without a seed, a first guess from the sequencer's binary
    search on short trials, each trial's early frequency divided by TRIAL_RATIO, and refine()
    settles it on long runs. Returns (band, its long run, its early to
    settled ratio, the number of trials, the number of long runs)."""
    top = 2 ** NBITS - 1
    runs = Settled(drop)
    trials = {}

    def trial(band):
        if band not in trials:
            fig = run_ngspice(f"band{band}", vco_deck("band search", band, drop))
            trials[band] = fig.get("f_early_hz", 0.0) / TRIAL_RATIO
        return trials[band]

    seed = BAND_SEED.get((CORNER, TEMP))
    if seed is not None:
        # the seed band long, its neighbour across 800 MHz to the end of CHECK_PERIODS settled
        # periods: the neighbour's settled frequency is estimated with the seed band's ratio of
        # its 40 settled periods to its first CHECK_PERIODS, and must lie across 800 MHz and
        # farther from it by more than E_CHECK
        c, n = seed
        f_c = runs(c)
        fig = run_ngspice(f"band{n}_check", vco_deck("neighbour check", n, drop, check=True,
                                                     f_guess=0.95 * F_TARGET))
        f_n = fig.get("f_check_hz", math.nan) * f_c / runs.runs[c].get("f_check_hz", math.nan)
        if not math.isnan(f_n):     # no figure (the check's measure failed): not confirmed
            print(f"f_neighbour_est_mhz = {f_n / 1e6:.2f}")
        if f_c < F_TARGET and n == c + 1 and f_n - F_TARGET - E_CHECK > F_TARGET - f_c or \
                f_c >= F_TARGET and n == c - 1 and F_TARGET - f_n - E_CHECK > f_c - F_TARGET:
            fig = runs.runs[c]
            return c, fig, fig["f_early_hz"] / fig["f_settled_hz"], 0, 1
        lo = c
    else:
        print(f"note: no band seed for {CORNER} at {TEMP:g} C: the band search from short trials")
        lo, hi = 0, top
        while lo < hi:
            mid = (lo + hi) // 2
            if trial(mid) >= F_TARGET:
                hi = mid
            else:
                lo = mid + 1
    band = refine(lo, top, runs)
    if seed is not None:
        print(f"note: the check of band {c}'s neighbour {n} did not settle the band; long runs of "
              f"bands {', '.join(map(str, runs.known()))} chose band {band}"
              + ("" if band == c else " (BAND_SEED in benches/spur.py is out of date)"))
    fig = runs.runs[band]
    return band, fig, fig["f_early_hz"] / fig["f_settled_hz"], len(trials), len(runs.runs)


# ---- 4, 5: detector, pump and filter ----

def main():
    # 1. band at the middle preset
    band, fa, rho, n_trials, n_long = choose_band(PRESET_MID_DROP)
    # 2. gain and lock point: the band's settled run at the middle preset and a second point
    # towards the lock point; a higher well (smaller drop) runs slower
    d_a = PRESET_MID_DROP
    f_band_mid = fa["f_settled_hz"]
    # the second point 30 mV or more towards the lock point, beyond it for any kappa over KAPPA_MIN
    # (kept inside the well span, VRING + SPAN_TOP .. VRING - SPAN_BOTTOM)
    step = max(GAIN_STEP, 1.2 * abs(fa["f_settled_hz"] - F_TARGET) / (KAPPA_MIN * F_TARGET))
    d_b = max(d_a - step, -SPAN_TOP) if fa["f_settled_hz"] > F_TARGET else min(d_a + step, SPAN_BOTTOM)
    fb = settled(band, d_b, "gain_step", 0.9 * f_band_mid)
    (d_a, fa), (d_b, fb) = sorted([(d_a, fa), (d_b, fb)], key=lambda p: p[0])

    def line(fa, fb, d_a, d_b):
        kvco = (fa["f_settled_hz"] - fb["f_settled_hz"]) / (d_b - d_a)     # Hz per volt of WELL
        if kvco >= 0:
            sys.exit(f"spur: band {band} has Kvco {kvco:.3g} Hz/V, not negative")
        return kvco, d_a - (F_TARGET - fa["f_settled_hz"]) / kvco

    kvco, d_lock = line(fa, fb, d_a, d_b)
    gain_runs = 2
    if not -SPAN_TOP <= d_lock <= SPAN_BOTTOM:
        # no lock at 800 MHz inside the well span: the spur at 800 MHz does not exist here
        print(f"band = {band}")
        print(f"f_band_mid_mhz = {f_band_mid / 1e6:.2f}")
        print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")
        print(f"well_lock_drop_mv = {d_lock * 1e3:.2f}")
        sys.exit(f"spur: band {band} (the band search's choice) reaches 800 MHz only at WELL = VRING - "
                 f"{d_lock:.3f} V, outside the well span (VRING - {SPAN_BOTTOM} to VRING + {SPAN_TOP} V): "
                 f"no lock point at this corner")
    if not (d_a - 0.01 <= d_lock <= d_b + 0.01):
        # the lock point lies outside the pair: a third point 30 mV beyond it, with the nearer one
        d_c = min(d_lock + GAIN_STEP, SPAN_BOTTOM) if d_lock > d_b else max(d_lock - GAIN_STEP, -SPAN_TOP)
        fc = settled(band, d_c, "gain_third", 0.9 * f_band_mid)
        pts = sorted([(d_b, fb) if d_lock > d_b else (d_a, fa), (d_c, fc)], key=lambda p: p[0])
        (d_a, fa), (d_b, fb) = pts
        kvco, d_lock = line(fa, fb, d_a, d_b)
        gain_runs = 3
    vring = 0.5 * (fa["vring_v"] + fb["vring_v"])
    # the well's capacitance at the lock point (AC at the balanced operating point)
    cfig = run_ngspice("well_cap", vco_deck("well capacitance", band, d_lock, ac=True))
    if "well_cap_pf" not in cfig:
        sys.exit("spur: the well's capacitance was not measured (see well_cap.log)")
    cwell = cfig["well_cap_pf"]
    vlock = vring - d_lock
    print(f"band = {band}")
    print(f"f_band_mid_mhz = {f_band_mid / 1e6:.2f}")
    print(f"trial_ratio = {rho:.4f}")
    print(f"band_trials = {n_trials}")
    print(f"band_long_runs = {n_long}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")
    print(f"kappa_per_v = {abs(kvco) / F_TARGET:.4f}")
    print(f"gain_runs = {gain_runs}")
    print(f"vring_v = {vring:.5f}")
    print(f"well_lock_v = {vlock:.5f}")
    print(f"well_lock_drop_mv = {d_lock * 1e3:.2f}")
    print(f"well_cap_pf = {cwell:.4f}")

    # 3. the pump current that the loop would use
    icp = round(2 * math.pi * N * DESIGN["FC"] / (abs(kvco) * DESIGN["ICPR_CODE"]))
    icp = min(max(icp, 1), 63)
    print(f"icp_code = {icp}")
    print(f"icp_r_mv = {icp * DESIGN['ICPR_CODE'] * 1e3:.1f}")

    # 4. balance: charge per cycle against the FB offset, WELL held at the lock point. The charge
    # is close to linear in the offset (cp bench); the zero is found by the secant through two
    # offsets, and again through two offsets 5 ps either side of it if it lay outside the first pair.
    offs = list(BAL_OFFSETS_PS)
    q, bfig = balance(BENCH, icp, vring, vlock, offs, "balance")
    for o, qq in zip(offs, q):
        tag = f"m{-o}" if o < 0 else f"p{o}"
        print(f"q_{tag}ps_fc = {qq * 1e15:.4f}")
    if q[1] == q[0]:
        sys.exit("spur: the pump's charge does not change with the offset")
    t_bal = offs[0] - q[0] * (offs[1] - offs[0]) / (q[1] - q[0])
    slope = (q[1] - q[0]) / ((offs[1] - offs[0]) * 1e-12)
    q0 = q[0] - slope * offs[0] * 1e-12
    if not offs[0] <= t_bal <= offs[1]:
        offs = [round(t_bal - 5, 2), round(t_bal + 5, 2)]
        q, _ = balance(BENCH, icp, vring, vlock, offs, "balance_near")
        if q[1] == q[0]:
            sys.exit("spur: the pump's charge does not change with the offset")
        t_bal = offs[0] - q[0] * (offs[1] - offs[0]) / (q[1] - q[0])
        if abs(t_bal - sum(offs) / 2) > 20:
            sys.exit(f"spur: the balancing offset did not converge ({t_bal:.1f} ps)")
    if slope >= 0:
        sys.exit("spur: a later FB edge should take charge from WELL (Kvco < 0)")
    print(f"r_filter_ohm = {bfig['r_filter_ohm']:.1f}")
    print(f"c1_pf = {bfig['c1_pf']:.2f}")
    print(f"c2_pf = {bfig['c2_pf']:.3f}")
    print(f"static_charge_fc = {q0 * 1e15:.4f}")
    print(f"detector_gain_ua = {-slope * 1e6:.2f}")
    print(f"static_phase_offset_ps = {t_bal:.3f}")

    # 5. ripple: WELL released at the lock point, FB at the balancing offset
    fig = run_ngspice("ripple", pump_deck(BENCH, "ripple", icp, vring, vlock, [t_bal] * RIPPLE_CYCLES,
                                          False, cwell), T_EDGE + RIPPLE_CYCLES / FREF - 3e-9)
    t_stop = T_EDGE + RIPPLE_CYCLES / FREF - 3e-9
    if fig.get("t_end_s", 0) < t_stop * (1 - 1e-6):
        sys.exit(f"spur: ripple: the transient stopped at {fig.get('t_end_s', 0):.4g} s")
    t, (vw, vc) = read_columns(os.path.join(RUNDIR, "ripple.txt"), 2)
    T = 1 / FREF
    # the last two whole cycles, each from 3 ns before a REF edge, on the transient's own points
    t0 = T_EDGE + (RIPPLE_CYCLES - 2) / FREF - 3e-9

    def window(ta, v=vw):
        tt = np.concatenate(([ta], t[(t > ta) & (t < ta + T)], [ta + T]))
        return tt, np.interp(tt, t, v)

    def mean(tt, ww):
        return float(np.sum(0.5 * (ww[1:] + ww[:-1]) * np.diff(tt))) / T

    t1, w1 = window(t0)
    t2, w2 = window(t0 + T)
    drift = (mean(t2, w2) - mean(t1, w1)) / T                # V/s, from any residual charge
    w = w2 - drift * (t2 - t2[0] - T / 2)
    w = w - mean(t2, w)
    amp = []
    for k in range(1, HARMONICS + 1):
        y = w * np.exp(-2j * math.pi * k * (t2 - t2[0]) / T)
        amp.append(2 * abs(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(t2))) / T)   # A_k, V
    c_tot = (bfig["c1_pf"] + bfig["c2_pf"] + cwell) * 1e-12
    print(f"well_ripple_pp_uv = {np.ptp(w) * 1e6:.3f}")
    print(f"well_drift_uv_per_cycle = {drift * T * 1e6:.4f}")
    # the net charge still left in a cycle: C1TOP's step over the last cycle on all the capacitance
    c1_step = mean(*window(t0 + T, vc)) - mean(*window(t0, vc))
    print(f"residual_charge_fc = {c1_step * c_tot * 1e15:.4f}")
    spurs = []
    for k in range(1, HARMONICS + 1):
        a = amp[k - 1]
        beta = abs(kvco) * a / (k * FREF)
        s = 20 * math.log10(max(beta / 2, 1e-30))
        spurs.append(s)
        print(f"ripple_a{k}_uv = {a * 1e6:.4f}")
        print(f"spur{k}_dbc = {s:.2f}")
    # the narrow-band formula holds while every deviation is far below 1 rad (0.06 rad is -30 dBc)
    print(f"beta_max_rad = {max(abs(kvco) * amp[k - 1] / (k * FREF) for k in range(1, HARMONICS + 1)):.3e}")
    print(f"spur_dbc = {max(spurs):.2f}")
    print(f"spur_worst_harmonic = {int(np.argmax(spurs)) + 1}")
    print(f"cpu_s = {ngrun.cpu_s():.1f}")


if __name__ == "__main__":
    main()
