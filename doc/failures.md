# Design failures

Each design failure met on the way, by block: what failed, its cause, its fix. Figures name the
bench that gave them; "open" marks a failure whose fix is not done yet (its row is on the pending list).

## Ring, delay cell and replica bias

Each note: what failed, its cause, its fix (done or proposed). Figures are from the ring bench
(`signoff sim signoff/ringpll.toml ring`), schematic netlists with the 20 fF wire-load estimates.

### 1. The replica loop settled at zero current
- What failed: the first replica bias took the swing reference from a pair copy fed by a VBN-biased
  tail. The operating point came out at VBN = 0.08 V, no current anywhere, ring stopped.
- Cause: with no current the reference drop and the replica's drop are both zero, so the zero-current
  state satisfies the loop and is stable (the amplifier sees VREPL just below VBP and pulls VBN down).
- Fix (done): the reference copy of the pair runs from its own 20 µA, mirrored from NBIAS (L = 2,
  W = 2 per 10 µA), independent of VBN. The loop now has one operating point.

### 2. Divider of the swing reference the wrong way round
- What failed: VBP came out at 1.29 V (VSW = 0.11 V); the ring did not oscillate.
- Cause: the tap of the divider between VRING and VLR was placed near VRING.
- Fix (done): 154 µm of res_high_po_0p35 from VRING to the tap and 21 µm from the tap to VLR
  (about 154 kΩ and 21 kΩ): VSW = 0.88 (VRING - VLR).

### 3. Swing far below VSW (row `swing`, open)
- What failed: the single-ended peak-to-peak swing of a ring output is 0.26 to 0.51 V against
  VSW = 0.79 V at tt 27 °C (swing_error_max_pct = 67 %); over the nine points the figure runs from
  43 % (ss -40 °C) to 99.8 % (ff 125 °C), against a 10 % limit. The swing also varies across each
  band's well span by 10 to 25 % and grows from the lowest to the highest band.
