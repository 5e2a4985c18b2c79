ldo bench: VRING over load, quiescent current, start-up from EN, loop gain, dropout
* The regulator alone, as the loop sees it: VDD from {vdd}, VREF from {vref}, IREF from {iref},
* and 265 pF on VRING, the loop filter's capacitors returned to the rail (architecture, section 3).
* Figures, one `name = number` line each:
*   vring_<I>ma_v       VRING at each load current, 0.2 mA to 6 mA (current sink, EN high)
*   vring_err_max_pct   worst |VRING - 1.40| / 1.40 over those loads
*   iq_ua               VDD current less the load at 0.2 mA; it includes the 10 uA of IREF,
*                       which the bench draws from VDD
*   settle_us           EN rising to VRING within 1 % of its final value and staying there,
*                       resistive load (the ring's current grows with its rail), worst of
*                       0.2 mA and 6 mA
*   pm_*_deg, ugf_*_mhz phase margin and crossover of the regulation loop at 0.2 mA and 6 mA,
*                       with 265 pF, 250 pF and 600 pF on VRING; pm_min_deg the worst
*   headroom_v          VDD - VRING at 6 mA and the corner's VDD
*   dropout_v           VDD - VRING at 6 mA where VDD, swept down, has pulled VRING 2 % below
*                       its value at the corner's VDD: the least headroom the regulator needs
*   vring_off_v, ivdd_off_ua, nbias_copy_off_ua   EN = 0, no load: VRING, VDD current (IREF's
*                       10 uA included) and the NBIAS mirror's current, which must stay on
*   nbias_copy_ua       the same mirror with EN = 1
*
* Loop gain: VREF carries the AC stimulus and the loop gain is T = v(FB) / (v(VREF) - v(FB)),
* FB being the divider's tap inside the cell. It assumes the OTA answers its two inputs alike
* (common-mode rejection); against an exact break in series with the OTA's FB gate it agreed
* within 0.1 degree at tt, ss and ff, both loads, 250 and 600 pF.

.param iload=0.2m rload=1e12 cring=265p
vdd vdd 0 {vdd}
vref vref 0 {vref} ac 1
iref vdd iref {iref}
* EN follows VDD (1.8 V logic); enc switches it: 1 for op, ac and dc, a step at 0.2 us in tran
venc enc 0 dc 1 pulse(0 1 0.2u 1n 1n 1 2)
ben en 0 v = v(vdd) * v(enc)

xdut vdd 0 vref iref en vring nbias ldo

* the loop filter's capacitors as they sit on the rail (265 pF; 250 pF and 600 pF in the
* loop-gain cases)
cfilt vring 0 {cring}
* load: a current sink for regulation and loop gain, a resistor for start-up
il vring 0 dc {iload}
rl vring 0 {rload}
* replica bias stand-in on NBIAS: one W=2 L=2 mirror device, its drain on a supply of its own so
* that its 10 uA stays out of the regulator's quiescent current
vrep nrep 0 {vdd}
xmr nrep nbias 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1

.control
set num_threads=1
* values carried from one analysis to the next are kept as shell variables
* ---- VRING over load, quiescent current ----
set errmax = 0
foreach k 1 2 3 4 5 6
  if $k = 1
    set il = 0.2m
    set nm = vring_0p2ma_v
  end
  if $k = 2
    set il = 0.5m
    set nm = vring_0p5ma_v
  end
  if $k = 3
    set il = 1m
    set nm = vring_1ma_v
  end
  if $k = 4
    set il = 2m
    set nm = vring_2ma_v
  end
  if $k = 5
    set il = 4m
    set nm = vring_4ma_v
  end
  if $k = 6
    set il = 6m
    set nm = vring_6ma_v
  end
  alterparam iload = $il
  reset
  op
  let vr = v(vring)
  echo "$nm = $&vr"
  let err = abs(vr - 1.4) / 1.4 * 100
  if err > $errmax
    set errmax = $&err
  end
  if $k = 1
    let iq = (-i(vdd) - 0.2m) * 1e6
    echo "iq_ua = $&iq"
    let irep = -i(vrep) * 1e6
    echo "nbias_copy_ua = $&irep"
  end
  if $k = 6
    let hr = v(vdd) - vr
    echo "headroom_v = $&hr"
  end
  destroy all
end
echo "vring_err_max_pct = $errmax"

