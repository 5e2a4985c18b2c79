#!/usr/bin/env python3
"""Command bench `loop`: the transistor loop, locked at 800 MHz (N = 16), then a reference phase
step, against the loop model on the same step; the whole loop at tt, the specification's two-run
form at ss and ff.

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

At ss and ff the two-run form of the specification stands in for 5 and 6 (TWO_RUN), and every
figure of the loop names its run in a note. Run A, the settling run, keeps the detector, the input
buffers, the lock window, the pump, the filter, the well's capacitance and the logic of 5, with the
oscillator's frequency against WELL - VRING through this corner's band trials (lock_curve: the gain
trials and further full trials until two bracket 800 MHz) and the dividers as a count of its
cycles; it starts from the presets, and the lock row reads its last 40 cycles as in 5. Run B has
every block in transistors, started in lock: the ring from the running state of the band trial
nearest the lock point, WELL at the lock point, the pump biased from the start, the detector and
divider released with REF at the running ring's frequency / N and its first edge on FB's first rise
less the detector's balance offset (the FB offset of zero charge in the detector run of 4); it
checks the count (N output periods in every FB period) and the sign of the correction, and after
START_CYCLES it takes the phase step of 6. At ss and ff the band search starts from BAND_SEED,
checked by the two full trials that bracket 800 MHz.

Run time (architecture, section 9: the transistor loop within 30 CPU-minutes a corner; the loop's
share of the sign-off about 50 CPU-minutes over the three corners). The whole loop is 2.2 us after
LOCK (LOCKED_CYCLES and STEP_CYCLES) after a LOCK at 1.8 to 3.0 us, 4.0 to 5.2 us in all, at a step
of at most 25 ps (50 a cycle at 800 MHz). With KLU and trtol 7 it costs about 0.35 CPU-seconds a
simulated ns at tt on a quiet machine; the band search, the parameters and the detector 2.5 to 4
CPU-minutes. The whole bench took 28 CPU-minutes at tt, 32 at ss and about 60 at ff -40 C (Sparse
there) in the sign-off run of 9540f9a; on a machine running more simulations than it has cores the
tt bench took 90 CPU-minutes (build/signoff/base_tt, 2026-12-23), the same figures. At ss and ff
the two-run form replaces the whole loop (doc/failures.md, loop bench run time, for its runs).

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
import loop as loop_model  # noqa: E402  (model/loop.py)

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
STEP_CYCLES = 42       # cycles after the step (0.84 us): the transistors' 10 % settling came at 582
                       # to 724 ns (ss) in the sign-off run of 9540f9a, and every step figure of the
                       # tt run of 50 cycles reads the same from its first 36 (doc/failures.md)
MODEL_CYCLES = 60      # the models' step records (the continuous model with the static current
                       # settles last, within 50 cycles at every corner so far)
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

# the two-run form in place of the whole loop (specification, "Its verification, as set") at every
# corner but tt, which keeps the whole loop from the presets; --whole-loop keeps it everywhere
TWO_RUN = CORNER != "tt" and not POWERUP and "--lock-drop" not in sys.argv \
    and "--whole-loop" not in sys.argv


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
# the two-run corners' lowest band at or above 800 MHz at the middle preset, with the loads at
# L = 0.38 (full trials of signoff sim of 2685a13: 801.3 MHz at ss, 810.9 MHz at ff); a wrong seed
# costs trials, never the band
BAND_SEED = {"ss": 55, "ff": 24}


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
* the running state over the last 40 ns, the start of the run started in lock (two-run form)
{state_measures(t_stop)}
.endc
.end
"""


STATE_NODES = {"vring_v": "vring", "vint_v": "xvco.xrb.vint", "smax_v": "xvco.xrb.smax",
               "smin_v": "xvco.xrb.smin", "vbn_v": "xvco.vbn", "vbp_v": "xvco.vbp"}
TRIAL_STATE = {}       # the figures of every band trial, by band_frequency's key


def state_measures(t_stop):
    return "\n".join(f"meas tran {k} avg v({v}) from={(t_stop - 40e-9) * 1e9:.0f}n to={t_stop * 1e9:.0f}n"
                     for k, v in STATE_NODES.items())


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
        TRIAL_STATE[key] = fig
    return cache[key]


