div speed: the highest clock at which div2_tspc and div_count each divide correctly, from an ideal CMOS clock
* Each divider is driven by its own ideal clock (rise and fall 10 % of the period) on its own supply;
* the clock not swept sits at zero amplitude and 1 kHz, since a pulse source still sets time-step
* breakpoints at its edges. No row reads these figures (make div-speed, outside CI); the chain at
* 800 MHz is benches/div.sp.
* Figures: f_div2_max_mhz, f_count_max_mhz (every ratio N/2 = 4 to 8 at that frequency).
* Run time: 82.0 CPU-s at tt and 99.7 at ff with the machine at a load of about eight (signoff sim
* div_speed, build/signoff/new_ds_tt and new_ds_ff); at tt the same rungs and limits as the divider
* bench that held both parts (base_div_tt).

.param nb0=0 nb1=0 nb2=1
.param fs2=1e3 a2=0 fsc=1e3 ac1=0

VDDS vdds 0 {vdd}
BN0 n0 0 V=v(vdds)*{nb0}
BN1 n1 0 V=v(vdds)*{nb1}
BN2 n2 0 V=v(vdds)*{nb2}

VCK2 ck2 0 pulse(0 {a2*vdd} 0 {0.1/fs2} {0.1/fs2} {0.4/fs2} {1/fs2})
xd2s vdds 0 ck2 q2s q2bs div2_tspc
* Q's load in the chain: the counter's clock inverter (about 2 fF) and its wire
CQ2S q2s 0 5f
VCKC ckc 0 pulse(0 {ac1*vdd} 0 {0.1/fsc} {0.1/fsc} {0.4/fsc} {1/fsc})
xcs vdds 0 ckc n0 n1 n2 vdds fbs div_count
CFBS fbs 0 10f

* levels normalised to the supply, so that every crossing is at 0.5
BQ2N q2n 0 V=v(q2s)/v(vdds)
BFBSN fbsn 0 V=v(fbs)/v(vdds)

.control
set num_threads=1
option noinit
* N = 8 (N2 = 1) for both ladders
* div2: the first miscount on a ladder from 400 MHz up by 50 % (to 20 GHz), then on 4 % steps
* from the last good rung. Each ladder is bisected, since a divider that miscounts at one frequency
* miscounts above it: the rungs found are those of a search rung by rung, in fewer runs.
* Correct = four Q periods take 8 clock periods within 0.5%.
alterparam a2 = 1
set fgood = 0
* the rungs of the coarse ladder, 400e6 Hz x 1.5 each, up to 20 GHz
let fx = 400e6
set fx = "$&fx"
set nrung = 1
while $fx < 20e9
  let fx = $fx*1.5
  set fx = "$&fx"
  if $fx > 20e9
    break
  end
  let n = $nrung + 1
  set nrung = "$&n"
end
set lo = -1
set hi = $nrung
let g = $nrung + 1
set gap = "$&g"
while $gap > 1
  let m = floor(($lo + $hi)/2)
  set mid = "$&m"
  let fx = 400e6
  set fx = "$&fx"
  let kk = 0
  while kk < $mid
    let fx = $fx*1.5
    set fx = "$&fx"
    let kk = kk + 1
  end
  alterparam fs2 = $fx
  reset
  save v(q2n)
  let ts = 1/$fx/50
  let te = 16/$fx
  tran $&ts $&te 0 $&ts
  let q5 = -1
  let q15 = -1
  meas tran q5 when v(q2n)=0.5 rise=2
  meas tran q15 when v(q2n)=0.5 rise=6
  let okf = 0
  if q5 > 0 and q15 > q5
    if abs((q15-q5)/4*$fx/2 - 1) < 0.005
      let okf = 1
    end
  end
  set okv = "$&okf"
  destroy all
  echo "sweep $fx Hz: ok $okv"
  if $okv = 1
    set lo = $mid
    set fgood = $fx
  else
    set hi = $mid
    set fbad = $fx
  end
  let g = $hi - $lo
  set gap = "$&g"
end
* the fine ladder, 4 % steps above the last good rung and under the first bad one
if $lo >= 0 and $hi < $nrung
  set fbase = $fgood
  let fx = $fbase
  set fx = "$&fx"
  set nfine = 0
  while $nfine < 100
    let fx = $fx*1.04
    set fx = "$&fx"
    if $fx >= $fbad
      break
    end
    let n = $nfine + 1
    set nfine = "$&n"
  end
  set lo = 0
  let h = $nfine + 1
  set hi = "$&h"
  set gap = $hi
  while $gap > 1
    let m = floor(($lo + $hi)/2)
    set mid = "$&m"
    let fx = $fbase
    set fx = "$&fx"
    let kk = 0
    while kk < $mid
      let fx = $fx*1.04
      set fx = "$&fx"
      let kk = kk + 1
    end
    alterparam fs2 = $fx
    reset
    save v(q2n)
    let ts = 1/$fx/50
    let te = 16/$fx
    tran $&ts $&te 0 $&ts
    let q5 = -1
    let q15 = -1
    meas tran q5 when v(q2n)=0.5 rise=2
    meas tran q15 when v(q2n)=0.5 rise=6
    let okf = 0
    if q5 > 0 and q15 > q5
      if abs((q15-q5)/4*$fx/2 - 1) < 0.005
        let okf = 1
      end
    end
    set okv = "$&okf"
    destroy all
    echo "sweep $fx Hz: ok $okv"
    if $okv = 1
      set lo = $mid
      set fgood = $fx
    else
      set hi = $mid
    end
    let g = $hi - $lo
    set gap = "$&g"
  end
