swing step bench: the swing loop's settling after a 20 mV well step and after a band change
* Ring and replica bias with its swing loop on an ideal VRING = 1.40 V, band 32, the well at the
* middle preset (VRING - 0.06 V). The well steps up 20 mV at 80 ns; at 140 ns B2 turns on (band 36).
* Each cycle (between rising crossings of OUTP - OUTN) gives the swing as the RMS of OUTP - OUTN (its
* square integrated, which is near zero at the cycle's ends) and the frequency.
*
* Figures, per event (well, band) and their worst over both:
*   swstep_EVENT_overshoot_pct  the swing's largest excursion past its settled value, on the side away
*                               from its first deviation, against that first deviation
*   swstep_EVENT_ringing_pct    the next excursion back on the first deviation's side, against it
*   swstep_EVENT_pole_mhz       the frequency's settled response as a pole: 1/(2 pi tau), tau the time
*                               from its largest distance from the settled value (first 10 ns) until
*                               that distance falls to 1/e
*   swstep_overshoot_pct, swstep_ringing_pct (largest), swstep_pole_mhz (smallest)
.param vring=1.40 vic=1.15 sic=0.6 nic=1.1
VDD VDD 0 {vdd}
VR VRING 0 {vring}
VW WELL 0 PWL(0 {vring-0.06} 80n {vring-0.06} 80.2n {vring-0.04})
IREF VDD NB {iref}
XNB NB NB 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1
VEN EN 0 {vdd}
VB0 B0 0 0
VB1 B1 0 0
VB2 B2 0 PWL(0 0 140n 0 140.2n {vdd})
VB3 B3 0 0
VB4 B4 0 0
VB5 B5 0 {vdd}
XREP VDD 0 VRING WELL NB EN OUTP OUTN VBN VBP replica_bias
XRING VDD 0 VRING WELL VBN VBP B0 B1 B2 B3 B4 B5 OUTP OUTN ring
* the buffer's estimated input load with its wiring, 15 fF a side, as in spice/vco.spice
CBUFP OUTP 0 15f
CBUFN OUTN 0 15f
.options klu
* kick; the swing loop's holds start near the replica detectors' levels (from the op below)
.ic v(xring.a1)=1.3 v(xring.a1n)=0.7 v(xrep.vint)={vic} v(xrep.vintc)={vic} v(xrep.smax)={sic} v(xrep.smin)={nic}
.control
set num_threads=1
option noinit

* warm start
op
let sv = v(xrep.rmax) + 0.02
let nv = v(xrep.rmin) - 0.02
alterparam sic = $&sv
alterparam nic = $&nv
reset

* 25 ps steps: 50 a cycle at 800 MHz
save v(outp) v(outn)
tran 25p 210n 0 25p
let vd = v(outp) - v(outn)
let vd2 = vd*vd

* cycle boundaries from 60 ns
let nmax = 250
let tcv = vector(nmax)
let n = 0
let tq = 60e-9
let tlast = 208e-9
while n < nmax
  let tx = -1
  meas tran tx when vd=0 rise=1 td=$&tq
  if tx < tq
    break
  end
  let tcv[n] = tx
  let n = n + 1
  let tq = tx + 0.2e-9
  if tq > tlast
    break
  end
end

* one value a cycle
let nc = n - 1
let tm = vector(nc)
let sw = vector(nc)
let fr = vector(nc)
let k = 0
while k < nc
  let ta = tcv[k]
  let tb = tcv[k+1]
  meas tran a2 integ vd2 from=$&ta to=$&tb
  let tm[k] = 0.5*(ta + tb)
  let sw[k] = sqrt(a2/(tb - ta))
  let fr[k] = 1/(tb - ta)
  let k = k + 1
end

* the two events: well step at 80 ns (settled value read 123..138 ns), band change at 140 ns
* (settled value read over the last 15 ns but 2)
set ovmax = 0
set rgmax = 0
set plmin = 1e6
foreach ei 0 1
  if $ei = 0
    set ev = well
    let te = 80e-9
    let tw = 140e-9
  else
    set ev = band
    let te = 140e-9
    let tw = tcv[nc]
  end
  let s0 = 0
  let np0 = 0
  let sf = 0
  let ff = 0
  let nf = 0
  let k = 0
  while k < nc
    if tm[k] > te - 15e-9 & tm[k] < te
      let s0 = s0 + sw[k]
      let np0 = np0 + 1
    end
    if tm[k] > tw - 17e-9 & tm[k] < tw - 2e-9
      let sf = sf + sw[k]
      let ff = ff + fr[k]
      let nf = nf + 1
    end
    let k = k + 1
  end
  let s0 = s0/np0
  let sf = sf/nf
  let ff = ff/nf

* first cycle after the event, and the first deviation (largest in the first 10 ns)
  let k0 = -1
  let k = 0
  while k < nc
    if k0 < 0 & tcv[k] >= te
      let k0 = k
    end
    let k = k + 1
  end
  let d1 = 0
  let k1 = k0
  let k = k0
  while k < nc
    if tm[k] < te + 10e-9
      let dv = sw[k] - sf
      if abs(dv) > abs(d1)
        let d1 = dv
        let k1 = k
      end
    end
    let k = k + 1
  end
  let sg = d1/abs(d1)

* overshoot: the largest excursion on the other side after the first deviation; ringing: the
* largest one back on the first side after that
  let d2 = 0
  let k2 = k1
  let k = k1
  while k < nc
    if tm[k] < tw - 2e-9
      let dv = -(sw[k] - sf)*sg
      if dv > d2
        let d2 = dv
        let k2 = k
      end
    end
    let k = k + 1
  end
  let d3 = 0
  let k = k2
  while k < nc
    if tm[k] < tw - 2e-9
      let dv = (sw[k] - sf)*sg
      if dv > d3
        let d3 = dv
      end
    end
    let k = k + 1
  end
  let ov = d2/abs(d1)*100
  let rg = d3/abs(d1)*100

* the frequency's settled response: from its largest distance in the first 10 ns to 1/e of it
  let fd0 = 0
  let kf = k0
  let k = k0
  while k < nc
    if tm[k] < te + 10e-9 & abs(fr[k] - ff) > fd0
      let fd0 = abs(fr[k] - ff)
      let kf = k
    end
    let k = k + 1
  end
  let tau = -1
  let k = kf + 1
  while k < nc
    if tau < 0 & abs(fr[k] - ff) < fd0/exp(1)
      let fa = abs(fr[k-1] - ff)
      let fb = abs(fr[k] - ff)
      let tx = tm[k-1] + (tm[k] - tm[k-1])*(fa - fd0/exp(1))/(fa - fb)
      let tau = tx - tm[kf]
    end
    let k = k + 1
  end
  let pl = 1/(2*pi*tau)/1e6
  let ds = d1*1e3
  let ffm = ff/1e6
  echo "swstep_{$ev}_swing_v = $&sf"
  echo "swstep_{$ev}_first_mv = $&ds"
  echo "swstep_{$ev}_f_mhz = $&ffm"
  echo "swstep_{$ev}_overshoot_pct = $&ov"
  echo "swstep_{$ev}_ringing_pct = $&rg"
  if tau > 0
    echo "swstep_{$ev}_pole_mhz = $&pl"
    if pl < $plmin
      set plmin = "$&pl"
    end
  else
    echo "note: the $ev event's frequency did not settle to 1/e of its first distance"
    set plmin = 0
  end
  if ov > $ovmax
    set ovmax = "$&ov"
  end
  if rg > $rgmax
    set rgmax = "$&rg"
  end
end
echo "swstep_overshoot_pct = $ovmax"
echo "swstep_ringing_pct = $rgmax"
echo "swstep_pole_mhz = $plmin"
shell python3 $SPICE_USERINIT_DIR/../../../../benches/lib/cpu_s.py
.endc
.end
