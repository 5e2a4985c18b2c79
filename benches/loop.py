#!/usr/bin/env python3
"""Command bench `loop`: the corner's whole transistor loop, locked at 800 MHz (N = 16), then a
reference phase step, against the loop model on the same step.

Run by signoff once for each corner, in $SIGNOFF_DIR, with $SIGNOFF_HEADER (models, corner,
temperature, {vdd} {vref} {iref}) and $SIGNOFF_NETLIST (the leaf cells). Benches share no results,
so this bench measures at its own corner what it needs:

  1. band: the regulator and oscillator with WELL held at the middle preset tap; the sequencer's
     choice of the band whose frequency there is nearest 800 MHz (the lock point within VRING +- 0.1
     V, DR10), the binary search's band found with fewer full trials (choose_band);
  2. gain: |Kvco| of that band from the well held 30 mV either side of the preset;
  3. pump current: icp = round(2 pi N fc / (|Kvco| ICPR_CODE)) for the design crossover FC, since
     the pump's Icp R is ICPR_CODE a code at every corner (its unit current is VREF across a copy of
     R, DR5);
  4. the model's parameters: the filter's R, C1 and C2 (small-signal, at this corner), the well's
     capacitance at the lock point, the pump's current at the chosen code, and the detector and
     pump's gain near lock (the charge a cycle with FB 10 ps either side of REF, WELL held at the
     lock point: benches/lib/detector.py);
  5. the loop: every block in transistors. The control logic (the Verilated RTL through d_cosim)
     runs the start-up with band and pump current written to its override registers, releases the
     preset and the pump on a reference edge (the divider starts there, DR16) and raises LOCK on
     INWIN. The run stops when LOCK has been high for LOCKED_CYCLES reference cycles (or at the
     cycle limit MAX_CYCLES, a miss); phase_error_max_ps and the power are taken over the last 40
     reference cycles before the step; then the reference phase steps by STEP_S and the run goes
     on for STEP_CYCLES cycles;
  6. the step response (peak of the output phase's overshoot, its time, the 10 % settling time)
     against model/loop.py on the same step with the parameters of 4 (the pump's charge at each
     reference edge with the detector's measured gain, pulse_step_response): step_error_pct.

Run time (architecture, section 9: the transistor loop within 30 CPU-minutes a corner): the loop
run is 2.2 us after LOCK (LOCKED_CYCLES and STEP_CYCLES) after a LOCK at 1.8 to 3.0 us, 4.0 to
5.2 us in all, at a step of at most 25 ps (50 a cycle at 800 MHz). With KLU and trtol 7 it costs
about 0.35 CPU-seconds a simulated ns at tt (Sparse with the trtol of 1 that XSPICE sets: 0.58, a
quiet machine); the band search, the parameters and the detector 2.5 to 4 CPU-minutes. The whole
bench took 28 CPU-minutes at tt and 32 at ss (LOCK at 3.0 us; scratch runs y_tt and b_ss of
2026-12-22, machine at load 4 of 8 cores), against 59 and 64 in the sign-off run of c9f2bea. At ff -40 C the loop runs on Sparse with trtol 1, the sign-off run's deck (KLU fails
there, run_ngspice; trtol 7 saves nothing there, trtol_lines), at about 0.72 CPU-seconds a ns (first
250 ns): there only the band search is faster.

Prints figures as `name = number`; exits non-zero if a simulation or a measurement fails.
"""
import math
import os
import re
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "lib"))
sys.path.insert(0, os.path.join(HERE, "..", "model"))
import edges  # noqa: E402
import ngrun  # noqa: E402
import detector  # noqa: E402

ROOT = os.getcwd()
N = 16                 # ratio of the lock run: 800 MHz from 50 MHz
F_REF = 50e6
T_REF = 1 / F_REF
F_TARGET = N * F_REF
FC = 1.18e6            # loop crossover: 2 MHz closed-loop bandwidth (model/filter_design.py)
ICPR_CODE = 1.2 / 120  # Icp R a pump code: VREF across 12 copies of R, 10 units (xschem/cp.sch)
T_STEP = 25e-12        # print step and max step: 50 points a cycle at 800 MHz (tool notes)
T0 = 2e-9              # first rising reference edge
R_SRC = 200.0          # source resistance of the reference (DR22): a real edge, not an ideal one
PRESET_MID_DROP = 0.06  # the middle preset tap sits 0.06 V under VRING (xschem/cp.sch)
NBITS = 6              # band bits B0..B5
LOCKED_CYCLES = 60     # cycles run after LOCK rose before the step; the last 40 are judged (at ss
                       # LOCK rises on the loop's slow tail at 144 ps of error, 62 ps 20 cycles on)
STEP_S = 0.3e-9        # reference phase step: inside the lock window (0.5 ns +- 20 %), so LOCK holds
DET_OFFSETS_PS = [-10, 10]   # FB edge offsets of the detector's gain run, ps (one cycle each)
STEP_CYCLES = 50       # cycles after the step (1.0 us; the model put the 10 % settling at 0.78 us at tt)
MAX_CYCLES = 185       # the lock run's limit (3.7 us): LOCK must rise by then, or the row misses. The
                       # run itself may go on past it by LOCKED_CYCLES and STEP_CYCLES (to 5.9 us)
