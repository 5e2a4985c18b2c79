"""The model bench's noise runs: the figures of the noise budget (model/noise_budget.py) measured at
this corner and temperature, at the band and lock point of N = 16 (800 MHz).

Every run is a plain ngspice deck written here (the header from $SIGNOFF_HEADER, the cells from
$SIGNOFF_NETLIST, the ring leaf among them), run in $SIGNOFF_DIR by
benches/lib/ngrun.py, one thread, trap. The figures are estimates from simulated sensitivities
and the kit's device noise (architecture, section 7; design review DR3 and DR13):

  1. impulse sensitivity (one transient, 200 steps a cycle): the regulator's NBIAS, VRING ideal at
     its DC level, the replica bias and swing loop, the ring at the band of N = 16 with WELL at its
     lock point and the buffer, started from the swing loop's state settled at this band (the
     sensitivity deck's, item 4, before its first step); after SETTLE_CYCLES, N_KICKS charge
     kicks of q = KICK_FRACTION q_max into node A1 (stage 1's positive output), one every
     KICK_SPACING cycles (3 + 0.618: the phases fall as a golden-ratio sequence, spread over the
     cycle whatever the period's small error), then one of twice the charge (linearity). Each kick's phase shift from the zero crossings of the three
     differential outputs (rising and falling, six series): in a window from the kick's end plus
     SKIP_CYCLES to the next kick, against the window before it, one least-squares fit
         t_s,n = a_s + T n + k n^2 + D [after the kick]     (one intercept a_s a series)
     so D is the delay of every crossing, T the local unkicked period (k: the swing loop's
     remaining drift), and
         dphi = -2 pi D / T,   Gamma(x) = dphi q_max / q_kick,   x = 2 pi (t_kick - t_A1,rise) / T
     (Hajimiri and Lee, "A General Theory of Phase Noise in Electrical Oscillators": a charge dq
     at a node shifts the phase by Gamma(x) dq / q_max). Gamma is fitted by a Fourier series of
     N_HARM harmonics: gamma_dc = c0 / 2, gamma_rms^2 = (c0/2)^2 + sum (a_n^2 + b_n^2) / 2.
     q_max = C_A1 V_pp: C_A1 from a 1 GHz AC run at the ring's balanced point (Im Y / w), V_pp
     the node's single-ended swing in the running ring. Only Gamma / q_max enters the budget, so
     C_A1's definition cancels. By the ring's symmetry the six nodes share one ISF, shifted by a
     sixth of a cycle a stage; OUTP and OUTN carry 15 fF more (the buffer) and the swing loop's
     detectors, A1 to A2N none of that: the ISF is A1's, given to all six nodes. A kick into one
     side is half differential and half common-mode charge; the common-mode half gives the ISF a
     mean (gamma_dc) that a purely differential view would not.
  2. device noise: one delay cell at the same band, bias and well, its inputs and outputs held by
     sources at the values A1's stage has at N_BIAS phases of the running ring (read from the
     sensitivity deck's settled ring before its first step), .noise of the current into A1
     (through a 1 ohm CCVS):
     S_i(x) = S_w(x) + S_fl(x) / f fitted on 1 kHz to 100 MHz. The noise-modulating function is
     folded into the ISF (the budget takes either way): with the cycle means S_w_bar, S_fl_bar,
         gamma_rms = sqrt(mean(Gamma(x)^2 S_w(x)) / S_w_bar),
         gamma_dc  = mean(Gamma(x) sqrt(S_fl(x) / S_fl_bar)),
     and s_i_white = S_w_bar, s_i_flicker_1hz = S_fl_bar. Each node's noise is taken alone: the
     tail's current splits into both outputs of a cell, whose ISFs are nearly opposite, so that
     common part cancels in the ring and counting it at each node is conservative.
  3. the pump in lock: .noise of the current into WELL (held at the lock point, C1TOP held there
     too, so the filter's resistor, a budget line of its own, is not in it) with UP and DN both on
     at the trim's code (the detector's reset overlap, the only time the pump conducts in lock),
     and with both off; S_icp = S_on d + S_off (1 - d) with d = t_reset / Tref the on-time fraction
     (an estimate of the cyclostationary noise's mean for offsets far below f_ref). t_reset from
     the detector in transistors where $SIGNOFF_NETLIST has it (pfd, inbuf), else the pump
     bench's reset pulse at this corner (RESET_PULSE_S, a note says so).
  4. VBN and VBP (.noise, the replica bias and its mirrors, the ring at its balanced point as
     their load, the swing loop's integrator VINT held at its running value) and VRING (.noise,
     the regulator with VREF ideal, loaded as the blocks deck loads it). Their entry into the
     ring from steps on the running ring (one transient, 50 steps a cycle, series sources between
     the replica's outputs and the ring's inputs): VBN, VBP, the detectors' inputs (+e on OUTP's,
     -e on OUTN's: a swing read 2e high) and VRING with WELL (the filter's capacitors return to
     VRING, so WELL follows the rail above the loop's bandwidth), each STEP_V after the last.
     The frequency after each step: k_early = (f(EARLY_CYCLES after) - f_before) / dv (before the
     swing loop acts), k_settled = (f(the hold's last 40 %) - f_before) / dv, and
         K(f) = (k_settled + k_early j f / f_s) / (1 + j f / f_s),   f_s = 1 / (2 pi tau)
     with tau the swing loop's time constant from the well path's steps (the model bench's
     well_pole, p["swing_tau"]), else the time to 63 % of each step's own change.
     The budget takes one k a source: s_v carries the shape, s_v = S_v |K(f) / k|^2 with k the
     larger of |k_early|, |k_settled|. The swing loop's own detectors and comparators (noise into
     VINT) are not measured: the "swing" sensitivity (df per volt of the swing the detectors
     read) is printed without a source. The sensitivity deck runs first (50 steps a cycle, its
     swing loop settled for SENS_SETTLE_S from the top band's state); the ISF transient and the
     .noise decks then run from its settled ring.
"""
import math
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches", "lib"))
import edges  # noqa: E402
import ngrun  # noqa: E402

