vbp step bench: the ring's frequency 0.3 us and 20 us after B5 turns on, against a quarter band step
* Ring and replica bias with its swing loop on an ideal VRING = 1.40 V, the well at the middle preset
* (VRING - 0.06 V). Three runs:
*   A  band 0, B5 turns on at 10 ns (band 32); the frequency 0.3 us later, the mean of seven periods
*      from 302 ns
*   B  the slow nodes of the replica bias (VBP's filter VBPH, VSET's filter VSF) carried on from A's
*      end to 20 us after B5, with the ring stopped (a1 shorted to a1n): nothing but their own RC
*      acts on them once VBP has settled
*   C  band 32 from the start, VBPH and VSF from B's end and the swing loop's state from A's end; the
*      frequency 20 us after B5 (seven periods from 34 ns), then B0 on at 50 ns for the band step
*      (band 33, seven periods from 70 ns)
* Figures:
*   vbpstep_f300_mhz, vbpstep_f20u_mhz   band 32, 0.3 us and 20 us after B5 turns on
*   vbpstep_band_step_pct                f(band 33) / f(band 32) - 1
*   vbpstep_shift_qstep                  |f300 - f20u| in quarter band steps (at most 1)
*   vbpstep_vbp_glitch_mv                VBP's largest excursion from its DC level in the 30 ns after B5
*   vbpstep_vbph_300_mv, _20u_mv         VBPH against its value before B5, 0.3 us and 20 us after
.param vring=1.40 vic=1.15 sic=0.6 nic=1.1 b5i=0 tb0=1 rstop=1e12 vbph0=0.5 vsf0=0.9
VDD VDD 0 {vdd}
VR VRING 0 {vring}
VW WELL 0 {vring-0.06}
IREF VDD NB {iref}
XNB NB NB 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1
VEN EN 0 {vdd}
VB0 B0 0 PWL(0 0 {tb0} 0 {tb0+0.2n} {vdd})
VB1 B1 0 0
VB2 B2 0 0
VB3 B3 0 0
VB4 B4 0 0
VB5 B5 0 PWL(0 {b5i*vdd} 10n {b5i*vdd} 10.2n {vdd})
XREP VDD 0 VRING WELL NB EN OUTP OUTN VBN VBP replica_bias
XRING VDD 0 VRING WELL VBN VBP B0 B1 B2 B3 B4 B5 OUTP OUTN ring
* the buffer's estimated input load with its wiring, 15 fF a side, as in spice/vco.spice
CBUFP OUTP 0 15f
CBUFN OUTN 0 15f
* stops the ring in run B
RSTOP xring.a1 xring.a1n {rstop}
.options klu
.ic v(xring.a1)=1.3 v(xring.a1n)=0.7 v(xrep.vint)={vic} v(xrep.vintc)={vic} v(xrep.smax)={sic} v(xrep.smin)={nic} v(xrep.vbph)={vbph0} v(xrep.vsf)={vsf0}
.control
set num_threads=1
option noinit

* the slow nodes' and the replica detectors' DC levels
op
let v0 = v(xrep.vbph)
let f0 = v(xrep.vsf)
let sv = v(xrep.rmax) + 0.02
let nv = v(xrep.rmin) - 0.02
let vbpref = v(xrep.vbph)
set vbpref = "$&vbpref"
let vbpop = v(vbp)
set vbpop = "$&vbpop"
alterparam vbph0 = $&v0
alterparam vsf0 = $&f0
alterparam sic = $&sv
alterparam nic = $&nv
reset

* run A: 40 ps steps, about 33 a cycle at band 32 (runs A and C alike, so that the frequencies compare)
save v(outp) v(outn) v(vbp) v(xrep.vbph) v(xrep.vsf) v(xrep.vint) v(xrep.smax) v(xrep.smin)
tran 40p 320n 0 40p
let vd = v(outp) - v(outn)
meas tran vbpx max v(vbp) from=10n to=40n
meas tran vbpn min v(vbp) from=10n to=40n
let gl = max(abs(vbpx - $vbpop), abs(vbpn - $vbpop))*1e3
let ta = -1
let tb = -1
meas tran ta when vd=0 rise=1 td=302n
meas tran tb when vd=0 rise=8 td=302n
let f300 = 7/(tb - ta)
let n = length(time) - 1
let vha = v(xrep.vbph)[n]
let vfa = v(xrep.vsf)[n]
let via = v(xrep.vint)[n]
let sma = v(xrep.smax)[n]
let sna = v(xrep.smin)[n]
let dh300 = (vha - $vbpref)*1e3
let tbend = 20e-6 - (time[n] - 10e-9)
set f300 = "$&f300"
set gl = "$&gl"
set dh300 = "$&dh300"
set vha = "$&vha"
set vfa = "$&vfa"
set via = "$&via"
set sma = "$&sma"
set sna = "$&sna"
set tbend = "$&tbend"
destroy all

* run B: the slow nodes to 20 us after B5, the ring stopped
alterparam rstop = 1
alterparam b5i = 1
alterparam vbph0 = $vha
alterparam vsf0 = $vfa
reset
save v(xrep.vbph) v(xrep.vsf)
tran 20n $tbend 0 100n
let n = length(time) - 1
let vhb = v(xrep.vbph)[n]
let vfb = v(xrep.vsf)[n]
let dh20u = (vhb - $vbpref)*1e3
set vhb = "$&vhb"
set vfb = "$&vfb"
set dh20u = "$&dh20u"
destroy all

* run C: band 32 settled on those nodes, then band 33
alterparam rstop = 1e12
alterparam tb0 = 50e-9
alterparam vbph0 = $vhb
alterparam vsf0 = $vfb
alterparam vic = $via
alterparam sic = $sma
alterparam nic = $sna
reset
save v(outp) v(outn)
tran 40p 86n 0 40p
let vd = v(outp) - v(outn)
let tc = -1
let td = -1
let te = -1
let tf = -1
meas tran tc when vd=0 rise=1 td=34n
meas tran td when vd=0 rise=8 td=34n
meas tran te when vd=0 rise=1 td=70n
meas tran tf when vd=0 rise=8 td=70n
let f20u = 7/(td - tc)
let f33 = 7/(tf - te)
let st = (f33/f20u - 1)*100
let qs = abs($f300 - f20u)/(abs(f33 - f20u)/4)
let f3m = $f300/1e6
let f2m = f20u/1e6
echo "vbpstep_f300_mhz = $&f3m"
echo "vbpstep_f20u_mhz = $&f2m"
echo "vbpstep_band_step_pct = $&st"
echo "vbpstep_shift_qstep = $&qs"
echo "vbpstep_vbp_glitch_mv = $gl"
echo "vbpstep_vbph_300_mv = $dh300"
echo "vbpstep_vbph_20u_mv = $dh20u"
shell python3 $SPICE_USERINIT_DIR/../../../../benches/lib/cpu_s.py
.endc
.end
