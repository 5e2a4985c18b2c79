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
     ring from steps of STEP_V on the running ring, each from one settled state: the ring runs
     from the top band's swing-loop state for SENS_SETTLE_S, or the top band's own 0.2 %
     settling from cold where longer (the well path's, p["settle_s"]), its state is saved there
     (ngspice's snsave), and four branches run on from it (snload): one unstepped, one with VBN
     stepped, one with VBP (series sources between the replica's outputs and the ring's inputs)
     and one with VRING and WELL together (the filter's capacitors return to VRING, so WELL
     follows the rail above the loop's bandwidth). Each step's response is its branch's
     frequency less the unstepped branch's, so whatever the swing loop still rings in the saved
     state drops out, and it is fitted over its whole settling (fit_step: one pole, two poles, a
     decaying sine or a pole and a decaying sine; every branch runs on while a fit has not
     settled, up to HOLD_MAX holds). The entry K(f) is the record's own transform with the fit's
     tail: k_settled = K(0), k_early = K(inf), the response 1.5 cycles after the step. The budget
     takes one k a source: s_v carries the shape, s_v = S_v |K(f) / k|^2 with k the larger of
     |k_early|, |k_settled|. The swing loop's own detectors and comparators (noise into VINT) are
     not measured. The ISF transient and the .noise decks run from the saved state's ring (its
     swing-loop state, bias points and VINT).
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
                                       # the saved state, at least: after a band change the swing
                                       # loop rings about +-0.2 % with a period of about 50 ns (spur
                                       # bench) and is settled by 150 to 200 ns
SENS_HOLD_S = 40e-9                    # each step held this long, and at least
SENS_HOLD_CYCLES = 32

# KLU in the long transients that load no saved state (the ISF and tuning decks): the well-path
# deck's edges at 40 ns agree with Sparse's to 0.2 fs in the same time points, for about a tenth
# less CPU. The branches stay on Sparse because snload of a KLU netlist crashed ngspice 45, and the
# .noise runs because KLU breaks .noise.
TRAN_SOLVER = ".options klu"

ROOT = os.getcwd()


def bits(value, n):
    return [(value >> k) & 1 for k in range(n)]


def band_sources(c, band):
    return "\n".join(f"vb{i} b{i} 0 {c['vdd'] * v:.4f}" for i, v in enumerate(bits(band, NBITS)))


def head(c, title):
    return f"""* model bench, noise: {title}; corner {c['corner']} {c['temp']} C
.include {c['header']}
.include {c['netlist']}"""


def supplies():
    """The supplies and references, and the regulator for NBIAS alone (its VRING loaded, not
    used): the oscillator decks' common part (model/bench.py's vco_fixture too)."""
    return """vdd vdd 0 {vdd}
vref vref 0 {vref}
iref vdd iref {iref}
ven en 0 {vdd}
xldo vdd 0 vref iref en vrl nbias ldo
rl vrl 0 930"""


def fixture(c, p, vring="", well="", dvbn="0", dvbp="0", ddet="0"):
    """The vco of spice/vco.spice taken apart: the replica bias's VBN and VBP reach the ring through
    series sources (vsbn, vsbp), and its detectors read the ring's outputs through series sources
    (vdp: +e on OUTP's, vdn: -e on OUTN's); VRING ideal at the regulator's DC level, NBIAS from the
    regulator. vring, well: the sources' values (default: DC at the level and the lock point)."""
    vring = vring or f"{p['vring']:.6f}"
    well = well or f"{p['v_lock']:.6f}"
    bn = " ".join(f"b{i}" for i in range(NBITS))
    return f"""{supplies()}
vvr vring 0 {vring}
vwell well 0 {well}
{band_sources(c, p['band'])}
xrb vdd 0 vring well nbias en dp dn vbnr vbpr replica_bias
vdp dp outp {ddet}
vdn outn dn {ddet}
vsbn vbn vbnr {dvbn}
vsbp vbp vbpr {dvbp}
xring vdd 0 vring well vbn vbp {bn} outp outn ring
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
{TRAN_SOLVER}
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
SENS_SOURCES = ("vbn", "vbp", "vring")
STEP_EDGE = 100e-12                    # every step's rise


def step_pwl(v0, dv, t_step, t_stop):
    """A source's PWL for a step of dv at t_step (dv = 0: the same corners, no step)."""
    pts = [(0.0, v0), (t_step, v0), (t_step + STEP_EDGE, v0 + dv), (t_stop, v0 + dv)]
    return " ".join(f"{t:.6e} {v:.6e}" for t, v in pts)


def alter_pwl(source, v0, dv, t_step, t_stop):
    return f"alter @{source}[pwl] = [ {step_pwl(v0, dv, t_step, t_stop)} ]"


def sens_plan(c, p):
    """The settled state's time (the snapshot), the steps' time, the first hold and the
    transient's end. The settling: SENS_SETTLE_S, or the top band's own to 0.2 % from cold where
    that is longer (the well path's, p["settle_s"])."""
    t0 = 1.0 / p["f0"]
    tstep = t0 / STEPS_SENS
    t_snap = max(p.get("settle_s") or 0.0, SENS_SETTLE_S, SETTLE_CYCLES * t0)
    hold = max(SENS_HOLD_S, SENS_HOLD_CYCLES * t0)
    t_step = t_snap + 4 * tstep
    # the first hold as long as the well path's steps needed (p["hold_s"]), so that a swing loop
    # that rings is read in one run of each branch
    return {"tstep": tstep, "t_snap": t_snap, "t_step": t_step,
            "hold": min(max(hold, p.get("hold_s") or 0.0), HOLD_MAX * hold),
            "t_stop": t_step + HOLD_MAX * hold}


def sens_branches(p, plan):
    """Each branch's alter lines: the reference (every source's corners, no step) and one a source,
    VRING stepped with WELL (the filter's capacitors return to VRING, so WELL follows the rail above
    the loop's bandwidth)."""
    ts, te = plan["t_step"], plan["t_stop"]

    def lines(step):
        dv = {k: (STEP_V if k == step else 0.0) for k in SENS_SOURCES}
        return [alter_pwl("vsbn", 0.0, dv["vbn"], ts, te),
                alter_pwl("vsbp", 0.0, dv["vbp"], ts, te),
                alter_pwl("vvr", p["vring"], dv["vring"], ts, te),
                alter_pwl("vwell", p["v_lock"], dv["vring"], ts, te)]
    return [("noise_sens_ref", lines(None))] + [(f"noise_sens_{k}", lines(k)) for k in SENS_SOURCES]


def sens_netlist(c, p, plan):
    ts, te = plan["t_step"], plan["t_stop"]
    title = "the ring's sensitivities: VBN, VBP and VRING with WELL stepped from one settled state"
    return f"""{head(c, title)}
{fixture(c, p, vring=f"pwl({step_pwl(p['vring'], 0.0, ts, te)})",
         well=f"pwl({step_pwl(p['v_lock'], 0.0, ts, te)})",
         dvbn=f"pwl({step_pwl(0.0, 0.0, ts, te)})", dvbp=f"pwl({step_pwl(0.0, 0.0, ts, te)})")}
{kick_ic(p)}
.save v(clk) {" ".join(f"v({n})" for n in SAVE_SENS)}
.options method=trap
"""


# ---- one settled state, branches from it (ngspice's snsave and snload) ----

HOLD_MAX = 3                           # a step not settled in its hold runs on, to this many holds
# ngspice's snload leaves every device at the nominal temperature (27 C) until a model is altered
# (at -40 C a branch ran the ring 17 % slow): a diode of its own, carrying no current, whose model
# each branch alters to its own value
SNAP_TEMP = """dsnap nsnap 0 dsnap
rsnap nsnap 0 1
.model dsnap d is=1e-14
"""
FIT_FROM = 1.5                         # cycles after a step before its fit begins (the ring's own
                                       # response to the step is within the first)


def settle_run(rundir, name, netlist, tstep, t_snap, t_stop, save):
    """The netlist from its start to t_snap: name.txt (the vectors save) and the state there,
    name.snap. name.cir keeps the netlist that the branches load again. The transient's end is
    t_stop, so that every branch from the state runs on the same time step and breakpoints."""
    netlist += SNAP_TEMP
    with open(os.path.join(rundir, name + ".cir"), "w") as f:
        f.write(netlist + ".end\n")
    deck = f"""{netlist}.control
set num_threads=1
stop when time > {t_snap:.6e}
tran {tstep:.4e} {t_stop:.6e} 0 {tstep:.4e}
snsave {name}.snap
wrdata {name}.txt {save}
.endc
.end
"""
    return ngrun.run_deck(rundir, name, deck)


def in_rundir(rundir, path):
    """path's name within rundir, where it must lie."""
    folder, base = os.path.split(path)
    if folder and os.path.realpath(folder) != os.path.realpath(rundir):
        raise ngrun.NgspiceError(f"{path} is not in the run folder {rundir}")
    if base != base.lower():
        raise ngrun.NgspiceError(f"{base}: ngspice's snload reads file names in lower case")
    return base


def branch_run(rundir, name, cir, branches, t_until, save):
    """Branches [(branch, snapshot, alter lines)] in one ngspice run: each loads its snapshot (the
    circuit of cir), alters its sources and runs on to t_until; branch.txt holds the vectors save
    from the snapshot on, branch.snap the state at t_until."""
    lines = [f"* {name}: branches from a saved state", "rdummy ndummy 0 1", ".control",
             "set num_threads=1"]
    for branch, snap, alters in branches:
        # ngspice lowercases snload's file names, so they are given relative to the run folder
        cir_file, snap_file = (in_rundir(rundir, x) for x in (cir, snap))
        lines += ["remcirc", f"snload {cir_file} {snap_file}", "altermod dsnap is=1e-14"]
        lines += list(alters) + [
            "delete all", f"stop when time > {t_until:.6e}", "resume",
            f"wrdata {branch}.txt {save}", f"snsave {branch}.snap"]
    # quit: batch mode would otherwise look for analyses in the last circuit loaded
    lines += ["quit", ".endc", ".end", ""]
    return ngrun.run_deck(rundir, name, "\n".join(lines))


def cycle_freqs(t, clk, threshold):
    """Each cycle's frequency at the middle of the cycle, from CLK's rising edges."""
    r = edges.rising_edges(t, clk, threshold)
    return 0.5 * (r[1:] + r[:-1]), 1.0 / np.diff(r), r


def step_difference(ref, run, t_step, t0):
    """f(run) - f(ref) at run's cycles that start after t_step (ref between its own cycles):
    (t - t_step, df). ref, run: (cycle middles, frequencies, edges)."""
    tm, fm, r = run
    keep = (r[:-1] >= t_step) & (tm <= ref[0][-1]) & (tm >= ref[0][0])
    return tm[keep] - t_step, fm[keep] - np.interp(tm[keep], ref[0], ref[1])


# ---- a step's settling, fitted over the whole record ----

STEP_FORMS = ("one pole", "two poles", "ringing", "pole and ringing")
SETTLED_MAX = 0.01      # the fit's remaining transient at the record's end, of the response's peak
FIT_MAX = 0.02          # the fit's rms error over the record, of the response's peak


def _basis(form, q, t):
    one = np.ones_like(t)
    if form == "one pole":
        return np.vstack([one, np.exp(-t / q[0])]).T
    if form == "two poles":
        return np.vstack([one, np.exp(-t / q[0]), np.exp(-t / q[1])]).T
    if form == "ringing":
        env = np.exp(-t / q[0])
        w = 2 * math.pi / q[1]
        return np.vstack([one, env * np.cos(w * t), env * np.sin(w * t)]).T
    env = np.exp(-t / q[1])
    w = 2 * math.pi / q[2]
    return np.vstack([one, np.exp(-t / q[0]), env * np.cos(w * t), env * np.sin(w * t)]).T


def _solve(form, q, t, y):
    m = _basis(form, q, t)
    coef, *_ = np.linalg.lstsq(m, y, rcond=None)
    return coef, float(np.sum((m @ coef - y) ** 2))


def _simplex(fun, x0, scale, iters=400):
    """Nelder and Mead's downhill simplex from x0."""
    pts = [np.asarray(x0, dtype=float)]
    for k in range(len(x0)):
        x = pts[0].copy()
        x[k] += scale
        pts.append(x)
    vals = [fun(x) for x in pts]
    for _ in range(iters):
        order = np.argsort(vals)
        pts, vals = [pts[k] for k in order], [vals[k] for k in order]
        if abs(vals[-1] - vals[0]) <= 1e-12 * (abs(vals[0]) + 1e-300):
            break
        mid = np.mean(pts[:-1], axis=0)
        xr = mid + (mid - pts[-1])
        fr = fun(xr)
        if fr < vals[0]:
            xe = mid + 2 * (mid - pts[-1])
            fe = fun(xe)
            pts[-1], vals[-1] = (xe, fe) if fe < fr else (xr, fr)
        elif fr < vals[-2]:
            pts[-1], vals[-1] = xr, fr
        else:
            xc = mid + 0.5 * (pts[-1] - mid)
            fc = fun(xc)
            if fc < vals[-1]:
                pts[-1], vals[-1] = xc, fc
            else:
                pts = [pts[0]] + [pts[0] + 0.5 * (x - pts[0]) for x in pts[1:]]
                vals = [vals[0]] + [fun(x) for x in pts[1:]]
    k = int(np.argmin(vals))
    return pts[k], vals[k]


class StepFit:
    """A step's response d(t) after a step at t = 0, from its record (t, y) and a least-squares
    fit of A + the transient of one pole, two poles, a decaying sine, or a pole and a decaying sine
    (the form). settled: A; the record's tail beyond its end is the fit's. K(s) = A + s times the
    Laplace transform of d - A, from the record itself (and, before its first sample, the fit where
    it fits to SETTLED_MAX, else the first sample held): K(0) = settled, K(inf) = early. fraction
    and tau_eq: the one pole with the same early part and the same phase near DC (fraction
    1 - early / settled, tau the first moment of the slow part, so that K(s) / K(0) = 1 - a s tau
    + ...). is_settled: the fit holds the record and has either died away by its end or held one
    and a half of its sine's periods."""

    def __init__(self, form, q, coef, t, y):
        self.form, self.q, self.coef = form, tuple(float(x) for x in q), coef
        self.settled = float(coef[0])
        self.t, self.y = np.asarray(t, dtype=float), np.asarray(y, dtype=float)
        self.t_end = float(t[-1])
        scale = max(float(np.max(np.abs(self.y))), abs(self.settled), 1e-300)
        self.resid = float(np.sqrt(np.mean((self(t) - y) ** 2))) / scale
        # a sine's envelope, not its value at that instant
        if form == "ringing":
            left = math.hypot(coef[1], coef[2]) * math.exp(-self.t_end / q[0])
        elif form == "pole and ringing":
            left = abs(coef[1]) * math.exp(-self.t_end / q[0]) \
                + math.hypot(coef[2], coef[3]) * math.exp(-self.t_end / q[1])
        else:
            left = abs(self(np.array([self.t_end]))[0] - self.settled)
        self.remaining = float(left) / scale
        self.period = q[-1] if form in ("ringing", "pole and ringing") else 0.0
        # terms that cancel each other (any far above the response) fit no settling
        slowest = max(q[0], q[1] if form in ("two poles", "pole and ringing") else 0.0)
        self.sane = float(np.max(np.abs(coef[1:]))) <= 10 * scale
        self.is_settled = self.sane and self.resid <= FIT_MAX and (
            (self.remaining <= SETTLED_MAX and slowest <= self.t_end / 2.5)
            or 0 < self.period <= self.t_end / 1.5)
        self.agree = 0.0
        # the record's own time axis for K(s): before its first sample (the fit, where it meets
        # that sample, else the sample held), then its samples, then the fit's tail over ten of
        # its slowest time constants
        t0 = float(self.t[0])
        head_t = np.linspace(0.0, t0, 16)
        meets = abs(float(self(np.array([t0]))[0]) - self.y[0]) <= SETTLED_MAX * scale
        head = self(head_t) if meets else np.full(16, self.y[0])
        tail_t = np.linspace(self.t_end, self.t_end + 10 * slowest, 400)[1:]
        self._tt = np.concatenate((head_t[:-1], self.t, tail_t))
        self._dd = np.concatenate((head[:-1], self.y, self(tail_t))) - self.settled
        self.early = float(self.settled + self._dd[0])
        self.slope0 = float(np.trapezoid(self._dd, self._tt))
        slow = self.settled - self.early
        self.fraction = slow / self.settled if self.settled else 0.0
        self.tau_eq = -self.slope0 / slow if slow else 0.0

    def __call__(self, t):
        return _basis(self.form, self.q, np.asarray(t, dtype=float)) @ self.coef

    def k(self, s):
        """K(s) = A + s L{d - A}(s), the transform of the record taken exactly for d linear
        between its points (s L tends to d(0+) - A at high s)."""
        s = np.atleast_1d(np.asarray(s, dtype=complex))[:, None]
        t, d = self._tt, self._dd
        h = np.diff(t)[None, :]
        d0, slope = d[None, :-1], (np.diff(d) / np.diff(t))[None, :]
        x = s * h
        small = np.abs(x) < 1e-3
        xs = np.where(small, 1.0, x)
        # the segment's integral of (d0 + slope u) exp(-s u) du, times s, over [0, h]
        e = np.exp(-xs)
        one = np.where(small, x - x * x / 2, 1 - e)
        two = np.where(small, x * x / 2, 1 - e * (1 + xs))
        seg = d0 * one + slope * np.where(small, h * x / 2 - h * x * x / 3,
                                          two / np.where(s == 0, 1.0, s))
        # with exp(-s t_i): s L{d - A} summed over the segments
        sl = np.sum(np.exp(-s * t[None, :-1]) * seg, axis=1)
        return self.settled + np.where(np.abs(s[:, 0]) > 0, sl, 0.0)


def fit_step(t, d, tau_min, first_part=True):
    """The least-squares StepFit of d(t) over the whole record, the best of the forms by Akaike's
    criterion (each time constant and its amplitude cost two parameters). Each
    form's time constants from a grid over the record's span, refined by a simplex; none shorter
    than tau_min (a faster part belongs to the step's early response), no ringing period longer
    than twice the record. Settled only where the fit of the record's first two thirds gives the
    same settled value within SETTLED_MAX of the response's peak."""
    t, d = np.asarray(t, dtype=float), np.asarray(d, dtype=float)
    if len(t) < 8:
        raise BenchError(f"a step's record has {len(t)} cycles: too few to fit its settling")
    span = float(t[-1])
    taus = np.geomspace(tau_min, max(30 * span, 2 * tau_min), 28)
    # the swing loop rings slower than a few of the ring's cycles: a faster sine is a fit's wiggle
    periods = np.geomspace(max(span / 12, 4 * tau_min), max(2 * span, 8 * tau_min), 18)
    grids = {"one pole": [(x,) for x in taus],
             "two poles": [(x, y) for x in taus for y in taus if y >= 2 * x],
             "ringing": [(x, y) for x in taus[::2] for y in periods],
             "pole and ringing": [(x, y, z) for x in taus[::3] for y in taus[::3]
                                  for z in periods[::2]]}
    low = {"one pole": (tau_min,), "two poles": (tau_min, tau_min),
           "ringing": (tau_min, periods[0]), "pole and ringing": (tau_min, tau_min, periods[0])}
    high = {"one pole": (np.inf,), "two poles": (np.inf, np.inf), "ringing": (np.inf, 2 * span),
            "pole and ringing": (np.inf, np.inf, 2 * span)}
    # a floor under the residual (a part in 1e5 of the record), so that a record that one pole
    # fits to rounding is not handed to a form with more terms
    floor = len(t) * (1e-5 * float(np.max(np.abs(d)))) ** 2
    best = None
    for form in STEP_FORMS:
        q0 = min(grids[form], key=lambda q: _solve(form, q, t, d)[1])

        def bounded(x, form=form):
            q = np.clip(np.exp(x), low[form], high[form])
            if form == "two poles":
                # two distinct poles: a pair closer than 2x cancels into any shape
                q = np.sort(q)
                q[1] = max(q[1], 2 * q[0])
            return q

        def cost(x, form=form):
            return _solve(form, bounded(x), t, d)[1]
        x, rss = _simplex(cost, np.log(q0), 0.3)
        q = bounded(x)
        k = {"one pole": 3, "two poles": 5, "ringing": 5}.get(form, 7)
        aic = len(t) * math.log(max(rss, floor, 1e-300) / len(t)) + 2 * k
        coef, _ = _solve(form, q, t, d)
        if form != "one pole" and np.max(np.abs(coef[1:])) > 10 * np.max(np.abs(d)):
            continue
        if best is None or aic < best[0]:
            best = (aic, form, q)
    _, form, q = best
    coef, _ = _solve(form, q, t, d)
    fit = StepFit(form, q, coef, t, d)
    if first_part and fit.is_settled:
        # the record's first two thirds must tell the same settled value: a form with terms to
        # spare fits a record that has not settled yet, and reads its own tail as settled
        part = t <= 2 * span / 3
        early_fit = fit_step(t[part], d[part], tau_min, first_part=False)
        scale = max(float(np.max(np.abs(d))), 1e-300)
        fit.agree = abs(early_fit.settled - fit.settled) / scale
        fit.is_settled = fit.agree <= SETTLED_MAX
    return fit


def crossings(t, v, rising):
    """Times where v crosses zero (rising or falling), linearly interpolated."""
    s = v >= 0
    k = np.nonzero((~s[:-1] & s[1:]) if rising else (s[:-1] & ~s[1:]))[0]
    frac = -v[k] / (v[k + 1] - v[k])
    return t[k] + frac * (t[k + 1] - t[k])


def read_settled(c, p, plan):
    """From the settled ring before the snapshot: its frequency, the swing loop's state (the ISF
    deck's start), VBN, VBP and VINT, and the bias points of A1's stage at N_BIAS phases after A1's
    rising crossing."""
    d = edges.read_wrdata(os.path.join(c["dir"], "noise_sens.txt"), ["clk"] + SAVE_SENS)
    t = d["t"]
    r = edges.rising_edges(t, d["clk"], c["vdd"] / 2)
    if len(r) < 20:
        raise BenchError("noise, sensitivities: the ring did not start")
    fk, tk = 1.0 / np.diff(r), r[1:]
    t0 = 1.0 / p["f0"]
    first = plan["t_snap"]
    gaps = np.diff(r[r > 0.5 * first])
    if np.max(gaps) > 1.5 * np.median(gaps) or first - r[-1] > 2 * t0:
        raise BenchError("noise, sensitivities: the ring stopped or skipped")
    pre = (tk > first - 8 * t0) & (tk < first)
    a1r = crossings(t, d["xring.a1"] - d["xring.a1n"], True)
    a1r = a1r[(a1r > first - 5 * t0) & (a1r < first)]
    if len(a1r) < 3:
        raise BenchError("noise, sensitivities: too few cycles before the snapshot")
    w0, w1 = a1r[0], a1r[-1]
    win = (t >= w0) & (t <= w1)
    per = (w1 - w0) / (len(a1r) - 1)
    pts = []
    for j in range(N_BIAS):
        tj = a1r[-2] + j * per / N_BIAS
        pts.append({"x": 2 * math.pi * j / N_BIAS,
                    **{k: float(np.interp(tj, t, d[k]))
                       for k in ("outp", "outn", "xring.a1", "xring.a1n")}})
    return {"f_before": float(np.mean(fk[pre])), "points": pts,
            "bias": {k: float(np.mean(d[k][win])) for k in ("vbn", "vbp", "xrb.vint")},
            "state": {k: float(np.mean(d["xrb." + k][win])) for k in ("vint", "smax", "smin")},
            "vpp": float(np.max(d["xring.a1"][win]) - np.min(d["xring.a1"][win]))}


def read_branch(c, names):
    """One branch's record over its runs (names: the first and its continuations): (t, CLK)."""
    ts, vs = [], []
    for name in names:
        d = edges.read_wrdata(os.path.join(c["dir"], name + ".txt"), ["clk"])
        keep = d["t"] > (ts[-1][-1] if ts else -1.0)
        ts.append(d["t"][keep])
        vs.append(d["clk"][keep])
    return np.concatenate(ts), np.concatenate(vs)


def run_steps(c, pool, cir, snap, branches, t_step, hold, t_stop, t0, what):
    """The branches [(name, alter lines)] from one saved state, the first the unstepped reference,
    each held for hold after t_step. While a step's fit has not settled, every branch runs on
    from its own saved end, to one and a half of a ringing fit's periods or
    by another hold, up to t_stop. Returns {name: StepFit of f(name) - f(reference)}, the longest
    hold read and each branch's runs (read_branch)."""
    d = c["dir"]
    alters = dict(branches)
    ref_name = branches[0][0]
    runs = {name: [] for name, _ in branches}
    todo, t_until, fits, freqs = list(alters), t_step + hold, {}, {}
    while True:
        jobs = []
        for name in todo:
            run_name = f"{name}_{len(runs[name])}" if runs[name] else name
            start = runs[name][-1] + ".snap" if runs[name] else snap
            # the step's sources altered again after a run's own saved end, to be safe
            jobs.append(pool.submit(branch_run, d, run_name, cir,
                                    [(run_name, start, alters[name])], t_until, "v(clk)"))
            runs[name].append(run_name)
        for j in jobs:
            j.result()
        for name in todo:
            t, clk = read_branch(c, runs[name])
            freqs[name] = cycle_freqs(t, clk, c["vdd"] / 2)
            gaps = np.diff(freqs[name][2])
            if len(gaps) < 8 or np.max(gaps) > 1.5 * np.median(gaps) or \
                    t[-1] - freqs[name][2][-1] > 2 * np.median(gaps):
                raise BenchError(f"{what}: the ring stopped or skipped in {name}")
        for name in todo:
            if name != ref_name:
                tt, df = step_difference(freqs[ref_name], freqs[name], t_step, t0)
                keep = tt >= FIT_FROM * t0
                fits[name] = fit_step(tt[keep], df[keep], 2 * t0)
        open_fits = [name for name, f in fits.items() if not f.is_settled]
        if not open_fits or t_until >= t_stop * (1 - 1e-9):
            break
        need = [1.6 * fits[n].period for n in open_fits]
        t_until = min(t_stop, max(t_until + hold, t_step + max(need)))
        # every step runs on: they share the swing loop, and a fit that reads settled beside one
        # that does not may have missed a tail slower than its record
        todo = list(alters)
    return fits, t_until - t_step, runs


def shaped(s_v, k):
    """s_v |K(f)/k_ref|^2 and k_ref for a source whose entry is K(f) (see the module's text)."""
    kf = k["fit"].k(2j * math.pi * F_GRID) / STEP_V
    kref = max(abs(k["k_early"]), abs(k["k_settled"]))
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
    # the settled state first: its ring gives the ISF deck its start and the bias points, and
    # every step of the sensitivities starts from it
    plan = sens_plan(c, p)
    save = "v(clk) " + " ".join(f"v({n})" for n in SAVE_SENS)
    settle_run(d, "noise_sens", sens_netlist(c, p, plan), plan["tstep"], plan["t_snap"],
               plan["t_stop"], save)
    sens = read_settled(c, p, plan)
    q_kick = KICK_FRACTION * p["cnode_f"] * sens["vpp"]
    isf_text, t_set, kicks, _ = isf_deck(c, dict(p, state=sens["state"]), q_kick)
    j_isf = pool.submit(run, d, "noise_isf", isf_text)
    j_cell = pool.submit(run, d, "noise_cell", cell_noise_deck(c, p, sens["points"], sens["bias"]))
    j_bias = pool.submit(run, d, "noise_bias", bias_noise_deck(c, p, sens["bias"]))
    fits, hold, _ = run_steps(c, pool, os.path.join(d, "noise_sens.cir"),
                              os.path.join(d, "noise_sens.snap"), sens_branches(p, plan),
                              plan["t_step"], plan["hold"], plan["t_stop"], 1.0 / p["f0"],
                              "noise, sensitivities")
    for nm in SENS_SOURCES:
        f = fits[f"noise_sens_{nm}"]
        if not f.is_settled:
            notes.append(f"the {nm} step had not settled in {hold * 1e9:.0f} ns (its fit, "
                         f"{f.form}, is {f.resid * 100:.1f} % off the record and leaves "
                         f"{f.remaining * 100:.1f} % of its peak at the end): its entry below "
                         f"about {1e-6 / hold:.0f} MHz is the fit's extrapolation")
        sens[nm] = {"k_early": f.early / STEP_V, "k_settled": f.settled / STEP_V,
                    "tau": f.tau_eq, "fit": f}
    sens["hold"] = hold
    j_cell.result()
    _, bfig = j_bias.result()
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
    figs.append(("noise_sens_hold_ns", sens["hold"] * 1e9))
    for nm in SENS_SOURCES:
        f = sens[nm]["fit"]
        peak = float(np.max(np.abs(f.k(2j * math.pi * np.geomspace(1e5, 1e9, 81))))) / STEP_V
        figs += [(f"noise_k_{nm}_early_mhz_per_v", sens[nm]["k_early"] / 1e6),
                 (f"noise_k_{nm}_settled_mhz_per_v", sens[nm]["k_settled"] / 1e6),
                 (f"noise_k_{nm}_peak_mhz_per_v", peak / 1e6),
                 (f"noise_k_{nm}_tau_ns", sens[nm]["tau"] * 1e9),
                 (f"noise_k_{nm}_form", STEP_FORMS.index(f.form)),
                 (f"noise_k_{nm}_settled_fit", int(f.is_settled)),
                 (f"noise_k_{nm}_fit_resid_pct", f.resid * 100)]
    figs.append(("noise_kvco_mhz_per_v", p["kvco"] / 1e6))
    notes.append("the swing loop's detectors and comparators (their noise into VINT) are not in "
                 "the budget, and the ring's sensitivity to the swing they read is not measured")
    notes.append("VREF (the chip's bandgap) is an ideal source in the benches: its noise is in "
                 "neither the vring line nor the pump's")
    return m, figs, notes
