cp bench: pump currents against a held well over the whole span at icp = 36 and 63, Icp at codes 1, 32 and 63, and Icp*R
* Signs, as used everywhere in this project: Kvco < 0, so UP (REF leads) makes the pump SINK current
* from WELL and DN makes it SOURCE current into WELL. iup_* and idn_* are magnitudes (uA).
* The pump's unit is VREF/(120 R) (Ib = VREF/(12 R) into 10 units, 3.85 uA at tt), so Icp*R = icp x 10 mV.
* The well span is VRING - 0.20 V to VRING + 0.15 V (the specification); it is swept for VRING = 1.40 V
* and for VRING -2 % and +2 % (1.372 and 1.428 V, the regulator's limits), each side alone and both on,
* at icp = 36 (100100) and at icp = 63 (the largest current, where the source's switch drops most).
* The pump alone, with its filter: the detector's charge a cycle, the reset pulse and the presets are
* benches/pump_dynamics.sp, run outside CI by make pump-dynamics, since no row reads them. The detector
* side stays out of this deck because, powered or not, it multiplied the time of every DC point (an
* .if cannot leave instances out under the kit's header, which stops ngspice at the kit's models).
* Run time (architecture, run-time budget): 22.3 CPU-s at tt 27 C and 53.5 at ff -40 C with the
* machine at a load of about eight, against 488.0 and 839.2 with the detector side in the deck
* (signoff sim cp, build/signoff/new_cp_tt against base_cp_tt, new_cp_ffm40 against base_cp_ffm40).

.param vring=1.40
VDDA vdda 0 {vdd}
VREF vref 0 {vref}
VVR vring 0 {vring}

* ---- the pump with its filter: UP and DN forced by mup and mdn (0 or 1), its code from Vca0..Vca5
* (100100 = 36 at the operating point), PRE0 = PRE1 = 1 (no preset), WELL held by VWA ----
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
Vp0 p0a 0 {vdd}
Vp1 p1a 0 {vdd}
xa vdda 0 vring vref upa upba dna dnba ena p0a p1a ca0 ca1 ca2 ca3 ca4 ca5 wella c1a cp
RWA wella wellh 1m
VWA wellh 0 1.40
xlfa wella c1a vring loop_filter

* ---- the filter's resistor at this corner: 10 uA through a loop_filter's R ----
xlfr wr cr vring loop_filter
Ir 0 wr 10u
Vcr cr 0 1.30

.control
set num_threads=1
option method=trap
op
let r_ohm = (v(wr) - v(cr))/10e-6
let idd_pump = -i(vdda)*1e6
let vddv = v(vdda)
* values that later plots read are kept as variables
set s_r_ohm = $&r_ohm
set s_idd = $&idd_pump
set vddv = $&vddv
* DC over the well span VRING - 0.20 to VRING + 0.15 V for VRING = 1.40, 1.372 and 1.428 V, at icp = 36
* and 63, in 25 mV steps (15 points, the ends of the span and its middle VRING - 0.025 V, index 7, on the
* grid). 5 mV steps gave both rows within 0.03 % of these at tt 27 C, ss 125 C and ss -40 C. Each point
* in three states:
*   UP alone: the sink's current from WELL (iup), the source steered to the dummy;
*   DN alone: the source's current into WELL (idn), the sink steered to the dummy;
*   UP and DN together: the net current into WELL (inet = idn - iup), as in the reset overlap and in lock.
* mismatch at a point: max(|inet|, |iup - idn|) / mean(iup, idn) (row cp_mismatch);
* side deviation: |iup / iup(middle) - 1| and |idn / idn(middle) - 1| (row cp_side_dev).
* Both rows take the worst of the two codes.
* Under signoff's simulator settings (ngbehavior=hsa) many points of these sweeps fail their direct
* Newton solution and end in gmin stepping anyway: each goes there after 20 iterations (itl2) without
* the operating point's own direct attempt (noopiter), in place of 50 and 100 iterations first.
option noopiter
option itl2=20
* icp = 36: dc1 .. dc9
alter vvr dc=1.40
alter vmup dc=1
alter vmdn dc=0
dc vwa 1.2 1.55 0.025
alter vmup dc=0
alter vmdn dc=1
dc vwa 1.2 1.55 0.025
alter vmup dc=1
alter vmdn dc=1
dc vwa 1.2 1.55 0.025
alter vvr dc=1.372
alter vmup dc=1
alter vmdn dc=0
dc vwa 1.172 1.522 0.025
alter vmup dc=0
alter vmdn dc=1
dc vwa 1.172 1.522 0.025
alter vmup dc=1
alter vmdn dc=1
dc vwa 1.172 1.522 0.025
alter vvr dc=1.428
alter vmup dc=1
alter vmdn dc=0
dc vwa 1.228 1.578 0.025
alter vmup dc=0
alter vmdn dc=1
dc vwa 1.228 1.578 0.025
alter vmup dc=1
alter vmdn dc=1
dc vwa 1.228 1.578 0.025
* icp = 63: dc10 .. dc18
alter vca0 dc=$vddv
alter vca1 dc=$vddv
alter vca2 dc=$vddv
alter vca3 dc=$vddv
alter vca4 dc=$vddv
alter vca5 dc=$vddv
alter vvr dc=1.40
alter vmup dc=1
alter vmdn dc=0
dc vwa 1.2 1.55 0.025
alter vmup dc=0
alter vmdn dc=1
dc vwa 1.2 1.55 0.025
alter vmup dc=1
alter vmdn dc=1
dc vwa 1.2 1.55 0.025
alter vvr dc=1.372
alter vmup dc=1
alter vmdn dc=0
dc vwa 1.172 1.522 0.025
alter vmup dc=0
alter vmdn dc=1
dc vwa 1.172 1.522 0.025
alter vmup dc=1
alter vmdn dc=1
dc vwa 1.172 1.522 0.025
alter vvr dc=1.428
alter vmup dc=1
alter vmdn dc=0
dc vwa 1.228 1.578 0.025
alter vmup dc=0
alter vmdn dc=1
dc vwa 1.228 1.578 0.025
alter vmup dc=1
alter vmdn dc=1
dc vwa 1.228 1.578 0.025
option noopiter=0
option itl2=50
let mm_max = 0
let devu_max = 0
let devd_max = 0
let iup = -1e6*dc1.vwa#branch
let idn = 1e6*dc2.vwa#branch
let inet = 1e6*dc3.vwa#branch
let mean = 0.5*(iup + idn)
let m1 = abs(inet)/mean*100
let m2 = abs(iup - idn)/mean*100
let mmv = 0.5*(m1 + m2 + abs(m1 - m2))
let mm_1p40 = vecmax(mmv)
let devu_1p40 = vecmax(abs(iup/iup[7] - 1))*100
let devd_1p40 = vecmax(abs(idn/idn[7] - 1))*100
if mm_1p40 > mm_max
  let mm_max = mm_1p40
end
if devu_1p40 > devu_max
  let devu_max = devu_1p40
end
if devd_1p40 > devd_max
  let devd_max = devd_1p40
end
echo "mismatch_vring1p40_pct = $&mm_1p40"
echo "iup_dev_vring1p40_pct = $&devu_1p40"
echo "idn_dev_vring1p40_pct = $&devd_1p40"
* spot values at VRING = 1.40 V: indices 0, 7, 11, 14 = 1.20, 1.375, 1.475, 1.55 V
let iup_1p20 = iup[0]
let idn_1p20 = idn[0]
let inet_1p20 = inet[0]
let iup_1p375 = iup[7]
let idn_1p375 = idn[7]
let inet_1p375 = inet[7]
let iup_1p475 = iup[11]
let idn_1p475 = idn[11]
let inet_1p475 = inet[11]
let iup_1p55 = iup[14]
let idn_1p55 = idn[14]
let inet_1p55 = inet[14]
echo "iup_1p20_ua = $&iup_1p20"
echo "idn_1p20_ua = $&idn_1p20"
echo "inet_1p20_ua = $&inet_1p20"
echo "iup_1p375_ua = $&iup_1p375"
echo "idn_1p375_ua = $&idn_1p375"
echo "inet_1p375_ua = $&inet_1p375"
echo "iup_1p475_ua = $&iup_1p475"
echo "idn_1p475_ua = $&idn_1p475"
echo "inet_1p475_ua = $&inet_1p475"
echo "iup_1p55_ua = $&iup_1p55"
echo "idn_1p55_ua = $&idn_1p55"
echo "inet_1p55_ua = $&inet_1p55"
let icp_ua = 0.5*(iup[7] + idn[7])
let iup = -1e6*dc4.vwa#branch
let idn = 1e6*dc5.vwa#branch
let inet = 1e6*dc6.vwa#branch
let mean = 0.5*(iup + idn)
let m1 = abs(inet)/mean*100
let m2 = abs(iup - idn)/mean*100
let mmv = 0.5*(m1 + m2 + abs(m1 - m2))
let mm_1p372 = vecmax(mmv)
let devu_1p372 = vecmax(abs(iup/iup[7] - 1))*100
let devd_1p372 = vecmax(abs(idn/idn[7] - 1))*100
if mm_1p372 > mm_max
  let mm_max = mm_1p372
end
if devu_1p372 > devu_max
  let devu_max = devu_1p372
end
if devd_1p372 > devd_max
  let devd_max = devd_1p372
end
echo "mismatch_vring1p372_pct = $&mm_1p372"
echo "iup_dev_vring1p372_pct = $&devu_1p372"
echo "idn_dev_vring1p372_pct = $&devd_1p372"
let iup = -1e6*dc7.vwa#branch
let idn = 1e6*dc8.vwa#branch
let inet = 1e6*dc9.vwa#branch
let mean = 0.5*(iup + idn)
let m1 = abs(inet)/mean*100
let m2 = abs(iup - idn)/mean*100
let mmv = 0.5*(m1 + m2 + abs(m1 - m2))
let mm_1p428 = vecmax(mmv)
let devu_1p428 = vecmax(abs(iup/iup[7] - 1))*100
let devd_1p428 = vecmax(abs(idn/idn[7] - 1))*100
if mm_1p428 > mm_max
  let mm_max = mm_1p428
end
if devu_1p428 > devu_max
  let devu_max = devu_1p428
end
if devd_1p428 > devd_max
  let devd_max = devd_1p428
end
echo "mismatch_vring1p428_pct = $&mm_1p428"
echo "iup_dev_vring1p428_pct = $&devu_1p428"
echo "idn_dev_vring1p428_pct = $&devd_1p428"
let mm_max_c63 = 0
let devu_max_c63 = 0
let devd_max_c63 = 0
let iup = -1e6*dc10.vwa#branch
let idn = 1e6*dc11.vwa#branch
let inet = 1e6*dc12.vwa#branch
let mean = 0.5*(iup + idn)
let m1 = abs(inet)/mean*100
let m2 = abs(iup - idn)/mean*100
let mmv = 0.5*(m1 + m2 + abs(m1 - m2))
let mm_1p40_c63 = vecmax(mmv)
let devu_1p40_c63 = vecmax(abs(iup/iup[7] - 1))*100
let devd_1p40_c63 = vecmax(abs(idn/idn[7] - 1))*100
if mm_1p40_c63 > mm_max_c63
  let mm_max_c63 = mm_1p40_c63
end
if devu_1p40_c63 > devu_max_c63
  let devu_max_c63 = devu_1p40_c63
end
if devd_1p40_c63 > devd_max_c63
  let devd_max_c63 = devd_1p40_c63
end
echo "mismatch_vring1p40_c63_pct = $&mm_1p40_c63"
echo "iup_dev_vring1p40_c63_pct = $&devu_1p40_c63"
echo "idn_dev_vring1p40_c63_pct = $&devd_1p40_c63"
* spot values at VRING = 1.40 V: indices 0, 7, 11, 14 = 1.20, 1.375, 1.475, 1.55 V
let iup_1p20_c63 = iup[0]
let idn_1p20_c63 = idn[0]
let inet_1p20_c63 = inet[0]
let iup_1p375_c63 = iup[7]
let idn_1p375_c63 = idn[7]
let inet_1p375_c63 = inet[7]
let iup_1p475_c63 = iup[11]
let idn_1p475_c63 = idn[11]
let inet_1p475_c63 = inet[11]
let iup_1p55_c63 = iup[14]
let idn_1p55_c63 = idn[14]
let inet_1p55_c63 = inet[14]
echo "iup_1p20_c63_ua = $&iup_1p20_c63"
echo "idn_1p20_c63_ua = $&idn_1p20_c63"
echo "inet_1p20_c63_ua = $&inet_1p20_c63"
echo "iup_1p375_c63_ua = $&iup_1p375_c63"
echo "idn_1p375_c63_ua = $&idn_1p375_c63"
echo "inet_1p375_c63_ua = $&inet_1p375_c63"
echo "iup_1p475_c63_ua = $&iup_1p475_c63"
echo "idn_1p475_c63_ua = $&idn_1p475_c63"
echo "inet_1p475_c63_ua = $&inet_1p475_c63"
echo "iup_1p55_c63_ua = $&iup_1p55_c63"
echo "idn_1p55_c63_ua = $&idn_1p55_c63"
echo "inet_1p55_c63_ua = $&inet_1p55_c63"
let icp_c63_ua = 0.5*(iup[7] + idn[7])
let iup = -1e6*dc13.vwa#branch
let idn = 1e6*dc14.vwa#branch
let inet = 1e6*dc15.vwa#branch
let mean = 0.5*(iup + idn)
let m1 = abs(inet)/mean*100
let m2 = abs(iup - idn)/mean*100
let mmv = 0.5*(m1 + m2 + abs(m1 - m2))
let mm_1p372_c63 = vecmax(mmv)
let devu_1p372_c63 = vecmax(abs(iup/iup[7] - 1))*100
let devd_1p372_c63 = vecmax(abs(idn/idn[7] - 1))*100
if mm_1p372_c63 > mm_max_c63
  let mm_max_c63 = mm_1p372_c63
end
if devu_1p372_c63 > devu_max_c63
  let devu_max_c63 = devu_1p372_c63
end
if devd_1p372_c63 > devd_max_c63
  let devd_max_c63 = devd_1p372_c63
end
echo "mismatch_vring1p372_c63_pct = $&mm_1p372_c63"
echo "iup_dev_vring1p372_c63_pct = $&devu_1p372_c63"
echo "idn_dev_vring1p372_c63_pct = $&devd_1p372_c63"
let iup = -1e6*dc16.vwa#branch
let idn = 1e6*dc17.vwa#branch
let inet = 1e6*dc18.vwa#branch
let mean = 0.5*(iup + idn)
let m1 = abs(inet)/mean*100
let m2 = abs(iup - idn)/mean*100
let mmv = 0.5*(m1 + m2 + abs(m1 - m2))
let mm_1p428_c63 = vecmax(mmv)
let devu_1p428_c63 = vecmax(abs(iup/iup[7] - 1))*100
let devd_1p428_c63 = vecmax(abs(idn/idn[7] - 1))*100
if mm_1p428_c63 > mm_max_c63
  let mm_max_c63 = mm_1p428_c63
end
if devu_1p428_c63 > devu_max_c63
  let devu_max_c63 = devu_1p428_c63
end
if devd_1p428_c63 > devd_max_c63
  let devd_max_c63 = devd_1p428_c63
end
echo "mismatch_vring1p428_c63_pct = $&mm_1p428_c63"
echo "iup_dev_vring1p428_c63_pct = $&devu_1p428_c63"
echo "idn_dev_vring1p428_c63_pct = $&devd_1p428_c63"
echo "mismatch_c36_max_pct = $&mm_max"
echo "mismatch_c63_max_pct = $&mm_max_c63"
echo "iup_dev_c36_max_pct = $&devu_max"
echo "idn_dev_c36_max_pct = $&devd_max"
echo "iup_dev_c63_max_pct = $&devu_max_c63"
echo "idn_dev_c63_max_pct = $&devd_max_c63"
if mm_max_c63 > mm_max
  let mm_max = mm_max_c63
end
if devu_max_c63 > devu_max
  let devu_max = devu_max_c63
end
if devd_max_c63 > devd_max
  let devd_max = devd_max_c63
end
let dev_max = devu_max
if devd_max > dev_max
  let dev_max = devd_max
end
echo "mismatch_max_pct = $&mm_max"
echo "iup_dev_max_pct = $&devu_max"
echo "idn_dev_max_pct = $&devd_max"
echo "side_dev_max_pct = $&dev_max"
* Icp*R: Icp the mean of the two sides alone at the span's middle (VRING = 1.40 V), R of the filter's
* own resistor in this run (DR5); at icp = 36 and at the largest code, 63
let r_ohm = $s_r_ohm
let icp_r_v = icp_ua*1e-6*r_ohm
let icp_r_c63_v = icp_c63_ua*1e-6*r_ohm
let icp_r_unit_mv = icp_r_c63_v/63*1e3
echo "icp_ua = $&icp_ua"
echo "r_filter_ohm = $&r_ohm"
echo "icp_r_v = $&icp_r_v"
echo "icp_r_c63_v = $&icp_r_c63_v"
echo "icp_r_unit_mv = $&icp_r_unit_mv"
set s_icp36 = $&icp_ua
set s_icp63 = $&icp_c63_ua
* Icp at codes 1 and 32 (63 from its sweep), each the mean of the two sides alone, WELL at VRING - 0.025 V
alter vvr dc=1.40
alter vwa dc=1.375
alter vca1 dc=0
alter vca2 dc=0
alter vca3 dc=0
alter vca4 dc=0
alter vca5 dc=0
alter vmup dc=1
alter vmdn dc=0
op
let iup_c1 = -1e6*vwa#branch
set s_iup_c1 = $&iup_c1
alter vmup dc=0
alter vmdn dc=1
op
let idn_c1 = 1e6*vwa#branch
set s_idn_c1 = $&idn_c1
alter vca0 dc=0
alter vca5 dc=$vddv
op
let idn_c32 = 1e6*vwa#branch
set s_idn_c32 = $&idn_c32
alter vmup dc=1
alter vmdn dc=0
op
let iup_c32 = -1e6*vwa#branch
set s_iup_c32 = $&iup_c32
let icp_c1_ua = 0.5*($s_iup_c1 + $s_idn_c1)
let icp_c32_ua = 0.5*($s_iup_c32 + $s_idn_c32)
let icp_c63_ua = $s_icp63
let step_c32_pct = (icp_c32_ua/(32*icp_c1_ua) - 1)*100
let step_c63_pct = (icp_c63_ua/(63*icp_c1_ua) - 1)*100
echo "icp_c1_ua = $&icp_c1_ua"
echo "icp_c32_ua = $&icp_c32_ua"
echo "icp_c63_ua = $&icp_c63_ua"
echo "icp_c32_vs_32units_pct = $&step_c32_pct"
echo "icp_c63_vs_63units_pct = $&step_c63_pct"
* supply current of the pump at icp = 36, steering to the dummy (UP = DN = 0), WELL at 1.40 V (first op)
let idd_pump = $s_idd
echo "idd_pump_ua = $&idd_pump"
shell python3 $SPICE_USERINIT_DIR/../../../../benches/lib/cpu_s.py
.endc
.end
