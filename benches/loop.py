#!/usr/bin/env python3
"""Command bench `loop`: the corner's whole transistor loop, locked at 800 MHz (N = 16).

Run by signoff once for each corner, in $SIGNOFF_DIR, with $SIGNOFF_HEADER (models, corner,
temperature, {vdd} {vref} {iref}) and $SIGNOFF_NETLIST (the leaf cells). Until the logic exists,
this bench does what the sequencer will do, from its own measurements at this corner:

  1. band choice: the regulator and oscillator with WELL held at the middle preset tap; the band
     whose frequency there is nearest 800 MHz (so the lock point sits near VRING - 0.06 V,
     inside VRING +- 0.1 V, design review DR10);
  2. gain: |Kvco| of that band from the well held 30 mV either side of the preset;
  3. pump current: icp = round(2 pi N fc / (R |Kvco| ICP_LSB)) with fc = 1.1 MHz (architecture,
     section 4), R and ICP_LSB at their typical values (Icp R tracks over corners, DR5);
  4. the loop: every block in transistors, reset state (middle preset, pump off), release at
     T_REL, lock at N = 16; then phase_error_max_ps over the last 40 reference cycles and the
     power split by block (DR12) over the same window.

Prints figures as `name = number`; exits non-zero if a simulation or a measurement fails.
"""
import math
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "lib"))
import edges  # noqa: E402

ROOT = os.getcwd()
N = 16                 # ratio of the lock run: 800 MHz from 50 MHz
F_TARGET = 800e6
FC = 1.1e6             # loop crossover (architecture, section 4)
R_FILTER = 3.3e3       # the loop filter's R at tt, ohm (xschem/loop_filter.sch)
ICP_LSB = 2e-6         # pump current a code step (xschem/cp.sch)
T_REL = 0.1e-6         # release: preset off, pump on
T_STOP = 3.0e-6        # lock run length: the last 40 reference cycles start at 2.2 us
T_STEP = 25e-12        # print step and max step: 50 points a cycle at 800 MHz (tool notes)
PRESET_MID_DROP = 0.06  # the middle preset tap sits 0.06 V under VRING (xschem/cp.sch)
NBITS = 5              # band bits B0..B4
BLOCKS_VDD = ["ldo", "buf", "div2", "cnt", "pfd", "cp", "rb", "ring"]
BLOCKS_VRING = ["ring", "rb", "buf", "cp"]


def env(name):
    value = os.environ.get(name)
    if value is None:
        sys.exit(f"loop: ${name} is not set (run through signoff)")
    return value


HEADER = env("SIGNOFF_HEADER")
NETLIST = env("SIGNOFF_NETLIST")
RUNDIR = env("SIGNOFF_DIR")
VDD = float(env("SIGNOFF_VDD"))
CORNER = env("SIGNOFF_CORNER")


def levels():
    return "\n".join(f".include {ROOT}/spice/{f}.spice" for f in ("ring", "vco", "pll_analog"))


def bits(value, n):
    return [(value >> k) & 1 for k in range(n)]


def run_ngspice(name, text):
    """Write and run one deck; return {figure: value} from its `name = number` lines."""
    deck = os.path.join(RUNDIR, name + ".sp")
    log = os.path.join(RUNDIR, name + ".log")
    with open(deck, "w") as f:
        f.write(text)
    res = subprocess.run(["ngspice", "-b", deck], cwd=RUNDIR, capture_output=True, text=True)
    with open(log, "w") as f:
        f.write(res.stdout + res.stderr)
    bad = re.search(r"timestep too small|simulation\(s\) aborted|no such vector|cannot open",
                    res.stdout + res.stderr, re.I)
    if res.returncode != 0 or bad:
        sys.exit(f"loop: ngspice failed on {name} (see {log})")
    figures = {}
    # `name = number` lines; a meas line goes on with its window (from= to=) after the number
    for m in re.finditer(r"^\s*(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(?:\s|$)",
                         res.stdout, re.M):
        figures[m.group(1)] = float(m.group(2))
    return figures


def common_sources():
    return f"""vdd vdd 0 {{vdd}}
vref vref 0 {{vref}}
* IREF: 10 uA into the IP's pin
iref vdd iref {{iref}}
"""