def choose_band(cache, drop):
    """The sequencer's choice: the lowest band at or above 800 MHz with WELL at VRING - drop (the
    middle preset unless --lock-drop), then whichever of it and the band under it is nearer 800 MHz;
    the top band if it is short of 800 MHz. Found on a ring whose frequency rises with the band, as
    a binary search finds it, in fewer full trials: coarse trials steer an interpolation search to
    a candidate (or BAND_SEED gives it), then full trials walk from it to the lowest band at or
    above 800 MHz and read the band under it. Every figure and decision after the search is from
    full trials."""
    top = 2 ** NBITS - 1

    def coarse(b):
        return band_frequency(cache, b, drop, coarse=True)

    def full(b):
        return band_frequency(cache, b, drop)

    def candidate():
        # the lowest band at or above 800 MHz in coarse trials. lo is under the target (-1: not
        # tried), hi at or above it; an interpolation step that does not halve the bracket is
        # followed by a halving one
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
        return hi

    # 1. the candidate: the seed where its full trial and the band under it bracket 800 MHz (the
    # two trials that step 2 reads anyway), else the coarse search
    b = BAND_SEED.get(CORNER) if TWO_RUN and drop == PRESET_MID_DROP else None
    if b is not None and not (full(b) >= F_TARGET and (b == 0 or full(b - 1) < F_TARGET)):
        print(f"note: band {b}, the seed at corner {CORNER}, is not the lowest band at or above "
              f"800 MHz in its full trials; the coarse search runs (BAND_SEED in benches/loop.py)")
        b = None
    if b is None:
        b = candidate()

    # 2. full trials from the candidate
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


def control_lock_and_step(step_cycles=STEP_CYCLES):
    """The lock run until LOCK rises (under the cycle limit MAX_CYCLES), LOCKED_CYCLES more, then
    the phase step at a quarter period after a reference edge (REF steady) and step_cycles after
    it (none: the run ends where the step would come). The analysis is long enough for a LOCK at
    the limit; each stage stops on its own count."""
    t_limit = T0 + MAX_CYCLES * T_REF
    t_run = T0 + (MAX_CYCLES + LOCKED_CYCLES + 1 + step_cycles) * T_REF
    if step_cycles:
        step = f"""  alter vstep dc = 1
  let te = tq + {step_cycles * T_REF}
  echo "t_end_s = $&te"
  delete all
  stop when time > $&te
  resume
"""
    else:
        step = """  echo "t_end_s = $&tq"
"""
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
{step}else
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


# ---- the two-run form (specification, "Its verification, as set"; architecture, section 9) ----
# Run A, the settling run: the detector, input buffers, lock window, pump, filter and the well's
# capacitance in transistors and the logic through d_cosim, as in the loop run, with the oscillator
# and the dividers behavioural (the frequency against WELL - VRING through this corner's band
# trials, the /2 and counter as a count of its cycles). It starts from the presets, and the lock row
# reads its last 40 cycles. Run B: every block in transistors, started in lock, then the phase step
# (the step figures and the count and sign checks).
SPAN_LIMITS = (-0.15, 0.25)   # drops from VRING that the lock curve may try (the span and 0.05 V)
# run B: CP_EN rises once the ring's start has slowed to about 0.02 % in 160 ns (250 ns at ff). At
# ss VRING's own tail (about 300 ns) keeps the ring slowing, and a release at 250 ns read the wrong
# sign of correction there, so ss keeps 400 ns (doc/failures.md)
START_RELEASE = 250e-9 if CORNER == "ff" else 400e-9
START_CYCLES = 16       # run B: reference cycles from its first edge to the step; the tail is
                        # fitted over the last ten. A 56-cycle wait read 32.0 % at ss, but that
                        # figure moved with the fit's window (doc/failures.md, loop bench run time)
START_FIT_CYCLES = 10