BenchError = ngrun.NgspiceError

F_GRID = np.geomspace(1e3, 1e8, 51)     # the interface's grid: 10 points a decade
NOISE_PTS_DEC = 10                     # .noise points a decade, 1 kHz to 100 MHz
NBITS = 6
# 1. impulse sensitivity
STEPS_ISF = 200                        # trap steps a cycle for jitter (architecture, section 9)
SETTLE_CYCLES = 25                     # from the kick to the first charge kick (the ring starts from
                                       # the swing loop's state settled at this band: the sensitivity
                                       # deck's, before its first step)
N_KICKS = 24                           # charge kicks of KICK_FRACTION q_max (and one of twice that)
KICK_SPACING = 3.618034                # cycles between kicks: 3 + the golden ratio's fraction
KICK_FRACTION = 0.01                   # of q_max (C_A1 V_pp)
KICK_WIDTH = 0.02                      # the pulse's flat top, cycles
KICK_EDGE = 0.004                      # its rise and fall, cycles
SKIP_CYCLES = 1.0                      # crossings this soon after a kick's end are not read
N_HARM = 5                             # harmonics of the ISF's Fourier fit
PHASE_GAP_MAX = 2 * math.pi / 5       # the largest gap between the kicks' phases
LINEAR_MAX = 0.25                      # the double kick within this of twice (a fraction of max |Gamma|)
# 2. device noise at the cycle's bias points
N_BIAS = 8
# 3. the pump: the reset pulse of the detector where the model bench's netlist lacks it (the pump
# bench's reset_ps in the README's pump table, the longest over -40, 27 and 125 C at the corner)
RESET_PULSE_S = {"tt": 508e-12, "ss": 667e-12, "ff": 402e-12}
F_REF = 50e6
# 4. sensitivities
STEPS_SENS = 50                        # steps a cycle: frequency
STEP_V = 0.02                          # each step, V
SENS_SETTLE_S = 160e-9                 # from the warm kick (the top band's settled swing loop) to
                                       # the first step: the swing loop rings about +-0.2 % with a
                                       # period of about 50 ns after a band change (spur bench) and
                                       # is settled by 150 to 200 ns
SENS_HOLD_S = 40e-9                    # each step held this long, and at least
SENS_HOLD_CYCLES = 32
EARLY_CYCLES = (1.5, 4.0)              # k_early: the cycles this long after a step, before the swing
                                       # loop has moved (its time constant 6 to 15 ns, well path)

ROOT = os.getcwd()


def bits(value, n):
    return [(value >> k) & 1 for k in range(n)]


def band_sources(c, band):
    return "\n".join(f"vb{i} b{i} 0 {c['vdd'] * v:.4f}" for i, v in enumerate(bits(band, NBITS)))


def head(c, title):
    return f"""* model bench, noise: {title}; corner {c['corner']} {c['temp']} C
.include {c['header']}
.include {c['netlist']}"""


def fixture(c, p, vring="", well="", dvbn="0", dvbp="0", ddet="0"):
    """The vco of spice/vco.spice taken apart: the replica bias's VBN and VBP reach the ring through
    series sources (vsbn, vsbp), and its detectors read the ring's outputs through series sources
    (vdp: +e on OUTP's, vdn: -e on OUTN's); VRING ideal at the regulator's DC level, NBIAS from the
    regulator. vring, well: the sources' values (default: DC at the level and the lock point)."""
    vring = vring or f"{p['vring']:.6f}"
    well = well or f"{p['v_lock']:.6f}"
    bn = " ".join(f"b{i}" for i in range(NBITS))
    return f"""vdd vdd 0 {{vdd}}
vref vref 0 {{vref}}
iref vdd iref {{iref}}
ven en 0 {{vdd}}
xldo vdd 0 vref iref en vrl nbias ldo
rl vrl 0 930
vvr vring 0 {vring}
vwell well 0 {well}
{band_sources(c, p['band'])}
xrb vdd 0 vring well nbias en dp dn vbnr vbpr replica_bias
vdp dp outp {ddet}
vdn outn dn {ddet}
vsbn vbn vbnr {dvbn}
vsbp vbp vbpr {dvbp}
xring vdd 0 vring well vbn vbp {bn} outp outn ring
cbufp outp 0 15f
cbufn outn 0 15f
xbuf vdd 0 vring outp outn clk buf_d2s
cload clk 0 100f"""


def kick_ic(p):
    """The warm start: the ring away from its balanced point, the swing loop's integrator and holds
    at the top band's settled values (the tuning decks' start)."""
    ic = ".ic v(xring.a1)=1.3 v(xring.a1n)=0.7"
    for k, v in p["state"].items():
        ic += f" v(xrb.{k})={v:.4f}"
    return ic