# Modes (make targets, run once outside the sign-off; no row reads them):
#   --lock-drop V  choose the band whose lock point sits V under VRING (DR10: 0.1 at ss)
#   --powerup      the supply ramps from 0 V and the logic drives the regulator and bias enables
#                  from its reset state (DR9); the run ends at LOCK, with no phase step
LOCK_DROP = float(sys.argv[sys.argv.index("--lock-drop") + 1]) if "--lock-drop" in sys.argv \
    else PRESET_MID_DROP
POWERUP = "--powerup" in sys.argv
T_VDD_RAMP = 0.5e-6    # --powerup: VDD from 0 to its corner value
T_RST_PU = 0.7e-6      # --powerup: RST_N rises after the supply
MAX_CYCLES_PU = 400    # --powerup: the lock limit (8 us) with the product's waits (regulator 2.5 us,
                       # bias 1.5 us, preset 0.3 us after RST_N)
BLOCKS_VDD = ["ldo", "buf", "div2", "cnt", "pfd", "cp", "rb", "ring"]
BLOCKS_VRING = ["ring", "rb", "buf", "cp"]


try:
    HEADER, NETLIST, RUNDIR, VDD, CORNER = (ngrun.env(f"SIGNOFF_{k}") for k in
                                            ("HEADER", "NETLIST", "DIR", "VDD", "CORNER"))
    VDD = float(VDD)
except ngrun.NgspiceError as e:
    sys.exit(f"loop: {e}")


def levels():
    return "\n".join(f".include {ROOT}/spice/{f}.spice" for f in ("vco", "pll_analog"))


def bits(value, n):
    return [(value >> k) & 1 for k in range(n)]


# The solvers of the band trials and the loop: KLU first, and ngspice's Sparse 1.3 where a KLU run
# fails, with a note in the bench's output. At ff -40 C KLU's operating point of the loop (true gmin
# stepping, singular at the ring's VBN) led to a step too small at the counter at 14 to 42 ns
# (doc/failures.md, loop bench), where Sparse, by source stepping, runs on: there the loop runs on
# Sparse, as in the sign-off run of c9f2bea, after about a minute lost. KLU with source stepping
# alone (gminsteps=0) ran at ff, but no faster than Sparse (over 60 minutes for the loop run), and it
# moved the counter's start state at tt, and with it the run's figures (at tt, same band and LOCK
# time: the model's step error 9.7 % against 19.6 %, phase error 33.3 against 27.5 ps)
KLU = {"trial": "klu", "loop": "klu"}
SPARSE = "sparse"


def run_ngspice(name, deck, t_needed=None):
    """Write and run one deck (benches/lib/ngrun.py); return {figure: value}. A band trial's
    period measure fails on a band too slow for its count: band_frequency finds it missing.
    deck: the deck's text (run as it is), or (kind, deck(solver)) for a deck run with KLU and, if
    that run fails, again with Sparse (its log kept as NAME.klu.log)."""
    try:
        if isinstance(deck, str):
            return ngrun.run_deck(RUNDIR, name, deck, may_fail=r"\w+", t_needed=t_needed)[1]
        kind, text = deck
        try:
            return ngrun.run_deck(RUNDIR, name, text(KLU[kind]), may_fail=r"\w+",
                                  t_needed=t_needed)[1]
        except ngrun.NgspiceError:
            log, log_klu = (os.path.join(RUNDIR, name + x) for x in (".log", ".klu.log"))
            if os.path.exists(log):
                os.replace(log, log_klu)
            # The note names the kept log but repeats none of ngspice's message: signoff reads a
            # printed ngspice message as a failed run and drops the corner's figures (the CI run of
            # 9540f9a lost the ff loop so, although its Sparse run gave every figure).
            print(f"note: {name}: KLU stopped short of the end at this corner (its log: "
                  f"{os.path.basename(log_klu)}); the same deck run again with Sparse")
            sys.stdout.flush()
        return ngrun.run_deck(RUNDIR, name, text(SPARSE), may_fail=r"\w+", t_needed=t_needed)[1]
    except ngrun.NgspiceError as e:
        sys.exit(f"loop: {e}")


BENCH = detector.Bench("loop", HEADER, NETLIST, CORNER, RUNDIR, run_ngspice)


def common_sources(ramp=False):
    vdd = f"pwl(0 0 {T_VDD_RAMP:.4e} {{vdd}})" if ramp else "{vdd}"
    return f"""vdd vdd 0 {vdd}
vref vref 0 {{vref}}
* IREF: 10 uA into the IP's pin
iref vdd iref {{iref}}
"""


def band_sources(band):
    return "\n".join(f"vb{i} b{i} 0 {VDD * v}" for i, v in enumerate(bits(band, NBITS)))


def band_pins():
    return " ".join(f"b{i}" for i in range(NBITS))


def block_deck_head(title, band):
    """The first lines of a block run (band trial, parameters): title, models and cells, the
    supplies and references, the enable and the band."""
    return f"""* loop bench, {title}, corner {CORNER}
.include {HEADER}
.include {NETLIST}
{levels()}
{common_sources()}
ven en 0 {{vdd}}
{band_sources(band)}
"""


# Band trials: the full trial runs 170 ns and reads twenty periods from the 100th rise; the coarse
# trial, which only steers the search, runs 72 ns and reads twenty from the 25th (against the full
# trial's: 0.2 % slow at tt band 36, 0.6 % at ss band 63, 0.4 % at ff -40 C band 23)
TRIAL = {False: (170e-9, 100), True: (72e-9, 25)}


