pump dynamics: the charge a cycle of the detector and pump behind their input buffers, the reset pulse, the preset taps and their settling
* Signs, as used everywhere in this project: Kvco < 0, so UP (REF leads) makes the pump SINK current
* from WELL and DN makes it SOURCE current into WELL. iup_* and idn_* are magnitudes (uA).
* Offsets are t(FB edge) - t(REF edge) at the pins: a positive offset means REF leads, so the net charge
* into WELL (q_*_fc, fC per 20 ns cycle, positive = into WELL) is negative there.
* Two pumps: A (forced UP and DN, held or free WELL: Icp for the gain figures, and the presets) and B
* (behind the detector: the charge a cycle). The 290 ns detector transient keeps 10 ps steps, which hold the
* charge figures (25 to 50 ps moved q_0ps by fC; steps chosen by the truncation error up to 50 ps moved
* q_m50ps by 2 fC and gain_10ps_pct by 31 points).
* No row reads these figures: the deck runs outside CI (make pump-dynamics), and the pump's DC rows
* are benches/cp.sp. One cycle an offset in place of two moved q_m50ps_fc by 0.10 fC and q_0ps_fc by
* 0.03 fC at tt 27 C (the offset before it still reaches the cycle read; build/signoff/new_cp_tt), so
* both cycles stay.
* Run time: 418.4 CPU-s at tt 27 C and 532.8 at ff -40 C with the machine at a load of about eight,
* every figure the same as in the pump bench that held both parts (signoff sim pump_dynamics,
* build/signoff/new_pd_tt against base_cp_tt, new_pd_ffm40 against base_cp_ffm40).

.param vring=1.40
VDDA vdda 0 {vdd}
VDDB vddb 0 {vdd}
VREF vref 0 {vref}
VVR vring 0 {vring}
* code 100100 for pump B, logic levels from the supply
Vhi hi 0 {vdd}
Vlo lo 0 0

* ---- A: the pump with its filter. UP and DN forced by mup and mdn (0 or 1); its code from Vca0..Vca5
* (100100 = 36 at the operating point); CP_EN from Vena; PRE0, PRE1 each a DC source (Vdp0, Vdp1: 11 = no
* preset at the operating point) in series with a PWL source that is zero until 0.4 us (the preset
* transient: middle until 0.4 us, low until 3.4 us, then high). WELL held by VWA through RWA (1 mOhm;
* 1 TOhm leaves WELL free for the presets). ----
Vmup mup 0 0
Vmdn mdn 0 0
Bupa upa 0 V=v(vdda)*v(mup)
Bupba upba 0 V=v(vdda)*(1-v(mup))
Bdna dna 0 V=v(vdda)*v(mdn)
Bdnba dnba 0 V=v(vdda)*(1-v(mdn))
Vca0 ca0 0 0
Vca1 ca1 0 0
Vca2 ca2 0 {vdd}
Vca3 ca3 0 0
Vca4 ca4 0 0
Vca5 ca5 0 {vdd}
Vena ena 0 {vdd}
Vdp0 p0d 0 {vdd}
Vdp1 p1d 0 {vdd}
Vp0 p0a p0d PWL(0 0 0.4u 0 0.41u {vdd} 3.4u {vdd} 3.41u 0)
Vp1 p1a p1d PWL(0 0 3.4u 0 3.41u {vdd})
xa vdda 0 vring vref upa upba dna dnba ena p0a p1a ca0 ca1 ca2 ca3 ca4 ca5 wella c1a cp
RWA wella wellh 1m
VWA wellh 0 1.40
xlfa wella c1a vring loop_filter