* ---- loop gain at the lightest and heaviest loads, 265 / 250 / 600 pF ----
set pmmin = 999
foreach k 1 2 3 4 5 6
  if $k = 1
    set il = 0.2m
    set cr = 265p
    set pmn = pm_0p2ma_deg
    set ugn = ugf_0p2ma_mhz
  end
  if $k = 2
    set il = 6m
    set cr = 265p
    set pmn = pm_6ma_deg
    set ugn = ugf_6ma_mhz
  end
  if $k = 3
    set il = 0.2m
    set cr = 250p
    set pmn = pm_0p2ma_250p_deg
    set ugn = ugf_0p2ma_250p_mhz
  end
  if $k = 4
    set il = 6m
    set cr = 250p
    set pmn = pm_6ma_250p_deg
    set ugn = ugf_6ma_250p_mhz
  end
  if $k = 5
    set il = 0.2m
    set cr = 600p
    set pmn = pm_0p2ma_600p_deg
    set ugn = ugf_0p2ma_600p_mhz
  end
  if $k = 6
    set il = 6m
    set cr = 600p
    set pmn = pm_6ma_600p_deg
    set ugn = ugf_6ma_600p_mhz
  end
  alterparam iload = $il
  alterparam cring = $cr
  reset
  ac dec 50 1k 1g
  let t = v(xdut.fb) / (v(vref) - v(xdut.fb))
  let tdb = db(t)
  let tph = 180 / pi * cph(t)
  let lg_cross_hz = -1
  meas ac lg_cross_hz when tdb = 0 fall = 1
  if lg_cross_hz > 0
    let lg_phase_deg = -999
    set fcs = $&lg_cross_hz
    meas ac lg_phase_deg find tph at = $fcs
    if lg_phase_deg > -998
      let pm = 180 + lg_phase_deg
      let fcm = lg_cross_hz / 1e6
      echo "$pmn = $&pm"
      echo "$ugn = $&fcm"
      if pm < $pmmin
        set pmmin = $&pm
      end
    else
      echo "ldo bench: no phase at the crossover, case $pmn"
      set pmmin = -999
    end
  else
    echo "ldo bench: no loop-gain crossover, case $pmn"
    set pmmin = -999
  end
  destroy all
end
if $pmmin > -999
  echo "pm_min_deg = $pmmin"
end

* ---- start-up from EN, resistive loads of 0.2 mA and 6 mA at 1.40 V ----
alterparam cring = 265p
alterparam iload = 0
set stmax = 0
set stok = 1
foreach k 1 2
  if $k = 1
    set rl = 7k
    set nm = vring_final_0p2ma_v
  end
  if $k = 2
    set rl = 233.3
    set nm = vring_final_6ma_v
  end
  alterparam rload = $rl
  reset
  tran 2n 4.2u 0 2n
  let vr = v(vring)
  let tt = time
  let n = length(tt)
  let vf = vr[n - 1]
  let tlast = 0
  let j = 0
  while j < n
    if abs(vr[j] - vf) > 0.01 * vf
      let tlast = tt[j]
    end
    let j = j + 1
  end
  echo "$nm = $&vf"
  * the last 0.5 us must lie in the band, or the run can't tell its final value
  if tlast > 3.7u
    echo "ldo bench: VRING not settled by 3.7 us, load $rl ohm"
    set stok = 0
  end
  let st = (tlast - 0.2u) * 1e6
  if st > $stmax
    set stmax = $&st
  end
  destroy all
end
if $stok = 1
  echo "settle_us = $stmax"
end

* ---- off: EN = 0, VRING to 0, the IREF diode still biasing NBIAS ----
alterparam rload = 1e12
alterparam iload = 0
reset
alter venc dc = 0
op
let voff = v(vring)
let ioff = -i(vdd) * 1e6
let irepoff = -i(vrep) * 1e6
echo "vring_off_v = $&voff"
echo "ivdd_off_ua = $&ioff"
echo "nbias_copy_off_ua = $&irepoff"
destroy all
alter venc dc = 1

* ---- dropout: VDD swept down at 6 mA ----
alterparam rload = 1e12
alterparam iload = 6m
reset
op
let vlim = 0.98 * v(vring)
set vlim = $&vlim
destroy all
dc vdd 1.9 1.2 -0.002
let dropout_vdd_v = -1
meas dc dropout_vdd_v find v(vdd) when v(vring) = $vlim fall = 1
if dropout_vdd_v > 0
  let dout = dropout_vdd_v - $vlim
  echo "dropout_v = $&dout"
else
  echo "ldo bench: VRING never fell 2 % in the VDD sweep"
end
shell python3 $SPICE_USERINIT_DIR/../../../../benches/lib/cpu_s.py
.endc
.end
