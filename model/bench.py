#!/usr/bin/env python3
"""Command bench `model`: the blocks measured at this corner and temperature, then the loop model.

Run by signoff once for each corner and temperature, in $SIGNOFF_DIR, with $SIGNOFF_HEADER (models,
corner, temperature, {vdd} {vref} {iref}) and $SIGNOFF_NETLIST (the leaf cells, extracted where
drawn), plus the hand-written level spice/vco.spice. Every figure below comes
from this bench's own runs:

  1. blocks (one deck): VRING of the regulator at DC and its settling from EN; the pump's preset
     taps (pump off) and the time constant with which a preset pulls C1; the pump's Icp at codes
     8, 16, 32, 63 with WELL at the middle tap; the filter's R, C1 and C2 from the netlist's own
     devices at this corner;
  2. the well's path (the top band, from a cold kick): the ring's start-up to 1 % and 0.2 %, the
     swing loop's settled state (VINT and its detectors' holds), saved there (ngspice's snsave),
     then three branches from it (snload): WELL held at the middle tap, and stepped to the low and
     to the high tap. Each step's response, its branch's frequency less the held branch's, is
     fitted over its whole settling, damped or ringing (noise_meas.fit_step): f at the three taps
     and the slow part of the well's gain (the swing loop, DR5: the one pole with the same early
     part and the same phase near DC, its fraction and time constant);
  3. the well (op and AC, the ring at its balanced point): the well's capacitance and leakage at
     the middle tap (DR4); the bias (a transient from the replica's EN): VBN's first arrival at its
     value in the running ring; both beside the well-path deck;
  4. the band table (two decks, side by side, from the top band's settled swing loop): bands 31
     and 0 at the middle, low, high and middle taps again (the two middle readings take out the
     swing loop's remaining drift), then bands 47 and 15 at the middle tap after a band switch (its
     step and time constant, for the model's band trials); every band's f_mid, kappa and kappa2
     between them (log f linear in log units, a ring's power law);
  5. the real-number SystemVerilog model with the project's RTL (Icarus), from cold start at
     N = 8, 10, 12, 14, 16, with the figures above as plusargs: the band that the RTL's search picks,
     the icp that its trim chooses from its own counts, and the lock time (from RST_N's rise, the
     enable being set at reset, to LOCK's last rise, LOCK then high for 5 us);
  6. for each N, model/loop.py with that icp, |Kvco| at the lock point on the table, R, C1, C2,
     Cwell, the Tref/2 delay and the well path's pole: crossover, phase margin, bandwidth.
  7. at N = 16 (800 MHz), its band and lock point and the trim's icp: the noise runs of
     model/noise_meas.py (impulse sensitivity from charge kicks, device noise at the cycle's bias
     points, the pump in lock, VBN, VBP and VRING with the ring's sensitivities to each, stepped
     from one saved state against an unstepped branch), then
     the budget of model/noise_budget.py through that N's loop: jitter_ps, jitter_<source>_ps,
     snr_clock_db, and noise_budget.json in the run folder.

Rows: jitter_ps (N = 16; none where N = 16 has no loop figures, a note says so),
bandwidth_min_mhz, bandwidth_max_mhz, phase_margin_min_deg (worst over N; printed only when every
N has its figures: where no band reaches N fref, e.g. N = 16 at ss, a note says so and the rows
have no figure) and lock_time_us (worst over N; printed only when every N locked and the bias
arrived). Other lines are the measurements and the per-N figures; `note:` lines say what was not
computed. Exits non-zero, with its reason, when a simulation or a measurement fails (a ring that
stops, a swing loop that does not settle, steps that disagree, a noise run that fails). Two
simulations at a time ($MODEL_BENCH_JOBS sets how many). Every step, here and in the noise runs,
is held until its fit has settled (at most three holds), so a swing loop that rings holds them
longer. At tt 27 C on the ring of 4336f9b, one simulation at a time on a machine running about
four, the bench took 917 s of CPU with KLU in the ISF and tuning decks against 978 s without, every
figure the same (build/signoff/klu_model_tt27 and base2_model_tt27). Of the runs' times: the well
path's start 85 s and branches 146 s (held 70 ns), the tuning decks 203 s, the sensitivities'
settling 78 s and branches 159 s (held 70 ns), the ISF transient 181 s (doc/failures.md, model
bench run time).
"""
from concurrent.futures import ThreadPoolExecutor
import math
import os
import re
import resource
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "..", "benches", "lib"))
import edges  # noqa: E402
import ngrun  # noqa: E402
import loop  # noqa: E402
import noise_meas  # noqa: E402

# at most this many simulations at a time (ngspice or vvp)
JOBS = max(1, int(os.environ.get("MODEL_BENCH_JOBS", "2")))

# ---- the design as built (change with the blocks) ----
NBITS = 6               # band bits B0..B(NBITS-1) of the vco (spice/vco.spice)
N0_UNITS = 15           # base units a cell: band b runs N0_UNITS + b units (n0 of the delay cell)
RATIOS = (8, 10, 12, 14, 16)
F_REF = loop.F_REF
ICP_CODES = (8, 16, 32, 63)   # codes at which the pump is measured; Icp between them interpolated
# measurement settings: trap, 50 steps a cycle, a few tens of cycles (architecture, section 9)
STEPS_PER_CYCLE = 50
# Cycles are counted at the guessed frequency; a run is kept if the ring ran at 0.45 to 1.15 times
# the guess (at least 43 steps a cycle, at least 3 periods read on each plateau), else run again
# at the measured frequency.
STEP_START_CYCLES = 36  # from the kick to the settled state of the well-path deck, and at least
STEP_START_S = 130e-9   # this long (from a cold kick the swing loop rings with a period of about
                        # 60 ns and settles to 0.2 % in 130 ns at tt 27 C, band 63); run on to
START_RUNS = 3          # twice as long, up to START_RUNS times, while not within 1 % 12 cycles
                        # before the end
SETTLE_CYCLES = 5       # after each well step, before the period is read
MEASURE_CYCLES = 7      # periods read on each plateau
GUESS_WINDOW = (0.45, 1.15)
T_TAP_MAX = 40e-9       # the longest wait after a tap step (the rest is corrected), s
LOCK_REACH = 0.03       # how far outside the measured taps a lock point may lie, V
# the top band's frequency guessed for the well-path deck's time step, by corner (a guess off by
# more than -55 %/+15 % costs a second run; the ring bench's tables: about 0.7, 0.95 and 1.2 GHz)
WELLPATH_GUESS = {"ss": 0.8e9, "tt": 1.0e9, "ff": 1.25e9}
STEP_HOLD_CYCLES = 24   # cycles held after each well step there, and at least this long (run on
STEP_HOLD_S = 35e-9     # while a step's fit has not settled, noise_meas.run_steps)
WARM_START_S = 60e-9    # a tuning deck's first plateau from the top band's settled swing loop, and
                        # at least the top band's 1 % settling from cold (tt 27 C: band 31 within
                        # 0.1 % in 50 ns, band 0 within 0.3 % in 60 ns; the rest is the drift that
                        # the second middle-tap plateau takes out)
BAND_SWITCH_S = 40e-9   # a band switch of many bands inside a tuning deck


# a failed run or a missing figure: the bench stops with its message (ngspice's runs, the signoff
# environment and their errors: benches/lib/ngrun.py)
BenchError = ngrun.NgspiceError
env = ngrun.env
RUNS = ngrun.RUNS


ROOT = os.getcwd()


def levels():
    return "\n".join(f".include {ROOT}/spice/{f}.spice" for f in ("vco",))


SWING_STATE = ("vint", "smax", "smin")   # the swing loop's integrator and its detectors' holds
COLD_STATE = {"vint": 1.1, "smax": 0.5, "smin": 1.1}   # the ring bench's cold start: no swing seen


def swing_nodes(netlist):
    """The swing loop's state nodes that the replica bias has (VINT, SMAX, SMIN)."""
    with open(netlist) as f:
        text = f.read()
    m = re.search(r"^\.subckt\s+replica_bias\b(.*?)^\.ends", text, re.S | re.M | re.I)
    body = m.group(1) if m else ""
    return [k for k in SWING_STATE if re.search(rf"\s{k}\s", body, re.I)]