def band_deck(name, band, drop, solver, coarse=False):
    """Regulator and oscillator at one band, WELL held at VRING - drop; prints the period."""
    t_stop, rise = TRIAL[coarse]
    return block_deck_head(f"{name}: band {band}, WELL = VRING - {drop} V", band) + f"""xldo vdd 0 vref iref en vring nbias ldo
* WELL held at the preset tap
bwell well 0 v = v(vring) - {drop}
xvco vdd vdd vdd 0 vring vring vring well nbias en {band_pins()} clk vco
cload clk 0 100f
* kick: start the ring away from its balanced point (xschem/ring.sch), and the swing loop's
* integrator and detectors near their running levels. The regulator settles with the running ring's
* load in about 150 ns (tau): twenty periods from the 100th read within about 0.5 % of the settled
* frequency (band 61, tt: 787 MHz against 782.5 MHz after 600 ns)
.ic v(xvco.xring.a1)=1.3 v(xvco.xring.a1n)=0.7 {SWING_IC.format(p="xvco.xrb")}
* KLU, or Sparse where a KLU run failed: the same period to six digits (band 36 at tt, band 23 at
* ff -40 C)
.options {solver}
.control
set num_threads=1
tran 20p {t_stop * 1e9:.0f}n 0 20p
let tper = -1
meas tran tper trig v(clk) val={VDD / 2} rise={rise} targ v(clk) val={VDD / 2} rise={rise + 20}
echo "period20 = $&tper"
.endc
.end
"""


def band_frequency(cache, band, drop=PRESET_MID_DROP, name="band search", coarse=False):
    """Frequency of a band with WELL at VRING - drop; 0 where it does not give the trial's count of
    edges (full trial: 120 in 170 ns, under about 710 MHz; coarse: 45 in 72 ns, under about
    690 MHz): the search reads such a band as below 800 MHz, which it is."""
    key = (band, round(drop, 4), coarse)
    if key not in cache:
        deck = f"{'coarse' if coarse else 'band'}{band}_{int(round(drop * 1000))}mv"
        fig = run_ngspice(deck, ("trial", lambda solver: band_deck(name, band, drop, solver, coarse)))
        t = fig.get("period20", -1)
        cache[key] = 20.0 / t if t > 0 else 0.0
    return cache[key]


def choose_band(cache, drop):
    """The sequencer's choice: the lowest band at or above 800 MHz with WELL at VRING - drop (the
    middle preset unless --lock-drop), then whichever of it and the band under it is nearer 800 MHz;
    the top band if it is short of 800 MHz. Found on a ring whose frequency rises with the band, as
    a binary search finds it, in fewer full trials: coarse trials steer an interpolation search to
    a candidate, then full trials walk from it to the lowest band at or above 800 MHz and read the
    band under it. Every figure and decision after the search is from full trials."""
    top = 2 ** NBITS - 1

    def coarse(b):
        return band_frequency(cache, b, drop, coarse=True)

    def full(b):
        return band_frequency(cache, b, drop)

    # 1. the candidate: the lowest band at or above 800 MHz in coarse trials. lo is under the
    # target (-1: not tried), hi at or above it; an interpolation step that does not halve the
    # bracket is followed by a halving one
    lo, f_lo, hi, f_hi = -1, 0.0, top, coarse(top)
    halve = f_hi < F_TARGET
    while f_hi >= F_TARGET and hi - lo > 1:
        if f_lo > 0 and not halve:
            g = lo + (F_TARGET - f_lo) / (f_hi - f_lo) * (hi - lo)
            b = min(max(math.ceil(g), lo + 1), hi - 1)
        else:
            b = (lo + hi + 1) // 2
        width = hi - lo
        f_b = coarse(b)
        if f_b >= F_TARGET:
            hi, f_hi = b, f_b
        else:
            lo, f_lo = b, f_b
        halve = not halve and 2 * (hi - lo) > width
    # 2. full trials from the candidate
    b = hi
    while b < top and full(b) < F_TARGET:
        b += 1
    if full(b) < F_TARGET:
        return top
    while b > 0 and full(b - 1) >= F_TARGET:
        b -= 1
    if b > 0:
        below = full(b - 1)
        if below > 0 and abs(below - F_TARGET) < abs(full(b) - F_TARGET):
            return b - 1
    return b