def pwl(points):
    txt = "pwl("
    for k in range(0, len(points), 6):
        txt += "\n+ " + " ".join(f"{t:.6e} {v:.6e}" for t, v in points[k:k + 6])
    return txt + " )"


# ---- 0. the node's capacitance (AC at the balanced point) ----

def cnode_deck(c, p):
    """The node's capacitance from its admittance at 10 GHz, five or more times the top band at every
    corner: there the other stages' feedback has faded and Im(Y)/w is the node's own capacitance. At
    1 GHz, near the ring's own frequency, the closed ring's gain turned it negative at ss (-128 fF at
    ss 27 C, sign-off run of 9540f9a); at 10 GHz it reads 379 fF there and 420 fF at tt 27 C
    (517 fF at 1 GHz)."""
    title = "the capacitance of node A1 at the ring's balanced point"
    return f"""{head(c, title)}
{fixture(c, p)}
ika 0 xring.a1 dc 0 ac 1
.control
set num_threads=1
op
let vset = v(vring) - v(xrb.vsf)
echo "vset_v = $&vset"
ac lin 1 1e10 1e10
let ya = 1/v(xring.a1)
let cna = imag(ya)/(2*pi*1e10)*1e15
echo "cnode_a1_ff = $&cna"
.endc
.end
"""


# ---- 1. the impulse sensitivity and 4. the sensitivities: transients ----

SAVE_ISF = ["outp", "outn", "xring.a1", "xring.a1n", "xring.a2", "xring.a2n", "vbn", "vbp",
            "xrb.vint"]


def isf_plan(p, q_kick):
    t0 = 1.0 / p["f0"]
    t_set = SETTLE_CYCLES * t0
    tr, w = KICK_EDGE * t0, KICK_WIDTH * t0
    amp = q_kick / (w + tr)
    kicks, pts = [], [(0.0, 0.0)]
    for k in range(N_KICKS + 1):
        ts = t_set + k * KICK_SPACING * t0
        a = amp * (2 if k == N_KICKS else 1)
        pts += [(ts, 0.0), (ts + tr, a), (ts + tr + w, a), (ts + 2 * tr + w, 0.0)]
        kicks.append((ts, ts + 2 * tr + w, ts + tr + w / 2, 2 if k == N_KICKS else 1))
    t_end = kicks[-1][1] + KICK_SPACING * t0
    return t_set, kicks, pwl(pts + [(t_end, 0.0)]), t_end


def isf_deck(c, p, q_kick):
    t_set, kicks, src, t_end = isf_plan(p, q_kick)
    tstep = 1.0 / (p["f0"] * STEPS_ISF)
    vec = " ".join(f"v({n})" for n in SAVE_ISF)
    title = (f"impulse sensitivity, {N_KICKS} kicks of {q_kick * 1e15:.4f} fC into A1 and one of "
             "twice that")
    text = f"""{head(c, title)}
{fixture(c, p)}
ikick 0 xring.a1 {src}
{kick_ic(p)}
.save {vec}
.control
set num_threads=1
option method=trap
tran {tstep:.4e} {t_end:.6e} 0 {tstep:.4e}
wrdata noise_isf.txt {vec}
.endc
.end
"""
    return text, t_set, kicks, t_end


SAVE_SENS = ["outp", "outn", "xring.a1", "xring.a1n", "vbn", "vbp", "xrb.vint", "xrb.smax",
             "xrb.smin"]


def sens_plan(p):
    t0 = 1.0 / p["f0"]
    t_set = SENS_SETTLE_S
    hold = max(SENS_HOLD_S, SENS_HOLD_CYCLES * t0)
    names = ("vbn", "vbp", "swing", "vring")
    steps = [(nm, t_set + k * hold, t_set + (k + 1) * hold) for k, nm in enumerate(names)]
    return t_set, steps, steps[-1][2]


def sens_deck(c, p):
    t_set, steps, t_end = sens_plan(p)
    e = 100e-12

    def ramp(t1, v0, dv):
        return pwl([(0.0, v0), (t1, v0), (t1 + e, v0 + dv), (t_end, v0 + dv)])
    st = {nm: t for nm, t, _ in steps}
    vec = " ".join(f"v({n})" for n in SAVE_SENS)
    tstep = 1.0 / (p["f0"] * STEPS_SENS)
    title = "the ring's sensitivities: steps of VBN, VBP, the detectors' inputs, VRING with WELL"
    text = f"""{head(c, title)}
{fixture(c, p, vring=ramp(st['vring'], p['vring'], STEP_V),
         well=ramp(st['vring'], p['v_lock'], STEP_V),
         dvbn=ramp(st['vbn'], 0.0, STEP_V), dvbp=ramp(st['vbp'], 0.0, STEP_V),
         ddet=ramp(st['swing'], 0.0, STEP_V / 2))}
{kick_ic(p)}
.save v(clk) {vec}
.control
set num_threads=1
option method=trap
tran {tstep:.4e} {t_end:.6e} 0 {tstep:.4e}
wrdata noise_sens.txt v(clk) {vec}
.endc
.end
"""
    return text, steps


def settle_tau(t, f, f_e, f_s, t0, hold):
    """The time in which f(t) first covers 63 % of the way from f_e to f_s (the swing loop's
    response, underdamped: a time constant's stand-in), within 2 cycles and the hold."""
    if abs(f_s - f_e) < 1e-6 * abs(f_s):
        return 2 * t0
    k = np.nonzero((f - f_e) / (f_s - f_e) >= 1 - math.exp(-1))[0]
    return float(min(max(t[k[0]] if len(k) else hold, 2 * t0), hold))