def lock_curve(cache, band):
    """The oscillator's frequency against WELL - VRING at the chosen band: the gain trials and,
    where 800 MHz lies outside them, full trials further along the well (steps of at most 50 mV)
    until two of them bracket it. Returns the points [(WELL - VRING, f)], the drop of the lock point
    under VRING (on the chord of the two trials around 800 MHz) and the trial nearest it."""
    f = {d: band_frequency(cache, band, d, "gain") for d in
         (round(LOCK_DROP - 0.03, 4), round(LOCK_DROP, 4), round(LOCK_DROP + 0.03, 4))}
    while True:
        drops = sorted(f)
        if f[drops[-1]] < F_TARGET:
            d0, d1 = drops[-2], drops[-1]
        elif f[drops[0]] > F_TARGET:
            d0, d1 = drops[1], drops[0]
        else:
            break
        # toward 800 MHz by the local slope (f rises as the well falls), 30 % past it
        slope = (f[d1] - f[d0]) / (d1 - d0)
        step = (F_TARGET - f[d1]) / slope * 1.3 if slope > 0 else 0.05
        step = math.copysign(min(max(abs(step), 0.01), 0.05), d1 - d0)
        new = round(min(max(d1 + step, SPAN_LIMITS[0]), SPAN_LIMITS[1]), 4)
        if new in f:
            sys.exit(f"loop: band {band} does not reach 800 MHz within WELL = VRING - "
                     f"{SPAN_LIMITS[1]} to VRING + {-SPAN_LIMITS[0]} V")
        f[new] = band_frequency(cache, band, new, "lock curve")
        if f[new] <= 0:
            sys.exit(f"loop: band {band} stopped at WELL = VRING - {new} V")
    drops = sorted(f)
    for d0, d1 in zip(drops, drops[1:]):
        if (f[d0] - F_TARGET) * (f[d1] - F_TARGET) <= 0:
            break
    drop = d0 + (F_TARGET - f[d0]) / (f[d1] - f[d0]) * (d1 - d0)
    near = min(f, key=lambda d: abs(d - drop))
    curve = sorted((-d, f[d]) for d in f)
    return curve, drop, TRIAL_STATE[(band, near, False)]


def settling_deck(band, icp, nhalf, curve, vring, c_well, solver):
    """Run A: the presets, the release and the lock with a behavioural oscillator and dividers."""
    k = nhalf + 4
    # the curve, extended by its end slopes so that the acquisition may run past it
    (x0, f0), (x1, f1) = curve[0], curve[1]
    (xa, fa), (xb, fb) = curve[-2], curve[-1]
    ends = [(x0 - 0.3, f0 - 0.3 * (f1 - f0) / (x1 - x0))] + curve + \
        [(xb + 0.3, fb + 0.3 * (fb - fa) / (xb - xa))]
    points = ", ".join(f"{x:.5f}, {fq * 1e-9:.7f}" for x, fq in ends)
    saves = ["v(ref)", "v(fb)", "v(cp_en)", "v(lock)", "v(lol)", "v(well)", "v(vring)"]
    return f"""* loop bench, settling run at corner {CORNER}: band {band}, icp {icp}, N = {2 * k}; detector, pump, filter and well in transistors, oscillator and dividers behavioural
.include {HEADER}
.include {NETLIST}
vdd vdd 0 {{vdd}}
vref vref 0 {{vref}}
* VRING ideal, at the regulator's output in the band trial at the release preset
vvr vring 0 {vring:.6f}
vstep st 0 dc 0
bref refsrc 0 v = {VDD / 2}*(1 + tanh(20*sin(2*pi*{F_REF}*(time - {T0} - {STEP_S}*v(st)))))
rsrc refsrc ref {R_SRC}
ven_ldo en_ldo 0 {{vdd}}
ven_bias en_bias 0 {{vdd}}
{logic_lines(band, icp, nhalf)}
* PS is counted only by the band search and the gain trim, which the overrides skip
vps ps 0 0
* detector, input buffers, lock window, pump and filter, as in spice/pll_analog.spice
xinr vdd 0 ref refi refs inbuf
xinf vdd 0 fb fbi fbs inbuf
xpfd vdd 0 refi fbi up upb dn dnb cp_en pfd
xlw vdd 0 up upb dn dnb refs inwin lock_window
xcp vdd 0 vring vref up upb dn dnb cp_en pre0 pre1 icp0 icp1 icp2 icp3 icp4 icp5 well c1top cp
xlf well c1top vring loop_filter
* the ring's well at the lock point (model parameters run)
cwell well vring {c_well:.5e}
* oscillator: f (GHz) against WELL - VRING through the band trials, counted in cycles on PH from
* the release
bosc 0 ph i = (v(cp_en) > {VDD / 2} ? 1e-3 : 0) * pwl(v(well) - v(vring), {points})
cph ph 0 1p
* /2 and counter: FB held high until the release, its first rise on the ({k + 1})th /2 edge after it
* with the /2's edge at the release (the latest first edge: the largest initial error, DR16), then
* every {2 * k} cycles; the same edge shape and source resistance as REF
bfb fbsrc 0 v = v(ph) < {k / 2 + 2} ? {VDD} : {VDD / 2}*(1 + tanh(20*sin(2*pi*(v(ph) - {2 * k + 2})/{2 * k})))
rfb fbsrc fb {R_SRC}
.ic v(ph)=0 v(well)={vring - LOCK_DROP:.4f} v(c1top)={vring - LOCK_DROP:.4f}
.options reltol=2e-3 {solver}
.save {" ".join(saves)}
.control
set num_threads=1
{trtol_lines(solver)}{control_lock_and_step(step_cycles=0)}let tlast = time[length(time)-1]
echo "t_last_s = $&tlast"
wrdata settle.txt {" ".join(saves)}
.endc
.end
"""


