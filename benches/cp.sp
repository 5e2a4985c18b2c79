cp bench: pump currents against a held well, Icp*R, preset taps, and detector + pump charge per cycle
* Signs, as used everywhere in this project: Kvco < 0, so UP (REF leads) makes the pump SINK current
* from WELL and DN makes it SOURCE current into WELL. iup_* and idn_* are magnitudes (uA).
* Offsets are t(FB edge) - t(REF edge): a positive offset means REF leads, so the net charge into WELL
* (q_*_fc, fC per 20 ns cycle, positive = into WELL) is negative there.
* icp = 36 = ICP5..ICP0 100100 (72 uA at 2 uA a unit). VRING is an ideal 1.40 V source.

.param vring=1.40
VDDA vdda 0 {vdd}
VDDB vddb 0 {vdd}
VDDC vddc 0 {vdd}
VREF vref 0 {vref}
VVR vring 0 {vring}
* code 100100, logic levels from the supply
Vhi hi 0 {vdd}
Vlo lo 0 0

* ---- A: the pump alone, WELL held by VWA (swept), UP and DN forced by mup and mdn (0 or 1) ----
Vmup mup 0 0
Vmdn mdn 0 0
Bupa upa 0 V=v(vdda)*v(mup)
Bupba upba 0 V=v(vdda)*(1-v(mup))
Bdna dna 0 V=v(vdda)*v(mdn)
Bdnba dnba 0 V=v(vdda)*(1-v(mdn))
xa vdda 0 vring vref upa upba dna dnba hi hi hi lo lo hi lo lo hi wella c1a cp
VWA wella 0 1.40
xlfa wella c1a vring loop_filter

* ---- B: detector + pump, WELL held at VRING by VWB, REF and FB 50 MHz with offsets -200 -50 -10 0 10 50 200 ps, two cycles each, the first edge at 45 ns once the bias nodes have settled ----
Vref_ ref 0 PWL(
+ 0.0000n 0  44.9750n 0  45.0250n {vdd}  54.9750n {vdd}  55.0250n 0  64.9750n 0  65.0250n {vdd}  74.9750n {vdd}
+ 75.0250n 0  84.9750n 0  85.0250n {vdd}  94.9750n {vdd}  95.0250n 0  104.9750n 0  105.0250n {vdd}  114.9750n {vdd}
+ 115.0250n 0  124.9750n 0  125.0250n {vdd}  134.9750n {vdd}  135.0250n 0  144.9750n 0  145.0250n {vdd}  154.9750n {vdd}
+ 155.0250n 0  164.9750n 0  165.0250n {vdd}  174.9750n {vdd}  175.0250n 0  184.9750n 0  185.0250n {vdd}  194.9750n {vdd}
+ 195.0250n 0  204.9750n 0  205.0250n {vdd}  214.9750n {vdd}  215.0250n 0  224.9750n 0  225.0250n {vdd}  234.9750n {vdd}
+ 235.0250n 0  244.9750n 0  245.0250n {vdd}  254.9750n {vdd}  255.0250n 0  264.9750n 0  265.0250n {vdd}  274.9750n {vdd}
+ 275.0250n 0  284.9750n 0  285.0250n {vdd}  294.9750n {vdd}  295.0250n 0  304.9750n 0  305.0250n {vdd}  314.9750n {vdd}
+ 315.0250n 0 )
Vfb_ fb 0 PWL(
+ 0.0000n 0  44.7750n 0  44.8250n {vdd}  54.7750n {vdd}  54.8250n 0  64.7750n 0  64.8250n {vdd}  74.7750n {vdd}
+ 74.8250n 0  84.9250n 0  84.9750n {vdd}  94.9250n {vdd}  94.9750n 0  104.9250n 0  104.9750n {vdd}  114.9250n {vdd}
+ 114.9750n 0  124.9650n 0  125.0150n {vdd}  134.9650n {vdd}  135.0150n 0  144.9650n 0  145.0150n {vdd}  154.9650n {vdd}
+ 155.0150n 0  164.9750n 0  165.0250n {vdd}  174.9750n {vdd}  175.0250n 0  184.9750n 0  185.0250n {vdd}  194.9750n {vdd}
+ 195.0250n 0  204.9850n 0  205.0350n {vdd}  214.9850n {vdd}  215.0350n 0  224.9850n 0  225.0350n {vdd}  234.9850n {vdd}
+ 235.0350n 0  245.0250n 0  245.0750n {vdd}  255.0250n {vdd}  255.0750n 0  265.0250n 0  265.0750n {vdd}  275.0250n {vdd}
+ 275.0750n 0  285.1750n 0  285.2250n {vdd}  295.1750n {vdd}  295.2250n 0  305.1750n 0  305.2250n {vdd}  315.1750n {vdd}
+ 315.2250n 0 )
xpfd vddb 0 ref fb upb_ upbb_ dnb_ dnbb_ pfd
* the detector's reset state for the operating point (both flip-flops cleared, clock low), so that
* the first cycles do not start from a metastable latch
.nodeset v(xpfd.a1)={vdd} v(xpfd.a2)={vdd} v(xpfd.a3)={vdd} v(xpfd.a4)=0 v(xpfd.qa_i)=0 v(xpfd.qab_i)={vdd}
.nodeset v(xpfd.b1)={vdd} v(xpfd.b2)={vdd} v(xpfd.b3)={vdd} v(xpfd.b4)=0 v(xpfd.qb_i)=0 v(xpfd.qbb_i)={vdd}
xb vddb 0 vring vref upb_ upbb_ dnb_ dnbb_ hi hi hi lo lo hi lo lo hi wellb c1b cp
VWB wellb 0 {vring}
xlfb wellb c1b vring loop_filter

