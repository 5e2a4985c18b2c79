div bench: buf_d2s -> div2_tspc -> div_count at 800 MHz and each ratio, the dividers' speed, and a ratio change
* The chain: buf_d2s driven by an ideal differential sine at f0 = 800 MHz (common mode 1.10 V, each side
* 0.55 V peak-to-peak, VRING an ideal 1.40 V); CLK loads are 100 fF (CLK_OUT) and the div2; div2 Q clocks
* div_count, whose FB drives 10 fF (the PFD input and its wire). Ratio K = N/2 = 4 + N2N1N0.
* Separate supplies give each block's current. An idle sweep clock is also set to 1 kHz: a pulse source
* at zero amplitude still sets time-step breakpoints at its edges. The sweep instances (xd2s, xcs) sit idle (clock at 0)
* while the chain runs, and the chain's sine is off (ain = 0) while they run.
* Figures: duty_pct, cin_inp_ff, fb_mhz_n4..n8, div_errors, i_buf_ma, i_div2_ma, i_count_ma,
* ratio_change_ok, f_div2_max_mhz, f_count_max_mhz (and f_count_max_mhz_n4..n7 at that frequency).
* Run time (architecture, run-time budget): 475 CPU-s at tt with the machine at a load of about eight,
* against 598 when the speed sweeps walked each ladder rung by rung (signoff sim div --corner tt --at
* temp=27, build/signoff/new_div_tt and base_div_tt; the same figures), in 27 transients: the seven of
* the chain and the ratio change about 26,000 steps, the div2 search 8 runs of 16 periods, the
* counter's 7 of 38 periods and 4 more at the other ratios. Every step loads the whole deck, the idle
* instances too: of its 342 devices the chain uses 183, the div2 sweep 13 and the counter's 146. They
* cannot be left out with .if: any .if in a deck under the kit's header stops ngspice at the kit's
* models with undefined parameters (rrdl, cp1f), a one-resistor deck at tt as well.

.param f0=800e6 vcm=1.10 vpk=0.275 ain=1
.param nb0=0 nb1=0 nb2=0 nbn0=0 nbn1=0 nbn2=0 tsw=1
.param fs2=1e3 a2=0 fsc=1e3 ac1=0

VDDB vddb 0 {vdd}
VDDD vddd 0 {vdd}
VDDC vddc 0 {vdd}
VDDS vdds 0 {vdd}
VVR vring 0 1.40

* ---- the chain ----
VP inp 0 sin({vcm} {ain*vpk} {f0}) ac 1
VN inn 0 sin({vcm} {-ain*vpk} {f0})
xbuf vddb 0 vring inp inn clk buf_d2s
CL clk 0 100f
xd2 vddd 0 clk q qb div2_tspc
xcnt vddc 0 q n0 n1 n2 vddc fb div_count
CFB fb 0 10f
* ratio bits: nb* before tsw, nbn* after (the ratio change test); levels from the supply
VSWT swt 0 PWL(0 0 {tsw} 0 {tsw+50p} 1)
BN0 n0 0 V=v(vddc)*({nb0}+({nbn0}-{nb0})*v(swt))
BN1 n1 0 V=v(vddc)*({nb1}+({nbn1}-{nb1})*v(swt))
BN2 n2 0 V=v(vddc)*({nb2}+({nbn2}-{nb2})*v(swt))

* ---- speed sweeps: div2 and counter each from an ideal CMOS clock (rise and fall 10% of the period) ----
VCK2 ck2 0 pulse(0 {a2*vdd} 0 {0.1/fs2} {0.1/fs2} {0.4/fs2} {1/fs2})
xd2s vdds 0 ck2 q2s q2bs div2_tspc
* Q's load in the chain: the counter's clock inverter (about 2 fF) and its wire
CQ2S q2s 0 5f
VCKC ckc 0 pulse(0 {ac1*vdd} 0 {0.1/fsc} {0.1/fsc} {0.4/fsc} {1/fsc})
xcs vdds 0 ckc n0 n1 n2 vdds fbs div_count
CFBS fbs 0 10f

* levels normalised to the supply, so that every crossing is at 0.5
BCLKN clkn 0 V=v(clk)/v(vddb)
BFBN fbn 0 V=v(fb)/v(vddb)
BQ2N q2n 0 V=v(q2s)/v(vdds)
BFBSN fbsn 0 V=v(fbs)/v(vdds)

.control
set num_threads=1
option noinit
* Each transient keeps only the vectors it reads (the save after each reset): memory and time.
* Figures that must outlive a plot live in shell variables; every measure is preset to -1 in its own
* plot and checked before use, since a failed meas keeps an old value.
set nerr = 0

* ---- input load of the buffer: Im(I)/(2 pi f) at 800 MHz, INN held ----
ac lin 1 800e6 800e6
let cin = abs(imag(i(vp)))/(2*pi*800e6)*1e15
echo "cin_inp_ff = $&cin"
destroy all