def kick(netlist, state=None):
    """The initial conditions that start the ring away from its balanced point, and the swing loop's
    integrator and detector holds: from a settled running ring (state), or as the ring bench starts
    cold (detectors reading no swing). Left at their balanced-ring values, the holds read a swing
    far above the target after the kick, the loop cuts the tails and the ring stops (tt 27 C, band
    63: dead from 20 to 95 ns)."""
    ic = ".ic v(xvco.xring.a1)=1.3 v(xvco.xring.a1n)=0.7"
    st = state or COLD_STATE
    for k in swing_nodes(netlist):
        ic += f" v(xvco.xrb.{k})={st[k]:.4f}"
    return ic


def check_running(r, t0, t1, what):
    """The ring ran through [t0, t1]: no period there longer than twice the median (a stop)."""
    e = r[(r >= t0) & (r <= t1)]
    if len(e) < 6:
        raise BenchError(f"{what}: the ring stopped ({len(e)} edges from {t0 * 1e9:.1f} to "
                         f"{t1 * 1e9:.1f} ns)")
    p = np.diff(e)
    if np.max(p) > 2 * np.median(p) or (t1 - e[-1]) > 3 * np.median(p):
        raise BenchError(f"{what}: the ring stopped or skipped between {t0 * 1e9:.1f} and "
                         f"{t1 * 1e9:.1f} ns")


def bits(value, n):
    return [(value >> k) & 1 for k in range(n)]


def vco_fixture(b, bsrc, pwl):
    """The oscillator on an ideal ring rail at the regulator's DC level, its bands from the
    sources bsrc and WELL from the PWL points pwl; NBIAS from the regulator's own reference (its
    VRING is not used)."""
    bnodes = " ".join(f"b{i}" for i in range(NBITS))
    return f"""{noise_meas.supplies()}
vvr vring 0 {b['vring']:.6f}
{bsrc}
vwell well 0 pwl({pwl})
xvco vdd vdd vdd 0 vring vring vring well nbias en {bnodes} clk vco
cload clk 0 100f"""


def run_ngspice(rundir, name, text):
    """Write and run one deck (benches/lib/ngrun.py); return (its stdout, {figure: value}). No
    measure may fail in this bench."""
    return ngrun.run_deck(rundir, name, text)


def need(fig, names, deck):
    missing = [k for k in names if k not in fig]
    if missing:
        raise BenchError(f"{deck}: measures missing: {missing}")
    return [fig[k] for k in names]


# ---- 1. blocks: regulator, pump, presets, filter ----

def blocks_deck(c):
    vdd = c["vdd"]
    lines = [f"""* model bench, blocks: regulator, pump, presets, filter, bias, corner {c['corner']}
.include {c['header']}
.include {c['netlist']}
{levels()}
vdd vdd 0 {{vdd}}
vref vref 0 {{vref}}
iref vdd iref {{iref}}
ven en 0 dc {{vdd}} pulse(0 {{vdd}} 0.1u 1n 1n 1 2)
* regulator, loaded with the ring's current (about 1.5 mA) and the filter's capacitors on VRING
xldo vdd 0 vref iref en vring nbias ldo
rload vring 0 930
cfilt vring 0 265p
* the pump alone, its rail from an ideal source at the regulator's level (set below), WELL held
vvr vr 0 1.40
vwa wa 0 1.34
vup up 0 0
vupb upb 0 {{vdd}}
vdn dn 0 0
vdnb dnb 0 {{vdd}}
vcpen cpen 0 {{vdd}}
vpre0 pre0 0 {{vdd}}
vpre1 pre1 0 {{vdd}}"""]
    lines += [f"vicp{k} icp{k} 0 0" for k in range(6)]
    lines += ["""xcp vdd 0 vr vref up upb dn dnb cpen pre0 pre1 icp0 icp1 icp2 icp3 icp4 icp5 wa c1a cp
xlfa wa c1a vr loop_filter
* the presets: a second pump, off, driving a filter of its own
vpp0 pp0 0 0
vpp1 pp1 0 0
vz z 0 0
vh h 0 {vdd}
xcpp vdd 0 vr vref z h z h z pp0 pp1 z z z z z z wp c1p cp
xlfp wp c1p vr loop_filter
* the filter's R: 10 uA through one loop_filter's R
xlfr wr cr 0 loop_filter
ir 0 wr 10u
vcr cr 0 1.30
* the presets in time: a third pump, off, its tap from middle to low at 0.2 us
vpt0 pt0 0 pwl(0 0 0.2u 0 0.2001u {vdd})
xcpt vdd 0 vr vref z h z h z pt0 z z z z z z z wt c1t cp
xlft wt c1t vr loop_filter
* C1 and C2: each driven alone at 1 MHz, the other plates at AC ground
xlfc w1 t1 0 loop_filter
vt1 t1 0 0 ac 1
vw1 w1 0 0
xlfd w2 t2 0 loop_filter
vt2 t2 0 0
vw2 w2 0 0 ac 1
.control
set num_threads=1
option method=trap
op
let vring_dc = v(vring)
echo "vring_dc_v = $&vring_dc"
let r_ohm = (v(wr) - v(cr))/10e-6
echo "r_filter_ohm = $&r_ohm"
* the pump's rail and WELL at the regulator's level and the middle tap
alter vvr dc=$&vring_dc
let wmid = vring_dc - 0.06
alter vwa dc=$&wmid"""]
    for code in ICP_CODES:
        b = bits(code, 6)
        lines += [f"alter vicp{k} dc={vdd * b[k]:.4f}" for k in range(6)]
        # UP alone: the sink's current from WELL; UP and DN: the net, so idn = iup + net
        lines += [f"alter vup dc={vdd:.4f}", "alter vupb dc=0",
                  "alter vdn dc=0", f"alter vdnb dc={vdd:.4f}", "op",
                  f"let iup{code} = -i(vwa)*1e6", f'echo "iup_{code}_ua = $&iup{code}"',
                  f"alter vdn dc={vdd:.4f}", "alter vdnb dc=0", "op",
                  f"let inet{code} = i(vwa)*1e6", f'echo "inet_{code}_ua = $&inet{code}"']
    # presets: 00 middle, 01 low, 10 high (pump off)
    for name, p0, p1 in (("mid", 0, 0), ("low", 1, 0), ("high", 0, 1)):
        lines += [f"alter vpp0 dc={vdd * p0:.4f}", f"alter vpp1 dc={vdd * p1:.4f}", "op",
                  f"let pre_{name} = v(wp)", f'echo "pre_{name}_v = $&pre_{name}"']
    tail = ["let lvl = 0.99*vfin",
            "let tcross = -1",
            "meas tran tcross when v(vring)=lvl cross=last",
            'echo "ldo_cross_s = $&tcross"',
            "meas tran vmin_tail min v(vring) from=2.5u to=3u",
            'echo "vring_min_tail_v = $&vmin_tail"',
            "wrdata blocks_preset.txt v(c1t)"]
    lines += ["ac lin 1 1e6 1e6",
              "let c1x = abs(imag(i(vt1)))/(2*pi*1e6)*1e12",
              "let c2x = abs(imag(i(vw2)))/(2*pi*1e6)*1e12",
              'echo "c1_pf = $&c1x"', 'echo "c2_pf = $&c2x"',
              "tran 5n 3u 0 5n",
              "let vfin = v(vring)[length(v(vring))-1]",
              'echo "vring_final_v = $&vfin"'] + tail + [".endc", ".end", ""]
    return "\n".join(lines)


BIAS_T_END = 3e-6       # the bias deck's length: the sequencer allows 1.5 us


def bias_deck(c, vring, well):
    """The vco at its middle band, not kicked, so that its ring stays at its balanced point and
    loads VBN and VBP with its gates as it does when the bias comes up; enabled at 0.1 us."""
    band = 2 ** (NBITS - 1)
    bsrc = "\n".join(f"vb{i} b{i} 0 {c['vdd'] * v:.4f}" for i, v in enumerate(bits(band, NBITS)))
    bnodes = " ".join(f"b{i}" for i in range(NBITS))
    return f"""* model bench, bias: the replica bias from EN, loaded by the vco, corner {c['corner']}
.include {c['header']}
.include {c['netlist']}
{levels()}
vdd vdd 0 {{vdd}}
vvr vr 0 {vring:.6f}
* NBIAS from a bench diode of the regulator's kind (the ring bench's)
ienb vdd nbr {{iref}}
xnbr nbr nbr 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1
venb enb 0 pwl(0 0 0.1u 0 0.101u {{vdd}})
vwb wb 0 {well:.6f}
{bsrc}
xvb vdd vdd vdd 0 vr vr vr wb nbr enb {bnodes} clkb vco
cclkb clkb 0 100f
.control
set num_threads=1
option method=trap
tran 5n {BIAS_T_END:.3e} 0 5n
wrdata bias.txt v(xvb.vbn) v(xvb.vbp)
.endc
.end
"""


