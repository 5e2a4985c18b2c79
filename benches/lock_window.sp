lock_window bench: INWIN against the edge error, driven by the real detector and its input buffers
* REF and FB each come from a 150 ps ramp through 200 ohm (a driver's source resistance) into an inbuf,
* as in pll_analog; the detector drives the pump (WELL held at VRING) and the lock window.
* The offset of cycle k is t(FB edge) - t(REF edge) at the pins (positive: REF leads). INWIN is read
* just before the REF rising edge after the cycle (the REF-clocked logic's sample).
* Cycles: two at 0 (start-up), then 0, +0.3, -0.3, +0.7, -0.7 ns two cycles each.
* Figures: inwin_<offset> (1 high, 0 low; the second cycle of each offset) and errors (over both
* cycles of each: 0 and +-0.3 read low, +-0.7 read high).
* The threshold itself (offsets from 0.35 to 0.65 ns in 50 ps steps, 16 cycles more) is not swept
* here, since no row reads it. Run time: 34.8 CPU-s at tt 27 C with the machine at a load of about
* eight, against 121.8 with those cycles (signoff sim lock_window --corner tt --at temp=27,
* build/signoff/new_lw_tt and base_lw_tt). The 50 ps step limit stays: 0.5 ns moved the threshold
* read at tt 27 C from 0.425 to 0.325 ns (the former deck, build/scratch/lw/a05.sp).
.param vring=1.40
VDDP vddp 0 {vdd}
VDDL vddl 0 {vdd}
VDDC vddc 0 {vdd}
VREF vref 0 {vref}
VVR vring 0 {vring}
Vhi hi 0 {vdd}
Vlo lo 0 0
Vrefs refs 0 PWL(
+ 0.0000n 0  20.0000n 0  20.1500n {vdd}  30.0000n {vdd}  30.1500n 0  40.0000n 0  40.1500n {vdd}  50.0000n {vdd}
+ 50.1500n 0  60.0000n 0  60.1500n {vdd}  70.0000n {vdd}  70.1500n 0  80.0000n 0  80.1500n {vdd}  90.0000n {vdd}
+ 90.1500n 0  100.0000n 0  100.1500n {vdd}  110.0000n {vdd}  110.1500n 0  120.0000n 0  120.1500n {vdd}  130.0000n {vdd}
+ 130.1500n 0  140.0000n 0  140.1500n {vdd}  150.0000n {vdd}  150.1500n 0  160.0000n 0  160.1500n {vdd}  170.0000n {vdd}
+ 170.1500n 0  180.0000n 0  180.1500n {vdd}  190.0000n {vdd}  190.1500n 0  200.0000n 0  200.1500n {vdd}  210.0000n {vdd}
+ 210.1500n 0  220.0000n 0  220.1500n {vdd}  230.0000n {vdd}  230.1500n 0  240.0000n 0  240.1500n {vdd}  250.0000n {vdd}
+ 250.1500n 0 )
Rrefs refs refpin 200
Vfbs fbs 0 PWL(
+ 0.0000n 0  20.0000n 0  20.1500n {vdd}  30.0000n {vdd}  30.1500n 0  40.0000n 0  40.1500n {vdd}  50.0000n {vdd}
+ 50.1500n 0  60.0000n 0  60.1500n {vdd}  70.0000n {vdd}  70.1500n 0  80.0000n 0  80.1500n {vdd}  90.0000n {vdd}
+ 90.1500n 0  100.3000n 0  100.4500n {vdd}  110.3000n {vdd}  110.4500n 0  120.3000n 0  120.4500n {vdd}  130.3000n {vdd}
+ 130.4500n 0  139.7000n 0  139.8500n {vdd}  149.7000n {vdd}  149.8500n 0  159.7000n 0  159.8500n {vdd}  169.7000n {vdd}
+ 169.8500n 0  180.7000n 0  180.8500n {vdd}  190.7000n {vdd}  190.8500n 0  200.7000n 0  200.8500n {vdd}  210.7000n {vdd}
+ 210.8500n 0  219.3000n 0  219.4500n {vdd}  229.3000n {vdd}  229.4500n 0  239.3000n 0  239.4500n {vdd}  249.3000n {vdd}
+ 249.4500n 0 )
Rfbs fbs fbpin 200
xbr vddp 0 refpin refb refs_b inbuf
xbf vddp 0 fbpin fbb fbs_b inbuf
xpfd vddp 0 refb fbb up upb dn dnb vddp pfd
.nodeset v(xpfd.a1)={vdd} v(xpfd.a2)={vdd} v(xpfd.a3)={vdd} v(xpfd.a4)=0 v(xpfd.qa_i)=0 v(xpfd.qab_i)={vdd}
.nodeset v(xpfd.b1)={vdd} v(xpfd.b2)={vdd} v(xpfd.b3)={vdd} v(xpfd.b4)=0 v(xpfd.qb_i)=0 v(xpfd.qbb_i)={vdd}
xlw vddl 0 up upb dn dnb refs_b inwin lock_window
* the pump on the detector's outputs, as in the loop (icp = 36), WELL held at VRING
xcp vddc 0 vring vref up upb dn dnb hi hi hi lo lo hi lo lo hi well c1 cp
VW well 0 {vring}
xlf well c1 vring loop_filter

.control
set num_threads=1
option method=trap

* only the vectors read are kept
save v(inwin) v(vddl)
tran 50p 261n
* a transient that stopped early prints no figure (the rows then fail as missing)
let tlast = time[length(time)-1]
if tlast < 260e-9
  echo "transient_stopped_at_ns = $&tlast"
  quit
end
let vh = 0.5*v(vddl)[0]
let errors = 0
meas tran iw_0p00_0 find v(inwin) at=79.90n
let b_iw_0p00_0 = iw_0p00_0 gt vh
meas tran iw_0p00_1 find v(inwin) at=99.90n
let b_iw_0p00_1 = iw_0p00_1 gt vh
meas tran iw_p0p30_0 find v(inwin) at=119.90n
let b_iw_p0p30_0 = iw_p0p30_0 gt vh
meas tran iw_p0p30_1 find v(inwin) at=139.90n
let b_iw_p0p30_1 = iw_p0p30_1 gt vh
meas tran iw_m0p30_0 find v(inwin) at=159.90n
let b_iw_m0p30_0 = iw_m0p30_0 gt vh
meas tran iw_m0p30_1 find v(inwin) at=179.90n
let b_iw_m0p30_1 = iw_m0p30_1 gt vh
meas tran iw_p0p70_0 find v(inwin) at=199.90n
let b_iw_p0p70_0 = iw_p0p70_0 gt vh
meas tran iw_p0p70_1 find v(inwin) at=219.90n
let b_iw_p0p70_1 = iw_p0p70_1 gt vh
meas tran iw_m0p70_0 find v(inwin) at=239.90n
let b_iw_m0p70_0 = iw_m0p70_0 gt vh
meas tran iw_m0p70_1 find v(inwin) at=259.90n
let b_iw_m0p70_1 = iw_m0p70_1 gt vh
let inwin_0p00 = b_iw_0p00_1
echo "inwin_0p00 = $&inwin_0p00"
let errors = errors + (1 - b_iw_0p00_0)
let errors = errors + (1 - b_iw_0p00_1)
let inwin_p0p30 = b_iw_p0p30_1
echo "inwin_p0p30 = $&inwin_p0p30"
let errors = errors + (1 - b_iw_p0p30_0)
let errors = errors + (1 - b_iw_p0p30_1)
let inwin_m0p30 = b_iw_m0p30_1
echo "inwin_m0p30 = $&inwin_m0p30"
let errors = errors + (1 - b_iw_m0p30_0)
let errors = errors + (1 - b_iw_m0p30_1)
let inwin_p0p70 = b_iw_p0p70_1
echo "inwin_p0p70 = $&inwin_p0p70"
let errors = errors + b_iw_p0p70_0
let errors = errors + b_iw_p0p70_1
let inwin_m0p70 = b_iw_m0p70_1
echo "inwin_m0p70 = $&inwin_m0p70"
let errors = errors + b_iw_m0p70_0
let errors = errors + b_iw_m0p70_1
echo "errors = $&errors"
shell python3 $SPICE_USERINIT_DIR/../../../../benches/lib/cpu_s.py
.endc
.end