* ---- B: detector + pump, WELL held at VRING by VWB, REF and FB 50 MHz with offsets -200 -50 -10 0 10 50 200 ps,
* two cycles each, the first edge at 10 ns (the operating point is settled). REF and FB each come from a
* 50 ps ramp through 200 ohm into an input buffer (inbuf), as in pll_analog, so the detector sees gate-made
* edges (DR22, DR26); the lock window loads the detector's outputs as in the loop ----
Vref_ refs 0 PWL(
+ 0.0000n 0  9.9750n 0  10.0250n {vdd}  19.9750n {vdd}  20.0250n 0  29.9750n 0  30.0250n {vdd}  39.9750n {vdd}
+ 40.0250n 0  49.9750n 0  50.0250n {vdd}  59.9750n {vdd}  60.0250n 0  69.9750n 0  70.0250n {vdd}  79.9750n {vdd}
+ 80.0250n 0  89.9750n 0  90.0250n {vdd}  99.9750n {vdd}  100.0250n 0  109.9750n 0  110.0250n {vdd}  119.9750n {vdd}
+ 120.0250n 0  129.9750n 0  130.0250n {vdd}  139.9750n {vdd}  140.0250n 0  149.9750n 0  150.0250n {vdd}  159.9750n {vdd}
+ 160.0250n 0  169.9750n 0  170.0250n {vdd}  179.9750n {vdd}  180.0250n 0  189.9750n 0  190.0250n {vdd}  199.9750n {vdd}
+ 200.0250n 0  209.9750n 0  210.0250n {vdd}  219.9750n {vdd}  220.0250n 0  229.9750n 0  230.0250n {vdd}  239.9750n {vdd}
+ 240.0250n 0  249.9750n 0  250.0250n {vdd}  259.9750n {vdd}  260.0250n 0  269.9750n 0  270.0250n {vdd}  279.9750n {vdd}
+ 280.0250n 0 )
Vfb_ fbs 0 PWL(
+ 0.0000n 0  9.7750n 0  9.8250n {vdd}  19.7750n {vdd}  19.8250n 0  29.7750n 0  29.8250n {vdd}  39.7750n {vdd}
+ 39.8250n 0  49.9250n 0  49.9750n {vdd}  59.9250n {vdd}  59.9750n 0  69.9250n 0  69.9750n {vdd}  79.9250n {vdd}
+ 79.9750n 0  89.9650n 0  90.0150n {vdd}  99.9650n {vdd}  100.0150n 0  109.9650n 0  110.0150n {vdd}  119.9650n {vdd}
+ 120.0150n 0  129.9750n 0  130.0250n {vdd}  139.9750n {vdd}  140.0250n 0  149.9750n 0  150.0250n {vdd}  159.9750n {vdd}
+ 160.0250n 0  169.9850n 0  170.0350n {vdd}  179.9850n {vdd}  180.0350n 0  189.9850n 0  190.0350n {vdd}  199.9850n {vdd}
+ 200.0350n 0  210.0250n 0  210.0750n {vdd}  220.0250n {vdd}  220.0750n 0  230.0250n 0  230.0750n {vdd}  240.0250n {vdd}
+ 240.0750n 0  250.1750n 0  250.2250n {vdd}  260.1750n {vdd}  260.2250n 0  270.1750n 0  270.2250n {vdd}  280.1750n {vdd}
+ 280.2250n 0 )
Rrefs refs refpin 200
Rfbs fbs fbpin 200
xbr vddb 0 refpin ref refys inbuf
xbf vddb 0 fbpin fb fbys inbuf
xpfd vddb 0 ref fb upb_ upbb_ dnb_ dnbb_ vddb pfd
xlw vddb 0 upb_ upbb_ dnb_ dnbb_ refys inwinb lock_window
* the detector's reset state for the operating point (both flip-flops cleared, clock low), so that
* the first cycles do not start from a metastable latch
.nodeset v(xpfd.a1)={vdd} v(xpfd.a2)={vdd} v(xpfd.a3)={vdd} v(xpfd.a4)=0 v(xpfd.qa_i)=0 v(xpfd.qab_i)={vdd}
.nodeset v(xpfd.b1)={vdd} v(xpfd.b2)={vdd} v(xpfd.b3)={vdd} v(xpfd.b4)=0 v(xpfd.qb_i)=0 v(xpfd.qbb_i)={vdd}
xb vddb 0 vring vref upb_ upbb_ dnb_ dnbb_ hi hi hi lo lo hi lo lo hi wellb c1b cp
VWB wellb 0 {vring}
xlfb wellb c1b vring loop_filter