def well_deck(c, vring, well):
    """The well's own capacitance and leakage at the middle tap: the vco on, its ring at its
    balanced point (no kick), op and a 1 MHz AC analysis of the current into WELL (the ring
    bench's method, DR4). No transient: a ring left at its balanced point would start."""
    band = 2 ** (NBITS - 1)
    bsrc = "\n".join(f"vb{i} b{i} 0 {c['vdd'] * v:.4f}" for i, v in enumerate(bits(band, NBITS)))
    bnodes = " ".join(f"b{i}" for i in range(NBITS))
    return f"""* model bench, well: the well's capacitance and leakage, corner {c['corner']}
.include {c['header']}
.include {c['netlist']}
{levels()}
vdd vdd 0 {{vdd}}
vvr vr 0 {vring:.6f}
ienb vdd nbr {{iref}}
xnbr nbr nbr 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1
ven en 0 {{vdd}}
vw2 w2 0 {well:.6f} ac 1
{bsrc}
xvw vdd vdd vdd 0 vr vr vr w2 nbr en {bnodes} clkw vco
cclkw clkw 0 100f
.control
set num_threads=1
op
let leak_na = i(vw2)*1e9
echo "well_leak_op_na = $&leak_na"
ac lin 1 1e6 1e6
let cw = abs(imag(i(vw2)))/(2*pi*1e6)*1e12
echo "cwell_ac_pf = $&cw"
.endc
.end
"""


def measure_well(c, b):
    _, figs = run_ngspice(c["dir"], "well", well_deck(c, b["vring"], b["pre"]["mid"]))
    leak, cw = need(figs, ["well_leak_op_na", "cwell_ac_pf"], "well")
    return {"leak": leak * 1e-9, "cwell": cw * 1e-12}


def run_bias(c, b):
    run_ngspice(c["dir"], "bias", bias_deck(c, b["vring"], b["pre"]["mid"]))


def measure_bias(c, w):
    """From EN until VBN first comes within 1 % of its value in the running ring (the well-path
    deck's, before its step). The ring here is not kicked, so the swing loop sees no swing and
    raises VBN (the tails' gate) at its full rate, and winds on past the running value once there:
    the first arrival is the time the bias and the swing loop's integrator need to bring the tails
    to their working point, an upper bound while the ring would start on the way. The swing loop's
    settling with the ring running is the well-path deck's start-up, which the caller adds. VBP
    is not timed here: with the swing loop in the replica it follows the ring's swing, which an
    unkicked ring does not have. None where VBN never arrives in the run."""
    d = edges.read_wrdata(os.path.join(c["dir"], "bias.txt"), ["vbn", "vbp"])
    t = d["t"]
    fig = {"vbn": float(d["vbn"][-1]), "vbp": float(d["vbp"][-1])}
    k = np.nonzero((t >= 0.1e-6) & (np.abs(d["vbn"] - w["vbn"]) <= 0.01 * abs(w["vbn"])))[0]
    if len(k) == 0:
        return None, fig
    return float(t[k[0]] - 0.1e-6), fig


def measure_blocks(c):
    out, fig = run_ngspice(c["dir"], "blocks", blocks_deck(c))
    r = {}
    r["vring"], r["r"], r["c1"], r["c2"] = need(fig, ["vring_dc_v", "r_filter_ohm", "c1_pf", "c2_pf"],
                                                "blocks")
    r["c1"] *= 1e-12
    r["c2"] *= 1e-12
    r["pre"] = dict(zip(("low", "mid", "high"),
                        need(fig, ["pre_low_v", "pre_mid_v", "pre_high_v"], "blocks")))
    icp = []
    for code in ICP_CODES:
        iup, inet = need(fig, [f"iup_{code}_ua", f"inet_{code}_ua"], "blocks")
        idn = iup + inet
        icp.append(0.5 * (iup + idn) * 1e-6)
        r[f"iup_{code}"], r[f"idn_{code}"] = iup * 1e-6, idn * 1e-6
    r["icp_codes"] = np.array(ICP_CODES, dtype=float)
    r["icp"] = np.array(icp)
    vfin, tcross, vmin_tail = need(fig, ["vring_final_v", "ldo_cross_s", "vring_min_tail_v"],
                                   "blocks")
    if tcross <= 0.1e-6 or vmin_tail < 0.99 * vfin:
        raise BenchError("blocks: the regulator did not settle within 1 % in 2.9 us from EN")
    r["ldo_settle"] = tcross - 0.1e-6
    d = edges.read_wrdata(os.path.join(c["dir"], "blocks_preset.txt"), ["c1t"])
    t = d["t"]
    # the preset's pull on C1: middle to low tap at 0.2 us, 63 % of the way
    v0, v1 = r["pre"]["mid"], r["pre"]["low"]
    k = np.nonzero((t > 0.2e-6) & ((d["c1t"] - v0) / (v1 - v0) >= 1 - math.exp(-1)))[0]
    if len(k) == 0 or abs(d["c1t"][-1] - v1) > 0.002:
        raise BenchError("blocks: the preset did not pull C1 to the low tap")
    r["pre_tau"] = float(t[k[0]] - 0.2e-6)
    return r


def icp_of_code(b, code):
    """The pump's current at a code, A: linear between the measured codes (through 0 below)."""
    codes = np.concatenate(([0.0], b["icp_codes"]))
    cur = np.concatenate(([0.0], b["icp"]))
    return float(np.interp(code, codes, cur))


# ---- 2. tuning: f(V) of one band at the three preset taps ----

def tune_deck(c, b, plan, name, t_start, t_tap, t_band, state):
    """The vco, the regulator's VRING ideal at its DC level, at each band of the plan in turn (the
    band bits switch while it runs), WELL stepping through that band's preset taps; one plateau a
    tap, the first from t_start after the kick, later ones t_tap after a tap step and t_band after
    a band switch (and at least SETTLE_CYCLES). The time step is set by the fastest guess, each
    plateau's length by its own band's guess. plan: [(band, f_guess, taps), ...]."""
    tstep = 1.0 / (max(g for _, g, _ in plan) * STEPS_PER_CYCLE)
    t = max(t_start, 8.0 / plan[0][1])
    pts = [(0.0, b["pre"][TAP_OF[plan[0][2][0]]])]
    bit_pts = {i: [(0.0, bits(plan[0][0], NBITS)[i])] for i in range(NBITS)}
    plateaus, switches = [], []
    for j, (band, fg, taps) in enumerate(plan):
        period = 1.0 / fg
        for k, key in enumerate(taps):
            settle = SETTLE_CYCLES * period
            if j or k:
                pts += [(t, pts[-1][1]), (t + 100e-12, b["pre"][TAP_OF[key]])]
                if k == 0:
                    for i in range(NBITS):
                        bit_pts[i] += [(t, bit_pts[i][-1][1]),
                                       (t + 100e-12, bits(band, NBITS)[i])]
                t += 100e-12
                settle = max(settle, t_band if k == 0 else t_tap)
            t_end = t + settle + (MEASURE_CYCLES + 1) * period
            # the plateau: its key, the window read, the time of the step before it (None after
            # the start and after a band switch), the previous plateau of the same band
            prev = plateaus[-1][0] if k else None
            plateaus.append(((band, key), t + settle, t_end, t if k else None, prev))
            if j and not k:
                switches.append((band, t - 100e-12, t_end))
            t = t_end
    pts.append((t, pts[-1][1]))
    pwl = " ".join(f"{tt:.6e} {vv:.6f}" for tt, vv in pts)
    bsrc = []
    for i in range(NBITS):
        bp = bit_pts[i] + [(t, bit_pts[i][-1][1])]
        bsrc.append(f"vb{i} b{i} 0 pwl(" + " ".join(f"{tt:.6e} {c['vdd'] * v:.4f}"
                                                    for tt, v in bp) + ")")
    bsrc = "\n".join(bsrc)
    what = "; ".join(f"band {bd} at {' '.join(tp)}" for bd, _, tp in plan)
    text = f"""* model bench, {name}: {what}; corner {c['corner']}
.include {c['header']}
.include {c['netlist']}
{levels()}
{vco_fixture(b, bsrc, pwl)}
{kick(c['netlist'], state)}
.save v(clk)
{noise_meas.TRAN_SOLVER}
.control
set num_threads=1
option method=trap
tran {tstep:.4e} {t:.6e} 0 {tstep:.4e}
wrdata {name}.txt v(clk)
.endc
.end
"""
    return text, plateaus, switches