end
alterparam a2 = 0
alterparam fs2 = 1e3
if $fgood > 0
  let fm = $fgood/1e6
  echo "f_div2_max_mhz = $&fm"
else
  echo "f_div2_max: no frequency divided correctly"
end

* counter: the same search at N = 8, then N = 4..7 checked at the frequency found, stepping down 4%
* until every ratio divides. Correct = FB edges 2 to 4 are 2K clock periods apart (the first edge comes from the power-up state) within 0.5%.
alterparam ac1 = 1
set fgood = 0
* the rungs of the coarse ladder, 200e6 Hz x 1.5 each, up to 20 GHz
let fx = 200e6
set fx = "$&fx"
set nrung = 1
while $fx < 20e9
  let fx = $fx*1.5
  set fx = "$&fx"
  if $fx > 20e9
    break
  end
  let n = $nrung + 1
  set nrung = "$&n"
end
set lo = -1
set hi = $nrung
let g = $nrung + 1
set gap = "$&g"
while $gap > 1
  let m = floor(($lo + $hi)/2)
  set mid = "$&m"
  let fx = 200e6
  set fx = "$&fx"
  let kk = 0
  while kk < $mid
    let fx = $fx*1.5
    set fx = "$&fx"
    let kk = kk + 1
  end
  alterparam fsc = $fx
  reset
  save v(fbsn)
  let ts = 1/$fx/50
  let te = 38/$fx
  tran $&ts $&te 0 $&ts
  let s2 = -1
  let s7 = -1
  meas tran s2 when v(fbsn)=0.5 rise=2
  meas tran s7 when v(fbsn)=0.5 rise=4
  let okf = 0
  if s2 > 0 and s7 > s2
    if abs((s7-s2)/2*$fx/8 - 1) < 0.005
      let okf = 1
    end
  end
  set okv = "$&okf"
  destroy all
  echo "sweep $fx Hz: ok $okv"
  if $okv = 1
    set lo = $mid
    set fgood = $fx
  else
    set hi = $mid
    set fbad = $fx
  end
  let g = $hi - $lo
  set gap = "$&g"
end
* the fine ladder, 4 % steps above the last good rung and under the first bad one
if $lo >= 0 and $hi < $nrung
  set fbase = $fgood
  let fx = $fbase
  set fx = "$&fx"
  set nfine = 0
  while $nfine < 100
    let fx = $fx*1.04
    set fx = "$&fx"
    if $fx >= $fbad
      break
    end
    let n = $nfine + 1
    set nfine = "$&n"
  end
  set lo = 0
  let h = $nfine + 1
  set hi = "$&h"
  set gap = $hi
  while $gap > 1
    let m = floor(($lo + $hi)/2)
    set mid = "$&m"
    let fx = $fbase
    set fx = "$&fx"
    let kk = 0
    while kk < $mid
      let fx = $fx*1.04
      set fx = "$&fx"
      let kk = kk + 1
    end
    alterparam fsc = $fx
    reset
    save v(fbsn)
    let ts = 1/$fx/50
    let te = 38/$fx
    tran $&ts $&te 0 $&ts
    let s2 = -1
    let s7 = -1
    meas tran s2 when v(fbsn)=0.5 rise=2
    meas tran s7 when v(fbsn)=0.5 rise=4
    let okf = 0
    if s2 > 0 and s7 > s2
      if abs((s7-s2)/2*$fx/8 - 1) < 0.005
        let okf = 1
      end
    end
    set okv = "$&okf"
    destroy all
    echo "sweep $fx Hz: ok $okv"
    if $okv = 1
      set lo = $mid
      set fgood = $fx
    else
      set hi = $mid
    end
    let g = $hi - $lo
    set gap = "$&g"
  end
end
* the other ratios at fgood
set tries = 0
set allok = 0
while $allok = 0
  if $fgood = 0
    break
  end
  set allok = 1
  foreach k 4 5 6 7
    alterparam nb0 = 0
    alterparam nb1 = 0
    alterparam nb2 = 0
    if $k = 5
      alterparam nb0 = 1
    end
    if $k = 6
      alterparam nb1 = 1
    end
    if $k = 7
      alterparam nb0 = 1
      alterparam nb1 = 1
    end
    alterparam fsc = $fgood
    reset
    save v(fbsn)
    let ts = 1/$fgood/50
    let te = (6+4*$k)/$fgood
    tran $&ts $&te 0 $&ts
    let s2 = -1
    let s7 = -1
    meas tran s2 when v(fbsn)=0.5 rise=2
    meas tran s7 when v(fbsn)=0.5 rise=4
    let okf = 0
    if s2 > 0 and s7 > s2
      if abs((s7-s2)/2*$fgood/$k - 1) < 0.005
        let okf = 1
      end
    end
    set okv = "$&okf"
    destroy all
    if $okv = 0
      set allok = 0
    end
  end
  if $allok = 0
    let fx = $fgood/1.04
    set fgood = "$&fx"
    let nt = $tries + 1
    set tries = "$&nt"
    if nt > 20
      set fgood = 0
    end
  end
end
if $fgood > 0
  let fm = $fgood/1e6
  echo "f_count_max_mhz = $&fm"
else
  echo "f_count_max: no frequency divided correctly at every ratio"
end
shell python3 $SPICE_USERINIT_DIR/../../../../benches/lib/cpu_s.py
.endc
.end
