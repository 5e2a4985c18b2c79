replica bench: the replica bias alone, its unit replica's static drop against its target over the well
* The replica bias (replica_bias) with VDD from {vdd}, IREF from {iref} into the 10 uA reference
* diode that the regulator cell makes in the product (W=2 L=2, as in the ring bench), and VRING as
* the regulator holds it from VREF, {vref} x 7/6 = 1.40 V at 1.20 V, ideal. EN high.
*
* Load: the ring's tail and load gates as their gate capacitance, each drawn as the ring's own
* device (its sizes; the count of the top band, 83 units a cell, three cells) with its channel at
* its operating level: on VBP the 498 bias halves of the loads (pfet_01v8_lvt W=1 L=0.5, channel at
* VRING, body at WELL), on VBN the 249 unit tails (nfet_01v8 W=2 L=0.5, channel at VSS). At DC they
* draw nothing: the figures are static (operating points).
* The ring's outputs OUTP, OUTN sit at one DC level, VRING - 0.30 V (the ring at rest): the swing
* loop sees no swing and its integrator goes to a rail; the replica and its amplifier, which the row
* judges, do not depend on it.
*
* Figures, one `name = number` line each:
*   vset_v                 the static target VSET = VRING - V(VSF), at WELL = VRING
*   drop_<k>_v             the unit load replica's static drop VRING - V(VREPL) at the k-th well point
*   swing_hold_error_pct   largest |drop - VSET| / VSET over WELL = VRING - 0.20 V to VRING + 0.15 V
*                          in eight steps of 0.05 V, VSET taken at the same point
.param vring={vref*7/6}
VDD VDD 0 {vdd}
VR VRING 0 {vring}
VW WELL 0 {vring}
IREF VDD NB {iref}
XNB NB NB 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1
VEN EN 0 {vdd}
VOP OUTP 0 {vring-0.30}
VON OUTN 0 {vring-0.30}
XREP VDD 0 VRING WELL NB EN OUTP OUTN VBN VBP replica_bias
* the ring's gates on VBP and VBN
XLB VRING VBP VRING WELL sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 nf=1 m=498
XTL 0 VBN 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 m=249
.control
set num_threads=1
op
let vs = v(vring) - v(xrep.vsf)
echo "vset_v = $&vs"
dc VW 1.20 1.55 0.05
let drop = v(vring) - v(xrep.vrepl)
let target = v(vring) - v(xrep.vsf)
let err = abs(drop - target) / target * 100
let d0 = drop[0]
echo "drop_0_v = $&d0"
let d1 = drop[1]
echo "drop_1_v = $&d1"
let d2 = drop[2]
echo "drop_2_v = $&d2"
let d3 = drop[3]
echo "drop_3_v = $&d3"
let d4 = drop[4]
echo "drop_4_v = $&d4"
let d5 = drop[5]
echo "drop_5_v = $&d5"
let d6 = drop[6]
echo "drop_6_v = $&d6"
let d7 = drop[7]
echo "drop_7_v = $&d7"
let emax = vecmax(err)
echo "swing_hold_error_pct = $&emax"
shell python3 $SPICE_USERINIT_DIR/../../../../benches/lib/cpu_s.py
.endc
.end