def pump_biased_core():
    """spice/pll_analog.spice as pll_analog_b, with the pump's enable on a pin of its own (CP_BIAS,
    last) in place of CP_EN, which still holds the detector and the divider."""
    lines = open(os.path.join(ROOT, "spice", "pll_analog.spice")).read().splitlines()
    head = [j for j, x in enumerate(lines) if x.startswith(".subckt pll_analog ")]
    pump = [j for j, x in enumerate(lines)
            if x.startswith("xcp ") and len(re.findall(r"\bCP_EN\b", x)) == 1]
    if len(head) != 1 or len(pump) != 1:
        sys.exit("loop: spice/pll_analog.spice: run B needs one pll_analog subcircuit and one pump "
                 "instance (xcp) with CP_EN on its first line")
    last = head[0]
    while lines[last + 1].startswith("+"):
        last += 1
    lines[head[0]] = lines[head[0]].replace(".subckt pll_analog ", ".subckt pll_analog_b ")
    lines[last] += " CP_BIAS"
    lines[pump[0]] = re.sub(r"\bCP_EN\b", "CP_BIAS", lines[pump[0]])
    lines = [".ends pll_analog_b" if x.startswith(".ends pll_analog") else x for x in lines]
    return "\n".join(x for x in lines if not x.startswith("*"))