TAP_OF = {"low": "low", "mid": "mid", "high": "high", "mid2": "mid"}
DRIFT_MAX = 0.01        # the largest drift of a band's middle tap over its plateaus (1 %)


def plateau_freqs(c, name, plateaus, slow):
    """The settled frequency of each plateau, and the middle of its window. After a tap step the
    swing loop moves the frequency on by f(t) = A - r(t) (A - A_prev), r the part of the well
    path's own step still to come (slow(t), well_response); a window that opens before
    r has died away reads f_bar = A - m (A - A_prev), with m the mean of r over the window's
    cycles, so A = (f_bar - m A_prev) / (1 - m). A plateau whose ring stopped fails the bench."""
    d = edges.read_wrdata(os.path.join(c["dir"], name + ".txt"), ["clk"])
    r = edges.rising_edges(d["t"], d["clk"], c["vdd"] / 2)
    out, when = {}, {}
    for key, t0, t1, t_step, prev in plateaus:
        e = r[(r >= t0) & (r <= t1)]
        if len(e) < 4:
            out[key] = None
            continue
        f_bar = (len(e) - 1) / (e[-1] - e[0])
        if t_step is not None and slow is not None and out.get(prev):
            m = float(np.mean(slow(0.5 * (e[1:] + e[:-1]) - t_step)))
            f_bar = (f_bar - m * out[prev]) / (1 - m)
        out[key] = f_bar
        when[key] = 0.5 * (e[0] + e[-1])
    return out, when, r


def measure_bands(c, b, plan, t_start, t_tap, t_band, slow, state):
    """f at each band's taps, in one run from the top band's settled swing loop (state); run again
    with the measured frequencies as the guesses where a band ran faster than the time step allows
    or slower than its plateaus hold (at most three tries). A band at three taps is read at the
    middle tap before and after them (mid, low, high, mid2): the two middle readings give the
    drift of a swing loop not yet settled, which is taken out linearly in time (more than
    DRIFT_MAX: run again with the first plateau twice as late; still more fails the bench)."""
    plan = [list(x) for x in plan]
    for attempt in range(3):
        name = f"tune_b{'_'.join(str(x[0]) for x in plan)}_{attempt}"
        text, plateaus, switches = tune_deck(c, b, plan, name, t_start, t_tap, t_band, state)
        run_ngspice(c["dir"], name, text)
        f, when, r = plateau_freqs(c, name, plateaus, slow)
        again = False
        for x in plan:
            got = [f[(x[0], k)] for k in x[2]]
            if any(v is None for v in got):
                x[1] *= 0.4
                again = True
            elif not GUESS_WINDOW[0] * x[1] <= max(got) <= GUESS_WINDOW[1] * x[1]:
                x[1] = max(got)
                again = True
        if again:
            continue
        # a swing loop still settling from the warm start (ss -40 C: band 31 +2 %): once more
        # with the first plateau twice as late
        drifted = any("mid2" in x[2] and abs(f[(x[0], "mid2")] / f[(x[0], "mid")] - 1) > DRIFT_MAX
                      for x in plan)
        if not drifted or attempt == 2:
            break
        t_start = 2 * t_start
    else:
        raise BenchError(f"tuning: bands {[x[0] for x in plan]} gave no steady frequency in "
                         f"three tries (last guesses {[round(x[1] / 1e6) for x in plan]} MHz)")
    check_running(r, plateaus[0][1], plateaus[-1][2], f"tuning deck {name}")
    out = {}
    for x in plan:
        bd = x[0]
        got = {k: f[(bd, k)] for k in x[2]}
        if "mid2" in got:
            t0, t1 = when[(bd, "mid")], when[(bd, "mid2")]
            drift = (got["mid2"] - got["mid"]) / (t1 - t0)
            if abs(got["mid2"] - got["mid"]) > DRIFT_MAX * got["mid"]:
                raise BenchError(f"tuning: band {bd} drifted {(got['mid2'] / got['mid'] - 1) * 100:+.2f} % "
                                 f"at the middle tap over its plateaus (more than "
                                 f"{DRIFT_MAX * 100:g} %): the swing loop did not settle")
            for k in ("low", "high"):
                got[k] -= drift * (when[(bd, k)] - t0)
            got["drift_pct"] = (got["mid2"] / got["mid"] - 1) * 100
            del got["mid2"]
        out[bd] = got
    # a band switch of many bands at the middle tap: f(t) = A + B exp(-t/tau) from the switch to the
    # end of the new band's plateau; the error just after it is -B/A (the swing loop's settling,
    # for the model's band trials)
    sw = []
    for bd, ts, te in switches:
        fk = 1.0 / np.diff(r)
        tk = r[1:]
        period = 1.0 / out[bd]["mid"]
        after = (tk > ts + period) & (tk < te)
        a, bb, tau = fit_settling(tk[after] - ts, fk[after], 0.0, 2 * period)
        # kept where it is a fit of a settling: tau under half the plateau's length
        sw.append((bd, -bb / a * 100, tau, tau < 0.5 * (te - ts)))
    return out, sw


# ---- the band search and the trim (the logic's rules; see the module's text) ----

def f_mid_interp(meas, band, n0):
    """f at the middle tap of any band, from the measured bands: log f linear in log u between
    them, u = n0 + band units a cell (a power law of the units: within 2 % from the two end bands
    alone and 0.2 % from four bands on the first loop's ring at tt)."""
    ks = sorted(meas)
    lu = np.log([n0 + k for k in ks])
    lf = np.log([meas[k]["mid"] for k in ks])
    if len(ks) == 1:
        # a ring's frequency grows slower than its unit count (fixed wiring and buffer load)
        return float(meas[ks[0]]["mid"] * ((n0 + band) / (n0 + ks[0])) ** 0.5)
    x = math.log(n0 + band)
    if x <= lu[0] or x >= lu[-1]:
        j = 0 if x <= lu[0] else len(ks) - 2
        return float(math.exp(lf[j] + (lf[j + 1] - lf[j]) / (lu[j + 1] - lu[j]) * (x - lu[j])))
    return float(math.exp(np.interp(x, lu, lf)))


def quad(v, f):
    """f(V) = a + b (V - V1) + c (V - V1)^2 through the three taps."""
    v = np.asarray(v)
    return np.polyfit(v - v[1], np.asarray(f), 2), v[1]


# ---- 3. the well's path: start-up, well step, Cwell, pole ----

def wellpath_netlist(c, b, band, t_step, t_stop):
    """The vco at one band, kicked cold at 0 at the middle tap; WELL's source has the corners of
    a step at t_step but no step (each branch from the settled state alters it)."""
    pwl = noise_meas.step_pwl(b["pre"]["mid"], 0.0, t_step, t_stop)
    bsrc = "\n".join(f"vb{i} b{i} 0 {c['vdd'] * v:.4f}" for i, v in enumerate(bits(band, NBITS)))
    nodes = " ".join(f"v(xvco.xrb.{k})" for k in swing_nodes(c["netlist"]))
    return f"""* model bench, wellpath: band {band} from a cold start, WELL stepped from its settled state, corner {c['corner']}
.include {c['header']}
.include {c['netlist']}
{levels()}
{vco_fixture(b, bsrc, pwl)}
{kick(c['netlist'])}
.save v(clk) v(xvco.vbn) v(xvco.vbp) {nodes}
.options method=trap
"""


def fit_settling(t, f, f_before, min_tau):
    """f(t) = A + B exp(-t/tau) after a step at t = 0: (A, B, tau) of least squares, tau on a grid
    from min_tau up; the fraction of the change that settles slowly is -B / (A - f_before)."""
    best = None
    for tau in np.geomspace(min_tau, 200 * min_tau, 120):
        m = np.vstack([np.ones_like(t), np.exp(-t / tau)]).T
        sol, *_ = np.linalg.lstsq(m, f, rcond=None)
        res = float(np.sum((m @ sol - f) ** 2))
        if best is None or res < best[0]:
            best = (res, sol[0], sol[1], tau)
    _, a, bb, tau = best
    return a, bb, tau