* ---- the filter's resistor at this corner: 10 uA through a loop_filter's R ----
xlfr wr cr vring loop_filter
Ir 0 wr 10u
Vcr cr 0 1.30

.control
set num_threads=1
option method=trap
* Icp at icp = 36 for the gain figures: the first two of the pump's DC sweeps (benches/cp.sp), with the
* detector side unpowered and the same solver settings, so that the middle point solves as there
alter vddb dc=0
op
let vr = v(vring)
let vddv = v(vdda)
set s_vr = $&vr
set vddv = $&vddv
option noopiter
option itl2=20
alter vvr dc=1.40
alter vmup dc=1
alter vmdn dc=0
dc vwa 1.2 1.55 0.025
alter vmup dc=0
alter vmdn dc=1
dc vwa 1.2 1.55 0.025
option noopiter=0
option itl2=50
let iup = -1e6*dc1.vwa#branch
let idn = 1e6*dc2.vwa#branch
let icp_ua = 0.5*(iup[7] + idn[7])
echo "icp_ua = $&icp_ua"
set s_icp36 = $&icp_ua
alter vmup dc=0
alter vmdn dc=0
alter vwa dc=1.375
* preset taps: the DC state of each preset with the pump off (CP_EN = 0) and WELL free (RWA 1 TOhm),
* WELL and C1TOP on the filter; pump B and the detector powered again (VRING's current is read here)
alter vddb dc=$vddv
alter vena dc=0
alter rwa resistance=1e12
alter vdp0 dc=0
alter vdp1 dc=0
op
let pre_mid = v(wella)
let pre_mid_c1 = v(c1a)
set s_pre_mid = $&pre_mid
set s_pre_mid_c1 = $&pre_mid_c1
alter vdp0 dc=$vddv
op
let pre_low = v(wella)
let pre_low_c1 = v(c1a)
set s_pre_low = $&pre_low
set s_pre_low_c1 = $&pre_low_c1
alter vdp0 dc=0
alter vdp1 dc=$vddv
op
let pre_high = v(wella)
let pre_high_c1 = v(c1a)
let ivr_pre_ua = -i(vvr)*1e6
set s_pre_high = $&pre_high
set s_ivr = $&ivr_pre_ua
let pre_low = $s_pre_low
let pre_low_c1 = $s_pre_low_c1
let pre_mid = $s_pre_mid
let pre_mid_c1 = $s_pre_mid_c1
let vr = $s_vr
let pre_mid_ratio = pre_mid/vr
let pre_low_ratio = pre_low/vr
let pre_high_ratio = pre_high/vr
echo "pre_low_v = $&pre_low"
echo "pre_mid_v = $&pre_mid"
echo "pre_high_v = $&pre_high"
echo "pre_low_c1top_v = $&pre_low_c1"
echo "pre_mid_c1top_v = $&pre_mid_c1"
echo "pre_high_c1top_v = $&pre_high_c1"
echo "pre_low_ratio = $&pre_low_ratio"
echo "pre_mid_ratio = $&pre_mid_ratio"
echo "pre_high_ratio = $&pre_high_ratio"
echo "ivring_preset_ua = $&ivr_pre_ua"
* pump A stays off with the middle preset through the detector's transient (its PWLs start at 0.4 us)
alter vdp1 dc=0

* transient: detector + pump B, 0 to 290 ns; only the vectors read are kept (memory and time)
save i(vwb) v(upb_) v(dnb_) v(vddb) i(vddb) v(c1a)
tran 10p 290n
let ib = i(vwb)
* a transient that stopped early prints no charge figures (the rows do not read them)
let tlast = time[length(time)-1]
if tlast < 289e-9
  echo "transient_stopped_at_ns = $&tlast"
  quit
end
* net charge into WELL over the second cycle of each offset: cycle k (k = 1, 3, 5, ...) spans 10 + 20k - 3 ns to 20 ns later
meas tran q_m200 integ ib from=27n to=47n
meas tran q_m50 integ ib from=67n to=87n
meas tran q_m10 integ ib from=107n to=127n
meas tran q_0 integ ib from=147n to=167n
meas tran q_p10 integ ib from=187n to=207n
meas tran q_p50 integ ib from=227n to=247n
meas tran q_p200 integ ib from=267n to=287n
let q_m200ps = q_m200*1e15
let q_m50ps = q_m50*1e15
let q_m10ps = q_m10*1e15
let q_0ps = q_0*1e15
let q_p10ps = q_p10*1e15
let q_p50ps = q_p50*1e15
let q_p200ps = q_p200*1e15
echo "q_m200ps_fc = $&q_m200ps"
echo "q_m50ps_fc = $&q_m50ps"
echo "q_m10ps_fc = $&q_m10ps"
echo "q_0ps_fc = $&q_0ps"
echo "q_p10ps_fc = $&q_p10ps"
echo "q_p50ps_fc = $&q_p50ps"
echo "q_p200ps_fc = $&q_p200ps"
* the static charge as a time offset at icp = 36: q_0ps / Icp
let t_static = q_0*1e12/($s_icp36*1e-6)
echo "q_0ps_as_ps = $&t_static"
* detector gain near zero against the ideal Icp: 100 % means no dead zone at +-10 ps
let kpd10 = (q_m10 - q_p10)/(20e-12*$s_icp36*1e-6)*100
let kpd200 = (q_m200 - q_p200)/(400e-12*$s_icp36*1e-6)*100
echo "gain_10ps_pct = $&kpd10"
echo "gain_200ps_pct = $&kpd200"
* reset pulse: UP's width at VDD/2 in the second zero-offset cycle (UP and DN overlap there), with the
* input buffers in place; q_0ps_fc is the static charge a cycle
let vhalf = 0.5*v(vddb)[0]
meas tran reset_w trig v(upb_) val=$&vhalf td=147n rise=1 targ v(upb_) val=$&vhalf td=147n fall=1
meas tran dn_w trig v(dnb_) val=$&vhalf td=147n rise=1 targ v(dnb_) val=$&vhalf td=147n fall=1
let reset_ps = reset_w*1e12
let dn_ps = dn_w*1e12
echo "reset_ps = $&reset_ps"
echo "reset_dn_ps = $&dn_ps"
meas tran iddb avg i(vddb) from=147n to=167n
let idd_pfd_pump = -iddb*1e6
echo "idd_pfd_pump_ua = $&idd_pfd_pump"

* presets into the filter, pump A off and WELL free: the middle (the operating point), low at 0.4 us,
* high at 3.4 us (the detector's edges of the first 290 ns run again); the time for C1TOP (the slow node)
* to come within 1 mV of that preset's DC value (the sequencer's settling budget). A crossing not found
* leaves t_low or t_high at 1 s, which prints as a settling time of about 1e6 us. (With the detector side
* unpowered here as well, the 20 ns steps fall elsewhere and pre_low_settle_us moved by 2 ns at ff -40 C,
* for a few CPU-s: it stays powered.)
tran 20n 6.4u 0 50n
let t_low = 1
let t_high = 1
let lvl_low = $s_pre_low + 1e-3
let lvl_high = $s_pre_high - 1e-3
meas tran t_low when v(c1a)=lvl_low fall=1 from=0.4u
meas tran t_high when v(c1a)=lvl_high rise=1 from=3.4u
let settle_low_us = (t_low - 0.4e-6)*1e6
let settle_high_us = (t_high - 3.4e-6)*1e6
echo "pre_low_settle_us = $&settle_low_us"
echo "pre_high_settle_us = $&settle_high_us"
shell python3 $SPICE_USERINIT_DIR/../../../../benches/lib/cpu_s.py
.endc
.end