def start_deck(band, icp, nhalf, well_v, state, ref_offset, solver):
    """Run B: every block in transistors, started in lock. The ring starts as in the band trials,
    WELL and C1TOP at the lock point, the preset off, the pump biased from 1 ns; the detector and
    divider are released at START_RELEASE, and REF, held high until then, starts with its period K
    /2 periods of the running ring and its first edge ref_offset before FB's first rise (K - 1 /2
    periods after FB falls on the release). START_CYCLES later its phase steps by STEP_S."""
    k = nhalf + 4
    saves = ["v(ref)", "v(fb)", "v(cp_en)", "v(xpll.well)", "v(clk_out)"]
    icp_src = "\n".join(f"vicp{i} icp{i} 0 {VDD * v}" for i, v in enumerate(bits(icp, 6)))
    n_src = "\n".join(f"vn{i} n{i} 0 {VDD * v}" for i, v in enumerate(bits(nhalf, 3)))
    t_run = START_RELEASE + (START_CYCLES + STEP_CYCLES + 3) * T_REF
    thr = VDD / 2
    hold = " ".join(f"v(xpll.xcnt.s{i})={VDD * v} v(xpll.xcnt.s{i}b)={VDD * (1 - v)}"
                    for i, v in enumerate(bits(k - 1, 3)))
    hold += f" v(xpll.xcnt.z)={VDD} v(xpll.xcnt.zb)=0 v(xpll.xcnt.fbq)={VDD} v(xpll.xcnt.fbqb)=0 v(fb)={VDD}"
    return f"""* loop bench, run started in lock at corner {CORNER}: every block in transistors, band {band}, icp {icp}, N = {2 * k}
.include {HEADER}
.include {NETLIST}
{levels()}
{common_sources()}
* REF held high until vgate, then with period vperiod and its rising edges at vphase (set at the
* release); its phase steps by {STEP_S * 1e9:.2f} ns when vstep goes from 0 to 1
vgate rg 0 dc 1
vphase rph 0 dc 0
vperiod rtp 0 dc {T_REF}
vstep st 0 dc 0
bref refsrc 0 v = time < v(rg) ? {VDD} : {VDD / 2}*(1 + tanh(20*sin(2*pi*(time - v(rph) - {STEP_S}*v(st))/v(rtp))))
rsrc refsrc ref {R_SRC}
ven_ldo en_ldo 0 {{vdd}}
ven_bias en_bias 0 {{vdd}}
* the preset off (11), the band, pump current and ratio as the logic sets them; the detector and
* divider released at {START_RELEASE * 1e9:.0f} ns
vpre0 pre0 0 {{vdd}}
vpre1 pre1 0 {{vdd}}
vcpen cp_en 0 pwl(0 0 {START_RELEASE:.4e} 0 {START_RELEASE + 50e-12:.4e} {VDD})
* the pump enabled ahead of the release, so that it has settled when the detector starts. Enabled
* with the release, it came up during the first cycles and moved WELL (7.5 mV at ff). It rises after
* the operating point, which at ff -40 C fails every stepping method with the pump on
vcpbias cp_bias 0 pwl(0 0 1n 0 1.05n {VDD})
{band_sources(band)}
{icp_src}
{n_src}
{pump_biased_core()}
xpll vdd 0 vref iref ref en_ldo en_bias cp_en pre0 pre1 {band_pins()}
+ icp0 icp1 icp2 icp3 icp4 icp5 n0 n1 n2 clk_out fb ps inwin cp_bias pll_analog_b
cload clk_out 0 100f
* kick: the ring away from its balanced point and the swing loop near its running levels, as in
* the band trials, so that the ring runs as in the trial until the release; the filter at the lock
* point
.ic v(xpll.xvco.xring.a1)=1.3 v(xpll.xvco.xring.a1n)=0.7 {SWING_IC.format(p="xpll.xvco.xrb")}
.ic v(xpll.well)={well_v:.5f} v(xpll.c1top)={well_v:.5f}
* the operating point from the reset state that the held divider has (CP_EN low: the count loaded,
* Z and FB high) and the tail bias at the trial's running level. Left to itself, the operating
* point at ff -40 C went through true gmin stepping (VBN without a conducting path while the
* replica's mirrors carry nothing) onto a counter state that counting never reaches, FB low while
* held, and the transient stalled at the counter (doc/failures.md, loop bench run time)
.ic {hold}
.nodeset v(xpll.xvco.vbn)={state['vbn_v']:.4f} v(xpll.xvco.vbp)={state['vbp_v']:.4f}
.options reltol=2e-3 {solver}
.save {" ".join(saves)} v(xpll.clk2)
.control
set num_threads=1
stop when time > {START_RELEASE - 1e-9:.6e}
tran {T_STEP} {t_run:.6e} 0 {T_STEP}
* the ring's /2 period over 16 periods before the release
meas tran t16 trig v(xpll.clk2) val={thr} td={START_RELEASE - 45e-9:.4e} rise=1 targ v(xpll.clk2) val={thr} td={START_RELEASE - 45e-9:.4e} rise=17
let tp = t16/16*{k}
echo "ring_ref_period_s = $&tp"
let fbhold = v(fb)[length(time)-1]
echo "fb_held_v = $&fbhold"
delete all
stop when v(fb) < {thr}
resume
let tf = time[length(time)-1]
echo "fb_fall_s = $&tf"
let tr0 = tf + {(k - 1) / k}*tp - {ref_offset:.4e}
let tg = tr0 - 0.75*tp
alter vperiod dc = $&tp
alter vphase dc = $&tr0
alter vgate dc = $&tg
echo "t_ref_start_s = $&tr0"
let tq = tr0 + {START_CYCLES + 0.25}*tp
echo "t_step_s = $&tq"
delete all
stop when time > $&tq
resume
alter vstep dc = 1
let te = tq + {STEP_CYCLES}*tp
echo "t_end_s = $&te"
delete all
stop when time > $&te
resume
let tlast = time[length(time)-1]
echo "t_last_s = $&tlast"
wrdata start.txt {" ".join(saves)}
.endc
.end
"""


