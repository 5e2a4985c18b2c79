* ring bench: ring + replica_bias on an ideal VRING = 1.40 V; every band at five well points
* (VRING-0.20 .. VRING+0.15 V): frequency, swing, current; kappa per band from a +-10 mV well step;
* VSW, |Vtp|, load overdrive, pair saturation margin, well capacitance and leakage.
.include $ROOT/spice/ring.spice
.param vring=1.40 well=1.40 bb=16
.param b0v={vdd*(floor(bb/1)-2*floor(bb/2))} b1v={vdd*(floor(bb/2)-2*floor(bb/4))}
.param b2v={vdd*(floor(bb/4)-2*floor(bb/8))} b3v={vdd*(floor(bb/8)-2*floor(bb/16))}
.param b4v={vdd*(floor(bb/16)-2*floor(bb/32))}
VDD VDD 0 {vdd}
VR VRING 0 {vring}
VW WELL 0 {well} ac 1
* bench bias: the 10 uA reference diode that the regulator cell makes in the product
IREF VDD NB {iref}
XNB NB NB 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1
VEN EN 0 {vdd}
VB0 B0 0 {b0v}
VB1 B1 0 {b1v}
VB2 B2 0 {b2v}
VB3 B3 0 {b3v}
VB4 B4 0 {b4v}
XREP VDD 0 VRING WELL NB EN VBN VBP replica_bias
XRING VDD 0 VRING WELL VBN VBP B0 B1 B2 B3 B4 OUTP OUTN ring
* kick: start the ring away from its balanced point
.ic v(xring.a1)=1.3 v(xring.a1n)=0.7
.control
set num_threads=1
option noinit
* Persistent figures live in shell variables: each analysis makes a new plot, and vectors made
* with let stay in the plot where they were made.
* ---- static figures at the well's top and bottom, top band ----
alterparam well = 1.55
alterparam bb = 31
reset
op
let vsw = 1.40 - v(vbp)
let vtp = abs(@m.xrep.xmrd.msky130_fd_pr__pfet_01v8_lvt[vth])
let ovt = vsw - vtp
let iwt = -i(vw)*1e6
echo "vsw_v = $&vsw"
echo "vtp_v = $&vtp"
echo "load_ov_top_v = $&ovt"
echo "iwell_top_ua = $&iwt"
alterparam well = 1.20
reset
op
let iwb = -i(vw)*1e6
echo "iwell_bot_ua = $&iwb"
* ---- well capacitance at the ring's balanced operating point: Im(I)/(2 pi f) at 1 MHz ----
foreach pt 0 1 2
  let wv = 1.20 + 0.175*$pt
  alterparam well = $&wv
  reset
  ac lin 1 1e6 1e6
  let cw = abs(imag(i(vw)))/(2*pi*1e6)*1e12
  if $pt = 0
    echo "well_cap_pf_lo = $&cw"
  end
  if $pt = 1
    echo "well_cap_pf_mid = $&cw"
  end
  if $pt = 2
    echo "well_cap_pf_hi = $&cw"
  end
  destroy all