def band_deck(name, band, drop):
    """Regulator and oscillator at one band, WELL held at VRING - drop; prints the period."""
    bsrc = "\n".join(f"vb{i} b{i} 0 {VDD * v}" for i, v in enumerate(bits(band, NBITS)))
    return f"""* loop bench, {name}: band {band}, WELL = VRING - {drop} V, corner {CORNER}
.include {HEADER}
.include {NETLIST}
{levels()}
{common_sources()}
ven en 0 {{vdd}}
{bsrc}
xldo vdd 0 vref iref en vring nbias ldo
* WELL held at the preset tap
bwell well 0 v = v(vring) - {drop}
xvco vdd vdd vdd 0 vring vring vring well nbias en b0 b1 b2 b3 b4 clk vco
cload clk 0 100f
* kick: start the ring away from its balanced point (spice/ring.spice)
.ic v(xvco.xring.a1)=1.3 v(xvco.xring.a1n)=0.7
.control
set num_threads=1
tran 20p 45n 0 20p
let tper = -1
meas tran tper trig v(clk) val={VDD / 2} rise=8 targ v(clk) val={VDD / 2} rise=18
echo "period10 = $&tper"
.endc
.end
"""


def band_frequency(cache, band, drop=PRESET_MID_DROP, name="band search"):
    """Frequency of a band with WELL at VRING - drop; 0 where it does not oscillate fast enough
    to give 18 edges in 45 ns (under about 400 MHz, far from the 800 MHz target)."""
    key = (band, round(drop, 4))
    if key not in cache:
        fig = run_ngspice(f"band{band}_{int(round(drop * 1000))}mv", band_deck(name, band, drop))
        t = fig.get("period10", -1)
        cache[key] = 10.0 / t if t > 0 else 0.0
    return cache[key]


def choose_band(cache):
    """Binary search, as the sequencer does: the lowest band at or above 800 MHz at the middle
    preset, then whichever of it and the band under it is nearer 800 MHz."""
    lo, hi = 0, 2 ** NBITS - 1
    if band_frequency(cache, hi) < F_TARGET:
        return hi
    while lo < hi:
        mid = (lo + hi) // 2
        if band_frequency(cache, mid) >= F_TARGET:
            hi = mid
        else:
            lo = mid + 1
    if lo > 0:
        below = band_frequency(cache, lo - 1)
        if below > 0 and abs(below - F_TARGET) < abs(band_frequency(cache, lo) - F_TARGET):
            return lo - 1
    return lo


def loop_deck(band, icp, nhalf):
    b = bits(band, NBITS)
    c = bits(icp, 6)
    n = bits(nhalf, 3)
    t1 = T_REL
    t2 = T_REL + 100e-12
    src = [f"vb{i} b{i} 0 {VDD * v}" for i, v in enumerate(b)]
    src += [f"vicp{i} icp{i} 0 {VDD * v}" for i, v in enumerate(c)]
    src += [f"vn{i} n{i} 0 {VDD * v}" for i, v in enumerate(n)]
    ivdd = " ".join(f"i(v.xpll.vi_{x})" for x in BLOCKS_VDD)
    tw0, tw1 = T_STOP - 40 * 20e-9, T_STOP
    window = f"from={tw0:.6e} to={tw1:.6e}"
    meas = [f"meas tran i_vdd_total avg i(vdd) {window}"]
    saves = ["v(ref)", "v(fb)", "v(xpll.well)", "v(xpll.vring)", "i(vdd)"]
    for x in BLOCKS_VDD:
        meas.append(f"meas tran i_vdd_{x} avg i(v.xpll.vi_{x}) {window}")
        saves.append(f"i(v.xpll.vi_{x})")
    for x in BLOCKS_VRING:
        meas.append(f"meas tran i_vring_{x} avg i(v.xpll.vr_{x}) {window}")
        saves.append(f"i(v.xpll.vr_{x})")
    return f"""* loop bench: the whole transistor loop at corner {CORNER}, band {band}, icp {icp}, N = {2 * (nhalf + 4)}
.include {HEADER}
.include {NETLIST}
{levels()}
{common_sources()}
* reference 50 MHz
vrefclk ref 0 pulse(0 {{vdd}} 2n 50p 50p 9.95n 20n)
* reset state until T_REL: middle preset (00), pump off; then preset none (11), pump on
ven_ldo en_ldo 0 {{vdd}}
ven_bias en_bias 0 {{vdd}}
vcp_en cp_en 0 pwl(0 0 {t1} 0 {t2} {{vdd}})
vpre0 pre0 0 pwl(0 0 {t1} 0 {t2} {{vdd}})
vpre1 pre1 0 pwl(0 0 {t1} 0 {t2} {{vdd}})
{chr(10).join(src)}
xpll vdd 0 vref iref ref en_ldo en_bias cp_en pre0 pre1 b0 b1 b2 b3 b4
+ icp0 icp1 icp2 icp3 icp4 icp5 n0 n1 n2 clk_out fb pll_analog
cload clk_out 0 100f
* kick: start the ring away from its balanced point (spice/ring.spice)
.ic v(xpll.xvco.xring.a1)=1.3 v(xpll.xvco.xring.a1n)=0.7
* keep only what the figures and the plot read: the run is long
.save {" ".join(saves)}
.control
set num_threads=1
tran {T_STEP} {T_STOP} 0 {T_STEP}
wrdata lock.txt v(ref) v(fb) v(xpll.well) v(xpll.vring)
{chr(10).join(meas)}
.endc
.end
"""


