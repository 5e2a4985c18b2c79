* ring bench: ring + replica bias with its swing loop on an ideal VRING = 1.40 V; every band at five
* well points (VRING-0.20, -0.11, -0.06 (the middle preset), -0.015, +0.15 V): frequency, swing against
* the replica's target VSET, ring current, the swing detector's error, the pair's and tail's saturation
* margins at the swing peaks; kappa per band from the chord between VRING-0.11 and VRING-0.015 V; VSW,
* VSET, |Vtp|, load overdrive, well capacitance and leakage; the band nearest 800 MHz at the middle
* preset (band_800) and, from a run of its own with the loop settled, its frequency, current and kappa.
*
* Run time (architecture, run-time budget): the swing loop has to settle after every change, so the ring
* is never restarted inside a group of four bands. One transient runs bands 4g .. 4g+3: each band starts
* at the well's bottom (the band bits B0, B1 switch while the well returns from its top) and the well
* steps up through the five points, so every band sees the same history and the band step, the overlap and
* kappa compare like with like. Each group starts (.ic of the integrating node VINT and the detector
* holds) from the loop's state in its predecessor's top band at the well's bottom, the first group from a
* 60-period pre-run of band 0. Times are in units of tc, the shortest expected period of the group (its
* top band at the well's bottom); 50.37 trap steps per tc, a ratio that keeps the time steps off the
* source corners (a step that ended a rounding error short of a corner stopped the run: "timestep too
* small"). Holds: 8 tc for a group's first point, 7 tc at the bottom after a band switch, 6 tc
* at the top, 4 tc between; every figure is read over the first whole cycle that starts 2.9 tc (3.9 tc
* at the well's top, the slowest point) before the hold ends. A group whose top band runs more than 10 %
* faster than expected is run again at the measured frequency. The swing loop settles with a time constant
* of about 10 to 15 ns (scratch step runs), so at the top bands (tc about 1.2 ns) the points are read
* before it has fully settled; the band nearest 800 MHz at the middle preset is therefore read again in a
* run of its own, 40 to 60 periods a point.
.param vring=1.40 wdc=1.40 tc=2.5n gg=0 vic=1.1 sic=0.5 nic=1.1
* the pre-run and the settled run of the band nearest 800 MHz: their own time unit tk; well steps and band bits B0, B1
.param tk=1 wxa=0 wxb=0 wxc=0 b0x=0 b1x=0
* n0: the base units of a cell (delay_cell); the band code b runs n0 + b units a cell
.param n0=15
.param b2v={vdd*(floor(gg/1)-2*floor(gg/2))} b3v={vdd*(floor(gg/2)-2*floor(gg/4))}
.param b4v={vdd*(floor(gg/4)-2*floor(gg/8))} b5v={vdd*(floor(gg/8)-2*floor(gg/16))}
VDD VDD 0 {vdd}
VR VRING 0 {vring}
VW WELL WX DC {wdc} PWL(0 {vring-0.200} {8*tc} {vring-0.200} {8.25*tc} {vring-0.110} {12*tc} {vring-0.110} {12.25*tc} {vring-0.060} {16*tc} {vring-0.060} {16.25*tc} {vring-0.015} {20*tc} {vring-0.015} {20.25*tc} {vring+0.150} {26*tc} {vring+0.150} {26.25*tc} {vring-0.200} {33*tc} {vring-0.200} {33.25*tc} {vring-0.110} {37*tc} {vring-0.110} {37.25*tc} {vring-0.060} {41*tc} {vring-0.060} {41.25*tc} {vring-0.015} {45*tc} {vring-0.015} {45.25*tc} {vring+0.150} {51*tc} {vring+0.150} {51.25*tc} {vring-0.200} {58*tc} {vring-0.200} {58.25*tc} {vring-0.110} {62*tc} {vring-0.110} {62.25*tc} {vring-0.060} {66*tc} {vring-0.060} {66.25*tc} {vring-0.015} {70*tc} {vring-0.015} {70.25*tc} {vring+0.150} {76*tc} {vring+0.150} {76.25*tc} {vring-0.200} {83*tc} {vring-0.200} {83.25*tc} {vring-0.110} {87*tc} {vring-0.110} {87.25*tc} {vring-0.060} {91*tc} {vring-0.060} {91.25*tc} {vring-0.015} {95*tc} {vring-0.015} {95.25*tc} {vring+0.150} {101*tc} {vring+0.150}) ac 1
* zero in the sweep; in the settled run (tc = 1 s holds VW at VRING-0.20) it steps the well to -0.11, -0.015, -0.06 V
VWX WX 0 DC 0 PWL(0 {wxa} {60*tk} {wxa} {60.25*tk} {wxb} {100*tk} {wxb} {100.25*tk} {wxc} {140*tk} {wxc})
* bench bias: the 10 uA reference diode that the regulator cell makes in the product
IREF VDD NB {iref}
XNB NB NB 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1
VEN EN 0 {vdd}
VB0 B0 B0X DC 0 PWL(0 0 {26*tc} 0 {26.25*tc} {vdd} {51*tc} {vdd} {51.25*tc} 0 {76*tc} 0 {76.25*tc} {vdd} {101*tc} {vdd})
VB1 B1 B1X DC 0 PWL(0 0 {51*tc} 0 {51.25*tc} {vdd} {101*tc} {vdd})
VB0X B0X 0 {vdd*b0x}
VB1X B1X 0 {vdd*b1x}
VB2 B2 0 {b2v}
VB3 B3 0 {b3v}
VB4 B4 0 {b4v}
VB5 B5 0 {b5v}
XREP VDD 0 VRING WELL NB EN OUTP OUTN VBN VBP replica_bias
XRING VDD 0 VRING WELL VBN VBP B0 B1 B2 B3 B4 B5 OUTP OUTN ring
* the buffer's input, 6 fF a side (buf_d2s's AC-coupled input, as in ring_top); its wiring is in the
* delay cell's 100 fF wire-load estimate
CBUFP OUTP 0 6f
CBUFN OUTN 0 6f
* KLU as the solver: same figures, about 8 % less time (scratch group-15 deck, tt 27 C)
.options klu
* kick: the three stages 60 degrees apart near their swing (stage 1 at its peak, 0.5 V, stages 2 and
* 3 at +0.25 and -0.25 V), the swing loop from its last settled state. With stage 1 alone kicked the
* ring was still building up when band 0 and each group's first band were read (failure notes, R3)
.ic v(xring.a1)=1.25 v(xring.a1n)=0.75 v(xring.a2)=1.125 v(xring.a2n)=0.875 v(outp)=0.875 v(outn)=1.125 v(xrep.vint)={vic} v(xrep.smax)={sic} v(xrep.smin)={nic}
.nodeset v(xrep.vint)={vic}
.control
set num_threads=1
option noinit
* Persistent figures live in shell variables: each analysis makes a new plot.
* ---- static figures: VSW, VSET and |Vtp| at the well's top, top band (op: the ring at rest) ----
alterparam wdc = 1.55
alterparam gg = 15
reset
op
let vsw = 1.40 - v(vbp)
let vset = 1.40 - v(xrep.vsf)
let vtp = abs(@m.xrep.xmrd.msky130_fd_pr__pfet_01v8_lvt[vth])
let ovt = vsw - vtp
let iwt = -i(vw)*1e6
echo "vsw_v = $&vsw"
echo "vset_v = $&vset"
echo "vtp_v = $&vtp"
echo "load_ov_top_v = $&ovt"
echo "iwell_top_ua = $&iwt"
alterparam wdc = 1.20
reset
op
let iwb = -i(vw)*1e6
echo "iwell_bot_ua = $&iwb"
* ---- the well's capacitance at the ring's rest point, Im(I)/(2 pi f) at 1 MHz ----
foreach pt 0 1 2
  let wv = 1.20 + 0.175*$pt
  alterparam wdc = $&wv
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
* ---- transients: 16 groups of four bands ----
set nbad = 0
set swerr = 0
set pmarg = 10
set tmarg = 10
set irmax = 0
set ovmin = 1e9
set stepmax = 0
set fmaxprev = -1
set fmidprev = -1
set flow = -1
set fhigh = -1
set d800 = 1e12
set i800 = -1
set k800 = -1
set f800 = -1
set b800 = -1
set dlo = 1e12
set dhi = 1e12
set detlo = 0
set dethi = 0
set flo = -1
set fhi = -1
set detmax = 0
set vie = 1.1
set sie = 0.5
set nie = 1.1
set fest = 330e6
* n0 as in the .param above (the control language cannot read a .param)
set n0 = 15
* ---- a pre-run of band 0 with the well at its bottom, 60 periods: the first group starts from a settled
* loop (its VINT and detector holds), and its tc from band 0's frequency ----
alterparam gg = 0
alterparam tc = 1
alterparam wdc = 1.20
let tkv = 1/$fest
let tstp = tkv/50.3717
let tstop = 60*tkv
set tks = "$&tkv"
set tstps = "$&tstp"
alterparam tk = $tks
reset
save v(outp) v(outn) v(xrep.vint) v(xrep.smax) v(xrep.smin)
tran $tstps $&tstop 0 $tstps
let tq = 52*tkv
let t1 = -1
let t2 = -1
meas tran t1 when v(outp)=v(outn) rise=1 td=$&tq
meas tran t2 when v(outp)=v(outn) rise=2 td=$&tq
if t1 > 0 & t2 > t1
  let fn = 1/(t2 - t1)*(($n0 + 3)/$n0)^0.8
  set fest = "$&fn"
end
let vend = v(xrep.vint)[length(time) - 1]
set vie = "$&vend"
let send = v(xrep.smax)[length(time) - 1]
set sie = "$&send"
let nend = v(xrep.smin)[length(time) - 1]
set nie = "$&nend"
destroy all
foreach g 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam gg = $g
  alterparam wdc = 1.20
  alterparam vic = $vie
  alterparam sic = $sie
  alterparam nic = $nie
  set ok = 0
  foreach tr 1 2 3 4
    if $ok = 0
      let tcv = 1/$fest
      let tstp = tcv/50.3717
      let tstop = (101 + 1.5)*tcv
      set tcs = "$&tcv"
      set tstps = "$&tstp"
      alterparam tc = $tcs
      reset
      save v(outp) v(outn) i(vr) v(xrep.vsf) v(xrep.smax) v(xrep.smin) v(xrep.rmax) v(xrep.rmin) v(xrep.vint) v(xring.a1) v(xring.a1n) v(xring.x2.da_base) v(xring.x2.cs_base) v(xring.x2.ts_base) @m.xring.x2.xmpabase.msky130_fd_pr__nfet_01v8[vdsat] @m.xring.x2.xmtbase.msky130_fd_pr__nfet_01v8[vdsat]
      tran $tstps $&tstop 0 $tstps
      let dpk = v(xring.a1) - v(xring.a1n)
      let pmv = v(xring.x2.da_base) - v(xring.x2.cs_base) - @m.xring.x2.xmpabase.msky130_fd_pr__nfet_01v8[vdsat]
      let tmv = v(xring.x2.ts_base) - @m.xring.x2.xmtbase.msky130_fd_pr__nfet_01v8[vdsat]
      set ok = 1
* a transient that stopped short ("timestep too small" at a band-bit source: two breakpoints of the
* well and band-bit ramps a rounding error apart, met at one tc in a few hundred) is run again with
* tc 0.37 % longer, up to three times
      let tend = time[length(time) - 1]
      if tend < 0.999*tstop
        echo "note: group $g transient stopped at $&tend s of $&tstop s; run again with tc 0.37 % longer"
        let fn = $fest/1.0037
        set fest = "$&fn"
        set ok = 0
      else
* the group's top band at the well's bottom: its period against the expected one
        let tq = (83 - 2.9)*tcv
        let t1 = -1
        let t2 = -1
        meas tran t1 when v(outp)=v(outn) rise=1 td=$&tq
        meas tran t2 when v(outp)=v(outn) rise=2 td=$&tq
        if t1 > 0 & t2 > t1
          let fm = 1/(t2 - t1)
          if fm > 1.1*$fest & $tr < 2
            set fest = "$&fm"
            set ok = 0
          end
        end
      end
      if $ok = 0
        destroy all
      end
    end
  end
* each band of the group at the five well points; a point is read over the first whole cycle
* that starts 2.9 tc (3.9 tc at the well's top) before its hold ends
  foreach k 0 1 2 3
    let bnd = 4*$g + $k
    set bs = "$&bnd"
    set fmaxb = -1
    set fminb = 1e12
    set fk0 = -1
    set fk1 = -1
    set fk2 = -1
    set i2 = -1
    foreach w 0 1 2 3 4
      let he = 25*$k + 8 + 4*$w
      let tq = (he - 2.9)*tcv
      if $w = 4
        let he = 25*$k + 26
        let tq = (he - 3.9)*tcv
      end
      let t1 = -1
      let t2 = -1
      meas tran t1 when v(outp)=v(outn) rise=1 td=$&tq
      meas tran t2 when v(outp)=v(outn) rise=2 td=$&tq
      if t1 > 0 & t2 > t1 & t2 < (he + 1)*tcv
        meas tran vmx max v(outp) from=$&t1 to=$&t2
        meas tran vmn min v(outp) from=$&t1 to=$&t2
        meas tran iav avg i(vr) from=$&t1 to=$&t2
        meas tran vsf avg v(xrep.vsf) from=$&t1 to=$&t2
        meas tran smx avg v(xrep.smax) from=$&t1 to=$&t2
        meas tran smn avg v(xrep.smin) from=$&t1 to=$&t2
        meas tran rmx avg v(xrep.rmax) from=$&t1 to=$&t2
        meas tran rmn avg v(xrep.rmin) from=$&t1 to=$&t2
        meas tran tpk max_at dpk from=$&t1 to=$&t2
        meas tran tnk min_at dpk from=$&t1 to=$&t2
        meas tran pmn find pmv at=$&tpk
        meas tran tm1 find tmv at=$&tpk
        meas tran tm2 find tmv at=$&tnk
        let sw = vmx - vmn
        let fq = 1/(t2 - t1)/1e6
        let vst = 1.40 - vsf
        let er = abs(sw - vst)/vst*100
        let det = ((smx - smn) - (rmx - rmn) - (sw - vst))/vst*100
        let ir = -iav*1e3
        echo "f_b{$bs}_w{$w}_mhz = $&fq"
        echo "swing_b{$bs}_w{$w}_v = $&sw"
        echo "iring_b{$bs}_w{$w}_ma = $&ir"
        echo "deterr_b{$bs}_w{$w}_pct = $&det"
        if er > $swerr
          set swerr = "$&er"
        end
        if pmn < $pmarg
          set pmarg = "$&pmn"
        end
        if tm1 < $tmarg
          set tmarg = "$&tm1"
        end
        if tm2 < $tmarg
          set tmarg = "$&tm2"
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
        let ad = abs(det)
        if ad > $detmax
          set detmax = "$&ad"
        end
        let dl = abs(fq - 400)
        if dl < $dlo
          set dlo = "$&dl"
          set detlo = "$&det"
          set flo = "$&fq"
        end
        let dh = abs(fq - 2000)
        if dh < $dhi
          set dhi = "$&dh"
          set dethi = "$&det"
          set fhi = "$&fq"
        end
        if $w = 0
          if $bs = 63
            set fhigh = "$&fq"
          end
          if $k = 3
            set fmb3 = "$&fq"
          end
        end
        if $w = 1
          set fk0 = "$&fq"
        end
        if $w = 2
          set fk2 = "$&fq"
          set i2 = "$&ir"
        end
        if $w = 3
          set fk1 = "$&fq"
        end
        if $w = 4
          if $bs = 0
            set flow = "$&fq"
          end
        end
      else
        let nb1 = $nbad + 1
        set nbad = "$&nb1"
        if $k = 3
          if $w = 0
            set fmb3 = -1
          end
        end
        echo "note: band $bs well point $w did not oscillate (its measure failed)"
      end
    end
    if $fmaxprev > 0 & $fminb < 1e12
      let ov = ($fmaxprev - $fminb)/$fminb*100
      if ov < $ovmin
        set ovmin = "$&ov"
      end
    end
    set fmaxprev = $fmaxb
    if $fk0 > 0 & $fk1 > 0 & $fk2 > 0
      let kap = abs($fk0 - $fk1)/0.095/(($fk0 + $fk1)/2)
      echo "kappa_b{$bs}_per_v = $&kap"
      if $fmidprev > 0
        let stp = ($fk2/$fmidprev - 1)*100
        if stp > $stepmax
          set stepmax = "$&stp"
        end
      end
      set fmidprev = $fk2
      let d8 = abs($fk2 - 800)
      if d8 < $d800
        set d800 = "$&d8"
        set i800 = $i2
        set k800 = "$&kap"
        set f800 = $fk2
        set b800 = $bs
      end
    end
  end
* the next group starts from this group's loop state at its top band with the well at its bottom,
* where the next group's first point is read
  let tq = 83*tcv
  meas tran vend find v(xrep.vint) at=$&tq
  meas tran send find v(xrep.smax) at=$&tq
  meas tran nend find v(xrep.smin) at=$&tq
  set vie = "$&vend"
  set sie = "$&send"
  set nie = "$&nend"
* the next group's top band at the well's bottom: this group's top band scaled by its units
  if $fmb3 > 0
    let fn = $fmb3*1e6*(($n0 + 4*$g + 7)/($n0 + 4*$g + 3))^0.8
    set fest = "$&fn"
  end
  destroy all
end
* ---- the band nearest 800 MHz at the middle preset, in a run of its own: the well held 60 periods at
* VRING-0.11 V (the loop comes from the top band's state), then 40 at -0.015 V and 40 at -0.06 V (the middle preset), each read over its last three
* periods; kappa from the chord of the first two, as in the sweep ----
if $b800 >= 0
  let gb = floor($b800/4)
  let b0b = $b800 - 2*floor($b800/2)
  let b1b = floor($b800/2) - 2*floor($b800/4)
  let b0v = b0b
  let b1v = b1b
  set gbs = "$&gb"
  set b0s = "$&b0v"
  set b1s = "$&b1v"
  alterparam gg = $gbs
  alterparam b0x = $b0s
  alterparam b1x = $b1s
  alterparam tc = 1
  alterparam wdc = 1.29
  alterparam wxa = 0.09
  alterparam wxb = 0.185
  alterparam wxc = 0.14
  alterparam vic = $vie
  alterparam sic = $sie
  alterparam nic = $nie
  set fes = $f800
  set okr = 0
  foreach tr 1 2 3 4
    if $okr = 0
      let tkv = 1/($fes*1e6)
      let tstp = tkv/50.3717
      let tstop = 140.5*tkv
      set tks = "$&tkv"
      set tstps = "$&tstp"
      alterparam tk = $tks
      reset
      save v(outp) v(outn) i(vr)
      tran $tstps $&tstop 0 $tstps
      set okr = 1
* stopped short at a breakpoint of the well's steps (as in the sweep): again with tk 0.37 % longer
      let tend = time[length(time) - 1]
      if tend < 0.999*tstop
        echo "note: the settled run stopped at $&tend s of $&tstop s; run again with tk 0.37 % longer"
        let fn = $fes/1.0037
        set fes = "$&fn"
        set okr = 0
        destroy all
      end
    end
  end
  set okk = 1
  foreach pt 60 100 140
    let tq = ($pt - 4.5)*tkv
    let t1 = -1
    let t2 = -1
    meas tran t1 when v(outp)=v(outn) rise=1 td=$&tq
    meas tran t2 when v(outp)=v(outn) rise=4 td=$&tq
    if t1 > 0 & t2 > t1
      meas tran iav avg i(vr) from=$&t1 to=$&t2
      let fq = 3/(t2 - t1)/1e6
      let ir = -iav*1e3
      if $pt = 60
        set fa = "$&fq"
      end
      if $pt = 100
        set fb = "$&fq"
      end
      if $pt = 140
        set fc = "$&fq"
        set ic = "$&ir"
      end
    else
      set okk = 0
    end
  end
  if $okk = 1
    set f800 = $fc
    set i800 = $ic
    let kap = abs($fa - $fb)/0.095/(($fa + $fb)/2)
    set k800 = "$&kap"
  else
    let nb1 = $nbad + 1
    set nbad = "$&nb1"
    echo "note: the settled run of band $b800 did not oscillate (its measure failed)"
  end
  destroy all
else
  let nb1 = $nbad + 1
  set nbad = "$&nb1"
  echo "note: no band was read at the middle preset"
end
* ---- summary figures, printed only when every point ran ----
if $nbad eq 0
  echo "f_low_mhz = $flow"
  echo "f_high_mhz = $fhigh"
  echo "overlap_min_pct = $ovmin"
  echo "band_step_max_pct = $stepmax"
  echo "swing_error_max_pct = $swerr"
  echo "pair_vds_margin_min_v = $pmarg"
  echo "tail_vds_margin_min_v = $tmarg"
  echo "i_ring_max_ma = $irmax"
  echo "band_800 = $b800"
  echo "f_800_band_mhz = $f800"
  echo "i_ring_800_ma = $i800"
  echo "kappa_800_per_v = $k800"
  echo "det_f_low_mhz = $flo"
  echo "det_err_low_pct = $detlo"
  echo "det_f_high_mhz = $fhi"
  echo "det_err_high_pct = $dethi"
  echo "det_err_max_pct = $detmax"
else
  echo "note: $nbad points failed; the summary figures are not printed"
end
shell python3 $SPICE_USERINIT_DIR/../../../../benches/lib/cpu_s.py
.endc
.end