def crossings(t, v, rising):
    """Times where v crosses zero (rising or falling), linearly interpolated."""
    s = v >= 0
    k = np.nonzero((~s[:-1] & s[1:]) if rising else (s[:-1] & ~s[1:]))[0]
    frac = -v[k] / (v[k + 1] - v[k])
    return t[k] + frac * (t[k + 1] - t[k])


def read_sens(c, p, steps):
    """The sensitivities (module's text), and from the settled ring before the first step: the
    swing loop's state (the ISF deck's start), VBN, VBP and VINT, and the bias points of A1's
    stage at N_BIAS phases after A1's rising crossing."""
    d = edges.read_wrdata(os.path.join(c["dir"], "noise_sens.txt"), ["clk"] + SAVE_SENS)
    t = d["t"]
    r = edges.rising_edges(t, d["clk"], c["vdd"] / 2)
    if len(r) < 20:
        raise BenchError("noise, sensitivities: the ring did not start")
    fk, tk = 1.0 / np.diff(r), r[1:]
    t0 = 1.0 / p["f0"]
    first = steps[0][1]
    gaps = np.diff(r[r > 0.5 * first])
    if np.max(gaps) > 1.5 * np.median(gaps):
        raise BenchError("noise, sensitivities: the ring stopped or skipped")
    pre = (tk > first - 8 * t0) & (tk < first)
    f_prev = float(np.mean(fk[pre]))
    # the settled ring before the first step
    a1r = crossings(t, d["xring.a1"] - d["xring.a1n"], True)
    a1r = a1r[(a1r > first - 5 * t0) & (a1r < first)]
    if len(a1r) < 3:
        raise BenchError("noise, sensitivities: too few cycles before the first step")
    w0, w1 = a1r[0], a1r[-1]
    win = (t >= w0) & (t <= w1)
    per = (w1 - w0) / (len(a1r) - 1)
    pts = []
    for j in range(N_BIAS):
        tj = a1r[-2] + j * per / N_BIAS
        pts.append({"x": 2 * math.pi * j / N_BIAS,
                    **{k: float(np.interp(tj, t, d[k]))
                       for k in ("outp", "outn", "xring.a1", "xring.a1n")}})
    out = {"f_before": f_prev, "points": pts,
           "bias": {k: float(np.mean(d[k][win])) for k in ("vbn", "vbp", "xrb.vint")},
           "state": {k: float(np.mean(d["xrb." + k][win])) for k in ("vint", "smax", "smin")},
           "vpp": float(np.max(d["xring.a1"][win]) - np.min(d["xring.a1"][win]))}
    for nm, ts, te in steps:
        early = (tk > ts + EARLY_CYCLES[0] * t0) & (tk < ts + EARLY_CYCLES[1] * t0)
        late = (tk > te - 0.4 * (te - ts)) & (tk < te)
        sel = (tk > ts + EARLY_CYCLES[0] * t0) & (tk < te)
        if np.count_nonzero(early) < 2 or np.count_nonzero(late) < 6:
            raise BenchError(f"noise, sensitivities: too few cycles after the {nm} step")
        f_e, f_s = float(np.mean(fk[early])), float(np.mean(fk[late]))
        tau = p.get("swing_tau") or settle_tau(tk[sel] - ts, fk[sel], f_e, f_s, t0, te - ts)
        out[nm] = {"k_early": (f_e - f_prev) / STEP_V, "k_settled": (f_s - f_prev) / STEP_V,
                   "tau": tau}
        f_prev = f_s
    return out


def shaped(s_v, k):
    """s_v |K(f)/k_ref|^2 and k_ref for a source whose entry is K(f) (see the module's text)."""
    ke, ks, tau = k["k_early"], k["k_settled"], k["tau"]
    x = 2j * math.pi * F_GRID * tau
    kf = (ks + ke * x) / (1 + x)
    kref = max(abs(ke), abs(ks))
    return s_v * np.abs(kf / kref) ** 2, kref