- Cause: a three-stage ring of symmetric-load cells runs with a near-sinusoidal waveform. Each output
  moves for only about two load time constants between its input's crossings, and the pair steers
  gradually, so no output reaches either end of the load's static range (VRING and VRING - VSW).
  The shortfall grows with the load overdrive VSW - |Vtp|: the lvt loads' |Vtp| in the kit's model
  is about 0.39 V at 27 °C and 0.18 V at 125 °C (BSIM vth at the load's bias), against the 0.55 V
  that the plan assumed, so the overdrive at the well's top is 0.23 to 0.64 V over the nine points
  instead of ≈ 0.15 V, and the load
  behaves like a near-linear resistor. Checked in prototypes at tt: more wire capacitance (20 → 300 fF)
  leaves the ratio unchanged (0.43 → 0.45 V); a per-segment pair, a longer or narrower load, a wider pair,
  the tail switch above the tail and a lower VSW (0.55 V) each move the ratio by at most 0.1.
  A five-stage ring of the same cells reaches 0.62 V (78 % of VSW), which fits that cause.
- Fix (proposed, not done): loads whose |Vtp| sits 0.15 to 0.2 V under VSW at every corner, or
  a VSW chosen that close to |Vtp| (with the pair's margin still checked), so that the load
  behaves as a clamp near its full current (see note 4). The one prototype in that direction
  (VSW = 0.55 V at tt) raised the swing only from 52 to 63 % of VSW, so no sizing change tried here
  comes near 10 %; the row is open.

### 4. Range, overlap and oscillation at the hot and fast points (rows `range_low`, `range_high`, `band_overlap`, open)
- What failed (n0 = 6, five bits, nine points run): f_low is 471 MHz at tt 125 °C, 436 and 647 MHz
  at ff 27 and 125 °C (limit ≤ 400 MHz); f_high is 714 MHz at ss -40 °C (limit ≥ 800 MHz); the
  overlap of bands 0 and 1 is -7.7 % at ff 125 °C. At ff 125 °C bands 0 and 1 barely oscillate
  (2 to 70 mV of swing), and band 0 at tt 125 °C has 48 mV at the bottom of the well span.
- Cause: the loads' |Vtp| falls from 0.63 V (ss -40 °C) to 0.08 V (ff 125 °C) while VSW, which
  tracks Vtn, moves only from 0.85 to 0.72 V, so the unit current at the same drop, and the
  frequency, spread by about 6× over the nine points (the design review's DR1). Five bits with a
  base of n0 units give (n0 + 31)/n0 in units and less in frequency, because the switched loads add
  their own capacitance (band 31 / band 0 = 3.6 at tt 27 °C against 37/6 units). At a large
  overdrive the load is close to a linear resistor, the stage gain at the lowest bands falls to
  about the three-stage ring's need, and the ring hardly starts.
- Fix (proposed, not done): make VSW follow the loads as well as the pair: VSW from the Vtn replica,
  but no more than |Vtp| of a load replica plus about 0.2 V, which holds the load overdrive near
  the plan's 0.15 to 0.2 V at every point and cuts the current spread; or a sixth band bit (n0 ≈ 8,
  bits of 1 to 32 units). Either needs the nine-point table again.
- First run, for the record: n0 = 8 gave f_low = 546 MHz at tt 125 °C; n0 = 6 lowered it to 471 MHz.

### 5. Kvco smaller than planned
- Observed: |Kvco|/f = 0.03 to 1.2 per volt over the nine points (0.48 to 0.89 at tt 27 °C)
  against the plan's 1.5 to 4 per volt, because the load overdrive is large (note 3). Not a limit of the specification, but the filter
  (R = 2.5 kΩ, C1 = 250 pF) and the pump current were sized for κ = 2 per volt and need the measured κ.

### 6. Swing-reference filter resistor a sixth of its intended value
- What failed: the filter resistor was drawn as 1000 squares of res_high_po_0p35, taken as 2 MΩ;
  the kit's model gives about 1 kΩ per µm of length, 350 kΩ, so the pole was near 40 kHz against
  DR13's 12 kHz (and the divider drew about 5 µA, not 1 µA).
- Fix (done): the filter resistor is res_xhigh_po_0p35, L = 250 µm (about 1.8 MΩ); the measured
  -3 dB frequency from VTAP to VBP with the ring connected is 8.5 kHz at tt 27 °C. The divider's
  ratio (154 : 21) is unchanged; its comments now give the real values.

### 7. Bench: coarse steps on the first point of each band
- What failed: the first bench run read the first point of band 0 10 to 20 % low at 27 and 125 °C
  (a non-monotonic tuning curve).
- Cause: its time step came from a fixed guess of 40 MHz a unit, about 30 steps a cycle at 125 °C.
- Fix (done): the guess comes from the previous band's first point; a run whose frequency comes out
  more than 10 % above its guess is run again at the measured frequency (50 steps a cycle).

## Regulator

Each note: what failed, its cause, its fix. Early figures are from a hand-written prototype of the
cell run with the kit's `sky130.lib.spice`; later ones from `signoff sim signoff/ringpll.toml ldo`
on the schematic netlist.

### 1. A five-transistor first stage could neither swing the pass gate nor hold VRING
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

### 2. Compensation capacitor mis-sized: 26 degrees at 600 pF
- What failed: phase margin 26 degrees at 0.2 mA with 600 pF on VRING, crossover 2.4 MHz.
- Cause: a 25 x 25 um MIM (1.25 pF) where about 10 pF was meant, so the crossover sat above the
  pass device's pole at light load (gm of MP over the rail capacitance, about 1.7 MHz at 600 pF).
- Fix (done): CC = two 50 x 50 um MIM (10.1 pF) with RZ for a left-half-plane zero near 3 MHz.

### 3. Start-up from EN too slow: 2.26 us at tt, then 2.07 us at ss
- What failed: settle_us above the 2 us budget: 2.26 us at tt with CC = 15 pF, and 2.07 us at ss
  with CC = 10 pF and 8.3 kOhm of degeneration.
- Cause: the rise is first slew-limited (VRING rises at I_tail / CC) and then follows the closed
  loop, whose bandwidth is the crossover; with heavy degeneration the crossover fell to 0.54 MHz at
  ss (resistors high, MIM high), a closing time constant of about 0.3 us.
- Fix (done): 4.3 kOhm of degeneration with CC = 10.1 pF: crossover 0.8 MHz at ss, slew 4 V/us;
  settle_us 1.17 (tt), 1.52 (ss), 0.93 (ff), and at most 1.52 us over tt, ss, ff at -40, 27 and
  125 C.

### 4. VRING 3.9 % high at 0.2 mA, ff 125 C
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

## Detector, pump and loop filter

**Preset ladder taps off by 12 mV (first tt run).** The middle tap read 0.9448 of VRING instead of
0.9565 and the ladder drew 32 uA instead of 17 uA; the replica loop's gate VBP sat at the rail. Cause:
the replica OTA's tail node and the ladder's second tap were both named `T2` in the pump's
schematic, so the OTA's tail current was drawn out of the ladder. Fix: the tail is `TR`; the netlist
is checked for a name used by two blocks. Taps now 0.91493 and 0.95703 of VRING (targets 21/23 and
22/23).

**Source current low at the top of the span in the DN-only DC state.** With DN alone held on in DC,
the dummy buffer must sink the whole sink current, its input pair is then far out of balance, the
dummy sits tens of mV from WELL, and the replica that sets the lvt source's gate matches at the wrong
voltage: 2.5 % mismatch at 1.50 V and 4.0 % at 1.55 V (tt). Cause: a DC state that no pulse reaches
(the 2 pF dummy capacitor carries a pulse). Fix: the source current is measured with UP and DN both
on (dummy unloaded, as in the reset overlap and in lock): 0.47 % at tt. The DN-only figures are still
printed (`idn_dnonly_*`, `mismatch_dnonly_*`) so the harsher state stays visible; the buffer's tail
was raised from 20 to 40 uA so that it can carry up to 40 uA during acquisition.

**Reset pulse 0.79 ns and 2.4 fC per cycle at zero offset (tt).** Four long (L = 0.3 um) inverters
in the reset path made the overlap pulse 0.79 ns; UP ran 40 ps longer than DN because DN and DNB
drive the lvt PMOS switches (about 48 fF each) and UP and UPB the smaller NMOS switches, so the
steering pairs switched at different times. 2.4 fC at 28.9 uA is an 83 ps static phase offset,
against the lock row's 100 ps. Fix: two minimum inverters in the reset path and an 8 x 2/0.2 NMOS
gate-load dummy on UP and on UPB in the pump, so both pairs see the same load.

**Detector + pump transient stopped at ss, and the early cycles were wrong.** At ss 125 C the
transient stopped with "timestep too small" at a REF or FB ramp (with a 10 or 20 ps step limit), and
the printed charges of the cycles after it read 0 because a measure over a missing interval keeps
no value. Before that, the first cycles carried a slow settling of the pump's bit gates (each bit's
gate reaches VBN or VBP through a 0.42/0.15 pass switch onto about 1 pF, a few ns) from the
operating point: the sink carried 41 uA instead of 24 uA at 5 ns. Fix: the REF and FB sources are
plain PWL sources at {vdd} (no B-sources), no step limit, the first edge at 45 ns, and the deck stops
without printing any charge figure when the transient ends early.

**Detector gain 2.6x too high near zero offset (ss); open.** At ss 125 C the charge per cycle
changed by 1.25 fC between -10 and +10 ps (62 uA against Icp = 24 uA), 1.6x over +-50 ps and
1.07x over +-200 ps; tt 1.28x, ff 1.26x, ss -40 C 1.23x at +-10 ps. The detector's own outputs are
linear (UP width minus DN width moves 1.06 ps per ps of offset), and splitting the pump's charge by
switch puts the excess on the source side. Cause (partly shown): the source's common node PS follows
the dummy through its closed switch, so every kick that the UP and UPB edges give the dummy reaches
WELL as C(PS) x kick, and the kick depends on how close the UP and DN edges are; PS carries the
drains of all 63 source units. Fix so far: the dummy capacitor from 2 to 8 pF, which halved the
excess at ss (1.5x at +-10 ps, B-only run). Still to try: a smaller PS (fewer, narrower units),
feedthrough cancellation on the dummy, and a separate bias line for the two OTA tails, which now
share VBN with the sink's bit gates.

**Static charge at zero offset up to 1.8 fC; open.** -0.29 fC at tt, -0.97 fC at ss, +0.74 fC at ff
and -1.83 fC at ss -40 C (before the 8 pF dummy); at 24 to 35 uA that is a static phase offset of 10
to 70 ps against the lock row's 100 ps. Cause: UP's pulse is 40 to 50 ps wider than DN's at every
corner (DN's steering pair switches later, its lvt PMOS gates load DN more than the NMOS pair loads
UP even with the gate-load dummy) and the switches' charge injection differs. Still to try:
matched edges from the driver (size DN's driver for its load, not UP's) and half-size dummy switches
on WELL.

**Bench over its time budget at ff and ss -40 C; open.** 6.3 and 5.9 minutes against 5. Cause:
three pump instances are solved through both transients, and the 24 us preset run had a 20 ns step
limit. Tried: a 100 ns step limit on the preset run: tt and ss now 3.5 and 2.9 minutes, but ff
still 5.6 and ss -40 C 6.2 minutes. Still to try: fewer instances in the transients, or the preset
run in a deck of its own.

**Detector metastable at the operating point; the 8 pF dummy then spoiled the first cycles at ff.**
The operating point solved the detector's latches at a symmetric middle state (UPB 0.85 V at ff),
so the transient began with the steering pairs half on and the dummy away from WELL; with 8 pF on
the dummy it had not recovered by the first measured cycle, and at ff the charge at -200 ps read
1.39 fC (below that at -50 ps). Fix: `.nodeset` of both flip-flops' cleared state in the bench
(what the loop's reset gives).

# Failure notes: pump and filter resized to the measured ring gain (2 uA units, R = 3.3 kOhm)

**The dummy latched low and the source stayed off at Icp = 75 uA (first tt run at 2 uA a unit).**
After the DN-only DC sweep the detector transient began from a second operating point: the dummy
near ground, VBP at the rail, the source off, and about -18 uA net into WELL in every cycle
(q = -356 fC per cycle at zero offset); the DN-only source current read 0.5 nA. Cause: with UP off
the sink pulls its whole current from the dummy, and the follower that holds the dummy can source at
most its tail, a fixed 40 uA, less than the 75 uA sink; the dummy falls, the replica's OTA (which
compares the replica's node with the dummy) turns the source off, and nothing brings the dummy back.
The same state follows any long DN-only stretch of acquisition. Fix: the follower's tail is a base
of 5 units (10 uA) plus one unit for each unit on in the pump (six bit devices sharing the sink's
bit gates), so it can always carry the whole steered current.

**Static charge -5.3 fC per cycle at zero offset (tt, 75 uA), -5.2 fC at ss.** UP's pulse was 43 ps
wider than DN's at VDD/2 (the old 40 to 50 ps), and splitting WELL's current by switch at ss showed
the sink taking 40.5 fC and the source giving 35.3 fC. Causes, found one at a time in a short
detector-and-pump deck: (1) the dummy sat 9 to 20 mV below WELL (ss worst), and the source's common
node PS, which follows the node its switch connects, steps by that offset at each steering edge:
forcing the dummy to WELL moved the net charge at ss from -5.2 to +2.2 fC (about 0.3 fC per mV).
The follower's lvt mirror (4/0.5) had an overdrive of about 0.4 V at 36 uA against VDD - WELL =
0.31 V at ss, so its output device was in triode and the follower's gain gone. (2) The UP driver's
PMOS (4 um) made UP's rise, and so the sink's window, the longer. Fixes: the follower's pair 16/1
and lvt mirror 48/1 (dummy within -9 to +2 mV of WELL), then UP's output PMOS 3.2 um instead of 4
(chosen from runs at 2.5, 3.4 and 4 um at all four corners: 3.4 um gave -0.8 to -1.3 fC, 2.5 um
+1.3 to +5.4 fC).

**The low preset took 6 to 7 us to settle within 1 mV.** Cause: the 81 kOhm ladder's low tap has
about 6.4 kOhm of source resistance, plus 1 kOhm of switch, into C1 + C2. Fix: ladder units of
0.60 kOhm (2.85 x 4 um, 13.8 kOhm in all, 0.1 mA from VRING only while a preset is on), preset
switches 4 x 4/0.15 and a 3 x 4/0.15 foot switch: 1.29 us for the low preset and 0.34 us for the
high one at tt with the new filter; the bench's preset steps were shortened from 8 to 4 us.

**Pump current 3.6 % above icp x VREF/(18 R)/10.** At tt Icp = 75.2 uA at icp = 36 against
72.7 uA from 20.2 uA / 10; the bias mirror's reference side (the resistor copy at VREF, the NMOS
reference at its own gate) and the pump's source and sink sit at other drain voltages. Not fixed:
Icp*R still tracks over corners (the gain trim sets icp from the measured gain); noted so that the
model takes Icp from this bench, not from the code.

**Static charge still -0.56 fC (tt) and -0.94 fC (ss) at zero offset with 63 to 75 uA; open** (ff
-0.13 fC, ss -40 C -0.41 fC). The short
deck (the first cycles of zero offset) read -0.2 fC at tt for the 3.2 um UP driver; the bench's
later zero-offset cycle reads -0.56 fC at tt and -0.94 fC at ss, against the 0.5 fC aim (13 and
15 ps of static phase offset, against the lock row's 100 ps). Cause: what is left after the dummy fix
is the edge-shape difference of the two steering pairs (the NMOS sink switch conducts only near the
top of UP's swing, the lvt PMOS source switch near the middle of DNB's), which the driver sizes
balance at one corner only. Still to try: a driver PMOS of about 3.0 um (the sink's window shorter
by about 10 ps), or a steering pair whose switches both turn at mid-swing.

**The DN-only DC state of the harsher check degrades at ss (14.6 % at 1.50 V); not a pulse state.**
With DN alone held on in DC the follower must source the whole 63 uA sink current from its 73 uA
tail, its pair is far out of balance, and the replica matches at a dummy tens of mV off WELL.
Printed as before (`idn_dnonly_*`, `mismatch_dnonly_*`); the mismatch rows use the UP-and-DN state.

**Bench time over 5 minutes at ff and ss -40 C: closed.** With the preset steps cut from 8 to 4 us
(the presets now settle within 1.0 to 1.7 us) the bench ran in 216 s (tt), 241 s (ss), 264 s (ff)
and 247 s (ss -40 C) on one core, while other work shared the machine.

**Detector gain near zero offset, after the dummy fix (icp = 36): 118 % (tt), 107 % (ss), 142 %
(ff), 113 % (ss -40 C) at +-10 ps; 106 to 113 % at +-200 ps.** The ss excess of the first cut
(150 to 260 %) is gone at the new sizes (which change did it was not isolated); ff is now the worst. Open.

## Buffer and dividers

- **Counter speed from a first sizing without junction capacitance.** The first counter, simulated as
  hand SPICE without drain and source areas, divided by 8 up to 1.6 GHz at tt; the xschem netlist,
  which carries the kit's ad/as/pd/ps, miscounts above about 1.1 GHz at tt and 0.72 GHz at ss 125 C.
  Cause: the junction capacitance of the pass-gate chain (decrement gate, next-state mux, master
  gate) roughly doubles its delay. Fix: none yet; ss still leaves the counter above the 0.6 GHz that a
  1.2 GHz ring needs after the div2. Speed-up for the next cut: a registered load select already
  exists, so the next step is to replace the two pass-gate stages of bit 2 with one complex gate.
- **Bench: idle pulse sources set the time step.** The first full bench ran past 10 minutes: the
  sweep clocks, parked at zero amplitude but still at 1 GHz and above, put breakpoints at their edges
  in every run. Fix: an idle sweep clock is set to 1 kHz.
- **Bench: a verdict read after its plot was destroyed.** The first speed sweep read the pass/fail
  vector after `destroy all`, found nothing and stepped to 0 Hz. Fix: the verdict goes into a shell
  variable before the plot is destroyed.
- **Bench: the first FB edge is not a count.** Measuring the counter's period from its first FB edge
  gave a false miscount at 0.7 GHz (tt): the first edge comes out of the power-up state (the DC
  solution leaves one latch of the FB flip-flop half-way). Fix: periods from the second FB edge on.
- **Bench: the chain window at ff -40 C.** At ff the K = 4 run found only two FB edges and
  div_errors read 1: the counter can power up in state 7, so its first FB edge may come ten clock
  periods (25 ns) after the start, and the window of 5 ns + 3.3 FB periods was too short at K = 4.
  Fix: the window is 30 ns + 2.3 FB periods. Not a miscount: FB was 100.01 MHz once the window held it.
- **Bench: run time at ff.** The whole deck takes 3.5 to 3.8 minutes at ss and tt but 5.2 minutes at
  ff 125 C and 6.1 at ff -40 C, over the 5-minute budget: the speed sweeps climb further (to 8.3 GHz
  for the div2). Fix still to do: start the div2 sweep higher or cap it at 4 GHz (twice DR2's need).

## Closing the loop

- **Step 0: WELL started at 2.74 V.** The behavioural loop with `.ic v(well)=1.34` and `tran ... uic`
  started WELL at 1.34 V above VRING (2.74 V) and the pump drove it further up all run. Cause: with
  `uic` the series and shunt capacitors took their initial voltages across themselves, not as node
  voltages to ground. Fix: no `uic`; the operating point is solved with the `.ic` nodes held.
- **Loop bench: no band oscillated.** The first band choice measured 60 rising edges of CLK in a
  60 ns run, which no band under 1 GHz gives, so every measure failed and every band read as
  stopped. Fix: 10 periods after the 8th edge of a 45 ns run; and a binary search over the band bits
  (as the sequencer will do), 7 short runs instead of 32.
- **Loop bench: the run was cut at 4.08 µs of 6 µs.** The first whole-loop run (6 µs at a 20 ps
  step, every node saved) ran 0.53 s of CPU a ns and was stopped at 40 minutes; ngspice ends an
  interrupted `tran` and goes on with the control lines, so the waveform file looked whole. Fix:
  `.save` of only the vectors the figures read, a 25 ps step (50 a cycle at 800 MHz, the tool notes;
  0.35 s a ns alone on the machine), release at 0.1 µs and a 3 µs run; the bench now fails when the
  waveform ends before the run's stop time. In the sign-off run, with the other benches beside it, a
  corner still takes 25 to 39 minutes, so its time-out is 60 minutes against the plan's budget of 40.
- **Loop bench: power measures missing.** The measure windows were `.param` names, which ngspice's
  control language does not evaluate (`from=tw0`); then the figure parser dropped `meas` lines that
  go on with `from= to=` after the number. Fix: numeric windows, and a parser that takes the first
  number after `name =`.
- **Loop gain 35% under the plan with the plan's filter.** The ring's measured |Kvco|/f at 800 MHz
  at tt is 0.57 per volt (loop bench, band 14: −466 MHz/V), not the plan's 2; with R = 2.5 kΩ the
  pump needs about 95 µA for fc = 1.1 MHz and was clamped at 63 µA (1 µA steps), giving fc ≈ 0.73 MHz
  and a slow tail (the first locked run still moved 25 ps a µs at its end). Cause: the kit's lvt
  loads have |Vtp| 0.15 to 0.3 V under the plan's figure, so the load overdrive is large and the
  well tunes weakly (ring failure notes). Fix: the filter and pump resized from the measured κ
  (design review DR3): R = 3.3 kΩ, C1 ≈ 203 pF, C2 = C1/20 ≈ 10.2 pF (≥ 10x the well's 0.9 to 1.0 pF,
  DR4), pump steps of 2 µA.
