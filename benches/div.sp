div bench: buf_d2s -> div2_tspc -> div_count at 800 MHz and each ratio, and a ratio change
* The chain: buf_d2s driven by an ideal differential sine at f0 = 800 MHz (common mode 1.10 V, each side
* 0.55 V peak-to-peak, VRING an ideal 1.40 V); CLK loads are 100 fF (CLK_OUT) and the div2; div2 Q clocks
* div_count, whose FB drives 10 fF (the PFD input and its wire). Ratio K = N/2 = 4 + N2N1N0.
* Separate supplies give each block's current.
* Figures: duty_pct, cin_inp_ff, fb_mhz_n4..n8, div_errors, i_buf_ma, i_div2_ma, i_count_ma and
* ratio_change_ok. The dividers' speed limits are benches/div_speed.sp, run outside CI by make
* div-speed, since no row reads them. The sweeps' instances stay out of this deck because every step
* loads them, idle or not (an .if cannot leave instances out under the kit's header, which stops
* ngspice at the kit's models with undefined parameters rrdl and cp1f).
* Run time (architecture, run-time budget): 71.5 CPU-s at tt with the machine at a load of about
* eight, against 438.1 with the speed sweeps in the deck (signoff sim div --corner tt,
* build/signoff/new_div_tt against base_div_tt, every figure of this deck the same).

.param f0=800e6 vcm=1.10 vpk=0.275 ain=1
.param nb0=0 nb1=0 nb2=0 nbn0=0 nbn1=0 nbn2=0 tsw=1

VDDB vddb 0 {vdd}
VDDD vddd 0 {vdd}
VDDC vddc 0 {vdd}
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

* levels normalised to the supply, so that every crossing is at 0.5
BCLKN clkn 0 V=v(clk)/v(vddb)
BFBN fbn 0 V=v(fb)/v(vddb)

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

shell python3 $SPICE_USERINIT_DIR/../../../../benches/lib/cpu_s.py
.endc
.end