* ---- C: presets into the filter (WELL and C1TOP free), pump off (CP_EN = 0): middle, then low at 4 us, high at 8 us ----
Vp0 p0c 0 PWL(0 0 4u 0 4.01u {vdd} 8u {vdd} 8.01u 0)
Vp1 p1c 0 PWL(0 0 8u 0 8.01u {vdd})
xc vddc 0 vring vref lo hi lo hi lo p0c p1c lo lo hi lo lo hi wellc c1c cp
xlfc wellc c1c vring loop_filter

* ---- the filter's resistor at this corner: 10 uA through a loop_filter's R ----
xlfr wr cr vring loop_filter
Ir 0 wr 10u
Vcr cr 0 1.30

.control
set num_threads=1
option method=trap
* DC: UP on (sink to WELL), then DN on (source into WELL), well held from 1.15 to 1.60 V in 50 mV steps
op
let r_ohm = (v(wr) - v(cr))/10e-6
let idd_pump = -i(vdda)*1e6
* DC, well held from 1.15 to 1.60 V in 50 mV steps.
* dc1: UP alone: the sink's current from WELL (iup; the sink does not depend on the dummy).
* dc2: UP and DN together, both steered to WELL, the dummy unloaded as in the detector's reset overlap
*      and in lock: the net current into WELL is idn - iup, so idn = iup + net.
* dc3: DN alone: the source into WELL while the dummy buffer carries the whole sink current in DC,
*      a harsher state than any pulse (printed as idn_dnonly_*, not used for the mismatch rows).
alter vmup dc=1
alter vmdn dc=0
dc vwa 1.15 1.60 0.05
let iupv = -i(vwa)*1e6
let wv = v(wella)
alter vmup dc=1
alter vmdn dc=1
dc vwa 1.15 1.60 0.05
let inet = i(vwa)*1e6
alter vmup dc=0
alter vmdn dc=1
dc vwa 1.15 1.60 0.05
let idnov = i(vwa)*1e6
alter vmdn dc=0
let iupv = dc1.iupv
let idnv = dc1.iupv + dc2.inet
let wv = dc1.wv
let mmv = abs(iupv - idnv)/(0.5*(iupv + idnv))*100
let mmov = abs(iupv - idnov)/(0.5*(iupv + idnov))*100
* indices 0..9 = 1.15 1.20 1.25 1.30 1.35 1.40 1.45 1.50 1.55 1.60 V
echo "well_points_v = $&wv"
let iup_1p15 = iupv[0]
let iup_1p20 = iupv[1]
let iup_1p30 = iupv[3]
let iup_1p40 = iupv[5]
let iup_1p50 = iupv[7]
let iup_1p55 = iupv[8]
let iup_1p60 = iupv[9]
let idn_1p15 = idnv[0]
let idn_1p20 = idnv[1]
let idn_1p30 = idnv[3]
let idn_1p40 = idnv[5]
let idn_1p50 = idnv[7]
let idn_1p55 = idnv[8]
let idn_1p60 = idnv[9]
let idno_1p20 = idnov[1]
let idno_1p50 = idnov[7]
let idno_1p55 = idnov[8]
let mm_in = mmv[1,7]
let mm_max = vecmax(mm_in)
let mm_155 = mmv[8]
let mm_160 = mmv[9]
let mmo_in = mmov[1,7]
let mmo_max = vecmax(mmo_in)
let mmo_155 = mmov[8]
echo "iup_1p15_ua = $&iup_1p15"
echo "idn_1p15_ua = $&idn_1p15"
echo "iup_1p20_ua = $&iup_1p20"
echo "idn_1p20_ua = $&idn_1p20"
echo "iup_1p30_ua = $&iup_1p30"
echo "idn_1p30_ua = $&idn_1p30"
echo "iup_1p40_ua = $&iup_1p40"
echo "idn_1p40_ua = $&idn_1p40"
echo "iup_1p50_ua = $&iup_1p50"
echo "idn_1p50_ua = $&idn_1p50"
echo "iup_1p55_ua = $&iup_1p55"
echo "idn_1p55_ua = $&idn_1p55"
echo "iup_1p60_ua = $&iup_1p60"
echo "idn_1p60_ua = $&idn_1p60"
echo "mismatch_max_pct = $&mm_max"
echo "mismatch_1p55_pct = $&mm_155"
echo "mismatch_1p60_pct = $&mm_160"
echo "idn_dnonly_1p20_ua = $&idno_1p20"
echo "idn_dnonly_1p50_ua = $&idno_1p50"
echo "idn_dnonly_1p55_ua = $&idno_1p55"
echo "mismatch_dnonly_max_pct = $&mmo_max"
echo "mismatch_dnonly_1p55_pct = $&mmo_155"
* Icp*R: Icp the mean of the two at the well's middle (VRING), R of the filter's own resistor in this run
let icp_ua = 0.5*(iup_1p40 + idn_1p40)
let r_ohm = op1.r_ohm
let icp_r_v = icp_ua*1e-6*r_ohm
echo "icp_ua = $&icp_ua"
echo "r_filter_ohm = $&r_ohm"
echo "icp_r_v = $&icp_r_v"
* supply current of pump A, steering to the dummy (UP = DN = 0), WELL at 1.40 V
let idd_pump = op1.idd_pump
echo "idd_pump_ua = $&idd_pump"

