lock_window bench: INWIN against the edge error, driven by the real detector and its input buffers
* REF and FB each come from a 150 ps ramp through 200 ohm (a driver's source resistance) into an inbuf,
* as in pll_analog; the detector drives the pump (WELL held at VRING) and the lock window.
* The offset of cycle k is t(FB edge) - t(REF edge) at the pins (positive: REF leads). INWIN is read
* just before the REF rising edge after the cycle (the REF-clocked logic's sample).
* Cycles: two at 0 (start-up), then 0, +0.3, -0.3, +0.5, -0.5, +0.7, -0.7 ns two cycles each, then one
* cycle each at +-0.35 ... +-0.65 ns for the threshold, then 0.
* Figures: inwin_<offset> (1 high, 0 low; the second cycle of each main offset), errors (over both
* cycles of each: 0 and +-0.3 read low, +-0.7 read high; +-0.5 is printed, not counted), thr_pos_ns and thr_neg_ns (the threshold,
* midway between the last offset read high and the first read low, 50 ps steps).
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
+ 250.1500n 0  260.0000n 0  260.1500n {vdd}  270.0000n {vdd}  270.1500n 0  280.0000n 0  280.1500n {vdd}  290.0000n {vdd}
+ 290.1500n 0  300.0000n 0  300.1500n {vdd}  310.0000n {vdd}  310.1500n 0  320.0000n 0  320.1500n {vdd}  330.0000n {vdd}
+ 330.1500n 0  340.0000n 0  340.1500n {vdd}  350.0000n {vdd}  350.1500n 0  360.0000n 0  360.1500n {vdd}  370.0000n {vdd}
+ 370.1500n 0  380.0000n 0  380.1500n {vdd}  390.0000n {vdd}  390.1500n 0  400.0000n 0  400.1500n {vdd}  410.0000n {vdd}
+ 410.1500n 0  420.0000n 0  420.1500n {vdd}  430.0000n {vdd}  430.1500n 0  440.0000n 0  440.1500n {vdd}  450.0000n {vdd}
+ 450.1500n 0  460.0000n 0  460.1500n {vdd}  470.0000n {vdd}  470.1500n 0  480.0000n 0  480.1500n {vdd}  490.0000n {vdd}
+ 490.1500n 0  500.0000n 0  500.1500n {vdd}  510.0000n {vdd}  510.1500n 0  520.0000n 0  520.1500n {vdd}  530.0000n {vdd}
+ 530.1500n 0  540.0000n 0  540.1500n {vdd}  550.0000n {vdd}  550.1500n 0  560.0000n 0  560.1500n {vdd}  570.0000n {vdd}
+ 570.1500n 0  580.0000n 0  580.1500n {vdd}  590.0000n {vdd}  590.1500n 0 )
Rrefs refs refpin 200
Vfbs fbs 0 PWL(
+ 0.0000n 0  20.0000n 0  20.1500n {vdd}  30.0000n {vdd}  30.1500n 0  40.0000n 0  40.1500n {vdd}  50.0000n {vdd}
+ 50.1500n 0  60.0000n 0  60.1500n {vdd}  70.0000n {vdd}  70.1500n 0  80.0000n 0  80.1500n {vdd}  90.0000n {vdd}
+ 90.1500n 0  100.3000n 0  100.4500n {vdd}  110.3000n {vdd}  110.4500n 0  120.3000n 0  120.4500n {vdd}  130.3000n {vdd}
+ 130.4500n 0  139.7000n 0  139.8500n {vdd}  149.7000n {vdd}  149.8500n 0  159.7000n 0  159.8500n {vdd}  169.7000n {vdd}
+ 169.8500n 0  180.5000n 0  180.6500n {vdd}  190.5000n {vdd}  190.6500n 0  200.5000n 0  200.6500n {vdd}  210.5000n {vdd}
+ 210.6500n 0  219.5000n 0  219.6500n {vdd}  229.5000n {vdd}  229.6500n 0  239.5000n 0  239.6500n {vdd}  249.5000n {vdd}
+ 249.6500n 0  260.7000n 0  260.8500n {vdd}  270.7000n {vdd}  270.8500n 0  280.7000n 0  280.8500n {vdd}  290.7000n {vdd}
+ 290.8500n 0  299.3000n 0  299.4500n {vdd}  309.3000n {vdd}  309.4500n 0  319.3000n 0  319.4500n {vdd}  329.3000n {vdd}
+ 329.4500n 0  340.3500n 0  340.5000n {vdd}  350.3500n {vdd}  350.5000n 0  359.6500n 0  359.8000n {vdd}  369.6500n {vdd}
+ 369.8000n 0  380.4000n 0  380.5500n {vdd}  390.4000n {vdd}  390.5500n 0  399.6000n 0  399.7500n {vdd}  409.6000n {vdd}
+ 409.7500n 0  420.4500n 0  420.6000n {vdd}  430.4500n {vdd}  430.6000n 0  439.5500n 0  439.7000n {vdd}  449.5500n {vdd}
+ 449.7000n 0  460.5500n 0  460.7000n {vdd}  470.5500n {vdd}  470.7000n 0  479.4500n 0  479.6000n {vdd}  489.4500n {vdd}
+ 489.6000n 0  500.6000n 0  500.7500n {vdd}  510.6000n {vdd}  510.7500n 0  519.4000n 0  519.5500n {vdd}  529.4000n {vdd}
+ 529.5500n 0  540.6500n 0  540.8000n {vdd}  550.6500n {vdd}  550.8000n 0  559.3500n 0  559.5000n {vdd}  569.3500n {vdd}
+ 569.5000n 0  580.0000n 0  580.1500n {vdd}  590.0000n {vdd}  590.1500n 0 )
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

tran 50p 601.0n
* a transient that stopped early prints no figure (the rows then fail as missing)
let tlast = time[length(time)-1]
if tlast < 600e-9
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
meas tran iw_p0p50_0 find v(inwin) at=199.90n
let b_iw_p0p50_0 = iw_p0p50_0 gt vh
meas tran iw_p0p50_1 find v(inwin) at=219.90n
let b_iw_p0p50_1 = iw_p0p50_1 gt vh
meas tran iw_m0p50_0 find v(inwin) at=239.90n
let b_iw_m0p50_0 = iw_m0p50_0 gt vh
meas tran iw_m0p50_1 find v(inwin) at=259.90n
let b_iw_m0p50_1 = iw_m0p50_1 gt vh
meas tran iw_p0p70_0 find v(inwin) at=279.90n
let b_iw_p0p70_0 = iw_p0p70_0 gt vh
meas tran iw_p0p70_1 find v(inwin) at=299.90n
let b_iw_p0p70_1 = iw_p0p70_1 gt vh
meas tran iw_m0p70_0 find v(inwin) at=319.90n
let b_iw_m0p70_0 = iw_m0p70_0 gt vh
meas tran iw_m0p70_1 find v(inwin) at=339.90n
let b_iw_m0p70_1 = iw_m0p70_1 gt vh
meas tran iw_p0p35 find v(inwin) at=359.90n
let b_iw_p0p35 = iw_p0p35 gt vh
meas tran iw_m0p35 find v(inwin) at=379.90n
let b_iw_m0p35 = iw_m0p35 gt vh
meas tran iw_p0p40 find v(inwin) at=399.90n
let b_iw_p0p40 = iw_p0p40 gt vh
meas tran iw_m0p40 find v(inwin) at=419.90n
let b_iw_m0p40 = iw_m0p40 gt vh
meas tran iw_p0p45 find v(inwin) at=439.90n
let b_iw_p0p45 = iw_p0p45 gt vh
meas tran iw_m0p45 find v(inwin) at=459.90n
let b_iw_m0p45 = iw_m0p45 gt vh
meas tran iw_p0p55 find v(inwin) at=479.90n
let b_iw_p0p55 = iw_p0p55 gt vh
meas tran iw_m0p55 find v(inwin) at=499.90n
let b_iw_m0p55 = iw_m0p55 gt vh
meas tran iw_p0p60 find v(inwin) at=519.90n
let b_iw_p0p60 = iw_p0p60 gt vh
meas tran iw_m0p60 find v(inwin) at=539.90n
let b_iw_m0p60 = iw_m0p60 gt vh
meas tran iw_p0p65 find v(inwin) at=559.90n
let b_iw_p0p65 = iw_p0p65 gt vh
meas tran iw_m0p65 find v(inwin) at=579.90n
let b_iw_m0p65 = iw_m0p65 gt vh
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
let inwin_p0p50 = b_iw_p0p50_1
echo "inwin_p0p50 = $&inwin_p0p50"
let inwin_m0p50 = b_iw_m0p50_1
echo "inwin_m0p50 = $&inwin_m0p50"
let inwin_p0p70 = b_iw_p0p70_1
echo "inwin_p0p70 = $&inwin_p0p70"
let errors = errors + b_iw_p0p70_0
let errors = errors + b_iw_p0p70_1
let inwin_m0p70 = b_iw_m0p70_1
echo "inwin_m0p70 = $&inwin_m0p70"
let errors = errors + b_iw_m0p70_0
let errors = errors + b_iw_m0p70_1
echo "errors = $&errors"
let thr_pos = 0.275
let go = 1
let go = go * b_iw_p0p30_1
let thr_pos = thr_pos + 0.05*go
let go = go * b_iw_p0p35
let thr_pos = thr_pos + 0.05*go
let go = go * b_iw_p0p40
let thr_pos = thr_pos + 0.05*go
let go = go * b_iw_p0p45
let thr_pos = thr_pos + 0.05*go
let go = go * b_iw_p0p50_1
let thr_pos = thr_pos + 0.05*go
let go = go * b_iw_p0p55
let thr_pos = thr_pos + 0.05*go
let go = go * b_iw_p0p60
let thr_pos = thr_pos + 0.05*go
let go = go * b_iw_p0p65
let thr_pos = thr_pos + 0.05*go
let go = go * b_iw_p0p70_1
let thr_pos = thr_pos + 0.05*go
echo "thr_pos_ns = $&thr_pos"
let thr_neg = 0.275
let go = 1
let go = go * b_iw_m0p30_1
let thr_neg = thr_neg + 0.05*go
let go = go * b_iw_m0p35
let thr_neg = thr_neg + 0.05*go
let go = go * b_iw_m0p40
let thr_neg = thr_neg + 0.05*go
let go = go * b_iw_m0p45
let thr_neg = thr_neg + 0.05*go
let go = go * b_iw_m0p50_1
let thr_neg = thr_neg + 0.05*go
let go = go * b_iw_m0p55
let thr_neg = thr_neg + 0.05*go
let go = go * b_iw_m0p60
let thr_neg = thr_neg + 0.05*go
let go = go * b_iw_m0p65
let thr_neg = thr_neg + 0.05*go
let go = go * b_iw_m0p70_1
let thr_neg = thr_neg + 0.05*go
echo "thr_neg_ns = $&thr_neg"
let thr_max = thr_pos
if thr_neg > thr_max
  let thr_max = thr_neg
end
let thr_min = thr_pos
if thr_neg < thr_min
  let thr_min = thr_neg
end
echo "thr_max_ns = $&thr_max"
echo "thr_min_ns = $&thr_min"
shell python3 $SPICE_USERINIT_DIR/../../../../benches/lib/cpu_s.py
.endc
.end