def main():
    # 1. band choice at the middle preset, 2. gain from the well 30 mV either side
    cache = {}
    band = choose_band(cache)
    f_mid = band_frequency(cache, band)
    if f_mid <= 0:
        sys.exit(f"loop: band {band} does not oscillate at the middle preset")
    f_hi_well = band_frequency(cache, band, PRESET_MID_DROP - 0.03, "gain")
    f_lo_well = band_frequency(cache, band, PRESET_MID_DROP + 0.03, "gain")
    if f_hi_well <= 0 or f_lo_well <= 0:
        sys.exit(f"loop: band {band} stopped within 30 mV of the middle preset")
    # VRING - 0.03 is the higher well: the lower frequency. Kvco = df/dWELL is negative.
    kvco = (f_hi_well - f_lo_well) / 0.06
    if kvco >= 0:
        sys.exit(f"loop: band {band} has Kvco {kvco:.3g} Hz/V, not negative")
    icp = round(2 * math.pi * N * FC / (R_FILTER * abs(kvco)) / ICP_LSB)
    icp = min(max(icp, 1), 63)
    print(f"band = {band}")
    print(f"f_band_mid_mhz = {f_mid / 1e6:.2f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.1f}")
    print(f"kappa_per_v = {abs(kvco) / f_mid:.3f}")
    print(f"icp_code = {icp}")
    print(f"icp_nominal_ua = {icp * ICP_LSB * 1e6:.0f}")

    # 4. the loop
    fig = run_ngspice("loop", loop_deck(band, icp, N // 2 - 4))
    d = edges.read_wrdata(os.path.join(RUNDIR, "lock.txt"), ["ref", "fb", "well", "vring"])
    perr, err = edges.phase_error_max_ps(d["t"], d["ref"], d["fb"], VDD / 2, cycles=40)
    print(f"phase_error_max_ps = {perr:.2f}")
    print(f"phase_error_mean_ps = {float(np.mean(err)) * 1e12:.2f}")
    need = ["i_vdd_total"] + [f"i_vdd_{x}" for x in BLOCKS_VDD] \
        + [f"i_vring_{x}" for x in BLOCKS_VRING]
    missing = [k for k in need if k not in fig]
    if missing:
        sys.exit(f"loop: measures missing: {missing}")
    # ngspice's current of a supply that delivers power is negative. IREF's 10 uA is drawn from
    # the same VDD source, so it is counted in the IP's power.
    p_total = -fig["i_vdd_total"] * VDD
    print(f"power_mw = {p_total * 1e3:.3f}")
    for x in BLOCKS_VDD:
        print(f"p_vdd_{x}_mw = {fig[f'i_vdd_{x}'] * VDD * 1e3:.3f}")
    for x in BLOCKS_VRING:
        print(f"i_vring_{x}_ma = {fig[f'i_vring_{x}'] * 1e3:.3f}")
    if d["t"][-1] < T_STOP * (1 - 1e-6):
        sys.exit(f"loop: the run stopped at {d['t'][-1]:.3e} s of {T_STOP:.3e} s")
    k = d["t"] >= d["t"][-1] - 40 * 20e-9
    print(f"well_lock_v = {float(np.mean(d['well'][k])):.4f}")
    print(f"vring_lock_v = {float(np.mean(d['vring'][k])):.4f}")

    # a small record of the lock transient for the plot (docs/plots/lock_transient.py)
    r = edges.rising_edges(d["t"], d["ref"], VDD / 2)
    f = edges.rising_edges(d["t"], d["fb"], VDD / 2)
    e = edges.phase_errors(r, f)
    tf = f[1:]
    fout = N / np.diff(f)
    well_at_r = np.interp(r, d["t"], d["well"])
    with open(os.path.join(RUNDIR, "lock.csv"), "w") as out:
        out.write(f"# loop bench, corner {CORNER}, band {band}, icp code {icp} ({icp * ICP_LSB * 1e6:.0f} uA nominal), N {N}\n")
        out.write("t_s,well_v,phase_error_s,fout_hz\n")
        for tk, wk, ek in zip(r, well_at_r, e):
            fk = float(np.interp(tk, tf, fout)) if len(tf) > 1 else float("nan")
            out.write(f"{tk:.6e},{wk:.6f},{ek:.6e},{fk:.6e}\n")


if __name__ == "__main__":
    main()