def read_isf(c, p, t_set, kicks, q_kick):
    d = edges.read_wrdata(os.path.join(c["dir"], "noise_isf.txt"), SAVE_ISF)
    t = d["t"]
    diffs = {"a1": d["xring.a1"] - d["xring.a1n"], "a2": d["xring.a2"] - d["xring.a2n"],
             "o": d["outp"] - d["outn"]}
    series = []
    for v in diffs.values():
        for rising in (True, False):
            series.append(crossings(t, v, rising))
    a1r = series[0]
    if len(a1r) < 20:
        raise BenchError("noise, impulse sensitivity: the ring did not start")
    late = a1r[a1r > 0.5 * t_set]
    per = np.diff(late)
    if np.max(per) > 1.5 * np.median(per):
        raise BenchError("noise, impulse sensitivity: the ring stopped or skipped")
    t_per = float(np.median(per[late[1:] < t_set]))
    win = (t >= t_set - 4 * t_per) & (t <= t_set)
    vpp = float(np.max(d["xring.a1"][win]) - np.min(d["xring.a1"][win]))
    # each kick's delay D from the crossings before and after it: one intercept a series, a
    # common period and curvature (the swing loop's remaining drift), the step D
    res = []
    ns = len(series)
    for k, (ts, te, tc, mult) in enumerate(kicks):
        lo = kicks[k - 1][1] + SKIP_CYCLES * t_per if k else ts - 3 * t_per
        hi = kicks[k + 1][0] if k + 1 < len(kicks) else te + (KICK_SPACING - 0.2) * t_per
        rows, y = [], []
        for s, ser in enumerate(series):
            idx = np.arange(len(ser))
            for sel, after in ((((ser > lo) & (ser < ts)), 0),
                               (((ser > te + SKIP_CYCLES * t_per) & (ser < hi)), 1)):
                for n in idx[sel]:
                    row = np.zeros(ns + 3)
                    row[s], row[ns], row[ns + 2] = 1.0, n, after
                    rows.append(row)
                    y.append(ser[n])
        a = np.array(rows)
        if a.shape[0] < ns + 8 or np.sum(a[:, -1]) < 6 or np.sum(1 - a[:, -1]) < 6:
            raise BenchError(f"noise, impulse sensitivity: too few crossings around kick {k}")
        # cycles counted from the kick's neighbourhood, for the fit's conditioning
        n_mid = float(round(np.mean(a[:, ns])))
        a[:, ns] -= n_mid
        a[:, ns + 1] = a[:, ns] ** 2
        sol, *_ = np.linalg.lstsq(a, np.array(y), rcond=None)
        period, delay = sol[ns], sol[ns + 2]
        # the kick's phase against A1's rising crossing (series 0's curve before the kick)
        nn = (tc - sol[0]) / period
        x = 2 * math.pi * ((nn - math.floor(nn)) % 1.0)
        dphi = -2 * math.pi * delay / period
        res.append((x, dphi, mult))
    q_max = p["cnode_f"] * vpp
    x1 = np.array([r[0] for r in res if r[2] == 1])
    g1 = np.array([r[1] for r in res if r[2] == 1]) * q_max / q_kick
    xd, gd = [(r[0], r[1] * q_max / (2 * q_kick)) for r in res if r[2] == 2][0]
    xs = np.sort(x1)
    gap = float(np.max(np.diff(np.concatenate((xs, [xs[0] + 2 * math.pi])))))
    if gap > PHASE_GAP_MAX:
        raise BenchError(f"noise, impulse sensitivity: the kicks leave {gap:.2f} rad of the cycle "
                         "unread (the ring's period far from the guess): no ISF")
    # Fourier fit of Gamma
    cols = [np.ones_like(x1)]
    for h in range(1, N_HARM + 1):
        cols += [np.cos(h * x1), np.sin(h * x1)]
    m = np.vstack(cols).T
    coef, *_ = np.linalg.lstsq(m, g1, rcond=None)

    def gamma(x):
        x = np.asarray(x, dtype=float)
        out = coef[0] * np.ones_like(x)
        for h in range(1, N_HARM + 1):
            out = out + coef[2 * h - 1] * np.cos(h * x) + coef[2 * h] * np.sin(h * x)
        return out
    g_dc = float(coef[0])
    g_rms = math.sqrt(coef[0] ** 2 + 0.5 * float(np.sum(coef[1:] ** 2)))
    resid = float(np.sqrt(np.mean((m @ coef - g1) ** 2)))
    gmax = float(np.max(np.abs(gamma(np.linspace(0, 2 * math.pi, 361)))))
    lin = abs(gd - float(gamma(xd))) / gmax
    return {"gamma": gamma, "gamma_dc": g_dc, "gamma_rms": g_rms, "gamma_max": gmax,
            "fit_resid": resid, "lin": lin, "x_double": xd, "q_max": q_max, "vpp": vpp,
            "period": t_per, "kicks": len(x1), "x": x1, "g": g1}


# ---- 2. device noise at the bias points ----