def measure_well_path(c, b, band, f0, pool):
    """The top band from a cold start: its settling (1 % and 0.2 %), the swing loop's settled state
    (the warm start of the tuning decks), then from that state (saved) three branches: WELL held at
    the middle tap and stepped to the low and to the high tap. Each step's response is the
    stepped branch's frequency less the held one's, fitted over its whole settling
    (noise_meas.fit_step): its settled value gives the tap's frequency, its early part and its
    first moment the slow part of the well's gain (the swing loop: fraction and time constant of
    one pole with the same phase near DC, weighted over the two steps)."""
    d = c["dir"]
    name = "wellpath"
    nodes = swing_nodes(c["netlist"])
    save = " ".join(["v(clk)", "v(xvco.vbn)", "v(xvco.vbp)"] + [f"v(xvco.xrb.{k})" for k in nodes])
    cir = os.path.join(d, name + ".cir")
    for attempt in range(3):
        period = 1.0 / f0
        tstep = period / STEPS_PER_CYCLE
        hold = max(STEP_HOLD_CYCLES * period, STEP_HOLD_S)
        t1 = max(STEP_START_CYCLES * period, STEP_START_S)
        t_stop = 2 ** START_RUNS * t1 + 4 * tstep + noise_meas.HOLD_MAX * hold
        netlist = wellpath_netlist(c, b, band, t1 + 4 * tstep, t_stop)
        pool.submit(noise_meas.settle_run, d, name, netlist, tstep, t1, t_stop, save).result()
        runs, t_snap = [name], t1
        while True:
            rec = [edges.read_wrdata(os.path.join(d, x + ".txt"), ["clk", "vbn", "vbp"] + nodes)
                   for x in runs]
            dd = {k: np.concatenate([x[k][x["t"] > (rec[j - 1]["t"][-1] if j else -1.0)]
                                     for j, x in enumerate(rec)]) for k in rec[0]}
            r = edges.rising_edges(dd["t"], dd["clk"], c["vdd"] / 2)
            if len(r) < 20:
                raise BenchError("well path: the ring did not start")
            fk = 1.0 / np.diff(r)
            tk = r[1:]
            f_end = float(np.mean(fk[(tk > t_snap - 8 / f0) & (tk < t_snap)]))
            # the start-up may overshoot: 1.3 times the guess still gives 38 steps a cycle there
            if not (np.max(fk) <= 1.3 * f0 and 0.45 * f0 <= f_end <= 1.15 * f0):
                break
            check_running(r, 0.5 * t1, t_snap, "well path")
            pre = tk < t_snap
            f_set = float(np.mean(fk[pre][-8:]))
            off = np.nonzero(np.abs(fk[pre] - f_set) >= 0.01 * f_set)[0]
            t_start = float(tk[pre][off[-1]]) if len(off) else float(tk[pre][0])
            if t_start <= t_snap - 12 * period or len(runs) == START_RUNS:
                break
            # the swing loop still rings: the start runs on from its saved state
            more = f"{name}_{len(runs)}"
            pool.submit(noise_meas.branch_run, d, more, cir, [(more, runs[-1] + ".snap", [])],
                        2 * t_snap, save).result()
            runs.append(more)
            t_snap = 2 * t_snap
        if not (np.max(fk) <= 1.3 * f0 and 0.45 * f0 <= f_end <= 1.15 * f0):
            f0 = 1.1 * f_end
            continue
        if t_start > t_snap - 12 * period:
            raise BenchError("well path: the top band did not settle to 1 % in "
                             f"{t_snap * 1e9:.0f} ns from its cold start")
        break
    else:
        raise BenchError("well path: the top band's frequency stayed outside its time step's "
                         "range in three tries")
    out = {"f_set": f_set, "t_start": t_start, "t_snap": t_snap}
    off = np.nonzero(np.abs(fk[pre] - f_set) >= 0.002 * f_set)[0]
    out["t_start_fine"] = float(tk[pre][off[-1]]) if len(off) else float(tk[pre][0])
    late = (dd["t"] > tk[pre][-8]) & (dd["t"] < t_snap)
    out["vbn"] = float(np.mean(dd["vbn"][late]))
    out["vbp"] = float(np.mean(dd["vbp"][late]))
    out["state"] = {k: float(np.mean(dd[k][late])) for k in nodes}

    # the steps from the settled state, against the held branch
    pre_v = b["pre"]
    t_step = t_snap + 4 * tstep
    branches = [(f"{name}_{key}", [noise_meas.alter_pwl("vwell", pre_v["mid"],
                                                        pre_v[key] - pre_v["mid"], t_step,
                                                        t_stop)])
                for key in ("mid", "low", "high")]
    fits, out["hold"], held = noise_meas.run_steps(
        c, pool, cir, os.path.join(d, runs[-1] + ".snap"), branches, t_step, hold,
        t_step + noise_meas.HOLD_MAX * hold, period, "well path")
    tm, fm, _ = noise_meas.cycle_freqs(*noise_meas.read_branch(c, held[f"{name}_mid"]),
                                       c["vdd"] / 2)
    taps = {"mid": float(np.mean(fm[tm > t_step]))}
    kv, poles = [], []
    out["steps"] = {}
    for key in ("low", "high"):
        f = fits[f"{name}_{key}"]
        dv = pre_v[key] - pre_v["mid"]
        taps[key] = taps["mid"] + f.settled
        kv.append(f.settled / dv)
        out["steps"][key] = f
        # an unsettled step still gives the best reading of the lag there is (its fit's tail);
        # a step whose first moment leads gives none (a lead the loop model has no form for)
        if f.tau_eq > 0:
            poles.append((f.fraction, f.tau_eq, abs(f.settled)))
    if not (all(k < 0 for k in kv) or all(k > 0 for k in kv)):
        raise BenchError("well path: the two well steps give gains of both signs "
                         f"({', '.join(f'{k / 1e6:.0f}' for k in kv)} MHz/V)")
    out["taps"] = taps
    out["f_mid"] = taps["mid"]
    out["kvco_step"] = (taps["high"] - taps["low"]) / (pre_v["high"] - pre_v["low"])
    out["pole_fits"] = len(poles)
    if poles:
        wts = [x[2] for x in poles]
        out["pole_fraction"] = float(np.average([x[0] for x in poles], weights=wts))
        out["pole_tau"] = float(np.average([x[1] for x in poles], weights=wts))
    else:
        out["pole_fraction"], out["pole_tau"] = 0.0, 0.0
    return out


TAP_LEFT = 0.02         # the part of a tap step's slow response still to come when a plateau opens


def well_response(w):
    """The part of a well step still to come, r(t) (its slow fraction at the step, 0 once settled;
    the mean of the two steps' fits), and the wait after a tap step: until |r| stays under TAP_LEFT,
    at most T_TAP_MAX (the plateau's reading corrects the rest, plateau_freqs). None and T_TAP_MAX
    where the steps have no slow part to speak of."""
    fits = [f for f in w["steps"].values() if f.settled and abs(f.fraction) >= 0.02]
    if not fits:
        return None, T_TAP_MAX

    def slow(t):
        t = np.asarray(t, dtype=float)
        return np.mean([(f.settled - f(t)) / f.settled for f in fits], axis=0)
    grid = np.linspace(0.0, T_TAP_MAX, 801)
    over = np.nonzero(np.abs(slow(grid)) >= TAP_LEFT)[0]
    return slow, float(grid[over[-1] + 1]) if len(over) and over[-1] + 1 < len(grid) else T_TAP_MAX


# ---- 5. the real-number model with the project's RTL, from cold start ----