def params_deck(band, icp, well_v):
    """Small-signal parameters of the loop model at this corner: the filter (AC of loop_filter
    alone between WELL and VRING), the well's capacitance (AC of the ring's balanced operating point
    with WELL at the lock point) and the pump's current at code icp (UP alone and DN alone, WELL at
    the lock point, the pump's EN on and the preset off)."""
    c = bits(icp, 6)
    icp_src = "\n".join(f"vicp{i} icp{i} 0 {VDD * v}" for i, v in enumerate(c))
    return block_deck_head(f"model parameters: band {band}, icp {icp}, WELL {well_v:.4f} V", band) + f"""vring vring 0 1.40
* the filter alone, driven from WELL against VRING
vf wf 0 dc 1.40 ac 1
xlf wf c1f vring loop_filter
* the ring and its replica at its balanced operating point, WELL at the lock point
vw ww 0 dc {well_v:.4f} ac 1
xldo vdd 0 vref iref en vldo nbias ldo
xvco vdd vdd vdd 0 vring vring vring ww nbias en {band_pins()} clk vco
* the pump at code icp: UP alone, then DN alone, WELL held at the lock point
{icp_src}
vup up 0 dc 0
vupb upb 0 dc {{vdd}}
vdn dn 0 dc 0
vdnb dnb 0 dc {{vdd}}
vcpen cpen 0 {{vdd}}
vpre pre 0 {{vdd}}
vwp wp 0 dc {well_v:.4f}
xcp vdd 0 vring vref up upb dn dnb cpen pre pre icp0 icp1 icp2 icp3 icp4 icp5 wp c1p cp
cc1p c1p vring 100p
.control
set num_threads=1
ac lin 1 1e3 1e3
let yl = -i(vf)
let cl = imag(yl)/(2*pi*1e3)
echo "c_total_f = $&cl"
let yw = -i(vw)
let cw = imag(yw)/(2*pi*1e3)
destroy all
ac lin 1 1e9 1e9
let yh = -i(vf)
let gh = real(yh)
let ch = imag(yh)/(2*pi*1e9)
echo "g_high_s = $&gh"
echo "c_high_f = $&ch"
destroy all
ac lin 1 1e6 1e6
let cw = abs(imag(i(vw)))/(2*pi*1e6)
echo "c_well_f = $&cw"
destroy all
alter vup dc = {VDD}
alter vupb dc = 0
op
let iu = -i(vwp)
echo "i_up_a = $&iu"
destroy all
alter vup dc = 0
alter vupb dc = {VDD}
alter vdn dc = {VDD}
alter vdnb dc = 0
op
let idn = i(vwp)
echo "i_dn_a = $&idn"
.endc
.end
"""


# the loop run's logic has shortened waits (rtl/pll_ctrl_cosim.sv); the power-up run has the
# product's (rtl/Makefile, cosim-product)
COSIM = os.path.join(ROOT, "build", "cosim",
                     "pll_ctrl_cosim_product.so" if POWERUP else "pll_ctrl_cosim.so")
# d_cosim vectors (rtl/pll_ctrl_cosim.sv), most significant bit first
DIN = ["rst_n", "ref", "fb", "ps", "inwin", "we", "a2", "a1", "a0",
       "d7", "d6", "d5", "d4", "d3", "d2", "d1", "d0"]
DOUT = ["en_ldo", "en_bias", "cp_en", "pre1", "pre0", "b5", "b4", "b3", "b2", "b1", "b0",
        "icp5", "icp4", "icp3", "icp2", "icp1", "icp0", "n2", "n1", "n0", "lock", "lol"]
T_RST = 20e-9          # RST_N rises, between two reference edges
# the swing loop's integrator and its detectors' outputs start near their running levels
# (benches/ring.sp starts its first group from the same values)
SWING_IC = "v({p}.vint)=1.2 v({p}.smax)=0.5 v({p}.smin)=1.1"


def register_writes(writes, t_rst):
    """PWL sources of the register bus: each (address, data) set up at a falling reference edge
    and taken by the logic at the next rising one, the first at the 4th edge after RST_N (its
    reset synchroniser takes two)."""
    k0 = 4 + math.ceil((t_rst - T0) / T_REF)
    t_set = [T0 + (k0 + j) * T_REF - T_REF / 2 for j in range(len(writes))]
    t_off = t_set[-1] + T_REF

    def pwl(values):
        pts = [(0.0, 0)]
        for t, v in zip(t_set, values):
            pts += [(t - 50e-12, pts[-1][1]), (t, v)]
        pts += [(t_off - 50e-12, pts[-1][1]), (t_off, 0)]
        return " ".join(f"{t:.4e} {VDD * v}" for t, v in pts)

    lines = [f"vwe we 0 pwl({pwl([1] * len(writes))})"]
    for k in range(3):
        lines.append(f"va{k} a{k} 0 pwl({pwl([(a >> k) & 1 for a, _ in writes])})")
    for k in range(8):
        lines.append(f"vd{k} d{k} 0 pwl({pwl([(d >> k) & 1 for _, d in writes])})")
    return "\n".join(lines)


def logic_lines(band, icp, nhalf, powerup=False):
    """The control logic, Verilated, through d_cosim: band, pump current and ratio written to its
    registers (2 band, 3 icp, 1 ratio; then 0: enable with both overrides on), so that it skips
    the search and the trim that the bench has done, releases the preset and the pump on a
    reference edge and raises LOCK on INWIN. Its regulator and bias enables are read but not used:
    the deck starts with the regulator and the bias settled (its operating point)."""
    writes = [(2, band), (3, icp), (1, 2 * (nhalf + 4)), (0, 0x0D)]
    din_d = " ".join(f"l_{x}" for x in DIN)
    dout_d = " ".join(f"l_{x}" for x in DOUT)
    # the enables reach the analog only in the power-up run; otherwise they are read and unused
    dout_a = " ".join(f"{x}_q" if x in ("en_ldo", "en_bias") and not powerup else x for x in DOUT)
    t_rst = T_RST_PU if powerup else T_RST
    waits = "the product's waits" if powerup else "waits shortened for this run"
    return f"""* ---- control logic: rtl/ Verilated (rtl/pll_ctrl_cosim.sv, {waits}) ----
.model pll_ctrl d_cosim simulation="{COSIM}" delay=10p
.model adcb adc_bridge(in_low={VDD / 2} in_high={VDD / 2} rise_delay=1p fall_delay=1p)
.model dacb dac_bridge(out_low=0 out_high={VDD} out_undef={VDD / 2} input_load=1f t_rise=50p t_fall=50p)
vrst rst_n 0 pwl(0 0 {t_rst:.4e} 0 {t_rst + 100e-12:.4e} {VDD})
{register_writes(writes, t_rst)}
aadc [{" ".join(DIN)}]
+ [{din_d}] adcb
actrl [{din_d}]
+ [{dout_d}] pll_ctrl
adac [{dout_d}]
+ [{dout_a}] dacb
"""


