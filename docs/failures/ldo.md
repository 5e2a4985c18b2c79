# Design failures: ldo (first cut)

Each note: what failed, its cause, its fix. Early figures are from a hand-written prototype of the
cell run with the kit's `sky130.lib.spice`; later ones from `signoff sim signoff/ringpll.toml ldo`
on the schematic netlist.

## 1. A five-transistor first stage could neither swing the pass gate nor hold VRING
- What failed: the first cut (NMOS pair with a PMOS mirror load, its output straight on the pass
  gate PG, Miller capacitor from VRING to PG) gave VRING = 1.416 V at 0.2 mA (tt, +1.1 %) with a
  loop gain of 35 to 45 dB. The tail node sat at 0.26 V (tail device out of saturation), and at
  6 mA the VREF-side input device was at the edge of triode.
- Cause: pfet_01v8 at L = 0.15 um has |Vth| of 0.75 V at tt and more at ss -40 C, so the pass gate
  must go down to about 0.55 V for 6 mA at 0.25 V of headroom, and up to VDD - 0.35 V at 0.2 mA hot.
  A five-transistor stage's output cannot fall below the pair's sources plus a saturation voltage
  (about 0.75 V with VREF = 1.2 V), and nfet_01v8's threshold (about 0.6 V at W = 4, L = 1, plus
  body effect) left the tail no room. Its mirror at L = 1 had 8 uS of output conductance, so the
  stage gain was about 6.
- Fix (done): a current-mirror first stage (M1 to M8) whose output PG is driven by one PMOS (M6) and
  one NMOS (M8), so it swings nearly rail to rail; input pair in nfet_01v8_lvt; mirrors at L = 2.

## 2. Compensation capacitor mis-sized: 26 degrees at 600 pF
- What failed: phase margin 26 degrees at 0.2 mA with 600 pF on VRING, crossover 2.4 MHz.
- Cause: a 25 x 25 um MIM (1.25 pF) where about 10 pF was meant, so the crossover sat above the
  pass device's pole at light load (gm of MP over the rail capacitance, about 1.7 MHz at 600 pF).
- Fix (done): CC = two 50 x 50 um MIM (10.1 pF) with RZ for a left-half-plane zero near 3 MHz.

## 3. Start-up from EN too slow: 2.26 us at tt, then 2.07 us at ss
- What failed: settle_us above the 2 us budget: 2.26 us at tt with CC = 15 pF, and 2.07 us at ss
  with CC = 10 pF and 8.3 kOhm of degeneration.
- Cause: the rise is first slew-limited (VRING rises at I_tail / CC) and then follows the closed
  loop, whose bandwidth is the crossover; with heavy degeneration the crossover fell to 0.54 MHz at
  ss (resistors high, MIM high), a closing time constant of about 0.3 us.
- Fix (done): 4.3 kOhm of degeneration with CC = 10.1 pF: crossover 0.8 MHz at ss, slew 4 V/us;
  settle_us 1.17 (tt), 1.52 (ss), 0.93 (ff), and at most 1.52 us over tt, ss, ff at -40, 27 and
  125 C.

## 4. VRING 3.9 % high at 0.2 mA, ff 125 C
- What failed: vring_0p2ma_v = 1.4545 at ff, 125 C (outside the +-2 %); the three named corners
  were inside.
- Cause: hot and fast, MP's |Vth| is 0.43 V, so at 0.2 mA PG sits at VDD - 0.35 V; M6 (then
  pfet_01v8_lvt W = 10, L = 2, saturation voltage 0.49 V hot) fell into triode and the stage lost its
  gain, while the drain-voltage differences of M5 against M3 and M8 against M7 pulled PG the same way.
  The input needed 47 mV of offset to restore the balance.
- Fix (done): M3 to M6 at W = 30 (saturation voltage 0.28 V), and degeneration halved, which raises
  the stage's transconductance and divides every current error by it: +1.54 % at ff 125 C, at most
  0.65 % at tt, ss and ff. Left: the drain-voltage difference of M5 against M3 (about 0.7 V at
  1.89 V) is now the largest systematic term; a cascode on M5 biased to M3's drain would remove it.