SV_SOURCES = ["rtl/pll_count.sv", "rtl/pll_ctrl.sv", "model/pll_analog_model.sv"]
SV_HOLD_NS = 5000.0      # LOCK must stay high this long after its last rise
SV_LIMIT_NS = 40000.0    # the run's end, from the enable
SV_TOP = """`timescale 1ns / 1fs
// model bench: pll_ctrl with the real-number model of pll_analog from cold start at ratio +n.
// The lock time runs from RST_N's rise (the enable bit is set at reset, so the sequence starts
// there) to LOCK's last rise, once LOCK has then stayed high for +hold_ns; written by model/bench.py.
module model_bench_top;
  localparam real TREF = 20.0;
  integer n = 16;
  real hold_ns = %(hold)s, limit_ns = %(limit)s;
  logic ref_clk = 1'b0;
  initial forever #(TREF / 2) ref_clk = ~ref_clk;
  logic rst_n = 1'b1, reg_we = 1'b0;
  logic [2:0] reg_addr = 3'd0;
  logic [7:0] reg_wdata = 8'd0, reg_rdata;
  logic en_ldo, en_bias, cp_en, lock, lol, fb, ps, inwin;
  logic [1:0] pre;
  logic [5:0] band, icp;
  logic [2:0] nhalf;
  pll_ctrl dut (
    .ref_clk(ref_clk), .rst_n(rst_n), .fb(fb), .ps(ps), .inwin(inwin),
    .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
    .en_ldo(en_ldo), .en_bias(en_bias), .cp_en(cp_en), .pre(pre), .band(band), .icp(icp),
    .nhalf(nhalf), .lock(lock), .lol(lol));
  pll_analog_model u_model (
    .ref_clk(ref_clk), .en_ldo(en_ldo), .en_bias(en_bias), .cp_en(cp_en), .pre(pre), .band(band),
    .icp(icp), .nhalf(nhalf), .fb(fb), .ps(ps), .inwin(inwin));
  real t_en = 0.0, t_rise = -1.0;
  integer rises = 0;
  always @(posedge lock) begin
    t_rise = $realtime;
    rises = rises + 1;
  end
  task automatic wr(input logic [2:0] a, input logic [7:0] d);
    @(negedge ref_clk);
    reg_addr = a; reg_wdata = d; reg_we = 1'b1;
    @(negedge ref_clk);
    reg_we = 1'b0;
  endtask
  task automatic rd(input logic [2:0] a, output logic [7:0] d);
    @(negedge ref_clk);
    reg_addr = a;
    #1 d = reg_rdata;
  endtask
  logic [7:0] r4, r5, r6, r7;
  initial begin
    if ($value$plusargs("n=%%d", n)) ;
    #1 rst_n = 1'b0;
    #(3 * TREF + 3) rst_n = 1'b1;
    t_en = $realtime;
    repeat (4) @(posedge ref_clk);
    // the ratio, written during the regulator's wait (no restart), as the logic's bench does
    if (n != 16) wr(3'd1, n[7:0]);
    while ($realtime - t_en < limit_ns) begin
      @(posedge ref_clk);
      if (lock && t_rise >= 0.0 && $realtime - t_rise >= hold_ns) break;
    end
    rd(3'd4, r4); rd(3'd5, r5); rd(3'd6, r6); rd(3'd7, r7);
    if (lock && t_rise >= 0.0 && $realtime - t_rise >= hold_ns)
      $display("sv_lock_time_us = %%0.4f", (t_rise - t_en) / 1000.0);
    else
      $display("sv_no_lock = 1");
    $display("sv_lock_rises = %%0d", rises);
    $display("sv_band = %%0d", r5[5:0]);
    $display("sv_search_fail = %%0d", r5[7]);
    $display("sv_icp = %%0d", r6[5:0]);
    $display("sv_dcount = %%0d", r7);
    $display("sv_trim_sat = %%0d", r4[3]);
    $display("sv_well_v = %%0.5f", u_model.w + u_model.vring_v);
    $display("sv_errors = %%0d", u_model.errors);
    $display("sv_well_excursions = %%0d", u_model.well_excursions);
    $display("sv_end = 1");
    $finish;
  end
endmodule
""" % {"hold": SV_HOLD_NS, "limit": SV_LIMIT_NS}


def tuning_coefficients(fb, taps):
    """f = f_mid (1 - kappa x + kappa2 x^2), x = WELL - middle tap, through the three taps."""
    (c2, c1, c0), _ = quad([taps["low"], taps["mid"], taps["high"]],
                           [fb["low"], fb["mid"], fb["high"]])
    return c0, -c1 / c0, c2 / c0


def band_table(meas, b, n0, kappa0):
    """Every band 0..63 as (f_mid, kappa, kappa2): f at the middle tap measured, or between
    measured bands log f linear in log units; kappa and kappa2 from the bands measured at three
    taps, linear in log units between them (the nearest one outside). Bands above the vco's own
    are carried on by the same law, so that the model's 6-bit search has a table."""
    full = sorted(k for k in meas if len(meas[k]) == 3)
    coef = {k: tuning_coefficients(meas[k], b["pre"]) for k in full}
    if not full:
        # before any band is measured at three taps: kappa0 everywhere, no curvature
        full = [0]
        coef = {0: (meas[0]["mid"], kappa0, 0.0)}
    lu = np.log([n0 + k for k in full])
    table = {}
    for band in range(64):
        x = math.log(n0 + band)
        if band in coef and len(meas.get(band, {})) == 3:
            table[band] = coef[band]
            continue
        fm = meas[band]["mid"] if band in meas else f_mid_interp(meas, band, n0)
        table[band] = (fm, float(np.interp(x, lu, [coef[k][1] for k in full])),
                       float(np.interp(x, lu, [coef[k][2] for k in full])))
    return table


def write_band_file(path, table, meas):
    with open(path, "w") as f:
        f.write("# band f_mid_mhz kappa_per_v kappa2_per_v2 (model bench, this corner); "
                "m: measured at three taps, t: at the middle tap, i: interpolated\n")
        for band in range(64):
            fm, ka, k2 = table[band]
            how = {3: "m", 1: "t"}.get(len(meas.get(band, {})), "i")
            mark = "" if band < 2 ** NBITS else " beyond the vco's bands"
            f.write(f"{band} {fm / 1e6:.4f} {ka:.5f} {k2:.5f} # {how}{mark}\n")


def table_lock_point(entry, vmid, target):
    """The well voltage at which a band of the table runs at target, and df/dWELL there; (None,
    None) where its tuning curve never reaches the target."""
    fm, ka, k2 = entry
    # fm (1 - ka x + k2 x^2) = target
    if abs(k2) > 1e-12:
        roots = np.roots([fm * k2, -fm * ka, fm - target])
        roots = roots[np.isreal(roots)].real
        if len(roots) == 0:
            return None, None
        x = float(roots[np.argmin(np.abs(roots))])
    else:
        x = (1 - target / fm) / ka
    return vmid + x, fm * (-ka + 2 * k2 * x)


def sv_plusargs(b, w, band_file, bias_settle):
    codes = b["icp_codes"]
    lsb = float(np.sum(codes * b["icp"]) / np.sum(codes * codes))
    k = ICP_CODES.index(32) if 32 in ICP_CODES else len(ICP_CODES) - 1
    code = ICP_CODES[k]
    iup, idn = b[f"iup_{code}"], b[f"idn_{code}"]
    return [f"+vring_v={b['vring']:.5f}", f"+ldo_t_us={b['ldo_settle'] * 1e6:.4f}",
            f"+bias_t_us={((bias_settle or 0.0) + w['t_start']) * 1e6:.4f}",
            f"+swing_tau_ns={w['band_tau'] * 1e9:.4f}",
            f"+swing_step_pct={w['band_step_pct']:.4f}",
            f"+band_file={band_file}", f"+cwell_pf={w['cwell'] * 1e12:.4f}",
            f"+icp_lsb_ua={lsb * 1e6:.5f}",
            f"+cp_mismatch_pct={(iup - idn) / (0.5 * (iup + idn)) * 100:.4f}",
            f"+well_leak_na={w['i_leak'] * 1e9:.4f}",
            f"+pre_mid_mv={(b['vring'] - b['pre']['mid']) * 1e3:.4f}",
            f"+pre_dv_mv={(b['pre']['high'] - b['pre']['low']) * 1e3:.4f}",
            f"+pre_tau_ns={b['pre_tau'] * 1e9:.4f}",
            f"+r_ohm={b['r']:.3f}", f"+c1_pf={b['c1'] * 1e12:.4f}",
            f"+c2_pf={b['c2'] * 1e12:.5f}", "+model_quiet"]


def sv_compile(c):
    top = os.path.join(c["dir"], "model_bench_top.sv")
    with open(top, "w") as f:
        f.write(SV_TOP)
    vvp = os.path.join(c["dir"], "model_bench.vvp")
    res = subprocess.run(["iverilog", "-g2012", "-o", vvp]
                         + [os.path.join(ROOT, x) for x in SV_SOURCES] + [top],
                         capture_output=True, text=True)
    if res.returncode != 0 or not os.path.exists(vvp):
        raise BenchError("the SystemVerilog model did not compile:\n" + res.stdout + res.stderr)
    return vvp


def sv_run(c, vvp, n, args, tag):
    log = os.path.join(c["dir"], f"sv_{tag}_n{n}.log")
    res = subprocess.run(["vvp", "-n", vvp, f"+n={n}"] + args, cwd=c["dir"],
                         capture_output=True, text=True)
    with open(log, "w") as f:
        f.write(res.stdout + res.stderr)
    fig = {}
    for m in re.finditer(r"^(sv_\w+) = ([-+]?[0-9.]+)", res.stdout, re.M):
        fig[m.group(1)] = float(m.group(2))
    if res.returncode != 0 or "sv_end" not in fig:
        raise BenchError(f"the SystemVerilog model did not finish at N = {n} (see {log})")
    return fig


# ---- the noise budget at 800 MHz ----

NOISE_N = 16            # the ratio of the jitter row: 800 MHz from 50 MHz