* transient: detector + pump (0 to 325 ns), then the presets to 12 us
tran 10p 325n
let ib = i(vwb)
* a transient that stopped early prints no charge figures (the rows then fail as missing)
let tlast = time[length(time)-1]
if tlast < 324e-9
  echo "transient_stopped_at_ns = $&tlast"
  quit
end
* net charge into WELL over the second cycle of each offset: cycle k (k = 1, 3, 5, ...) spans 45 + 20k - 3 ns to 20 ns later
meas tran q_m200 integ ib from=62n to=82n
meas tran q_m50 integ ib from=102n to=122n
meas tran q_m10 integ ib from=142n to=162n
meas tran q_0 integ ib from=182n to=202n
meas tran q_p10 integ ib from=222n to=242n
meas tran q_p50 integ ib from=262n to=282n
meas tran q_p200 integ ib from=302n to=322n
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
* detector gain near zero against the ideal Icp: 100 % means no dead zone at +-10 ps
let icp_ua = dc3.icp_ua
let kpd10 = (q_m10 - q_p10)/(20e-12*icp_ua*1e-6)*100
let kpd200 = (q_m200 - q_p200)/(400e-12*icp_ua*1e-6)*100
echo "gain_10ps_pct = $&kpd10"
echo "gain_200ps_pct = $&kpd200"
* reset pulse: UP's width at VDD/2 in the second zero-offset cycle (UP and DN overlap there)
let vhalf = 0.5*v(vddb)[0]
meas tran reset_w trig v(upb_) val=$&vhalf td=182n rise=1 targ v(upb_) val=$&vhalf td=182n fall=1
meas tran dn_w trig v(dnb_) val=$&vhalf td=182n rise=1 targ v(dnb_) val=$&vhalf td=182n fall=1
let reset_ps = reset_w*1e12
let dn_ps = dn_w*1e12
echo "reset_ps = $&reset_ps"
echo "reset_dn_ps = $&dn_ps"
meas tran iddb avg i(vddb) from=182n to=202n
let idd_pfd_pump = -iddb*1e6
echo "idd_pfd_pump_ua = $&idd_pfd_pump"

* presets: taps with WELL and C1TOP on the filter, at the end of each 4 us step, and the time to come
* within 1 mV of the final value after each change (the sequencer's settling budget)
tran 20n 12u 0 100n
meas tran pre_mid find v(wellc) at=3.9u
meas tran pre_mid_c1 find v(c1c) at=3.9u
meas tran pre_low find v(wellc) at=7.9u
meas tran pre_low_c1 find v(c1c) at=7.9u
meas tran pre_high find v(wellc) at=11.9u
meas tran pre_high_c1 find v(c1c) at=11.9u
meas tran vr find v(vring) at=1u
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
let lvl_low = pre_low + 1e-3
let lvl_high = pre_high - 1e-3
meas tran t_low when v(c1c)=lvl_low fall=1 from=4u
meas tran t_high when v(c1c)=lvl_high rise=1 from=8u
let settle_low_us = (t_low - 4e-6)*1e6
let settle_high_us = (t_high - 8e-6)*1e6
echo "pre_low_settle_us = $&settle_low_us"
echo "pre_high_settle_us = $&settle_high_us"
meas tran ivr_pre avg i(vvr) from=7u to=7.9u
let ivr_pre_ua = -ivr_pre*1e6
echo "ivring_preset_ua = $&ivr_pre_ua"
.endc
.end