end
* ---- transients: every band at five well points (VRING-0.20, -0.11, -0.035, -0.015, +0.15 V);
* kappa from the two points 10 mV either side of the span's middle (1.375 V) ----
set nbad = 0
set swerr = 0
set pmarg = 10
set irmax = 0
set ovmin = 1e9
set fmaxprev = -1
set flow = -1
set fhigh = -1
* Time step: 50 trap steps a cycle of the expected frequency. The guess for a band's first point
* (the lowest well, its fastest) is the previous band's first point scaled by the unit count; for
* the next points, the point before. A run whose frequency comes out more than 10% above the guess
* is run again at the measured frequency; one whose measure fails, again at three times the length.
set fw0 = 40e6
set nuprev = 6
foreach bnd 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam bb = $bnd
  set fmaxb = -1
  set fminb = 1e12
  set fk0 = -1
  set fk1 = -1
  let nu = 6 + $bnd
  let fg = $fw0*nu/$nuprev
  set fest = "$&fg"
  set nuprev = "$&nu"
  foreach j 0 1 2 3 4
    let wv = 1.20
    if $j = 1
      let wv = 1.29
    end
    if $j = 2
      let wv = 1.365
    end
    if $j = 3
      let wv = 1.385
    end
    if $j = 4
      let wv = 1.55
    end
    set wvs = "$&wv"
    set ok = 0
    set tlen = 1
    foreach tr 1 2 3
      if $ok = 0
        let tstp = 1/(50*$fest)
        let tstop = $tlen*12/(0.8*$fest)
        set tstps = "$&tstp"
        set tstops = "$&tstop"
        alterparam well = $wvs
        reset
        save v(outp) v(outn) i(vr) v(vbp) v(xring.a2n) v(xring.x2.cs) @m.xring.x2.xmpa.msky130_fd_pr__nfet_01v8[vdsat]
        tran $tstps $tstops 0 $tstps
        let t1 = -1
        let t2 = -1
        meas tran t1 when v(outp)=v(outn) rise=5
        meas tran t2 when v(outp)=v(outn) rise=9
        if t1 > 0 & t2 > t1
          let fhz = 4/(t2-t1)
          if fhz > 1.1*$fest & $tr < 3
            set fest = "$&fhz"
          else
            set ok = 1
          end
        else
          set tlen = 3
        end
        if $ok = 1
          let fq = 4/(t2-t1)/1e6
          meas tran vmx max v(outp) from=$&t1 to=$&t2
          meas tran vmn min v(outp) from=$&t1 to=$&t2
          meas tran iav avg i(vr) from=$&t1 to=$&t2
          meas tran vbpa avg v(vbp) from=$&t1 to=$&t2
          let mg = v(xring.a2n) - v(xring.x2.cs) - @m.xring.x2.xmpa.msky130_fd_pr__nfet_01v8[vdsat]
          meas tran mgm min mg from=$&t1 to=$&t2
          let sw = vmx - vmn
          let vswp = 1.40 - vbpa
          let er = abs(sw - vswp)/vswp*100
          let ir = -iav*1e3
          let fhz = fq*1e6
          set fest = "$&fhz"
          if $j = 0
            set fw0 = "$&fhz"
          end
          echo "f_b{$bnd}_w{$j}_mhz = $&fq"
          echo "swing_b{$bnd}_w{$j}_v = $&sw"
          echo "iring_b{$bnd}_w{$j}_ma = $&ir"
          if $j = 2
            set fk0 = "$&fq"
          end
          if $j = 3
            set fk1 = "$&fq"
          end
          if er > $swerr
            set swerr = "$&er"
          end
          if mgm < $pmarg
            set pmarg = "$&mgm"
          end
          if ir > $irmax
            set irmax = "$&ir"
          end
          if fq > $fmaxb
            set fmaxb = "$&fq"
          end
          if fq < $fminb
            set fminb = "$&fq"
          end
          if $bnd = 0 & $j = 4
            set flow = "$&fq"
          end
          if $bnd = 31 & $j = 0
            set fhigh = "$&fq"
          end
        end
        destroy all
      end
    end
    if $ok = 0
      let nb1 = $nbad + 1
      set nbad = "$&nb1"
      echo "note: band $bnd well $wvs did not oscillate (its measure failed)"
    end
  end
  if $fmaxprev > 0 & $fminb < 1e12
    let ov = ($fmaxprev - $fminb)/$fminb*100
    if ov < $ovmin
      set ovmin = "$&ov"
    end
  end
  set fmaxprev = $fmaxb
  if $fk0 > 0 & $fk1 > 0
    let kap = abs($fk1 - $fk0)/0.02/(($fk0 + $fk1)/2)
    echo "kappa_b{$bnd}_per_v = $&kap"
  end
end
* ---- summary figures, printed only when every point ran ----
if $nbad eq 0
  echo "f_low_mhz = $flow"
  echo "f_high_mhz = $fhigh"
  echo "overlap_min_pct = $ovmin"
  echo "swing_error_max_pct = $swerr"
  echo "pair_vds_margin_min_v = $pmarg"
  echo "i_ring_max_ma = $irmax"
else
  echo "note: $nbad points failed; the summary figures are not printed"
end
.endc
.end
