"""The detector and pump as the loop closes them (spice/pll_analog.spice): REF and FB each through
its input buffer, the detector, the lock window, the pump and the filter, driven by REF edges once a
reference cycle and FB edges at set offsets from them. Shared by the spur bench (the balance and the
well's ripple) and the loop bench (the detector's gain near zero error, the model's pump gain).

balance() gives the net charge into WELL, held at the lock point, in one cycle at each offset after
a warm-up cycle: the detector and pump's gain near lock is the charge's slope against the offset."""
from dataclasses import dataclass
import os
import sys
from typing import Callable

import numpy as np

FREF = 50e6            # the reference
T_EDGE = 10e-9         # first REF edge; the first cycle is a warm-up (the pump's bias nodes
                       # start from the operating point), within 0.01 fC of settled from the second


@dataclass(frozen=True)
class Bench:
    """What a deck needs from the bench that runs it."""
    name: str                      # the bench's name, for titles and messages
    header: str                    # $SIGNOFF_HEADER
    netlist: str                   # $SIGNOFF_NETLIST
    corner: str                    # $SIGNOFF_CORNER
    rundir: str                    # $SIGNOFF_DIR
    run: Callable                  # run(name, text, t_needed) -> {figure: value}, exits on failure
    options: str = ""              # deck lines after the netlist (the spur bench: KLU)


def bits(value, n):
    return [(value >> k) & 1 for k in range(n)]


def pulse_pwl(edges, high="{vdd}", tr=50e-12):
    """A 50 % clock as a plain PWL source: rising edges at the given times (mid-ramp)."""
    pts = ["0 0"]
    half = 0.5 / FREF
    for t in edges:
        pts.append(f"{(t - tr / 2) * 1e9:.4f}n 0")
        pts.append(f"{(t + tr / 2) * 1e9:.4f}n {high}")
        pts.append(f"{(t + half - tr / 2) * 1e9:.4f}n {high}")
        pts.append(f"{(t + half + tr / 2) * 1e9:.4f}n 0")
    text = "PWL("
    for k in range(0, len(pts), 8):
        text += "\n+ " + "  ".join(pts[k:k + 8])
    return text + " )"


def pump_stop(cycles):
    """End of a detector-and-pump run of this many cycles: 2.5 ns before the next REF edge, after
    the last window read (each ends 3 ns before a REF edge)."""
    return T_EDGE + cycles / FREF - 2.5e-9