def cell_noise_deck(c, p, pts, bias):
    bn = " ".join(f"b{i}" for i in range(NBITS))
    lines = [f"""{head(c, f'device noise of node A1 at {len(pts)} points of the cycle')}
vdd vdd 0 {{vdd}}
vvr vring 0 {p['vring']:.6f}
vwell well 0 {p['v_lock']:.6f}
vbn vbn 0 {bias['vbn']:.6f}
vbp vbp 0 {bias['vbp']:.6f}
{band_sources(c, p['band'])}
* stage 1 of the ring: inputs OUTN, OUTP of stage 3, outputs A1, A1N; each held at its value
x1 vdd 0 vring well vbn vbp inp inn oa ob {bn} delay_cell
vinp inp 0 dc {pts[0]['outn']:.6f}
vinn inn 0 dc {pts[0]['outp']:.6f}
voa oa 0 dc {pts[0]['xring.a1']:.6f}
vob ob 0 dc {pts[0]['xring.a1n']:.6f}
* the current into A1 from the cell (through voa), as a voltage: 1 ohm
hna na 0 voa 1
{NOISE_IN}
.control
set num_threads=1"""]
    for j, pt in enumerate(pts):
        lines += [f"alter vinp dc={pt['outn']:.6f}", f"alter vinn dc={pt['outp']:.6f}",
                  f"alter voa dc={pt['xring.a1']:.6f}", f"alter vob dc={pt['xring.a1n']:.6f}",
                  f"noise v(na) vnin dec {NOISE_PTS_DEC} 1e3 1e8",
                  f"setplot noise{2 * j + 1}",
                  f"wrdata noise_cell_{j}.txt onoise_spectrum"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_spectrum(path):
    raw = np.loadtxt(path)
    return raw[:, 0], raw[:, 1] ** 2


def fit_white_flicker(f, s):
    """S = S_w + S_fl / f, least squares in relative error."""
    m = np.vstack([1.0 / s, 1.0 / (f * s)]).T
    sol, *_ = np.linalg.lstsq(m, np.ones_like(s), rcond=None)
    return max(float(sol[0]), 0.0), max(float(sol[1]), 0.0)


# ---- 3. the pump in lock ----

def pump_deck(c, p):
    code = bits(p["icp_code"], 6)
    csrc = "\n".join(f"vicp{i} icp{i} 0 {c['vdd'] * v:.4f}" for i, v in enumerate(code))
    return f"""{head(c, f"the pump's current noise in lock, code {p['icp_code']}")}
vdd vdd 0 {{vdd}}
vref vref 0 {{vref}}
vvr vring 0 {p['vring']:.6f}
vcpen cpen 0 {{vdd}}
vpre pre 0 {{vdd}}
{csrc}
vup up 0 {{vdd}}
vupb upb 0 0
vdn dn 0 {{vdd}}
vdnb dnb 0 0
xcp vdd 0 vring vref up upb dn dnb cpen pre pre icp0 icp1 icp2 icp3 icp4 icp5 well c1top cp
* WELL and C1TOP held at the lock point: the current into WELL, as a voltage on 1 ohm
vwh well 0 {p['v_lock']:.6f}
vch c1top 0 {p['v_lock']:.6f}
hnw nw 0 vwh 1
{NOISE_IN}
.control
set num_threads=1
op
let ion = i(vwh)*1e6
echo "pump_on_net_ua = $&ion"
noise v(nw) vnin dec {NOISE_PTS_DEC} 1e3 1e8
setplot noise1
wrdata noise_pump_on.txt onoise_spectrum
alter vup dc=0
alter vupb dc={c['vdd']:.4f}
alter vdn dc=0
alter vdnb dc={c['vdd']:.4f}
noise v(nw) vnin dec {NOISE_PTS_DEC} 1e3 1e8
setplot noise3
wrdata noise_pump_off.txt onoise_spectrum
.endc
.end
"""


def has_cells(netlist, names):
    with open(netlist) as f:
        text = f.read().lower()
    return all(f".subckt {n} " in text for n in names)


def pfd_deck(c):
    """The detector behind its input buffers, REF and FB edges together (lock), three cycles: the
    width of UP and DN in the last (the reset overlap)."""
    edges_ns = [10 + 20 * k for k in range(3)]
    pts = ["0 0"]
    for e in edges_ns:
        pts += [f"{e - 0.025:.4f}n 0", f"{e + 0.025:.4f}n {c['vdd']:.4f}",
                f"{e + 10 - 0.025:.4f}n {c['vdd']:.4f}", f"{e + 10 + 0.025:.4f}n 0"]
    src = "pwl(" + " ".join(pts) + ")"
    return f"""{head(c, 'the detector in lock: its reset pulse')}
vdd vdd 0 {{vdd}}
vcp_en cp_en 0 {{vdd}}
vrefclk ref 0 {src}
vfbclk fb 0 {src}
xinr vdd 0 ref refi refs inbuf
xinf vdd 0 fb fbi fbs inbuf
xpfd vdd 0 refi fbi up upb dn dnb cp_en pfd
cup up 0 10f
cdn dn 0 10f
.nodeset v(xpfd.a1)={{vdd}} v(xpfd.a2)={{vdd}} v(xpfd.a3)={{vdd}} v(xpfd.a4)=0 v(xpfd.qa_i)=0 v(xpfd.qab_i)={{vdd}}
.nodeset v(xpfd.b1)={{vdd}} v(xpfd.b2)={{vdd}} v(xpfd.b3)={{vdd}} v(xpfd.b4)=0 v(xpfd.qb_i)=0 v(xpfd.qbb_i)={{vdd}}
.control
set num_threads=1
option method=trap
tran 5p 62n
meas tran wup trig v(up) val={c['vdd'] / 2:.4f} td=49n rise=1 targ v(up) val={c['vdd'] / 2:.4f} td=49n fall=1
meas tran wdn trig v(dn) val={c['vdd'] / 2:.4f} td=49n rise=1 targ v(dn) val={c['vdd'] / 2:.4f} td=49n fall=1
echo "reset_up_s = $&wup"
echo "reset_dn_s = $&wdn"
.endc
.end
"""


# ---- 4. the bias and the rail ----

def bias_noise_deck(c, p, bias):
    return f"""{head(c, 'VBN and VBP: the replica bias with the swing loop held at its running VINT')}
{fixture(c, p)}
* the swing loop's integrator held at its value in the running ring (its own noise not included)
vint xrb.vint 0 {bias['xrb.vint']:.6f}
* the operating point started from the running ring's VBN and VBP (at ff 27 C the op failed in
* gmin stepping without them: the filter resistor's model overflowed, sign-off run of 9540f9a)
.nodeset v(vbn)={bias['vbn']:.4f} v(vbp)={bias['vbp']:.4f}
{NOISE_IN}
.control
set num_threads=1
op
let vbnh = v(vbn)
let vbph = v(vbp)
echo "vbn_held_v = $&vbnh"
echo "vbp_held_v = $&vbph"
noise v(vbn) vnin dec {NOISE_PTS_DEC} 1e3 1e8
setplot noise1
wrdata noise_vbn.txt onoise_spectrum
noise v(vbp) vnin dec {NOISE_PTS_DEC} 1e3 1e8
setplot noise3
wrdata noise_vbp.txt onoise_spectrum
.endc
.end
"""


def ldo_noise_deck(c):
    title = "VRING: the regulator, VREF ideal, loaded by the ring's current and the filter"
    return f"""{head(c, title)}
vdd vdd 0 {{vdd}}
vref vref 0 {{vref}}
iref vdd iref {{iref}}
ven en 0 {{vdd}}
xldo vdd 0 vref iref en vring nbias ldo
rload vring 0 930
cfilt vring 0 265p
{NOISE_IN}
.control
set num_threads=1
noise v(vring) vnin dec {NOISE_PTS_DEC} 1e3 1e8
setplot noise1
wrdata noise_vring.txt onoise_spectrum
.endc
.end
"""


# .noise's input: a source of its own, apart from the circuit (the output noise is what is read)
NOISE_IN = "vnin nin 0 dc 0 ac 1\nrnin nin 0 1k"


def on_grid(f, s):
    return np.exp(np.interp(np.log(F_GRID), np.log(f), np.log(np.maximum(s, 1e-300))))


# ---- the runs ----

def measure(c, p, pool):
    """The noise figures at this corner (module's text). c: the bench's run settings (header,
    netlist, dir, vdd, corner, temp); p: vring, v_lock, band, f0, kvco (Hz/V at the lock), state
    (the swing loop's settled state), icp_code, icp_a, r, c1, c2, n, cwell, poles, temp_k. pool:
    an executor of at most the bench's simulations at a time. Returns (m, figures, notes)."""
    run = ngrun.run_deck
    figs, notes = [], []
    d = c["dir"]
    use_pfd = has_cells(c["netlist"], ("pfd", "inbuf"))
    jobs = [pool.submit(run, d, "noise_cnode", cnode_deck(c, p)),
            pool.submit(run, d, "noise_pump", pump_deck(c, p)),
            pool.submit(run, d, "noise_vring", ldo_noise_deck(c))]
    if use_pfd:
        jobs.append(pool.submit(run, d, "noise_pfd", pfd_deck(c)))
    res = [j.result() for j in jobs]
    cfig = res[0][1]
    if "cnode_a1_ff" not in cfig or cfig["cnode_a1_ff"] <= 0:
        raise BenchError("noise: no capacitance of node A1 from the AC run")
    p = dict(p, cnode_f=cfig["cnode_a1_ff"] * 1e-15)
    # the sensitivities first: their settled ring gives the ISF deck its start and the bias points
    sens_text, steps = sens_deck(c, p)
    run(d, "noise_sens", sens_text)
    sens = read_sens(c, p, steps)
    q_kick = KICK_FRACTION * p["cnode_f"] * sens["vpp"]
    isf_text, t_set, kicks, _ = isf_deck(c, dict(p, state=sens["state"]), q_kick)
    j_isf = pool.submit(run, d, "noise_isf", isf_text)
    j_cell = pool.submit(run, d, "noise_cell", cell_noise_deck(c, p, sens["points"], sens["bias"]))
    j_cell.result()
    _, bfig = run(d, "noise_bias", bias_noise_deck(c, p, sens["bias"]))
    j_isf.result()
    isf = read_isf(c, p, t_set, kicks, q_kick)
    if isf["lin"] > LINEAR_MAX:
        raise BenchError(f"noise, impulse sensitivity: the double kick reads {isf['lin'] * 100:.0f} % "
                         "of the ISF's peak away from twice the single one: not linear")

    # 2. the cell's noise at the bias points, weighted by the ISF
    sw, sfl, xs = [], [], []
    for j, pt in enumerate(sens["points"]):
        f, s = read_spectrum(os.path.join(d, f"noise_cell_{j}.txt"))
        a, b = fit_white_flicker(f, s)
        sw.append(a)
        sfl.append(b)
        xs.append(pt["x"])
    xs, sw, sfl = np.array(xs), np.array(sw), np.array(sfl)
    fine = np.linspace(0, 2 * math.pi, 512, endpoint=False)
    xp = np.concatenate((xs, [2 * math.pi]))
    sw_x = np.interp(fine, xp, np.concatenate((sw, sw[:1])))
    sfl_x = np.interp(fine, xp, np.concatenate((sfl, sfl[:1])))
    g = isf["gamma"](fine)
    sw_bar, sfl_bar = float(np.mean(sw_x)), float(np.mean(sfl_x))
    g_rms_eff = math.sqrt(float(np.mean(g ** 2 * sw_x)) / sw_bar)
    g_dc_eff = float(np.mean(g * np.sqrt(sfl_x / sfl_bar))) if sfl_bar > 0 else 0.0
    node = {"gamma_rms": g_rms_eff, "gamma_dc": g_dc_eff, "q_max_c": isf["q_max"],
            "s_i_white": sw_bar, "s_i_flicker_1hz": sfl_bar}

    # 3. the pump
    f_on, s_on = read_spectrum(os.path.join(d, "noise_pump_on.txt"))
    f_off, s_off = read_spectrum(os.path.join(d, "noise_pump_off.txt"))
    if use_pfd:
        pf = res[3][1]
        if "reset_up_s" not in pf or "reset_dn_s" not in pf:
            raise BenchError("noise: no reset pulse from the detector's run")
        t_on = 0.5 * (pf["reset_up_s"] + pf["reset_dn_s"])
    else:
        t_on = RESET_PULSE_S.get(c["corner"], max(RESET_PULSE_S.values()))
        notes.append(f"the pump's on-time in lock is the pump bench's reset pulse at {c['corner']} "
                     f"({t_on * 1e12:.0f} ps, the README's pump table, the longest over "
                     "temperature): the model bench's cells have no detector (pfd, inbuf)")
    duty = t_on * F_REF
    s_icp = on_grid(f_on, s_on) * duty + on_grid(f_off, s_off) * (1 - duty)

    # 4. bias and rail
    f_n, s_vbn = read_spectrum(os.path.join(d, "noise_vbn.txt"))
    _, s_vbp = read_spectrum(os.path.join(d, "noise_vbp.txt"))
    f_r, s_vr = read_spectrum(os.path.join(d, "noise_vring.txt"))
    sources = {}
    for nm, fq, s in (("vbn", f_n, s_vbn), ("vbp", f_n, s_vbp), ("vring", f_r, s_vr)):
        sv, kref = shaped(on_grid(fq, s), sens[nm])
        sources[nm] = {"s_v": sv, "k_hz_per_v": kref}

    m = {"f0_hz": p["f0"], "f_grid_hz": F_GRID, "ring_nodes": [dict(node) for _ in range(6)],
         "kvco_hz_per_v": abs(p["kvco"]), "sources": sources, "s_icp_a2hz": s_icp,
         "icp_a": p["icp_a"], "r_ohm": p["r"], "c1_f": p["c1"], "c2_f": p["c2"], "n_div": p["n"],
         "f_ref_hz": F_REF, "temp_k": p["temp_k"], "cwell_f": p["cwell"],
         "well_poles": list(p["poles"])}

    def at(fq, s, f):
        return float(np.exp(np.interp(math.log(f), np.log(fq), np.log(s))))
    figs += [("noise_isf_kicks", isf["kicks"]),
             ("noise_isf_q_kick_fc", q_kick * 1e15),
             ("noise_cnode_a1_ff", p["cnode_f"] * 1e15),
             ("noise_vpp_a1_v", isf["vpp"]),
             ("noise_vpp_a1_sens_v", sens["vpp"]),
             ("noise_q_max_fc", isf["q_max"] * 1e15),
             ("noise_isf_period_ps", isf["period"] * 1e12),
             ("noise_gamma_rms", isf["gamma_rms"]),
             ("noise_gamma_dc", isf["gamma_dc"]),
             ("noise_gamma_max", isf["gamma_max"]),
             ("noise_isf_fit_resid", isf["fit_resid"]),
             ("noise_isf_double_dev_pct", isf["lin"] * 100),
             ("noise_gamma_rms_eff", g_rms_eff),
             ("noise_gamma_dc_eff", g_dc_eff),
             ("noise_si_white_pa_rthz", math.sqrt(sw_bar) * 1e12),
             ("noise_si_flicker_1hz_a2hz", sfl_bar),
             ("noise_si_flicker_corner_mhz", sfl_bar / sw_bar / 1e6 if sw_bar > 0 else 0.0),
             ("noise_pump_on_pa_rthz_1mhz", math.sqrt(at(f_on, s_on, 1e6)) * 1e12),
             ("noise_pump_off_pa_rthz_1mhz", math.sqrt(at(f_off, s_off, 1e6)) * 1e12),
             ("noise_pump_reset_ps", t_on * 1e12),
             ("noise_pump_duty", duty),
             ("noise_vbn_nv_rthz_1mhz", math.sqrt(at(f_n, s_vbn, 1e6)) * 1e9),
             ("noise_vbp_nv_rthz_1mhz", math.sqrt(at(f_n, s_vbp, 1e6)) * 1e9),
             ("noise_vring_nv_rthz_1mhz", math.sqrt(at(f_r, s_vr, 1e6)) * 1e9),
             ("noise_vbn_held_v", bfig.get("vbn_held_v", float("nan"))),
             ("noise_f_settled_mhz", sens["f_before"] / 1e6),
             ("noise_vbn_running_v", sens["bias"]["vbn"]),
             ("noise_vint_running_v", sens["bias"]["xrb.vint"])]
    for nm in ("vbn", "vbp", "swing", "vring"):
        figs += [(f"noise_k_{nm}_early_mhz_per_v", sens[nm]["k_early"] / 1e6),
                 (f"noise_k_{nm}_settled_mhz_per_v", sens[nm]["k_settled"] / 1e6),
                 (f"noise_k_{nm}_tau_ns", sens[nm]["tau"] * 1e9)]
    figs.append(("noise_kvco_mhz_per_v", p["kvco"] / 1e6))
    notes.append("the swing loop's detectors and comparators (their noise into VINT) are not in "
                 "the budget: the ring moves "
                 f"{abs(sens['swing']['k_settled']) / 1e6:.1f} MHz per volt of the swing they read "
                 f"(settled; {abs(sens['swing']['k_early']) / 1e6:.1f} early), against the well's "
                 f"{abs(p['kvco']) / 1e6:.0f}, so that path is expected small; not measured")
    notes.append("VREF (the chip's bandgap) is an ideal source in the benches: its noise is in "
                 "neither the vring line nor the pump's")
    return m, figs, notes