* ---- the chain at each ratio ----
foreach k 4 5 6 7 8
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
  if $k = 8
    alterparam nb2 = 1
  end
  alterparam nbn0 = 0
  alterparam nbn1 = 0
  alterparam nbn2 = 0
  if $k = 5
    alterparam nbn0 = 1
  end
  if $k = 6
    alterparam nbn1 = 1
  end
  if $k = 7
    alterparam nbn0 = 1
    alterparam nbn1 = 1
  end
  if $k = 8
    alterparam nbn2 = 1
  end
  reset
  save v(fbn) v(clkn) i(vddb) i(vddd) i(vddc)
  let tpf = 2*$k/800e6
  * the counter may start in state 7: its first FB edge can take ten clock periods (25 ns); at ss
  * -40 C the operating point can leave it half-way (FB 0.82 V), and that first edge comes as the
  * state resolves, not from a count: FB is timed from its second rise to its fourth
  let tstop = 30n + 3.3*tpf
  tran 25p $&tstop 0 25p
  let r2 = -1
  let r4 = -1
  meas tran r2 when v(fbn)=0.5 rise=2
  meas tran r4 when v(fbn)=0.5 rise=4
  let fexp = 800/(2*$k)
  if r2 > 0 and r4 > r2
    let fbm = 2/(r4-r2)/1e6
    echo "fb_mhz_n$k = $&fbm"
    if abs(fbm/fexp - 1) > 0.005
      let nerr = $nerr + 1
      set nerr = "$&nerr"
    end
  else
    echo "fb_n$k: FB edges not found"
    let nerr = $nerr + 1
    set nerr = "$&nerr"
  end
  if $k = 8
    set r8_2 = "$&r2"
    set r8_4 = "$&r4"
    if r2 > 0 and r4 > r2
      * duty of CLK over one settled period after r2
      let c1 = -1
      let cf = -1
      let c2 = -1
      meas tran c1 when v(clkn)=0.5 rise=1 td=$&r2
      meas tran cf when v(clkn)=0.5 fall=1 td=$&c1
      meas tran c2 when v(clkn)=0.5 rise=2 td=$&r2
      if c1 > 0 and cf > c1 and c2 > cf
        let duty = 100*(cf-c1)/(c2-c1)
        echo "duty_pct = $&duty"
      else
        echo "duty: CLK edges not found"
      end
      * supply currents over two FB periods (an integer number of every period in the chain)
      meas tran ib avg i(vddb) from=$&r2 to=$&r4
      meas tran id avg i(vddd) from=$&r2 to=$&r4
      meas tran ic avg i(vddc) from=$&r2 to=$&r4
      let ibm = -ib*1e3
      let idm = -id*1e3
      let icm = -ic*1e3
      echo "i_buf_ma = $&ibm"
      echo "i_div2_ma = $&idm"
      echo "i_count_ma = $&icm"
    end
  end
  destroy all
end
echo "div_errors = $nerr"

* ---- ratio change 8 -> 4: once mid-count, once 1 ns after a terminal count ----
* The chain starts from the same state as the K = 8 run, so its FB edges repeat until tsw.
set rcok = 1
foreach off 10n 1n
  alterparam nb0 = 0
  alterparam nb1 = 0
  alterparam nb2 = 1
  alterparam nbn0 = 0
  alterparam nbn1 = 0
  alterparam nbn2 = 0
  let tsw = $r8_4 + $off
  alterparam tsw = $&tsw
  reset
  save v(fbn)
  let tstop = tsw + 43n
  tran 25p $&tstop 0 25p
  * rising FB edges from 30 ns before the switch: at least one long period precedes it
  let tr = vector(6)*0 - 1
  let t0 = tsw - 22n
  let e1 = -1
  let e2 = -1
  let e3 = -1
  let e4 = -1
  let e5 = -1
  let e6 = -1
  meas tran e1 when v(fbn)=0.5 rise=1 td=$&t0
  meas tran e2 when v(fbn)=0.5 rise=2 td=$&t0
  meas tran e3 when v(fbn)=0.5 rise=3 td=$&t0
  meas tran e4 when v(fbn)=0.5 rise=4 td=$&t0
  meas tran e5 when v(fbn)=0.5 rise=5 td=$&t0
  meas tran e6 when v(fbn)=0.5 rise=6 td=$&t0
  let tr[0] = e1
  let tr[1] = e2
  let tr[2] = e3
  let tr[3] = e4
  let tr[4] = e5
  let tr[5] = e6
  * the period that holds tsw must be the old one (20 ns), the next two the new one (10 ns)
  let ok = 0
  let i = 1
  while i < 4
    if tr[i-1] > 0 and tr[i-1] < tsw and tr[i] > tsw and tr[i+2] > 0
      let pold = tr[i] - tr[i-1]
      let pn1 = tr[i+1] - tr[i]
      let pn2 = tr[i+2] - tr[i+1]
      if abs(pold/20n - 1) < 0.005 and abs(pn1/10n - 1) < 0.005 and abs(pn2/10n - 1) < 0.005
        let ok = 1
      end
    end
    let i = i + 1
  end
  echo "ratio change at terminal count + $off: ok = $&ok"
  if ok = 0
    set rcok = 0
  end
  destroy all
end
echo "ratio_change_ok = $rcok"

* ---- speed sweeps: the chain's sine off, N = 8 (N2 = 1) ----
alterparam ain = 0
alterparam tsw = 1
alterparam nb0 = 0
alterparam nb1 = 0
alterparam nb2 = 1
alterparam nbn0 = 0
alterparam nbn1 = 0
alterparam nbn2 = 1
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
    alterparam nbn0 = 0
    alterparam nbn1 = 0
    alterparam nbn2 = 0
    if $k = 5
      alterparam nbn0 = 1
    end
    if $k = 6
      alterparam nbn1 = 1
    end
    if $k = 7
      alterparam nbn0 = 1
      alterparam nbn1 = 1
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