def models(k_det, icp_a, kvco, r_f, c1, c2, c_well):
    """The loop model (model/loop.py) on the step: the pump's charge at each reference edge with the
    detector's measured gain; and, for the record, the continuous model (Tref/2) with the pump's
    static current, as the model's frequency-domain rows are computed."""
    lp = loop_model.Loop(icp=k_det, kvco=abs(kvco), r=r_f, c1=c1, c2=c2, n=N, cwell=c_well)
    lp_c = loop_model.Loop(icp=icp_a, kvco=abs(kvco), r=r_f, c1=c1, c2=c2, n=N, cwell=c_well)
    return lp, lp_c


def step_figures(r, e, t_step, lp, lp_c, fit_cycles=40):
    """The step response against the model: r the reference edges, e the edge errors at them
    (fb - ref), the step at t_step; the acquisition's tail fitted over the last fit_cycles before it."""
    after = r > t_step
    k_rel = np.round((r - r[after][0]) / T_REF)
    # the error the loop would have had without the step. A loop that locked on its slow tail
    # (at ss LOCK rises while the charge still moves from C2 into C1) carries that tail across
    # the step: over the cycles before it the error is fitted as a + c z^k, z the loop's slow
    # mode in the model (pulse_slow_pole), and the fit, carried on past the step, is taken
    # from the record. The constant of the last 5 cycles is kept for the record.
    z_tail = loop_model.pulse_slow_pole(lp)
    pre40 = (r < t_step) & (r > t_step - fit_cycles * T_REF)
    fit = np.column_stack([np.ones(int(pre40.sum())), z_tail ** k_rel[pre40]])
    (a_tail, c_tail), *_ = np.linalg.lstsq(fit, e[pre40], rcond=None)
    tail = a_tail + c_tail * z_tail ** k_rel[after]
    base = float(np.mean(e[(r < t_step) & (r > t_step - 5 * T_REF)]))
    t_tr = r[after] - r[after][0]
    e_tr = -(e[after] - tail) / STEP_S
    e_const = -(e[after] - base) / STEP_S
    # what is left of the acquisition's tail: the error's change over the fitted cycles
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
        # the models over MODEL_CYCLES, longer than any of their settling times
        tk, ek = loop_model.pulse_step_response(lp, n_cycles=MODEL_CYCLES)
        m_mod = loop_model.step_metrics(tk, ek)
        tm, em = loop_model.step_response(lp_c, t_end=(MODEL_CYCLES - 1) * T_REF)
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


def logged_value(log_name, name, rundir=RUNDIR):
    log = open(os.path.join(rundir, log_name)).read()
    m = re.search(rf"^{name} = ([-+0-9.eE]+)", log, re.M)
    if not m:
        sys.exit(f"loop: {name} missing from {log_name}")
    return float(m.group(1))


def release_figures(d, t_end, run):
    """The record's length and the release: the divider starts when CP_EN rises, just after a
    reference edge (DR16), and its first FB edge against the reference edge nearest to it is the
    loop's initial phase error. Returns every rising edge of REF and FB."""
    if d["t"][-1] < t_end * (1 - 1e-6):
        sys.exit(f"loop: {run} stopped at {d['t'][-1]:.3e} s of {t_end:.3e} s")
    t_rel = edges.rising_edges(d["t"], d["cp_en"], VDD / 2)
    if len(t_rel) != 1:
        sys.exit(f"loop: CP_EN rose {len(t_rel)} times in {run}, once expected")
    r_all = edges.rising_edges(d["t"], d["ref"], VDD / 2)
    f_all = edges.rising_edges(d["t"], d["fb"], VDD / 2)
    f_first = f_all[f_all > t_rel[0]]
    if len(f_first) == 0:
        sys.exit(f"loop: no FB edge after the release in {run}")
    e0 = f_first[0] - r_all[np.argmin(np.abs(r_all - f_first[0]))]
    print(f"release_us = {t_rel[0] * 1e6:.3f}")
    print(f"release_phase_error_ns = {e0 * 1e9:.3f}")
    return r_all, f_all