def pump_deck(bench, title, icp, vring, vlock, fb_offsets_ps, held, cwell_pf):
    """Detector, pump and filter; REF from T_EDGE, each FB edge at its offset (one a cycle).
    held: WELL held at vlock by vwh (the charge into WELL is i(vwh)); otherwise WELL is
    released, starting at vlock with C1TOP, loaded by the well's capacitance. bench: the calling
    bench's name, header, netlist and corner (Bench)."""
    n = len(fb_offsets_ps)
    t_stop = pump_stop(n)
    ref_edges = [T_EDGE + k / FREF for k in range(n)]
    fb_edges = [T_EDGE + k / FREF + fb_offsets_ps[k] * 1e-12 for k in range(n)]
    c = bits(icp, 6)
    csrc = "\n".join(f"vicp{i} icp{i} 0 {{vdd}}" if v else f"vicp{i} icp{i} 0 0"
                     for i, v in enumerate(c))
    if held:
        well = f"vwh well 0 {vlock:.6f}"
        ic = ""
    else:
        well = f"cwell well vring {cwell_pf:.4f}p"
        ic = f".ic v(well)={vlock:.6f} v(c1top)={vlock:.6f}"
    return f"""* {bench.name} bench, {title}: detector, pump and filter, icp {icp}, corner {bench.corner}
.include {bench.header}
.include {bench.netlist}
{bench.options + chr(10) if bench.options else ""}vdd vdd 0 {{vdd}}
vref vref 0 {{vref}}
* the ring's rail: ideal, at the regulator's output measured at this corner
vvr vring 0 {vring:.6f}
vcp_en cp_en 0 {{vdd}}
* preset none (11): the loop closed
vpre pre 0 {{vdd}}
{csrc}
vrefclk ref 0 {pulse_pwl(ref_edges)}
vfbclk fb 0 {pulse_pwl(fb_edges)}
* REF and FB each through an equal input buffer with an equal load, the lock window on UP and DN
* and the buffered REF, as in spice/pll_analog.spice; the detector enabled (its EN is CP_EN there)
xinr vdd 0 ref refi refs inbuf
xinf vdd 0 fb fbi fbs inbuf
xpfd vdd 0 refi fbi up upb dn dnb cp_en pfd
xlw vdd 0 up upb dn dnb refs inwin lock_window
* the detector's reset state for the operating point (both flip-flops cleared, clock low), as
* the loop's reset gives it (cp bench)
.nodeset v(xpfd.a1)={{vdd}} v(xpfd.a2)={{vdd}} v(xpfd.a3)={{vdd}} v(xpfd.a4)=0 v(xpfd.qa_i)=0 v(xpfd.qab_i)={{vdd}}
.nodeset v(xpfd.b1)={{vdd}} v(xpfd.b2)={{vdd}} v(xpfd.b3)={{vdd}} v(xpfd.b4)=0 v(xpfd.qb_i)=0 v(xpfd.qbb_i)={{vdd}}
xcp vdd 0 vring vref up upb dn dnb cp_en pre pre icp0 icp1 icp2 icp3 icp4 icp5 well c1top cp
xlf well c1top vring loop_filter
{well}
{ic}
* the filter's parts at this corner, from two spare copies at 1 MHz: R and C1 from C1TOP with
* WELL grounded, C2 from WELL with C1TOP grounded
xlfa 0 fa 0 loop_filter
vfa fa 0 dc 0 ac 1
xlfb fb2 0 0 loop_filter
vfb2 fb2 0 dc 0 ac 1
.control
set num_threads=1
option method=trap
ac lin 1 1e6 1e6
let r_f = 1/real(-i(vfa))
let c1_f = imag(-i(vfa))/(2*pi*1e6)*1e12
let c2_f = imag(-i(vfb2))/(2*pi*1e6)*1e12
echo "r_filter_ohm = $&r_f"
echo "c1_pf = $&c1_f"
echo "c2_pf = $&c2_f"
destroy all
tran 10p {t_stop:.6e}
let tlast = time[length(time)-1]
echo "t_end_s = $&tlast"
{"wrdata held.txt i(vwh)" if held else "wrdata ripple.txt v(well) v(c1top)"}
.endc
.end
"""


def read_columns(path, k):
    raw = np.loadtxt(path)
    return raw[:, 0], [raw[:, 2 * j + 1] for j in range(k)]


def integrate(t, y, t0, t1):
    """Trapezoidal integral of y over [t0, t1] (the transient's own points, ends interpolated)."""
    tt = np.concatenate(([t0], t[(t > t0) & (t < t1)], [t1]))
    yy = np.interp(tt, t, y)
    return float(np.sum(0.5 * (yy[1:] + yy[:-1]) * np.diff(tt)))


def balance(bench, icp, vring, vlock, offsets_ps, tag):
    """Net charge into WELL (C) in one cycle at each offset, after a warm-up cycle at the first."""
    seq = [offsets_ps[0]] + list(offsets_ps)
    fig = bench.run(tag, pump_deck(bench, "balance", icp, vring, vlock, seq, True, 0),
                    T_EDGE + len(seq) / FREF - 3e-9)
    t_stop = T_EDGE + len(seq) / FREF - 3e-9
    if fig.get("t_end_s", 0) < t_stop * (1 - 1e-6):
        sys.exit(f"{bench.name}: {tag}: the transient stopped at {fig.get('t_end_s', 0):.4g} s")
    os.replace(os.path.join(bench.rundir, "held.txt"), os.path.join(bench.rundir, tag + ".txt"))
    t, (q,) = read_columns(os.path.join(bench.rundir, tag + ".txt"), 1)
    charges = []
    for j in range(len(offsets_ps)):
        # cycle j + 1, from 3 ns before its REF edge
        t0 = T_EDGE + (j + 1) / FREF - 3e-9
        charges.append(integrate(t, q, t0, t0 + 1 / FREF))
    return charges, fig