def noise_rows(c, b, w, at, poles):
    """The noise runs (model/noise_meas.py) at N = NOISE_N's band and lock point with the trim's
    icp, then the budget (model/noise_budget.py) with the loop of model/loop.py there: jitter_ps,
    jitter_<source>_ps and snr_clock_db, and noise_budget.json in the run folder. No figure where
    N = NOISE_N has no loop figures (no band reaches it on its measured tuning curve)."""
    if at is None:
        print(f"note: no band reaches {NOISE_N * F_REF / 1e6:.0f} MHz at its lock point on a "
              "measured tuning curve at this point (N = 16 has no loop figures, above): no "
              "jitter_ps, no noise runs")
        return
    try:
        import noise_budget
    except ImportError:
        print("note: model/noise_budget.py is not in the project: no jitter_ps")
        return
    p = {"vring": b["vring"], "v_lock": at["v_lock"], "band": at["band"],
         "f0": NOISE_N * F_REF, "kvco": at["slope"], "state": w["state"], "icp_code": at["code"],
         "icp_a": at["icp"], "r": b["r"], "c1": b["c1"], "c2": b["c2"], "n": NOISE_N,
         "cwell": w["cwell"], "poles": tuple(poles), "temp_k": float(c["temp"]) + 273.15,
         "settle_s": w["t_start_fine"],
         "hold_s": max([w["hold"]] + [1.6 * f.period for f in w["steps"].values()])}
    use0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        m, figs, notes = noise_meas.measure(c, p, pool)
    use1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    for name, value in figs:
        print(f"{name} = {value:.6g}")
    for text in notes:
        print(f"note: {text}")
    lp = at["loop"]
    res = noise_budget.budget(m, lambda f: loop.closed_loop(f, lp))
    if not math.isfinite(res["jitter_ps"]):
        raise BenchError(f"noise budget: jitter is not finite ({res['jitter_ps']})")
    print(f"noise_band = {at['band']}")
    print(f"noise_lock_well_v = {at['v_lock']:.4f}")
    print(f"jitter_ps = {res['jitter_ps']:.3f}")
    for name in sorted(res["by_source"]):
        print(f"jitter_{name}_ps = {res['by_source'][name]:.3f}")
    print(f"snr_clock_db = {res['snr_db']:.2f}")
    print(f"noise_cpu_s = {(use1.ru_utime + use1.ru_stime) - (use0.ru_utime + use0.ru_stime):.1f}")
    print("note: every jitter figure is an estimate: the ring's impulse sensitivity from charge "
          "kicks, device noise from .noise at the cycle's bias points, the bias's and rail's "
          "noise through the ring's sensitivities measured by steps, the pump's in its on state "
          "times its on-time fraction, through the loop of model/loop.py")
    meta = {"corner": c["corner"], "temp_c": float(c["temp"]), "n": NOISE_N,
            "band": at["band"], "lock_well_v": at["v_lock"], "icp_a": at["icp"],
            "figures": dict(figs)}
    path = os.path.join(c["dir"], "noise_budget.json")
    if hasattr(noise_budget, "write_json"):
        noise_budget.write_json(res, path, meta)
    else:
        raise BenchError("model/noise_budget.py has no write_json")


# ---- the run ----

def signoff_point():
    """This run's corner and folder, from the environment signoff gives a command bench."""
    return {"header": env("SIGNOFF_HEADER"), "netlist": env("SIGNOFF_NETLIST"),
            "dir": env("SIGNOFF_DIR"), "vdd": float(env("SIGNOFF_VDD")),
            "corner": env("SIGNOFF_CORNER"), "temp": env("SIGNOFF_TEMP")}


def well_poles(fraction, tau):
    """The well path's pole for the loop equations, [(f, fraction)]; none under 2 % of the gain."""
    if abs(fraction) < 0.02:
        return []
    return [(1 / (2 * math.pi * tau), min(max(fraction, -1.0), 1.0))]