def control_lock_and_step():
    """The lock run until LOCK rises (under the cycle limit MAX_CYCLES), LOCKED_CYCLES more, then
    the phase step at a quarter period after a reference edge (REF steady) and STEP_CYCLES after
    it. The analysis is long enough for a LOCK at the limit; each stage stops on its own count."""
    t_limit = T0 + MAX_CYCLES * T_REF
    t_run = T0 + (MAX_CYCLES + LOCKED_CYCLES + 1 + STEP_CYCLES) * T_REF
    return f"""* the lock run: until LOCK rises, or the cycle limit
stop when v(lock) > {VDD / 2}
stop when time > {t_limit:.6e}
tran {T_STEP} {t_run:.6e} 0 {T_STEP}
let tlock = time[length(time)-1]
echo "t_lock_s = $&tlock"
if tlock < {t_limit - 1e-9:.6e}
* then LOCKED_CYCLES more, to a quarter period after a reference edge (REF steady), and the step
  let kq = floor((tlock - {T0})/{T_REF}) + {LOCKED_CYCLES} + 0.25
  let tq = {T0} + kq*{T_REF}
  echo "t_step_s = $&tq"
  delete all
  stop when time > $&tq
  resume
  alter vstep dc = 1
  let te = tq + {STEP_CYCLES * T_REF}
  echo "t_end_s = $&te"
  delete all
  stop when time > $&te
  resume
else
  echo "note: LOCK did not rise within the cycle limit"
end
"""


def trtol_lines(solver):
    """The loop's trtol. ngspice lowers it from 7 to 1 for any XSPICE device (here the logic and
    its bridges), and at tt the truncation-error control then took 51 steps a ns, one in eight
    rejected (first 200 ns). With trtol 7, as the band trials run, the maximum step (25 ps, 50 a
    cycle at 800 MHz, tool notes) sets every step at tt: 40 a ns, none rejected, a quarter less CPU
    time; WELL, VRING and the supply current over 100 to 200 ns the same to five digits (a band
    trial at trtol 1 reads its period 0.03 % shorter). At ff -40 C trtol 7 saved nothing (Sparse,
    first 250 ns: 6.6 Newton iterations a step against 4.3, 191 s against 180 s), so the Sparse
    run, which is the one at ff, keeps ngspice's trtol of 1: it is the loop deck of the sign-off
    run of c9f2bea."""
    if solver == SPARSE:
        return ""
    return "* trtol 7 with KLU (trtol_lines in benches/loop.py)\nset xtrtol=7\n"


def loop_deck(band, icp, nhalf, solver):
    """The whole loop; the control block stops on the run's own counts (see the module's text)."""
    saves = ["v(ref)", "v(fb)", "v(cp_en)", "v(lock)", "v(lol)", "v(xpll.well)", "v(xpll.vring)",
             "i(vdd)"]
    for x in BLOCKS_VDD:
        saves.append(f"i(v.xpll.vi_{x})")
    for x in BLOCKS_VRING:
        saves.append(f"i(v.xpll.vr_{x})")
    if POWERUP:
        enables = "* power-up run (DR9): the logic drives the regulator and bias enables from its reset state"
        control = f"""stop when v(lock) > {VDD / 2}
tran {T_STEP} {T0 + MAX_CYCLES_PU * T_REF:.6e} 0 {T_STEP}
let tlock = time[length(time)-1]
echo "t_lock_s = $&tlock"
"""
    else:
        enables = """* regulator and bias on from the start (settled at the operating point)
ven_ldo en_ldo 0 {vdd}
ven_bias en_bias 0 {vdd}"""
        control = control_lock_and_step()
    return f"""* loop bench: the whole transistor loop at corner {CORNER}, band {band}, icp {icp}, N = {2 * (nhalf + 4)}
.include {HEADER}
.include {NETLIST}
{levels()}
{common_sources(POWERUP)}
* reference 50 MHz with a real edge (tanh of a sine, about 0.25 ns from 10 to 90 %) through a source
* resistance (DR22); its phase steps by {STEP_S * 1e9:.2f} ns when vstep goes from 0 to 1
vstep st 0 dc 0
bref refsrc 0 v = {VDD / 2}*(1 + tanh(20*sin(2*pi*{F_REF}*(time - {T0} - {STEP_S}*v(st)))))
rsrc refsrc ref {R_SRC}
{enables}
{logic_lines(band, icp, nhalf, POWERUP)}
xpll vdd 0 vref iref ref en_ldo en_bias cp_en pre0 pre1 {band_pins()}
+ icp0 icp1 icp2 icp3 icp4 icp5 n0 n1 n2 clk_out fb ps inwin pll_analog
cload clk_out 0 100f
* kick: start the ring away from its balanced point (xschem/ring.sch), the swing loop near its
* running levels
.ic v(xpll.xvco.xring.a1)=1.3 v(xpll.xvco.xring.a1n)=0.7 {SWING_IC.format(p="xpll.xvco.xrb")}
* keep only what the figures and the plot read: the run is long. reltol 2e-3 (ngspice's default
* 1e-3) saved a sixth of the Newton iterations in a 30 ns trial of this deck (tt), and moved ten
* periods of the band trial at band 61 by 0.1 ps. The solver: KLU, or Sparse where the KLU run
* failed (at ff -40 C; the bench prints a note)
.options reltol=2e-3 {solver}
.save {" ".join(saves)}
.control
set num_threads=1
{trtol_lines(solver)}{control}let tlast = time[length(time)-1]
echo "t_last_s = $&tlast"
wrdata lock.txt v(ref) v(fb) v(cp_en) v(lock) v(lol) v(xpll.well) v(xpll.vring) i(vdd) {" ".join(f"i(v.xpll.vi_{x})" for x in BLOCKS_VDD)} {" ".join(f"i(v.xpll.vr_{x})" for x in BLOCKS_VRING)}
.endc
.end
"""