def two_run(cache, band, icp, kvco, k_det, fb_balance, icp_a, r_f, c1, c2, c_well):
    """The two-run form at this corner: run A for the lock row, run B for the count, the sign of
    the correction and the phase step (every figure's run is named in a note)."""
    curve, drop, state = lock_curve(cache, band)
    vring = TRIAL_STATE[(band, round(LOCK_DROP, 4), False)]["vring_v"]
    print(f"lock_curve_points = {len(curve)}")
    print(f"lock_point_rel_v = {-drop:.4f}")

    # run A: the settling run
    run_ngspice("settle", ("loop", lambda solver: settling_deck(band, icp, N // 2 - 4, curve, vring,
                                                                c_well, solver)))
    d = edges.read_wrdata(os.path.join(RUNDIR, "settle.txt"),
                          ["ref", "fb", "cp_en", "lock", "lol", "well", "vring"])
    t_lock = logged_value("settle.log", "t_lock_s")
    t_limit = T0 + MAX_CYCLES * T_REF
    print("note: lock_rose_us, release_us, release_phase_error_ns, phase_error_max_ps, "
          "phase_error_mean_ps, well_lock_v and lol_edges are from run A, the settling run "
          "(settle.sp: detector, input buffers, lock window, pump, filter and the well's capacitance "
          "in transistors, the logic through d_cosim, oscillator and dividers behavioural on this "
          "corner's band trials)")
    if t_lock < t_limit - 1e-9:
        t_end = logged_value("settle.log", "t_end_s")
        print(f"lock_rose_us = {t_lock * 1e6:.3f}")
    else:
        t_end = t_limit
        print(f"note: LOCK did not rise within {MAX_CYCLES} reference cycles in run A")
    r_all, f_all = release_figures(d, t_end, "run A")
    perr, err40 = edges.phase_error_max_ps(d["t"], d["ref"], d["fb"], VDD / 2, cycles=40)
    print(f"phase_error_max_ps = {perr:.2f}")
    print(f"phase_error_mean_ps = {float(np.mean(err40)) * 1e12:.2f}")
    w = d["t"] > t_end - 40 * T_REF
    print(f"well_lock_v = {float(np.mean(d['well'][w])):.4f}")
    print(f"lol_edges = {len(edges.rising_edges(d['t'], d['lol'], VDD / 2))}")
    r = r_all[r_all < t_end - 0.5 * T_REF]
    e = edges.phase_errors(r, f_all)
    write_lock_csv(r, e, f_all, d, f"corner {CORNER}, run A (settling), band {band}, icp code {icp} "
                   f"({icp_a * 1e6:.0f} uA), N {N}")

    # run B: transistors, started in lock, then the phase step
    well_v = state["vring_v"] - drop
    run_ngspice("start", ("loop", lambda solver: start_deck(band, icp, N // 2 - 4, well_v, state,
                                                            fb_balance, solver)))
    lp, lp_c = models(k_det, icp_a, kvco, r_f, c1, c2, c_well)
    start_figures(RUNDIR, kvco, lp, lp_c)