def main():
    c = signoff_point()
    n0 = N0_UNITS
    b = measure_blocks(c)
    print(f"vring_v = {b['vring']:.4f}")
    print(f"ldo_settle_us = {b['ldo_settle'] * 1e6:.3f}")
    for k in ("low", "mid", "high"):
        print(f"preset_{k}_v = {b['pre'][k]:.4f}")
    print(f"preset_tau_ns = {b['pre_tau'] * 1e9:.2f}")
    for code, cur in zip(ICP_CODES, b["icp"]):
        print(f"icp_{code}_ua = {cur * 1e6:.2f}")
    print(f"r_filter_ohm = {b['r']:.1f}")
    print(f"c1_pf = {b['c1'] * 1e12:.2f}")
    print(f"c2_pf = {b['c2'] * 1e12:.3f}")

    # the well's path at the top band (the band of N = 16 at the typical corner): the ring's
    # start-up and the swing loop's settling; beside it the bias from EN and the well's op/AC
    top = 2 ** NBITS - 1
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        job_b = pool.submit(run_bias, c, b)
        job_c = pool.submit(measure_well, c, b)
        w = measure_well_path(c, b, top, WELLPATH_GUESS.get(c["corner"], WELLPATH_GUESS["tt"]),
                              pool)
        wl = job_c.result()
        job_b.result()
    print(f"wellpath_band = {top}")
    print(f"wellpath_f_mhz = {w['f_mid'] / 1e6:.3f}")
    print(f"ring_settle_ns = {w['t_start'] * 1e9:.2f}")
    print(f"ring_settle_fine_ns = {w['t_start_fine'] * 1e9:.2f}")
    print(f"kvco_step_mhz_per_v = {w['kvco_step'] / 1e6:.1f}")
    print(f"well_step_hold_ns = {w['hold'] * 1e9:.1f}")
    for key, f in w["steps"].items():
        print(f"well_step_{key}_form = {noise_meas.STEP_FORMS.index(f.form)}")
        print(f"well_step_{key}_settled = {int(f.is_settled)}")
        print(f"well_step_{key}_early_mhz = {f.early / 1e6:.3f}")
        print(f"well_step_{key}_settled_mhz = {f.settled / 1e6:.3f}")
        print(f"well_step_{key}_fraction = {f.fraction:.4f}")
        print(f"well_step_{key}_tau_ns = {f.tau_eq * 1e9:.3f}")
        if f.period:
            print(f"well_step_{key}_ring_period_ns = {f.period * 1e9:.2f}")
            print(f"well_step_{key}_ring_decay_ns = {f.q[-2] * 1e9:.2f}")
    print(f"well_pole_fits = {w['pole_fits']}")
    if w["pole_fits"]:
        print(f"well_pole_fraction = {w['pole_fraction']:.3f}")
        print(f"well_pole_mhz = {1 / (2 * math.pi * w['pole_tau']) / 1e6:.2f}")
    else:
        print("note: neither well step lags (the first moment of its slow part is not positive): "
              "the loop model has no pole in the well's path at this corner")
    for key, f in w["steps"].items():
        if not f.is_settled:
            print(f"note: the well step to the {key} tap had not settled in "
                  f"{w['hold'] * 1e9:.0f} ns (its fit leaves {f.remaining * 100:.1f} % of its "
                  "peak at the end): its tap and its pole carry the fit's tail")
    for k, v in w["state"].items():
        print(f"swing_state_{k}_v = {v:.4f}")
    poles = well_poles(w["pole_fraction"], w["pole_tau"])
    # the tuning decks start from the top band's settled swing loop; after a tap step at least 1.5
    # time constants of the swing loop, at most T_TAP_MAX, and the rest of its settling taken out
    # by its fraction and time constant (plateau_freqs); after a band switch BAND_SWITCH_S
    t_start = max(WARM_START_S, w["t_start"])
    slow, t_tap = well_response(w)
    t_band = BAND_SWITCH_S

    bias_settle, bias_end = measure_bias(c, w)
    w["cwell"], w["i_leak"] = wl["cwell"], wl["leak"]
    print(f"cwell_pf = {w['cwell'] * 1e12:.3f}")
    print(f"well_leak_na = {w['i_leak'] * 1e9:.3f}")
    print(f"vbn_running_v = {w['vbn']:.4f}")
    print(f"vbp_running_v = {w['vbp']:.4f}")
    print(f"bias_vbn_end_v = {bias_end['vbn']:.4f}")
    print(f"bias_vbp_end_v = {bias_end['vbp']:.4f}")
    if bias_settle is None:
        print("note: VBN never came within 1 % of its value in the running ring in "
              f"{BIAS_T_END * 1e6:.1f} us from the replica bias's EN: no lock time is printed")
    else:
        print(f"bias_settle_us = {bias_settle * 1e6:.3f}")

    # the band table: three taps at the end bands (the top one from the well-path deck) and the
    # middle one, the middle tap alone at the quarter bands, each behind a three-tap band in the
    # same deck; guesses from the top band's frequency, as a square root of the unit count
    meas = {top: dict(w["taps"])}

    def guess(bd):
        return 1.1 * w["f_mid"] * ((n0 + bd) / (n0 + top)) ** 0.5

    three, one = ("mid", "low", "high", "mid2"), ("mid",)
    q1, q2, q3 = (top + 1) // 4 - 1, (top + 1) // 2 - 1, 3 * (top + 1) // 4 - 1
    plans = [[(q2, guess(q2), three), (q3, guess(q3), one)],
             [(0, guess(0), three), (q1, guess(q1), one)]]
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        res = list(pool.map(lambda pl: measure_bands(c, b, pl, t_start, t_tap, t_band, slow,
                                                     w["state"]), plans))
    switch = []
    for r, sw in res:
        meas.update(r)
        switch += sw
    for bd, step, tau, ok in switch:
        print(f"band_switch_b{bd}_pct = {step:.3f}")
        print(f"band_switch_b{bd}_tau_ns = {tau * 1e9:.2f}")
        print(f"band_switch_b{bd}_settled = {int(ok)}")
    # the model's band trials: the larger step that settled within its plateau, and its time
    # constant (a fit whose time constant runs past the plateau read no settling)
    good = [x for x in switch if x[3]]
    if not good:
        raise BenchError("tuning: no band switch settled within its plateau")
    _, w["band_step_pct"], w["band_tau"], _ = max(good, key=lambda x: abs(x[1]))
    for bd in sorted(meas):
        if "drift_pct" in meas[bd]:
            print(f"drift_b{bd}_pct = {meas[bd].pop('drift_pct'):.3f}")
        for k in sorted(meas[bd]):
            print(f"f_b{bd}_{k}_mhz = {meas[bd][k] / 1e6:.3f}")
    kappa0 = abs(w["kvco_step"]) / w["f_mid"]
    table = band_table(meas, b, n0, kappa0)
    for bd in sorted(k for k in meas if len(meas[k]) == 3):
        print(f"kappa_b{bd}_per_v = {table[bd][1]:.4f}")

    # the search, the trim and the lock in the model with the RTL, on that table
    vvp = sv_compile(c)
    band_file = os.path.join(c["dir"], "bands.txt")
    write_band_file(band_file, table, meas)
    args = sv_plusargs(b, w, band_file, bias_settle)
    with open(os.path.join(c["dir"], "sv_args.txt"), "w") as f:
        f.write("\n".join(args) + "\n")
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        res = list(pool.map(lambda n: sv_run(c, vvp, n, args, "run"), RATIOS))
    sv = dict(zip(RATIOS, res))

    worst_pm, bws, locks, no_loop, no_lock = None, [], [], [], []
    at_noise = None     # the lock point of N = NOISE_N, for the noise budget
    for n in RATIOS:
        f = sv[n]
        bd, code = int(f["sv_band"]), int(f["sv_icp"])
        print(f"band_n{n} = {bd}")
        if "sv_lock_time_us" in f:
            print(f"lock_time_n{n}_us = {f['sv_lock_time_us']:.3f}")
            locks.append(f["sv_lock_time_us"])
        else:
            no_lock.append(n)
            print(f"note: the model did not lock at N = {n} within {SV_LIMIT_NS / 1000:.0f} us "
                  f"(or LOCK did not stay high {SV_HOLD_NS / 1000:.0f} us)")
        if f.get("sv_search_fail", 0):
            no_loop.append(n)
            f_lo = min(table[k][0] for k in range(2 ** NBITS))
            f_hi = max(table[k][0] for k in range(2 ** NBITS))
            print(f"note: the search found no band for N = {n} ({n * F_REF / 1e6:.0f} MHz; the "
                  f"bands run {f_lo / 1e6:.1f} to {f_hi / 1e6:.1f} MHz at the middle preset): no "
                  "loop figures at this ratio")
            continue
        v_lock, slope = table_lock_point(table[bd], b["pre"]["mid"], n * F_REF)
        if v_lock is None:
            no_loop.append(n)
            print(f"note: N = {n}: band {bd} ({table[bd][0] / 1e6:.1f} MHz at the middle "
                  f"preset) never reaches {n * F_REF / 1e6:.0f} MHz on its tuning curve: no loop "
                  "figures at this ratio")
            continue
        print(f"lock_well_n{n}_v = {v_lock:.4f}")
        if not (b["pre"]["low"] - LOCK_REACH <= v_lock <= b["pre"]["high"] + LOCK_REACH):
            no_loop.append(n)
            print(f"note: N = {n}: band {bd} reaches {n * F_REF / 1e6:.0f} MHz only at "
                  f"{v_lock:.3f} V, more than {LOCK_REACH * 1e3:.0f} mV outside the taps where "
                  "its tuning curve was measured: no loop figures at this ratio")
            continue
        icp = icp_of_code(b, code)
        lp = loop.Loop(icp=icp, kvco=slope, r=b["r"], c1=b["c1"], c2=b["c2"], n=n,
                       cwell=w["cwell"], poles=tuple(poles))
        try:
            fc = loop.crossover(lp)
            pm = loop.phase_margin_deg(lp, fc)
            bw = loop.bandwidth_3db(lp)
        except ValueError as err:
            raise BenchError(f"loop model at N = {n}: {err}") from err
        if not all(math.isfinite(x) for x in (fc, pm, bw, slope, icp)):
            raise BenchError(f"loop model at N = {n}: a figure is not finite (fc {fc}, PM {pm}, "
                             f"bandwidth {bw}, Kvco {slope}, Icp {icp})")
        print(f"pick_measured_n{n} = {int(len(meas.get(bd, {})) == 3)}")
        print(f"icp_code_n{n} = {code}")
        print(f"trim_dcount_n{n} = {int(f['sv_dcount'])}")
        print(f"trim_saturated_n{n} = {int(f['sv_trim_sat'])}")
        print(f"model_lock_well_n{n}_v = {f['sv_well_v']:.4f}")
        print(f"kappa_n{n}_per_v = {abs(slope) / (n * F_REF):.4f}")
        print(f"gain_n{n} = {icp * abs(slope) / n:.1f}")
        print(f"fc_n{n}_mhz = {fc / 1e6:.4f}")
        print(f"pm_n{n}_deg = {pm:.3f}")
        print(f"bw_n{n}_mhz = {bw / 1e6:.4f}")
        print(f"model_errors_n{n} = {int(f['sv_errors'])}")
        print(f"model_well_excursions_n{n} = {int(f['sv_well_excursions'])}")
        worst_pm = pm if worst_pm is None else min(worst_pm, pm)
        bws.append(bw)
        if n == NOISE_N:
            at_noise = {"band": bd, "v_lock": v_lock, "slope": slope, "code": code, "icp": icp,
                        "loop": lp}
    if not no_loop:
        print(f"bandwidth_min_mhz = {min(bws) / 1e6:.4f}")
        print(f"bandwidth_max_mhz = {max(bws) / 1e6:.4f}")
        print(f"phase_margin_min_deg = {worst_pm:.3f}")
    else:
        print(f"note: no bandwidth_min_mhz, bandwidth_max_mhz or phase_margin_min_deg at this "
              f"corner: N = {', '.join(map(str, no_loop))} has no loop figures (above)")
    if not no_lock and not no_loop and bias_settle is not None:
        print(f"lock_time_us = {max(locks):.3f}")
    elif no_lock:
        print(f"note: no lock_time_us at this corner: the model did not lock at N = "
              f"{', '.join(map(str, no_lock))}")
    elif no_loop:
        # the model's ring outside the measured taps is an extrapolation of the table's curve
        print(f"note: no lock_time_us at this corner: at N = {', '.join(map(str, no_loop))} the "
              "model locked on a tuning curve extrapolated past the measured taps")
    noise_rows(c, b, w, at_noise, poles)
    with open(os.path.join(c["dir"], "runs.txt"), "w") as f:
        f.writelines(f"{name} {sec:.1f} s\n" for name, sec in RUNS)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice_runs = {len(RUNS)}")
    print(f"cpu_children_s = {cpu.ru_utime + cpu.ru_stime:.1f}")
    print(f"cpu_s = {ngrun.cpu_s():.1f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as err:
        sys.stderr.write(f"model bench: {err}\n")
        sys.exit(1)