def main():
    if not os.path.exists(COSIM):
        sys.exit(f"loop: {COSIM} is missing: the logic is built by `make cosim`")
    # 1. band choice at the middle preset, 2. gain from the well 30 mV either side
    cache = {}
    band = choose_band(cache, LOCK_DROP)
    if band == 2 ** NBITS - 1 and band_frequency(cache, band, LOCK_DROP) < F_TARGET:
        # the top band is short of 800 MHz where the release leaves the well: the loop can lock only
        # if the top band reaches it before the bottom of the well span (VRING - 0.20 V)
        f_bottom = band_frequency(cache, band, 0.20, "span bottom")
        print(f"f_top_band_span_bottom_mhz = {f_bottom / 1e6:.2f}")
        if f_bottom < F_TARGET:
            sys.exit(f"loop: the top band runs {f_bottom / 1e6:.1f} MHz at the bottom of the well "
                     f"span (VRING - 0.2 V): 800 MHz is out of the ring's reach at this corner")
    f_mid = band_frequency(cache, band, LOCK_DROP)
    if f_mid <= 0:
        sys.exit(f"loop: band {band} does not oscillate at VRING - {LOCK_DROP} V")
    f_hi_well = band_frequency(cache, band, LOCK_DROP - 0.03, "gain")
    f_lo_well = band_frequency(cache, band, LOCK_DROP + 0.03, "gain")
    if f_hi_well <= 0 or f_lo_well <= 0:
        sys.exit(f"loop: band {band} stopped within 30 mV of the middle preset")
    # VRING - 0.03 is the higher well: the lower frequency. Kvco = df/dWELL is negative.
    kvco = (f_hi_well - f_lo_well) / 0.06
    if kvco >= 0:
        sys.exit(f"loop: band {band} has Kvco {kvco:.3g} Hz/V, not negative")
    icp = round(2 * math.pi * N * FC / (abs(kvco) * ICPR_CODE))
    icp = min(max(icp, 1), 63)
    # the lock point, on the chord of the two gain points
    well_lock = 1.40 - LOCK_DROP + (F_TARGET - f_mid) / kvco
    print(f"band = {band}")
    print(f"f_band_mid_mhz = {f_mid / 1e6:.2f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.1f}")
    print(f"kappa_per_v = {abs(kvco) / f_mid:.3f}")
    print(f"icp_code = {icp}")

    # 4. the model's parameters at this corner
    p = run_ngspice("params", params_deck(band, icp, well_lock))
    need = ["c_total_f", "g_high_s", "c_high_f", "c_well_f", "i_up_a", "i_dn_a"]
    missing = [k for k in need if k not in p]
    if missing:
        sys.exit(f"loop: parameter measures missing: {missing}")
    r_f = 1.0 / p["g_high_s"]
    c2 = p["c_high_f"]
    c1 = p["c_total_f"] - c2
    icp_a = 0.5 * (abs(p["i_up_a"]) + abs(p["i_dn_a"]))
    print(f"r_filter_ohm = {r_f:.1f}")
    print(f"c1_pf = {c1 * 1e12:.2f}")
    print(f"c2_pf = {c2 * 1e12:.3f}")
    print(f"c_well_pf = {p['c_well_f'] * 1e12:.3f}")
    print(f"icp_ua = {icp_a * 1e6:.2f}")
    # the detector and pump's gain near lock, the model's pump gain: the charge a cycle into WELL
    # held at the lock point with FB 10 ps before and after REF (benches/lib/detector.py). It is
    # larger than the pump's static current (short pulses; the cp bench's detector-and-pump charge)
    q_det, _ = detector.balance(BENCH, icp, 1.40, well_lock, DET_OFFSETS_PS, "detector")
    k_det = -(q_det[1] - q_det[0]) / ((DET_OFFSETS_PS[1] - DET_OFFSETS_PS[0]) * 1e-12)
    if k_det <= 0:
        sys.exit(f"loop: a later FB edge should take charge from WELL (gain {k_det:.3g} A)")
    print(f"detector_gain_ua = {k_det * 1e6:.2f}")
    print(f"detector_gain_ratio = {k_det / icp_a:.3f}")

    # 5. the loop
    run_ngspice("loop", ("loop", lambda solver: loop_deck(band, icp, N // 2 - 4, solver)))
    names = ["ref", "fb", "cp_en", "lock", "lol", "well", "vring", "ivdd"] + [f"ivdd_{x}" for x in BLOCKS_VDD] \
        + [f"ivring_{x}" for x in BLOCKS_VRING]
    d = edges.read_wrdata(os.path.join(RUNDIR, "lock.txt"), names)
    log = open(os.path.join(RUNDIR, "loop.log")).read()

    def logged(name):
        m = re.search(rf"^{name} = ([-+0-9.eE]+)", log, re.M)
        if not m:
            sys.exit(f"loop: {name} missing from the loop run's log")
        return float(m.group(1))

    t_lock = logged("t_lock_s")
    max_cycles = MAX_CYCLES_PU if POWERUP else MAX_CYCLES
    t_limit = T0 + max_cycles * T_REF
    locked = t_lock < t_limit - 1e-9
    if POWERUP:
        # DR9: once VRING is up (within 2 % of 1.40 V), WELL stays inside the span and never falls
        # more than 0.3 V under VRING
        up = np.nonzero(d["vring"] > 0.98 * 1.40)[0]
        if len(up) == 0:
            sys.exit("loop: VRING never came up in the power-up run")
        k = up[0]
        rel = d["well"][k:] - d["vring"][k:]
        print(f"vring_up_us = {d['t'][k] * 1e6:.3f}")
        print(f"well_min_rel_v = {float(np.min(rel)):.4f}")
        print(f"well_max_rel_v = {float(np.max(rel)):.4f}")
        print(f"well_min_rel_all_v = {float(np.min(d['well'] - d['vring'])):.4f}")
        if locked:
            print(f"lock_rose_us = {t_lock * 1e6:.3f}")
        else:
            print(f"note: LOCK did not rise within {max_cycles} reference cycles")
        return
    if locked:
        t_step, t_end = logged("t_step_s"), logged("t_end_s")
        print(f"lock_rose_us = {t_lock * 1e6:.3f}")
    else:
        # no lock within the cycle limit: the lock row is judged on the run's last 40 cycles and
        # no step is applied, so step_error_pct is not printed (its row fails)
        t_step = t_end = t_limit
        print(f"note: LOCK did not rise within {MAX_CYCLES} reference cycles")
    if d["t"][-1] < t_end * (1 - 1e-6):
        sys.exit(f"loop: the run stopped at {d['t'][-1]:.3e} s of {t_end:.3e} s")
    # the release: the divider starts when CP_EN rises, just after a reference edge (DR16); its first
    # FB edge against the reference edge nearest to it is the loop's initial phase error
    t_rel = edges.rising_edges(d["t"], d["cp_en"], VDD / 2)
    if len(t_rel) != 1:
        sys.exit(f"loop: CP_EN rose {len(t_rel)} times, once expected")
    r_all = edges.rising_edges(d["t"], d["ref"], VDD / 2)
    f_all = edges.rising_edges(d["t"], d["fb"], VDD / 2)
    f_first = f_all[f_all > t_rel[0]]
    if len(f_first) == 0:
        sys.exit("loop: no FB edge after the release")
    e0 = f_first[0] - r_all[np.argmin(np.abs(r_all - f_first[0]))]
    print(f"release_us = {t_rel[0] * 1e6:.3f}")
    print(f"release_phase_error_ns = {e0 * 1e9:.3f}")
    # the lock row: the last 40 reference cycles before the step
    pre = d["t"] <= t_step
    perr, err40 = edges.phase_error_max_ps(d["t"][pre], d["ref"][pre], d["fb"][pre], VDD / 2,
                                           cycles=40)
    print(f"phase_error_max_ps = {perr:.2f}")
    print(f"phase_error_mean_ps = {float(np.mean(err40)) * 1e12:.2f}")
    # power over the same 40 cycles: ngspice's current of a supply that delivers power is
    # negative; IREF's 10 uA is drawn from the same VDD source, so it is counted in the IP's power
    w = (d["t"] > t_step - 40 * T_REF) & pre

    def avg(v):
        return float(np.trapezoid(v[w], d["t"][w]) / (d["t"][w][-1] - d["t"][w][0]))

    print(f"power_mw = {-avg(d['ivdd']) * VDD * 1e3:.3f}")
    for x in BLOCKS_VDD:
        print(f"p_vdd_{x}_mw = {avg(d[f'ivdd_{x}']) * VDD * 1e3:.3f}")
    for x in BLOCKS_VRING:
        print(f"i_vring_{x}_ma = {avg(d[f'ivring_{x}']) * 1e3:.3f}")
    print(f"well_lock_v = {float(np.mean(d['well'][w])):.4f}")
    print(f"vring_lock_v = {float(np.mean(d['vring'][w])):.4f}")

    # 6. the step response against the model (model/loop.py): the normalised phase error
    # e = (reference phase - feedback phase) / step, 1 at the first reference edge after the step,
    # read once a reference cycle from both
    r = edges.rising_edges(d["t"], d["ref"], VDD / 2)
    f = edges.rising_edges(d["t"], d["fb"], VDD / 2)
    r = r[r < t_end - T_REF]
    e = edges.phase_errors(r, f)
    if locked:
        import loop as loop_model  # model/loop.py
        # the model (model/loop.py): the pump's charge at each reference edge, with the detector's
        # measured gain
        lp = loop_model.Loop(icp=k_det, kvco=abs(kvco), r=r_f, c1=c1, c2=c2, n=N,
                             cwell=p["c_well_f"])
        after = r > t_step
        k_rel = np.round((r - r[after][0]) / T_REF)
        # the error the loop would have had without the step. A loop that locked on its slow tail
        # (at ss LOCK rises while the charge still moves from C2 into C1) carries that tail across
        # the step: over the 40 judged cycles the error is fitted as a + c z^k, z the loop's slow
        # mode in the model (pulse_slow_pole), and the fit, carried on past the step, is taken
        # from the record. The constant of the last 5 cycles is kept for the record.
        z_tail = loop_model.pulse_slow_pole(lp)
        pre40 = (r < t_step) & (r > t_step - 40 * T_REF)
        fit = np.column_stack([np.ones(int(pre40.sum())), z_tail ** k_rel[pre40]])
        (a_tail, c_tail), *_ = np.linalg.lstsq(fit, e[pre40], rcond=None)
        tail = a_tail + c_tail * z_tail ** k_rel[after]
        base = float(np.mean(e[(r < t_step) & (r > t_step - 5 * T_REF)]))
        t_tr = r[after] - r[after][0]
        e_tr = -(e[after] - tail) / STEP_S
        e_const = -(e[after] - base) / STEP_S
        # what is left of the acquisition's tail: the error's change over the 40 judged cycles
        first5 = e[pre40][:5]
        print(f"pre_step_drift_ps = {(base - float(np.mean(first5))) * 1e12:.1f}")
        print(f"tail_pole_per_cycle = {z_tail:.5f}")
        print(f"tail_at_step_ps = {c_tail * 1e12:.1f}")
        print(f"tail_fit_rms_ps = {float(np.sqrt(np.mean((fit @ [a_tail, c_tail] - e[pre40]) ** 2))) * 1e12:.2f}")
        try:
            m_tr = loop_model.step_metrics(t_tr, e_tr)
        except ValueError as err:
            # no step figures from this record: step_error_pct is not printed, so the row
            # model_agreement fails here with this reason; the lock and power rows stand
            print(f"note: the transistors' step record gives no figures: {err}")
            m_tr = None
        if m_tr is not None:
            # the model over as many cycles as the transistors' record
            tk, ek = loop_model.pulse_step_response(lp, n_cycles=len(t_tr))
            m_mod = loop_model.step_metrics(tk, ek)
            # for the record: the continuous model (Tref/2) with the pump's static current, as the
            # model's frequency-domain rows are computed
            lp_c = loop_model.Loop(icp=icp_a, kvco=abs(kvco), r=r_f, c1=c1, c2=c2, n=N,
                                   cwell=p["c_well_f"])
            tm, em = loop_model.step_response(lp_c, t_end=t_tr[-1])
            m_c = loop_model.step_metrics(*loop_model.sampled(tm, em))
            print(f"continuous_static_icp_step_error_pct = {loop_model.step_error_pct(m_c, m_tr):.1f}")
            print(f"step_peak_pct = {m_tr['peak'] * 100:.1f}")
            print(f"step_t_peak_ns = {m_tr['t_peak'] * 1e9:.1f}")
            print(f"step_t_settle_ns = {m_tr['t_settle'] * 1e9:.1f}")
            print(f"model_step_peak_pct = {m_mod['peak'] * 100:.1f}")
            print(f"model_step_t_peak_ns = {m_mod['t_peak'] * 1e9:.1f}")
            print(f"model_step_t_settle_ns = {m_mod['t_settle'] * 1e9:.1f}")
            print(f"model_pm_deg = {loop_model.phase_margin_deg(lp):.1f}")
            print(f"model_fc_mhz = {loop_model.crossover(lp) / 1e6:.3f}")
            try:
                m_const = loop_model.step_metrics(t_tr, e_const)
                print(f"step_error_const_base_pct = {loop_model.step_error_pct(m_mod, m_const):.1f}")
            except ValueError as err:
                print(f"note: the record less the last 5 cycles' constant gives no figures: {err}")
            print(f"step_error_pct = {loop_model.step_error_pct(m_mod, m_tr):.1f}")
        lol = edges.rising_edges(d["t"], d["lol"], VDD / 2)
        print(f"lol_edges = {len(lol)}")

    # a small record of the lock transient for the plot (doc/plots/lock_transient.py)
    tf = f[1:]
    fout = N / np.diff(f)
    well_at_r = np.interp(r, d["t"], d["well"])
    with open(os.path.join(RUNDIR, "lock.csv"), "w") as out:
        out.write(f"# loop bench, corner {CORNER}, band {band}, icp code {icp} ({icp_a * 1e6:.0f} uA), N {N}\n")
        out.write("t_s,well_v,phase_error_s,fout_hz\n")
        for tk, wk, ek in zip(r, well_at_r, e):
            fk = float(np.interp(tk, tf, fout)) if len(tf) > 1 else float("nan")
            out.write(f"{tk:.6e},{wk:.6f},{ek:.6e},{fk:.6e}\n")


if __name__ == "__main__":
    main()
    print(f"cpu_s = {ngrun.cpu_s():.1f}")