def start_figures(rundir, kvco, lp, lp_c):
    """Run B's figures from its record: the count, the correction's sign and the phase step."""
    b = edges.read_wrdata(os.path.join(rundir, "start.txt"), ["ref", "fb", "cp_en", "well", "clk"])
    t_step, t_end, t_ref0, t_ring = (logged_value("start.log", x, rundir) for x in
                                     ("t_step_s", "t_end_s", "t_ref_start_s", "ring_ref_period_s"))
    if b["t"][-1] < t_end * (1 - 1e-6):
        sys.exit(f"loop: run B stopped at {b['t'][-1]:.3e} s of {t_end:.3e} s")
    if logged_value("start.log", "fb_held_v", rundir) < VDD / 2:
        sys.exit("loop: FB was not held high before the release in run B")
    print("note: the start_ figures, the step figures (step_*, model_step_*, tail_*, "
          "pre_step_drift_ps) and step_error_pct are from run B (start.sp: every block in "
          "transistors, started in lock at the band trials' lock point with the pump biased, REF "
          "at the running ring's frequency / N with its first edge on FB's first rise less "
          "detector_balance_ps)")
    print(f"start_ref_offset_ppm = {(T_REF / t_ring - 1) * 1e6:.0f}")
    r = edges.rising_edges(b["t"], b["ref"], VDD / 2)
    f = edges.rising_edges(b["t"], b["fb"], VDD / 2)
    clk = edges.rising_edges(b["t"], b["clk"], VDD / 2)
    r = r[(r > t_ref0 - 0.5 * t_ring) & (r < t_end - t_ring)]
    e = edges.phase_errors(r, f)
    # the count: N output periods in every FB period from the release to the end
    f_run = f[f > t_ref0 - 0.5 * t_ring]
    counts = [int(np.sum((clk >= a) & (clk < z))) for a, z in zip(f_run, f_run[1:])]
    print(f"start_cycles = {len(counts)}")
    print(f"start_count_errors = {sum(1 for c in counts if c != N)}")
    before = r < t_step
    print(f"start_phase_error_max_ps = {float(np.max(np.abs(e[before]))) * 1e12:.2f}")
    print(f"start_phase_error_last10_max_ps = {float(np.max(np.abs(e[before][-10:]))) * 1e12:.2f}")
    # the correction's sign: REF steps later, so FB leads; the loop must slow the ring, which with
    # a negative Kvco is a rising WELL (its mean over whole cycles: it carries the ring's ripple),
    # and the error must shrink
    after = np.nonzero(~before)[0]
    e_rel = -(e[after] - float(np.mean(e[before][-3:]))) / STEP_S

    def well_mean(t0, t1):
        w = (b["t"] >= t0) & (b["t"] < t1)
        return float(np.trapezoid(b["well"][w], b["t"][w]) / (b["t"][w][-1] - b["t"][w][0]))

    well_step = well_mean(t_step + 3 * t_ring, t_step + 6 * t_ring) - well_mean(t_step - 3 * t_ring, t_step)
    print(f"start_well_change_mv = {well_step * 1e3:.3f}")
    print(f"start_error_after_5_cycles = {e_rel[5]:.3f}")
    ok = e_rel[5] < e_rel[0] and math.copysign(1, well_step) == -math.copysign(1, kvco)
    print(f"start_correction_ok = {int(ok)}")
    step_figures(r, e, t_step, lp, lp_c, fit_cycles=START_FIT_CYCLES)


def write_lock_csv(r, e, f, d, title):
    """A small record of the lock transient for the plot (doc/plots/lock_transient.py)."""
    tf = f[1:]
    fout = N / np.diff(f)
    well_at_r = np.interp(r, d["t"], d["well"])
    with open(os.path.join(RUNDIR, "lock.csv"), "w") as out:
        out.write(f"# loop bench, {title}\n")
        out.write("t_s,well_v,phase_error_s,fout_hz\n")
        for tk, wk, ek in zip(r, well_at_r, e):
            fk = float(np.interp(tk, tf, fout)) if len(tf) > 1 else float("nan")
            out.write(f"{tk:.6e},{wk:.6f},{ek:.6e},{fk:.6e}\n")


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
    # the offset at which the charge a cycle is zero (FB after REF positive)
    fb_balance = DET_OFFSETS_PS[0] * 1e-12 + q_det[0] / k_det
    print(f"detector_gain_ua = {k_det * 1e6:.2f}")
    print(f"detector_gain_ratio = {k_det / icp_a:.3f}")

    # 5. the loop: whole, or in the two-run form
    if TWO_RUN:
        print(f"detector_balance_ps = {fb_balance * 1e12:.2f}")
        two_run(cache, band, icp, kvco, k_det, fb_balance, icp_a, r_f, c1, c2, p["c_well_f"])
        return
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
    r_all, f_all = release_figures(d, t_end, "the loop run")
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
        lp, lp_c = models(k_det, icp_a, kvco, r_f, c1, c2, p["c_well_f"])
        step_figures(r, e, t_step, lp, lp_c)
        lol = edges.rising_edges(d["t"], d["lol"], VDD / 2)
        print(f"lol_edges = {len(lol)}")

    write_lock_csv(r, e, f, d, f"corner {CORNER}, band {band}, icp code {icp} ({icp_a * 1e6:.0f} uA), N {N}")


if __name__ == "__main__":
    main()
    print(f"cpu_s = {ngrun.cpu_s():.1f}")
