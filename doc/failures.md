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
- **Bench: the duty samples' run time (bench `buffer`, open).** Each mismatch sample of the row
  duty_cycle runs 200 ns of settling and 10 judged periods at 25 ps steps. It cost 95 to 100 CPU-s a
  sample at tt, 86 to 98 at ss and 115 to 125 at ff on a machine at a load of 5 to 7
  (`signoff sim signoff/ringpll.toml buffer --corner tt --samples 3`, and `--corner ss` and
  `--corner ff` with `--samples 2 -j 1`, in build/signoff/base_tt, base_ss and base_ff). A restart
  was tried in place of the long settling. A 45 ns run from the kick was stopped at the ring's last
  rising crossing, and its state seeded the next run as `.ic` on every node. The two coupling
  capacitors' voltages and the swing loop's mode were moved to their limits by Aitken's
  extrapolation of three samples at that crossing's phase, an 8-period run trimmed the capacitors
  again, and the judged runs were repeated until the coupling voltages drifted less than 0.03 mV and
  the swing integrator less than 0.01 mV over the judged periods. The restart itself is exact: the
  uncut run's state at 200 ns of tt sample 1, restarted, gives 49.2909 to 49.2912 % over windows
  starting up to 18 ns later, against 49.2912 % (decks in build/study/tt1). The extrapolated
  version halved the cost but moved the duty:

  | sample | uncut duty, % | restart duty, % | uncut cpu_s | restart cpu_s |
  |--------|---------------|-----------------|-------------|---------------|
  | tt 1   | 49.2912       | 49.2926         | 95.0        | 43.4          |
  | tt 2   | 49.6002       | 49.6046         | 98.2        | 45.1          |
  | tt 3   | 48.6372       | 48.6369         | 99.7        | 53.1          |
  | ss 1   | 49.3223       | 49.3257         | 86.3        | 46.4          |
  | ss 2   | 49.5979       | 49.6063         | 98.2        | 50.5          |
  | ff 1   | 49.6147       | 49.5726         | 115.2       | 49.4          |
  | ff 2   | 50.1704       | none (still drifting after 4 runs) | 125.3 | |

  The restart runs are build/signoff/new3_tt, new3_ss and new3_ff, at a similar load (5 to 7). The
  uncut deck of tt sample 2, run with every vector saved (build/study/tt2), reads 49.5971 to
  49.6034 % over windows starting from 140 to 200 ns, so the bench resolves the duty to about
  0.003 %, and the restart misses that at tt 2, ss 1, ss 2 and ff 1. Causes: the settling is not
  one exponential, so in tt sample 1 the extrapolation overshoots by 3 to 5 % of the remaining
  error. The swing loop's time constant differs by sample (about 7 ns in tt sample 1 and
  13 ns in sample 2). The source nodes of the off segments (sr_b0 to sr_b4 of each stage) drift by
  tens of millivolts with a time constant above 100 ns and are not settled at 200 ns either, and
  the coupling voltage of tt sample 2 still drifts by 0.022 mV over the uncut bench's own window.
  At ff 1 the drift bounds were met while the duty was 0.042 % low, so those bounds do not show a
  settled duty. Fix: none yet, and T_SETTLE stays at 200 ns. The duty's sensitivity to the off
  segments' nodes and a settled criterion that holds at ff are still to be found.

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

# Second revision (ring with the swing loop, logic, model): failure notes

Notes of the second revision, block by block: what failed, its cause, its fix. Each figure names
the run that made it (scratch runs are named by their folder; they are not kept in the project).

## Ring, second revision: six bits, segmented pair, swing loop


Runs below: scratch decks under ../scratch/ring (one band, one well point, ring + replica_bias on an
ideal 1.40 V rail, the kit's models through the same header that signoff writes), named "scratch
CORNER TEMP band b well W"; and the ring bench (`signoff sim signoff/ringpll.toml ring --corner C`).

### Stage (a): segmented pair, six bits, band plan

#### A1. Frequency spread of 6x: VSW now from the loads, at Vsg/R (design change)
- What failed: range_low, range_high and band_overlap at the nine points (first loop: 93 to 647 MHz
  f_low, 714 to 1969 MHz f_high).
- Cause (measured): with the swing held at 0.7 VSW by an ideal loop (scratch exp2, 20 units, tail
  current searched until swing = 0.7 VSW), VSW from the NMOS pair replica (0.75 to 0.87 V) still left
  the unit's frequency 634 to 1435 MHz at the well's top over the nine points (2.3x): the loads'
  |Vtp| falls about 0.5 V from ss -40 C to ff 125 C while VSW moves 0.13 V, so the load overdrive,
  and the speed, follow |Vtp|. VSW from an lvt load diode at a fixed 10 uA: 657 to 1239 MHz (1.9x).
  VSW = Vsg of an lvt load diode run at VSW/R (R a res_high_po string): 720 to 1084 MHz (1.5x; the
  rest is process, R and C), because the load's current then scales with VSW and f with 1/(R C).
- Fix (done): replica_bias makes VSW = Vsg of a unit load (lvt, L=0.5 W=1, body at VRING) whose
  current an amplifier sets to VSW/R, R = 68 kOhm of res_high_po (the same string gives VSET and
  the detectors' replica levels). This departs from the plan's "VSW from an NMOS replica of the
  pair" (DR1): the pair's margin is now checked at the swing peaks instead (pair_vds_margin_min_v).
  VSW at the nine points: 0.61 (ff 125 C) to 1.03 V (ss -40 C); tt 27 C 0.85 V.
- First start-up failure on the way: a PMOS-input amplifier could not leave the zero-current state
  (its inputs sat at 1.1 to 1.4 V, no headroom under 1.8 V); a start-up device now pulls the diode
  node down while the amplifier's output is low, and the amplifiers' inputs are lvt.

#### A2. Band range with per-segment pairs comes from the off segments' capacitance
- Observed (scratch tt 27 C): with each segment's pair switched at its drain and tail, band 16 (36 of
  83 units on) ran at 450 MHz against about 1 GHz for a lone 20-unit ring: the off segments' load
  drains, drain-switch junctions and wiring stay on the nodes and set the band range; a fixed
  capacitance that did not shrink with the band would have given only about 1.2x over 64 bands.
- Consequence: the six-bit ratio (band 63 at the bottom / band 0 at the top) is 3.1x at tt 27 C with
  n0 = 20; n0 = 24 gave 2.9x; n0 = 20 keeps the band step under 4 % (3.8 % at tt 27 C).

#### A3. Ring current at 800 MHz above 3.0 mA (project row, DR12; open)
- What failed: at tt 27 C the band nearest 800 MHz is band 63 at 4.2 mA (ring bench, tt 27 C); the top
  band at the span's bottom draws 4.7 mA (within the regulator's 6 mA).
- Cause: each unit carries about 17 fF of node capacitance (lvt load gate and junctions, the drain
  switch, the next pair's gate) and the swing loop sets about 16 uA a unit to hold 0.58 V of swing;
  800 MHz needs nearly all units at tt and more than all at ss. Tried: loads at L=0.35 (scratch v1-v3:
  band 32 at 936 MHz, 3.8 mA, but the tails left saturation and the loop lost control; returned to
  L=0.5 for flicker noise and the tail's headroom).
- Still to try: a lower VSET fraction (the current scales with the swing at the same speed), narrower
  drain switches, a smaller load unit with its own wire-load estimate.

### Stage (b): the swing loop and VSET

The loop (in replica_bias): NMOS peak followers (body at their source) and lvt PMOS valley followers on
OUTP/OUTN, each against the same followers fed with the string's taps TH and TL = TH - VSET at K
times the current (n Ut ln K of PTAT offset, DR29); two degenerated comparators summed on an
integrating node VINT (0.5 pF) that steers a copy of the replica's unit current into the ring's
tail diode: tail unit = (2 .. 12)/4 of the replica's unit current I_u, a mirror ratio (DR31).
VSET = VRING - VSR = 0.70 VSW (string tap), the replica's own static target (its unit, load gate at VBP,
held at VSET at I_u by the replica amplifier).

#### Attempt 1 (swing row): detector replica levels fixed, comparators undegenerated
- Changed: first closed loop (scratch, L=0.35 loads, VSW string 56 kOhm, K = 4).
- Figure: scratch tt 27 C band 63 well 1.20: swing +37 % over VSET; band 32 well 1.375: +22 %;
  band 0 well 1.55: +5.6 % (nine points not run).
- Why short: the ring's peak fell 0.1 to 0.2 V under TH while its valley sat 0.2 V under TL; each
  comparator (a plain pair, linear over about +-0.1 V) saturated in the opposite sense and their
  outputs cancelled, so the loop held a swing 20 to 37 % large; also the peak comparator's PMOS output
  could not reach VINT's level (no compliance).

#### Attempt 2: degenerated comparators (30 kOhm, linear over +-0.3 V) and a folded output
- Figure: scratch tt 27 C (L=0.5 loads, 80 kOhm string, K = 4): band 63 well 1.20 +16 %, band 32 well
  1.375 +12 %, band 0 well 1.55 +7.5 %; detector error -6 to -9.5 % of VSET.
- Why short: the comparators' gains differ (PMOS and NMOS pairs) and their low transconductance
  turns a mirror's Vds mismatch into 10 to 40 mV of input offset that moves with the ring's common
  level; the NMOS peak followers' body effect moved with the falling peak (0.13 V between band 0 and
  band 63, about 4 % of VSET); and at band 63 the loop sat at its lowest ratio (1x I_u).

#### Attempt 3: peak followers with their body at their source, ratio range 0.5x to 3x, K = 5
- Figure: scratch tt 27 C: band 0 well 1.55 +0.4 %, band 32 well 1.29 +3.6 %, band 63 well 1.20
  +6.3 % (K = 6: -6.9 to -0.9 %); n0 = 20, 68 kOhm string: ss -40 C band 63 well 1.20 +15.4 %,
  ss 125 C +4.6 %, ff -40 C band 0 well 1.55 +2.3 %, ff 27 C -14.6 %, tt 125 C -21.7 %,
  ff 125 C -42 % (detector error +38 % of VSET).
- Ring bench, tt 27 C (first full version of the bench, scratch run): swing_error_max_pct = 21.8,
  from the first point of each group of four bands (the loop restarted with the ring, not settled
  in 12 periods); 3 to 9 % at the other points.
- Why short: (1) at the hot points the valley followers (lvt PMOS) and the replica followers run
  out of weak inversion in different ways, so the PTAT offset that centres tt 27 C is 20 to 40 % of
  VSET wrong at 125 C; (2) the detectors' error depends on the waveform's shape (flat-topped low
  bands against near-sinusoidal high bands), 6 % of VSET from band 0 to band 63 at tt 27 C.

### Bench failures on the way (benches/ring.sp)
- Run time: one transient per band and well point (the old bench's pattern) would need 320 runs,
  each with the loop settling from a restart: about 25 CPU-minutes a point. Fix: one transient per
  group of four bands, the well stepping through its five points and the band bits B0, B1 stepping
  while the ring and the loop keep running; each group starts from the previous group's settled VINT,
  SMAX and SMIN (.ic). Scratch run tt 27 C: 311 s (first version, holds of 5 tc; over the 4-minute
  aim by about 30 %).
- First points of each group unsettled: a 12-period first hold left the loop 10 to 20 % off (swing
  of band 0 at the well's bottom 0.456 V against VSET 0.584 V, scratch tt 27 C); fix: the detector
  hold nodes are started from their settled values as well.
- Margins read 10 (no sample): an elementwise comparison used as a mask is not a 0/1 vector in
  ngspice's control language. Fix: the margins are read at the instants of the differential peaks
  (meas max_at / min_at, then find ... at=).
- kappa from the two points 20 mV apart came out 0.01 to 0.74 per volt with no trend: one-cycle
  frequencies two periods after a 20 mV step carry the loop's settling. Fix: the chord between
  VRING-0.11 and VRING-0.015 V (95 mV).
- The next group's expected frequency read the .param n0 from the control language (undefined) and
  then mixed MHz with Hz (tc of milliseconds): the runs of 2026-12-21 at ss and the first at tt were
  void. Fix: n0 as a control variable, the figure in Hz.
- Lowest bands at the well's top read as "did not oscillate" at ss -40 and 27 C: their period is up
  to 1.7 tc, so two crossings did not fit in the window. Fix: a 6 tc hold and a window from 3.9 tc
  before its end at the well's top.
- Two `signoff sim ... ring` runs at once share build/signoff/ringpll.sim.ring: the second is refused
  (and a later run empties the folder of an earlier one). Use --out for a second corner.


## Ring, second revision: speed, bench, further swing attempts


Runs below: scratch decks under ../scratch/ring2 (the ring bench or a short deck, the kit's models through
the same header that signoff writes, the cells netlisted from the schematics), named "scratch BENCH CORNER TEMP";
and `signoff sim signoff/ringpll.toml ring --corner C --out DIR` runs, named by their folder.

### Bench failures (benches/ring.sp)

#### B1. "Timestep too small" at a band-bit source stopped whole groups of bands
- What failed: the top group (bands 60..63) at every tt temperature, and at tt -40 C every group from
  band 44 up (14 points), with "Timestep too small; timestep = 3e-23: trouble with node vb5#branch"
  (ring bench, signoff tt runs of the first designer).
- Cause: the step collapsed to about one rounding unit of the time (3e-23 s at 1e-7 s) at a corner of the
  piecewise-linear well and band-bit sources (the mechanism is in B3). It depends on tc only: the
  same group ran to its end with tc 0.3 % different (scratch group-15 deck, tt 27 C), and a failed group
  made the next ones fail at the same instant because the next tc was not updated (the failed group
  printed no top-band frequency). Not a circuit fault.
- Fix: a transient that stops before its end is run again with tc 0.37 % longer (up to three times);
  the run prints a note naming the group. Scratch ring bench at tt -40, ss -40, ff 125 C: 1, 1 and
  3 groups needed one retry each, every point ran, summary figures printed.

#### B2. The swing loop is read before it settles: zig-zag band steps, kappa 0.02 to 0.1 per volt
- What failed: band_step_max_pct 9.8 % (ss -40 C), 7.2 % (tt -40 C), 5.1 % (ff 125 C); kappa at the band
  nearest 800 MHz 0.11 (ss -40 C) and 0.022 per volt (tt -40 C) (scratch ring bench with the fix of B1,
  first designer's schedule). At ss -40 C every odd band (well swept downwards) ran 6 to 9 % faster than
  the even band above it, with a swing 7 % smaller (0.775 V against 0.835 V).
- Cause (measured, scratch step deck: band 32, well stepped 50 mV): the swing loop settles with a time
  constant of about 10 to 15 ns (40 to 60 ns from a cold start), while a hold of 5 tc is 6 ns at the top
  bands. Bands swept downwards were read on the tail of the 0.165 V step from the well's top, bands
  swept upwards on the small steps; kappa of an odd band mixed both. Not the circuit's static behaviour.
- Fix: every band sweeps the well upwards (the band bits switch while the well returns to its bottom),
  so the band step, overlap and kappa compare points with the same history; each group starts from the
  loop's state in the previous group's top band at the well's bottom; a 60-period pre-run of band 0
  starts the first group (its first point read 20 % off before); and the band nearest 800 MHz at the
  middle preset is read again in a run of its own, 60, 40 and 40 periods at VRING-0.11, -0.015 and
  -0.06 V (f_800_band_mhz, i_ring_800_ma, kappa_800_per_v; band_800 from the sweep). The middle well
  point is now the middle preset, VRING - 0.06 V (was -0.035 V). KLU as the solver (8 % less time, same
  figures). Holds 8 tc (a group's first point), 7 (bottom), 6 (top), 4 (between): 101 tc a group.
- Still short: the sweep's points at the top bands are read before the loop has settled, so the swing
  row and the band step carry a bench part (B4). The settled run fixes kappa: with 35/25/25 periods it
  read 0.01 to 0.45 per volt (final runs, e.g. 0.01 at ss -40 C); with 60/40/40 it reads 0.521 at ss -40 C
  against 0.493 from a scratch probe held 100/70/70 ns (scratch bench run ../scratch/ring2/v5_ss_-40).
- Run time: 5.1 CPU-minutes a point (303.6 s user, ss -40 C, scratch run v5_ss_-40, machine at load 9 on
  8 cores), over the 4 minutes asked; 5.9 with the longer holds (122 tc a group) that read the swing
  better. Not cut further: shorter holds read the loop further from its settled state.

#### B3. The same stop in the settled run, and its cause
- What failed: `signoff sim ... ring --corner ff --out ../scratch/ring2/so_ff` (folder now
  ../scratch/ring2/v2logs/so_ff), ff -40 C: the settled
  run of band 41 stopped at 87.504 ns = 70.00 tk, exactly on the corner of its well step, "trouble with
  node vb5#branch" (a constant source), so the summary was not printed; the sweep needed 2 to 5 retries
  a point (each about 20 s).
- Cause: the maximum step was tc/50 and every source corner sits on a multiple of tc/4, so the stepping
  reached a corner a rounding error short of it and the next step (3e-23 s) failed.
- Fix: 50.3717 steps per tc (tk), a ratio that keeps the steps off the corners; the retries stay, and
  the settled run has its own. Since then no retry in 19 runs (the two nine-point runs and v5_ss_-40).

#### B4. ss -40 C: the band step reads 9 % from a zig-zag of the bench, not of the ring
- Observed: ss -40 C band steps alternate +4..+9 % / -2..-3 % with the band's parity (bands 4g+1, 4g+3
  faster, their swing 8 to 10 % of VSET smaller), band_step_max_pct 8.97 (nine-point run below); not at
  tt 27 C (0.4 to 0.9 % at the top bands).
- Cause: the loop's slow settling at ss -40 C (the bench reads at 5 to 10 tc): settled, bands 60 and 61
  differ by +0.7 % at the middle preset (scratch probe, ss -40 C: 693.7 and 698.5 MHz) with the same swing
  (+16.5 %).
- Not fixed (longer holds cost run time; a faster loop is the real fix, DR30).

### Swing row: further attempts

#### Attempt 4: detector followers four times wider and biased at a quarter of the current (K = 5 kept)
- What changed (replica_bias): peak followers nfet W=2 -> 8 (MDNOUTP/N, MDNR1/2), valley followers lvt pfet
  W=2 -> 8 (MDPOUTP/N, MDPR1/2); their bias sources L=2 -> 8 (MDNI, MDNIR) and L=1 -> 4 (MDPI, MDPIR), so
  0.6 uA a detector and 3.1 uA a replica: both in weak inversion at every corner, so that the ratio K
  gives the PTAT offset n Ut ln K that it was meant to.
- Figures (scratch step deck, band 32, well VRING-0.06, swing held by the loop, 145 to 295 ns): the
  detectors' own error at ff 125 C went from pk +0.027 / valley -0.111 V to +0.003 / -0.003 V; settled
  swing ff 125 C 0.278 -> 0.376 V (VSET 0.413: -33 % -> -9 %); ss -40 C 0.810 -> 0.789 V (VSET 0.702:
  +15 % -> +12 %). Ring bench, quick version (bands 0..3), ff 125 C: detector error at band 0 +32..+46 %
  -> +1.3..+4.2 % of VSET.
- Why short: (1) at ff 125 C the low bands cannot reach VSET at all: the loop rails at its largest ratio
  (VINT at 0.4 V and falling, scratch step deck band 0) with the tails out of saturation (-0.06 to
  -0.11 V at the swing peaks), so the swing stays 20 to 40 % low and the ring runs fast (band 0 at the
  well's top 428 MHz, over the 400 MHz of range_low); a larger ratio (14/4 in place of 10/4) raised it
  only to -17 % with the tails further out; (2) at -40 C the detectors still read 3 to 4 % of VSET low
  each (pk -0.024, valley +0.028 V at ss -40 C): the conduction-angle shortfall grows with the swing
  (n Ut ln sqrt(2 pi A / n Ut)) and a fixed K cannot follow both the amplitude and the temperature.

#### Attempt 5: replica follower ratio K = 10 (was 5)
- What changed: MDNIR and MDPIR mult 5 -> 10 (on top of attempt 4 and VSET = 0.6 VSW), for the
  detectors' shortfall at -40 C.
- Figures (scratch probe, settled): ss -40 C band 0 swing error +2.4 / +0.8 / +3.7 % at VRING-0.20 / -0.06
  / +0.15 V (was +9 / +15 / +11 %); band 63 +14 / +3.8 / +2.3 % (was +16 / +16 / +20 %), and 5.6 % faster at
  the middle preset (749 MHz) for 7 % less current; but ff 125 C band 63 -40 / -23 / -20 % (was -5 / -1 /
  0 %), its f at the well's bottom down from 992 to 809 MHz, and band 0 -47 / -45 / -45 %.
- Why short: a fixed ratio sets one PTAT offset; the shortfall it must cancel grows with the swing and
  falls with temperature differently, so K = 10 centres -40 C and over-corrects 125 C by as much as
  K = 5 under-corrects -40 C. Not installed (K = 5 kept).

#### The swing row after five attempts: analysis (architecture, section 3, "The swing")
The row stays pending with its best figure (20.8 % at ff 27 C; 20.8 to 41.0 % over the nine points
in the sign-off run named in the README). Three parts of the error are each near or above the
10 % limit on their own, and no change tried moves one without another:
- The detector's conduction-angle shortfall. A follower that conducts only near the crest reads
  low by about n Ut ln(sqrt(2 pi A / (n Ut))) a side (DR29), which depends on the swing A, the
  waveform's shape (it changes from band to band as the off segments load the nodes) and the
  temperature. The replica followers at K times the current cancel n Ut ln K, one PTAT term: K = 5
  leaves -40 C reading low, K = 10 over-corrects 125 C (attempts 3 to 5). The detectors' error reads
  13 to 21 % of VSET in the ring bench.
- The actuator's range at the fast hot corner. At ff 125 C the low bands need more tail current than
  the mirror's largest ratio (3 times the replica's unit) gives before the tail leaves saturation
  (the tail's margin at the swing peaks is -0.015 to -0.097 V over the nine points): the swing
  stays under VSET there whatever the detector reads.
- The comparators' offsets (attempt 2: 10 to 40 mV from the mirrors' Vds mismatch, against a VSET
  of 0.36 to 0.61 V) and the swing loop's ringing after each band or well change (it settles in
  60 to 250 ns, longer than a bench can afford for every point).
Lowering VSET from 0.7 to 0.6 VSW gave the tail more headroom, but the row stayed above 20 % at
every point in the two nine-point runs of the 0.6 VSW cells (the tables above), since the
detector's share does not shrink with it. Not tried, for want of time: a detector whose shortfall
cancels in a differential measure (a replica detector driven by a matched waveform at the ring's
frequency rather than by a DC level), and more headroom for the tail (a ring rail above 1.40 V is
not open: the specification fixes it).

### Speed at the slow corner (range_high at ss, the lock band below band 60)

#### S1. ss -40 C against ff 125 C: every knob tried moved both ends together
Probe runs (scratch deck `step/probe.sp`: one band, the loop running, well held 100 ns at VRING-0.20,
70 ns at -0.06 and 70 ns at +0.15 V, each read over its last 12 ns, i.e. settled), and the quick ring
bench (bands 0..3 and 60..63 only). "wd" is attempt 4 (detectors); f63 = band 63 at the well's bottom,
f63m = band 63 at the middle preset, f0 = band 0 at the well's top (f_low).

| variant | ss -40 C f63 / f63m MHz | ff 125 C f0 MHz | note |
|---|---|---|---|
| first designer's cells (ring bench, old schedule) | 707 / (678) | 425 | ff 125 C swing at band 0 -33..-49 % |
| wd (attempt 4) | 686 / 650 | 428.5 | ring 3.98 mA at f63m |
| wd, string 68 -> 54 kOhm (all 1.27x faster) | - | 511 (quick bench) | band 0 swing at ff 125 C -41..-71 % |
| wd, pair W=2 a unit (was 1) | 641 (quick bench) | 363 (quick bench) | off segments' pair gates slow every band |
| wd, pair W=2, tails and tail switches W=4 | 561 / 521 | 387 (quick bench) | tail margin at ff 125 C -0.007 V |
| same, string 60 kOhm | 612 / 572 | - | |
| wd, tails and tail switches W=4 | 644 / 603 | 447 | |
| wd, VSET = 0.6 VSW (string taps) | 753 / 709 | 425.8 | ring 3.64 mA at f63m; tail margin at f63 >= 0 at ss -40 C |
| wd, VSET = 0.5 VSW | 770 / 753 | 423 | swing error +20..+32 % at ss -40 C |

- Cause: over the nine points the ring's speed spreads about 1.9x at a given band (ss -40 C against
  ff 125 C), against a six-bit range f63/f0 of 2.9 to 4 within a point; covering 400 to 800 MHz needs
  f63(ss -40 C) / f0(ff 125 C) >= 2.0 (2.2 with the lock band below band 60), and the best set reaches
  753 / 425.8 = 1.77. Most of the spread is the swing loop's: at ff 125 C the low bands cannot reach
  VSET (the loop rails at its largest ratio with the tails out of saturation, so the swing stays 20 to
  40 % low and the ring runs fast), while at ss -40 C the swing sits 12 to 20 % above VSET (detectors
  reading 3 to 4 % low a side at -40 C; the other 5 % or so of VSET is not the detectors' and is
  probably the comparators' offset, not measured), so the ring runs slow. A faster
  unit (lower string resistance) moves both ends up; a larger fixed capacitance (wider pair) moves
  both down.
- Kept: VSET = 0.6 VSW (the only change that sped the slow end and left the fast end's f_low alone:
  at ss -40 C the loop holds the swing, so a smaller target runs faster at less current, while at
  ff 125 C band 0 runs railed either way), with attempt 4: the intermediate nine-point table below.
- Still to try: make the low bands reach VSET at ff 125 C (a tail with more headroom at the low bands,
  a larger ratio range once the tails stay saturated), and a detector offset that follows the swing's
  amplitude as well as the temperature (a fixed K cannot: attempt 5), and measure the comparators'
  offset, so that ss runs at VSET; then the range can be centred.

#### S2. Drain switches W=1 a unit (was 2): the slow end reaches 800 MHz, the fast end's f_low is lost
- What changed (delay_cell, and the replica's drain switch MRDS): MDA*, MDB* W=2 -> 1 (their drop about
  50 mV at 40 uA, inside the pair's margin).
- Figures: scratch probe, ss 125 C: band 63 at the middle preset 661 -> 770 MHz (+16 %) at 3.11 mA (was 3.24),
  band 0 at the well's top 245 -> 294 MHz; ff 125 C band 0 at the top 426 -> 499 MHz. Scratch ring bench
  (folders ../scratch/ring2/n_ds1/C_temp_-40, bench with 122 tc a group): tt -40 C f_low 279, f_high 1061,
  band_800 38 (810 MHz, 3.10 mA, kappa 0.39); ss -40 C f_low 220, f_high 948, band_800 52 (802 MHz, 3.26 mA,
  kappa 0.23); ff -40 C f_low 372, f_high 1260, band_800 24 (812 MHz, 2.93 mA).
- Cause of the gain: the drain switch's junction, overlap and on-channel (with the pair's drain behind
  it) were about a sixth of each node's capacitance, on and off segments alike.
- Kept, for the order of priorities (speed at ss first): the lock band at ss -40 C is now band 52 with
  eleven bands above it, the ring current at 800 MHz falls 15 to 20 %, f_low stays under 400 MHz at ff
  -40 C (the loop's ff corner); but f_low at ff 27 and ff 125 C rises above 400 MHz (range_low), since
  the whole ring is faster. See the final table.

### Ring current at 800 MHz (ring_current, DR12)
- Figures: intermediate set 2.98 to 4.03 mA (over 3.0 at 8 of 9 points); final set (S2) 2.21 to 3.34 mA,
  over 3.0 mA at tt -40 C (3.07), tt 27 C (3.05) and at ss (3.14 to 3.34): see the final table.
- Cause: 800 MHz needs band 59 to 63 at tt and ss (nearly every unit on), and each unit carries about
  17 fF a node at about 16 uA for its swing; the ring is 0.6 to 1.0 mA over at tt and ss. VSET 0.6 VSW
  took 9 % off at the same band (3.64 against 3.98 mA, ss -40 C band 63, scratch probe); the rest needs
  a unit with less capacitance or the band at 800 MHz lower in the plan (both also set the range).


## Ring, third revision: off segments, the layout's wire budget, a faster unit

Runs below: `signoff sim signoff/ringpll.toml ring --corner C --at temp=T --out build/signoff/NAME`,
named by their folder, and scratch decks (one band at one well point, the ring and the replica bias
with its swing loop from the ring bench's starting state, 160 periods read over the last three; the
header that signoff writes; cells netlisted from variants of the schematics), named "scratch NAME".
Neither is kept in the project.

### R1. An off segment's bias halves conducted across the outputs (DR32)
- What failed: band 0 at ff 125 C ran 499 MHz at the well's top with its swing 41 % under VSET and the
  tails out of saturation (the README's nine-point table).
- Cause: an off segment opened its loads' source SR but left the bias halves' gate at VBP, so they
  conducted from the high output into SR and the diode halves passed that current into the low output.
- Fix (done): every band segment's bias halves take their gate from GB_bk, which an nfet connects to
  VBP while the bit is high and a pfet pulls to VRING while it is low. Ring bench on those cells with
  the 20 fF estimates (gs_ff125, gs_tt27): ff 125 C f_low 398.7 MHz, swing error 17.8 %, tail margin
  +0.083 V; tt 27 C f_low 279.2 MHz, f_high 1012 MHz, tail margin +0.102 V.
- Left: at ff 125 C band 0 still draws 22 % less current than band 1 for 5 % fewer units and overlaps
  it by 1.7 % (gs_ff125); the loads' |Vtp| there is 0.067 V (vtp_v), so an off segment's diode halves
  may still conduct at Vgs = 0 through the open SR. Not measured further.

### R2. At the layout's 100 fF a stage node the top band missed 840 MHz at ss 125 C (DR34)
- What failed: with the wire-load estimates at the drawn ring's budget (100 fF a stage node, OUTP and
  OUTN included) band 63 at the well's bottom ran 750.5 MHz at ss 125 C (scratch A).
- Cause: the unit's own capacitance, mostly the diode half's gate and the drain junctions on the node.
- Variants (scratch runs; ss 125 C band 63 at the well's bottom, ff 125 C band 0 at its top):

| variant | ss 125 C MHz (mA) | ff 125 C MHz |
|---|---|---|
| A: gate switches, 100 fF | 750.5 (3.60) | 340.7 |
| H: A, drain switches W=0.7 (and the replica's MRDS) | 781.8 (3.57) | |
| G: A, loads L=0.4 W=0.8 (and the replica's MVD, MRD, MRB) | 807.4 (3.21) | 371.5 |
| C: A, loads L=0.35 W=0.7 (replica alike) | 829.8 (3.00) | 398.9 (70 periods) |
| B: C with the replica's VSW diode MVD left at L=0.5 W=1 | 971.3 (3.72, 70 periods) | 524.2 (70 periods) |
| K16: C and H, n0 = 16 | 862.7 (2.83) | 360.8 |
| K18: K16 with n0 = 18 | 865.7 (2.90) | 389.3 |
| P: K16 with the pair W=0.84 (two 0.42 um fingers, and the replica's MRP) | 898.2 (2.87) | 377.4 |

- The shorter load narrows the range over the corners (f63 at ss 125 C over f0 at ff 125 C: 2.20 for A,
  2.17 for G, 2.08 for C), since its |Vtp| falls more at the fast hot corner, so the faster unit needs a
  smaller base. The bench reads differently from the scratch runs: K16 gave f_high 839.3 MHz at
  ss 125 C (k16_ss125) and P band 0 at the well's top 389.7 MHz at ff 125 C (p_ff125, stopped after
  three groups).
- Fix (done): loads L=0.35 W=0.7, drain switches W=0.7, pair W=0.84, n0 = 15, and the replica's copies
  of the unit alike. Nine-point runs: r15_* (the bench before R3's fix) and k1_* (after it).
- Cost: the load's flicker noise at the same current is 3.2 dB higher at 1 kHz (28.0 against
  19.4 pA/rtHz at 12 uA, a diode-connected unit at tt 27 C, scratch noise deck); the band step at the
  lowest bands is above the plan's 4 % (1/15 more units at band 0).
- Left (range_low, open): on the bench with R3's fix band 0 at the well's top runs 385.6 MHz at
  ff 125 C (k1_ff125), over the 380 MHz target, and band 0 overlaps band 1 by 4.97 % at ff 27 C
  (k1_ff27). Three attempts at the low end: n0 = 16 (K16, k16_ff27: 350.1 MHz at ff 27 C, read on the
  old bench), the pair at W=0.84 with n0 = 16 (P, p_ff125: 389.7 MHz at ff 125 C) and n0 = 15
  (r15_ff125: 372.6 MHz on the old bench, k1_ff125: 385.6 MHz on the fixed one). At ff 125 C the low
  bands' swing stays 8 to 25 % under VSET (the swing loop at its largest ratio), so the ring runs
  fast there; at VSET band 0 would run about 356 MHz (385.6 x 0.253 / 0.274 V). A smaller base cannot
  help both ends: 1/15 more units already costs a 6.1 % step at band 0, and the overlap is the band's
  tuning range (about 11 %) less that step.

### R3. The ring bench read band 0 and each group's first band while the ring was still building up
- What failed: with the K16 cells at ff 27 C (k16_ff27) band 0 read 372.2, 347.1, 345.1, 355.5 and
  350.1 MHz over the well span (not monotonic) and band 1 418 MHz at the middle preset, a step of 21 %
  for one unit in 17, so overlap_min_pct read -5.1 %; bands 4, 8, 12 and 16, each a group's first band,
  read 4 to 7 % under the trend with 15 % less current. A scratch run of the same cells, settled, put
  band 0 at the well's top at 372.7 MHz. The final cells gave overlap_min_pct -4.8 % at ff 27 C and
  4.6 % at tt 27 C the same way (r15_ff27, r15_tt27).
- Cause: every transient started from the ring's balanced operating point with a kick on stage 1
  alone, so the ring's swing built up over the first periods, the swing loop answered that, and the
  first band read 8 tc later was still on the loop's recovery. A 150-period pre-run in place of 60
  changed nothing (scratch gs v2: band 0 343.7 against 343.4 MHz at the middle preset).
- Fix (done): the kick sets all three stages 60 degrees apart near their swing. Scratch runs of the
  bench's first two groups at ff 27 C on the final cells (gs v0 with the old kick, v1 with the new):
  band 0 at the middle preset 343.4 -> 388.5 MHz, band 4 434.5 -> 484.5 MHz, their swing within 2 % of
  VSET (was -11 and -9 %), least overlap of bands 0 to 7 -4.8 -> 5.0 %, and 127.3 -> 119.1 CPU-s. The
  nine-point table of the fixed bench is in the runs k1_*.

### R4. The ring bench's run time (open)
- What failed: 675 to 899 CPU-seconds a point on this machine (cpu_s of the gs_*, k16_* and r15_*
  runs), against about 5 CPU-minutes a point in the last sign-off and a budget of 15 CPU-minutes over
  the nine points.
- Cause (scratch profile: group 15 of gs_tt27's deck alone, tt 27 C, `rusage all`): one group is
  5294 time points, 19948 Newton iterations and 44.9 s of transient, 34.5 s of it loading the
  devices (40.2 s with the cells before the gate switches, which add 36 devices). The sixteen groups
  are about 80 % of the run, the settled run about 7 %, the pre-run about 3 %, the operating points
  and AC runs under 2 %. The step is 50.37 a tc (the tool notes ask for 50 a cycle), no step was
  rejected and no group was run again.
- Not cut: what no row reads (the saved vectors, the measures, the operating points) is under 2 % of
  the run; every larger cut (holds, steps a period, the pre-run, the settled run) moves the figures,
  since the points are read while the swing loop is still settling.
- R3's kick, a fix that moves the figures and so no cut, changed the run by -27 to +16 % (k1_tt27
  628.5, k1_ss27 792.1, k1_ss125 691.9, k1_ff27 752.3, k1_ff125 573.7 CPU-s, against 785.2, 684.5,
  788.3, 776.4 and 788.0 for r15_* on the same cells, on a machine shared with other work); still
  about 10 to 13 CPU-minutes a point.

### R5. The ring bench's run time, second attempt (open)
Runs: `signoff sim signoff/ringpll.toml ring --corner tt --at temp=27 --out build/signoff/NAME` and scratch
copies of its deck under build/signoff, on a machine at a load of 5 to 7 on its 8 cores.
- What failed: 628.2 CPU-s at tt 27 C (ring_base_tt27) against the 120 asked on a quiet machine.
- Cause: every row reads the swing loop while it still settles. Read one cycle earlier and one
  cycle later at every point (the same run with its waveforms written, scr_ring_w), the figures at
  tt 27 C are: f_low_mhz 251.14 and 249.75 against 250.13, f_high_mhz 1091.1 and 1100.4 against
  1096.0, overlap_min_pct 9.54 and 10.44 against 10.04, swing_error_max_pct 26.66 and 20.94 against
  23.43, pair_vds_margin_min_v 0.2673 and 0.2463 against 0.2673, tail_vds_margin_min_v 0.0719 and
  0.0760 against 0.0766. A shorter hold or a changed well step reads another point of that settling.
- Tried and rejected:
  - Fewer well points. In the nine logs of the .ci/run of c91a1f2 the swing maximum falls on
    VRING-0.11 V at tt -40 C (23.65 % against 23.41 % at the span's ends), the tail margin's minimum
    there too (0.10632 against 0.10662 V), and the pair margin's minimum on -0.11 and -0.06 V at ss
    125 C (0.1838 against 0.1873 V), so those points stay. No maximum falls
    on -0.015 V, but without it the well steps 0.21 V to its top in place of 0.165 V, and
    swing_error_max_pct read 26.65 % against 23.43 % (85 tc a group, 560.2 CPU-s, ring_now3_tt27).
    The other rows' figures moved less than a cycle's shift.
  - 30 trap steps a period in place of 50 (`signoff sim ... --out build/signoff/ring_s30` from a
    scratch tree, tt 27 C, load 4 to 6): 611.3 against 628.2 CPU-s, since the steps are set by the
    truncation error and not by the step limit, and the figures moved (f_high_mhz 1092.69 against
    1096.01, tail_vds_margin_min_v 0.0711 against 0.0766, i_ring_800_ma 2.2719 against 2.2400).
  - `.options bypass=1`. On groups 0 and 1 alone (scr_ring_b0 against scr_ring_b1) it moved
    f_800_band_mhz from 399.16 to 397.58 MHz, i_ring_800_ma from 1.1247 to 1.1183 mA and the tail
    margin from 76.6 to 73.3 mV.
- Open: the settled run is settled (i_ring_800_ma 2.24003 and 2.23999 mA over its last two windows,
  scr_ring_w), so a run held at the middle preset alone would save about 4 % of the bench. It was not
  tried. A swing loop that settles within the holds (DR30) is what would let the holds shrink.

### R6. ring_top: 100 ns from a cold start for five cycles, and no figure in signoff
- What failed: 413.6 CPU-s at tt 27 C (`signoff sim signoff/ring.toml ring_top --corner tt --at
  temp=27 --out build/signoff/top_base_tt27`), and signoff took no figure from it or from ss 125 C
  (top_base_ss125): "not measured", since ngspice warned "IC on non-existent node" for xrep.vint, smax
  and smin. The drawn replica bias has no internal labels.
- Cause: from the operating point the extracted swing loop settles and rings for about 80 ns. At tt
  27 C five cycles read 678 MHz from 2 ns, 700 from 26 ns, 697.4 from 70 ns, 696.0 from 88 ns and
  693.0 from 110 ns (scratch run of the deck to 120 ns, scr_top1).
- Tried and rejected: the transient started from that run's state at 78 ns (the ring's labelled nodes,
  VBP, VBN and the 55 named nets of the replica bias) and read the same five cycles from 10 ns of a
  22 ns run. At tt 27 C it read 695.974 MHz against 696.022 (694.856 one window later) in 113.4 CPU-s
  (top_new2_tt27), but at ss 125 C 628.587 MHz against 577.902 (top_new_ss125 against
  top_base_ss125), with a swing of 0.591 V against 0.512 V, while the frequency moved only 0.13 %
  between the two windows read, as at tt. Held without the replica's nets,
  the ring's nodes and VBP started the loop at its limit instead (637 MHz, 0.73 V swing, scr_top3). A
  cut of this kind needs each point's own state.
- Fix (the figure only): the .ic and .nodeset on the schematic's nodes are gone, so the run is the same
  and signoff reads its figure.

### R7. An off segment's load sources drifted for over 100 ns after each start and band change

Scratch decks here: the duty bench's deck of a mismatch sample at tt 27 C (band 36, with the header
and cells that `signoff sim signoff/ringpll.toml buffer --corner tt --samples 2` wrote) run on to
316 ns with every slow node saved, and a change from band 15 to 16 at 150 ns (tt 27 C, no mismatch,
WELL at 1.375 V, the ring, its replica bias and the buffer). Both are read over 10 periods from
each window start, the duty as the bench reads it. Ring bench runs are
`signoff sim signoff/ringpll.toml ring --corner C --at temp=T --out build/signoff/NAME`; the main
figures at tt 27 C are those of ring_base_tt27 on the ring branch, and base_ring_ff125 is the study
branch's run of the main delay cell.

- What failed: a band's frequency never came to rest in the windows that the benches read. In tt
  sample 1 (scratch base) the load sources of the off segments (SR_b0, SR_b1, SR_b3 and SR_b4) moved
  by 19 to 31 mV in the first stage and by 39 to 48 mV in the other two between 60 and 300 ns, still
  at 0.06 to 0.1 mV a nanosecond at the end. The frequency followed them, from 800.9360 MHz (window from
  140 ns) to 800.9309 MHz (from 300 ns). After the band change (scratch bs_base) SR_b0 fell from
  1.35 V to 0.89 V in 230 ns, and the frequency fell by 0.014 % from 42 to 227 ns after the change
  and was still falling at the end.
- Cause: the open load switch leaves SR floating. Only the switch's own leakage charges it, and the
  diode halves discharge it at the outputs' low points, so it settles between two subthreshold
  currents with a time constant of 100 to 200 ns. The common-source node and the pair's drains of an
  off segment did not drift (within 0.1 mV over 240 ns). They keep whatever level the start or the
  band change leaves on them, -0.04 to +0.06 V in these runs, since at 27 C only leakage reaches
  them.
- Fix (open, on the study branch s4/offnode, not in the product): a minimum nfet in every band segment (MHSbk, gate at the
  inverted bit) pulls SR_bk to VSS while the segment is off, which keeps every load half of the
  segment off. It touches no output node. While the segment is on it adds 0.19 fF of junction to
  SR_bk and leaks 23 fA at 27 C and 6.8 pA at 125 C (operating point of the cell at band 63, tt,
  scratch holdop).
  After the band change the frequency reads 541.0092 MHz 42 ns after it, 540.9817 at 61 ns,
  540.9731 at 98 ns and 540.9726 from 135 ns to the end at 227 ns (scratch bs_hs), so it is within
  0.01 % of its final value 42 ns after the change and within 0.003 % after 61 ns. In the duty deck
  of tt sample 1 with MHC as well (below), the frequency stays within 0.0001 MHz from 140 to 300 ns
  (scratch hold1).
- Left: with SR at VSS the off diode halves have all of VRING across them, and at ff 125 C their
  leakage is large. Band 0 draws 0.950 mA against 0.881, which costs the rows at ff 125 C below:
  17.6 mV of tail margin, 0.23 points of overlap, 63 uA at 800 MHz. At tt 27 C the tail margin
  loses 1.2 mV and the swing error gains 0.14 points. A hold near the outputs' low level would
  avoid the leakage, but the only node in the cell there is VBP, the output of an NMOS follower
  (DR40), which would have to sink it.

  | row | main tt 27 C | MHS tt 27 C | MHS and MHC tt 27 C | main ff 125 C | MHS ff 125 C | MHS and MHC ff 125 C |
  |-----|--------------|-------------|---------------------|---------------|--------------|----------------------|
  | f_low, MHz | 250.129 | 249.300 | 249.853 | 394.373 | 389.457 | 389.087 |
  | f_high, MHz | 1096.01 | 1095.97 | 1095.39 | 1210.87 | 1208.96 | 1208.63 |
  | overlap, % | 10.0433 | 10.1067 | 9.96284 | 6.49005 | 6.25863 | 6.27669 |
  | swing error, % | 23.4315 | 23.5703 | 23.3580 | 31.2692 | 29.6388 | 29.6117 |
  | I@800, mA | 2.23999 | 2.24003 | 2.24110 | 1.57226 | 1.63493 | 1.63532 |
  | tail margin, V | 0.0766 | 0.0754 | 0.0746 | 0.0645 | 0.0468 | 0.0468 |
  | pair margin, V | 0.2673 | 0.2687 | 0.2691 | 0.3456 | 0.3491 | 0.3467 |
  | load overdrive, V | 0.4344 | 0.4344 | 0.4344 | 0.4743 | 0.4743 | 0.4743 |

  The runs are hs_ring_tt27, hold_ring_tt27, base_ring_ff125, hs_ring_ff125 and hold_ring_ff125.
- A minimum pfet clamp in its place (MHSbk from SR_bk to VSS, gate at the bit, body at VRING) holds SR
  near one threshold above VSS (0.47 to 0.75 V) and settles the band change the same way (540.9558 to
  540.9562 MHz from 116 ns, scratch bs_hp). It costs less at ff 125 C but still moves the rows there:
  f_low 367.255 against 394.373 MHz, f_high 1209.64 against 1210.87, overlap 6.308 against 6.490 %,
  I@800 1.6025 against 1.5723 mA; the swing error falls from 31.27 to 22.94 % and the tail margin
  rises from 0.0645 to 0.0927 V (hp_ring_ff125); at tt 27 C the tail margin loses 1.0 mV
  (hp_ring_tt27). The low bands' 4 to 7 % at ff 125 C suggest that the floating SR lets the off
  loads conduct when hot; not probed.
- Tried and dropped: a second minimum nfet (MHCbk) from CS_bk to VSS, which holds DA_bk and DB_bk
  through the pair as well. It adds 0.26 fF of junction to CS_bk while the segment is on, against
  1.14 fF from the tail switch and 1.02 fF from the pair's sources of a one-unit segment. Since these
  nodes do not drift, it bought no settling, and it cost 0.08 points of overlap and 0.6 MHz of
  f_high at tt 27 C (the MHS and MHC columns).
- Not taken: a smaller feedback resistor in buf_d2s. With the present 400 kOhm the input's high-pass
  corner is already at 43.9 MHz (small signal, the buffer alone with INP at 1.035 V, tt 27 C), 200 kOhm
  puts it at 82 MHz and 143 kOhm at 109 MHz, against 40 MHz for ten times below 400 MHz. The
  self-bias settles with the same pole, so no resistor settles faster and keeps that margin. The
  noise is no reason either way: 0.20 mV rms at the coupling node with 400 kOhm and 0.22 mV with
  200 kOhm (kT/C of that node), 0.25 to 0.27 ps at its 0.83 V/ns slope through the trip point.
- The duty samples: the duty settles with the buffer's self-bias alone, before and after the hold,
  with a time constant of about 10 ns at tt. The off segments' drifting sources moved the duty by less
  than 0.0001 % (scratch base, 49.29132 to 49.29134 % from 140 to 300 ns). The holds add devices ahead
  of the buffer in the netlist, so the kit's mismatch draws for a seed change for every later device
  (tt sample 1's buffer offset went from 2.9353 mV to -5.6426 mV), and a sample's figure before and
  after is another draw. One draw is compared with the holds' gates tied to VSS. The nfet hold and the
  pfet clamp have the same devices in the same order, so their draws are the same: tt samples 1 and 2
  read 48.7846 and 49.8274 % with the nfet and 48.7755 and 49.8270 % with the pfet (study_hs_buf_tt,
  study_hp_buf_tt), within the spread below. The duty over 10 periods also carries an error from the
  25 ps time step. Where a period is not close to a whole number of steps, the windows from 200 to 300
  ns spread by 0.004 to 0.018 % in a repeating pattern, a few cycles long, that also shows in the CLK
  crossings interpolated as a cubic. Settling times, each the first window start after which every
  window lies within the band around the mean from 200 to 300 ns (`BUFFER_STUDY_STOP=300e-9` with the
  bench, or the scratch decks):

  | sample | circuit | spread from 200 ns, % | to 0.01 % | to 0.003 % |
  |--------|---------|-----------------------|-----------|------------|
  | tt 1 | main (scratch base) | 0.0000 | 90 ns | 100 ns |
  | tt 2 | main (scratch base2) | 0.0069 | 110 ns | not resolved |
  | tt 1 | MHS nfet and MHC, gates at VSS (scratch off1) | 0.0001 | 90 ns | 100 ns |
  | tt 1 | MHS nfet and MHC (scratch hold1) | 0.0000 | 90 ns | 100 ns |
  | tt 2 | MHS nfet and MHC (scratch hold2) | 0.0096 | 100 ns | not resolved |
  | tt 1 | MHS nfet (study_hs_buf_tt) | 0.0167 | not resolved | not resolved |
  | tt 2 | MHS nfet (study_hs_buf_tt) | 0.0068 | 110 ns | not resolved |
  | tt 1 | MHS pfet (study_hp_buf_tt) | 0.0183 | not resolved | not resolved |
  | tt 2 | MHS pfet (study_hp_buf_tt) | 0.0085 | 110 ns | not resolved |
  | ss 1 | MHS nfet and MHC (study_buf_ss) | 0.0055 | 110 ns | 160 ns |
  | ss 2 | MHS nfet and MHC (study_buf_ss) | 0.0036 | 130 ns | 140 ns |
  | ff 1 | MHS nfet and MHC (study_buf_ff) | 0.0096 | 80 ns | not resolved |
  | ff 2 | MHS nfet and MHC (study_buf_ff) | 0.0021 | 100 ns | 120 ns |

  In MHS nfet tt 1 the bench's own window from 200 ns reads 48.7846 %, 0.011 % above the mean from 200
  to 300 ns and 0.007 % above every other window from 100 to 300 ns (48.7679 to 48.7772 %). With the
  pfet clamp the same sample has its outlier at 210 ns (48.7890 %), and every other window from 100 ns
  lies within 48.7703 to 48.7759 %. The bench resolves the duty to about 0.01 to 0.02 %, so T_SETTLE
  can be set only by a criterion of that size. Every sample above but tt 1 with either hold, whose
  outlier window lies past 200 ns, is within 0.01 % of its mean by 130 ns, and those two outside their
  one outlier by 100 ns.

### R8. f_low 391.7 MHz at ff 125 C against the 380 MHz that DR44 asks (fixed, second attempt)
- What failed: in the .ci/run of 00f18fc the greatest f_low of the nine points is 391.7 MHz (band 0
  at the well's top, ff 125 C), over the 380 MHz that keeps 5 % for the drawn ring; the least
  overlap is 5.28 % (ff 27 C), between bands 0 and 1, and the least f_high 898.7 MHz (ss 125 C).
- Attempt 1: n0 = 14 (every base device of the delay cell at 14 units in place of 15, and the ring
  bench's n0; scratch copy ../scratch/n0, `signoff sim` of the ring bench at ff 27 and 125 C,
  build/signoff/n0_ff27 and n0_ff125 there): f_low 373.2 MHz at ff 125 C, met, but the overlap at
  ff 27 C fell to 4.75 %, under the specification's 5 %. Not kept.
- Cause: the least overlap is at the lowest band step, whose size the fixed wiring load sets: with
  f(b) roughly (n0 + b) / ((n0 + b) c + F) for a unit's capacitance c and the stage node's fixed F,
  d ln f / db = F / ((n0 + b)((n0 + b) c + F)), largest at band 0 and larger for a smaller n0 or a
  larger F. A smaller base lowers f_low and widens the lowest step together; a uniform slow-down of
  every band (3.5 %) would keep the overlaps and leave f_high at about 867 MHz, but neither the
  unit's current nor its swing is free (the swing row already misses).
- Attempt 2: every load of the delay cell (diode and bias halves, base and segments) at L = 0.38 in
  place of 0.35, and the replica's copies of the load (MVD, MRD, MRB) with them; n0 stays 15. Ring
  bench at the nine points (`signoff sim`, scratch worktree flow_low, a2_*): greatest f_low 363.5 MHz
  (ff 125 C), least f_high 893.1 MHz (ss 125 C), least overlap 5.78 % (ff 27 C), ring current at
  800 MHz 1.73 to 2.76 mA, tail margin 0.019 V or more (ss 125 C, from 0.029), pair margin 0.182 V or
  more, swing error 17.1 to 22.8 % (from 19.7 to 28.3). Kept.
- Why it works: the longer load does not slow every band alike but widens the well's range. Band 0
  at the well's top runs 0.2 to 7.2 % slower (most at ff 125 C), band 63 at the well's bottom moves
  by -1.3 to +0.5 %. One load at Vsg = Vsd = 0.5 V loses 18.4 % of its current over the well span at
  L = 0.38 against 16.6 % at L = 0.35 (ff 125 C), and 34.6 % against 31.0 % at ss 125 C; its |Vth|
  is about 20 mV higher. Cost: 7 to 10 % more ring current at 800 MHz, and the band nearest 800 MHz
  moves up by about two at ss 125 C and ff -40 C. The duty samples' band (BAND_800 of the buffer
  bench, its deck without mismatch) moved from 57 to 58 at ss and from 22 to 24 at ff (801.6 and
  798.9 MHz; tt stays at 37, 798.9 MHz), and the deck's duty without mismatch did not move (ss band
  57: 47.41 % before, 47.46 % after; tt band 37: 48.61 and 48.58 %; scratch runs b800).

## Pump over the whole span, input buffers and the lock window


Runs named "scratch" are benches/cp.sp and benches/lock_window.sp as they stand now, run by plain
ngspice 45 with the kit's corner files (the same header that `signoff sim` writes: ss = 1.71 V, res
and cap high; ff = 1.89 V, res and cap low; tt = 1.80 V), on the netlists of `make netlists`.

### Pump

**Source alone fell at the top of the span at ss (first design; DR10, DR17).** benches/cp.sp of
commit 6ff507e at ss 1.71 V 125 C: DN alone (the lvt source into WELL) 62.4 uA at 1.20 V,
54.4 uA at 1.50 V, 47.9 uA at 1.55 V (27 % down); with both on, 59.7 uA at 1.55 V (5.5 %) and
52.8 uA at 1.60 V. Cause, from a DC probe of the old pump (ss 125 C, both on): the replica OTA
matched the replica source at the dummy's voltage, not at the pump source's own node. At 1.55 V the
follower held the dummy 19 mV under WELL (its lvt mirror runs out of headroom) and the source's node
PS sat 26 mV above WELL through its switch, so the pump source had 0.134 V of Vsd against the
replica's 0.147 V, in triode, where 13 mV is 5 %. With DN alone the follower must also source the
whole sink current into the dummy, the dummy sags by tenths of a volt, and the replica then matches at
the wrong voltage altogether. Fix: the replica OTA's inputs are the replica source's drain PR and the
pump source's node PS (the 19 kOhm RX moved from XR-DUMMY to PR-PS, no current at balance). The
replica source then sits at the pump source's own Vsd in every state (UP alone, DN alone, both), so
the source tracks the sink wherever it is, saturated or not, and the dummy's error no longer reaches
WELL's current. Same devices, same sizes; no new device.
Result (scratch DC decks, icp = 36, WELL 1.15 to 1.60 V): DN alone within 0.53 % of its mid-span
value to 1.55 V at ss 125 C (4.6 % at 1.60 V); at all nine points (tt, ss, ff x -40, 27, 125 C) the
worst side deviation to 1.55 V was 0.93 % (ss -40 C) and the worst both-on mismatch 1.47 % (ss -40 C).
At icp = 63: 1.3 % side deviation and 1.75 % mismatch to 1.55 V at ss 125 C and ss -40 C.

**The mismatch row stopped at 1.50 V and ignored each side alone (DR17).** Fix in benches/cp.sp:
the span VRING - 0.20 to VRING + 0.15 V in 5 mV steps for VRING = 1.40, 1.372 and 1.428 V
(WELL 1.172 to 1.578 V), each point with UP alone, DN alone and both on. cp.mismatch_max_pct is the
worst of |inet| and |iup - idn| over the mean; cp.side_dev_max_pct the worst |I/I(middle) - 1| of
either side alone. Both rows at -40, 27 and 125 C.

**Operating point through ngspice's fallbacks (task 2).** The first design's bench at tt -40 C needed
"Transient op" in its second DC sweep (UP and DN both on; gmin and source stepping failed), and at
ff -40 C dynamic gmin failed and true gmin stepping was needed. A structural check of the pump,
detector, filter and bench netlists (every node against R, V, I, B sources and MOS drains and
sources) found no node without a DC path; the only node left between two off devices in a DC state is
the inner node of the preset decoder's NAND (GM_s1) when no preset is on, which gmin holds. After the
replica fix the transient fallback no longer appears (new bench at tt -40 C and ss 125 C: 0 "Transient
op"); at tt -40 C 23 DC points still needed true gmin stepping after dynamic gmin failed. Not closed:
the floating node named in the sign-off note was not found as a structural one.

### Input buffers and detector + pump charge (DR22, DR26)

REF and FB each come from a 50 ps ramp through 200 ohm into an inbuf (kit inv_1 then inv_2 sizes,
pfet_01v8_hvt as in the kit cells), and the lock window loads UP, UPB, DN, DNB as in the loop.
Scratch runs of benches/cp.sp (icp = 36):
- ss 125 C: q_0ps = -1.23 fC a cycle (was -0.94 fC with ideal edges and no lock window), reset pulse
  (UP's width at zero offset) 647 ps, DN 615 ps; gain at +-10 ps 109 %, at +-200 ps 106 %; Icp 63.3 uA,
  R 3938 ohm, Icp*R 0.2494 V.
- tt -40 C: q_0ps = -0.64 fC, reset 448 ps; Icp*R 0.2488 V.
(the other seven points: see the log below)

### Lock window (DR18, DR25)

**First RC timer read 0.7 ns at tt, and 0.28 to 0.68 ns over the corners.** res_high_po 0.35 x 10 um
with a 5 x 5 um MIM capacitor gave a threshold of about 0.7 ns at tt; a 8 um resistor with a 4 x 4 um
MIM gave 0.275 to 0.325 ns at ff -40 C (the +-0.3 ns cycle flagged) and 0.625 to 0.675 ns at
ss -40 C. Causes: (1) R and the MIM capacitor move together over the corners (res high with cap high
at ss): RC +33 % at ss, -23 % at ff; (2) the detector inverter's trip point with an hvt PMOS falls at
ss -40 C, and the hvt NAND gates are slow there. Fixes: the timing capacitor is the gate of an
nfet_01v8 3/2 um (within 1 % over the corners in an AC check: 62.7 / 62.0 / 63.3 fF for 4/2 um at
tt / ss 125 C / ff -40 C, against 53.0 / 61.3 / 45.5 fF for a 5 x 5 um MIM); the timed path uses
standard-Vt PMOS, and the trip inverter is n 0.42 / p 2.0 um (trip near 0.55 VDD).
Result (scratch runs of benches/lock_window.sp, R = 0.35 x 8.5 um): errors = 0 at all nine points;
threshold (50 ps steps, midway between the last offset read high and the first read low):
tt 27 C 0.475 / 0.425 ns (REF leads / FB leads), tt -40 C 0.525 / 0.425, tt 125 C 0.425 / 0.425,
ss 125 C 0.525 / 0.475, ss 27 C 0.575 / 0.475, ss -40 C 0.625 / 0.525, ff -40 C 0.425 / 0.375,
ff 27 C 0.375 / 0.375, ff 125 C 0.375 / 0.375. Open: 0.375 to 0.625 ns is +-25 %, not the plan's
+-20 % (ff 27 and 125 C low, ss -40 C high); the resistor's own +-15 % over the corners is what is
left. Still to try: a trip point from a replica (an inverter biased at its own trip point), or a
resistor current from the pump's VREF/R bias with the charge compared to a VREF fraction.

**Timestep too small in the first lock-window deck (tt, 20 ps step limit).** The transient stopped at
130 ns at the FB source's corner with a 200 ohm source resistance. Fix: no 20 ps limit (50 ps print
step); the deck prints no figure when the transient stops early.


## Pump at 10 mV of Icp R a code


Runs named "scratch" are benches/cp.sp (the version named) run by plain ngspice 45 with the kit's
corner files (the header that `signoff sim` writes: ss = 1.71 V, res and cap high; ff = 1.89 V, res and
cap low; tt = 1.80 V) on the netlist of xschem/cp.sch and the project's other leaves (build/netlist of
23:33, loop_filter already at R = 1.41 x 10.1 um, C1 = 180 units, C2 = 9 units). Folders
../scratch/pump2/<tag>_<corner><temp>.

### Pump
**Steering switches doubled with the current: +23 fC a cycle of static charge (tt).** First cut: every
current-carrying device twice as wide (source and sink units 8/2 lvt and 4/4, bias and replica units,
follower pair 32/1 and load 96/1, OTA2 4/1, CR 2 pF, CD 16 pF, RX 9.7 kOhm) and the steering switches
and gate-load dummies 16 units instead of 8. Scratch runs at tt 27 C (tran max step 25 and 50 ps):
q_0ps = +23.5 / +19.5 fC, gain at +-200 ps 147 %. Cause: the detector's output drivers (pfd, 2/3.2 and
2/4 um) were sized for 8 switch units; at twice the gate load UP/UPB and DN/DNB cross later and slower,
and the steering nodes NS and PS dip further (NS to 0.66 V against 0.80 V) while both switches of a side
are half off, and the charge of that dip comes back from WELL. Check, 0 to 105 ns at tt: the same pump
with the pfd's output inverters doubled (scratch v1) gives q_m200 = 29.3 fC (expected 28.8 + q_0), and
the pump with the switches left at 8 units (scratch v3) 27.5 fC. Fix: switches and gate-load dummies
stay at 8 units (the load the detector was sized for); the PMOS switch now drops about 50 mV at
icp = 36 instead of 25, and the replica, which matches the source at PS past its switch, carries it.

**The source alone fell 15 % at icp = 63 with 8 lvt switches (ss).** With the switches at 8 units of lvt
2/0.35 (scratch b, this note's fix above) the rows, now taken at icp = 36 and at icp = 63, gave at
ss 125 C: side deviation 3.4 % at icp = 36 and 15.0 % at icp = 63 (DN alone, WELL at VRING + 0.15 V),
mismatch 2.8 / 15.3 %; ss -40 C: 1.6 / 13.2 %. Cause: 210 to 250 uA through 8 x 2/0.35 lvt drops
about 80 mV at the span's top, where VDD - WELL is only 0.13 V at ss (WELL 1.578 V for VRING + 2 %);
the replica cannot restore the current once OTA2's output (VBP, floor about 0.9 V) runs out. Fix: the
source-side switches (MPSW, MPSD, and the replica's MPRS) become standard-Vt pfet_01v8 at 2/0.15, 16 units
(MPRS 2): 1.8x the conductance for each um of lvt 2/0.35 and 0.43x its gate area, so the switch drops
about half of what the former one did at half the current, while DN and DNB see 4.8 um2 of gate, less than
the 5.6 um2 the detector's drivers were sized for. The gate-load dummies on UP and UPB go to 8 x 2/0.15
(UP then carries 4.8 um2 as well). Scratch c (this fix): icp = 63 side deviation 1.37 % (ss 125 C) and
0.83 % (ss -40 C), mismatch 0.97 / 1.34 %; tt 27 C 0.15 % / 0.73 %.

**Static charge at zero offset -4.6 fC (tt) after the switch change.** With the NMOS switches left at
8 x 2/0.15 at twice the current and the gate-load dummies at 8 x 2/0.15 (UP and DN each 4.8 um2 of gate),
scratch trE at tt 27 C gave q_0ps = -4.64 fC (-33 ps at 140 uA), reset pulse UP 490 ps / DN 480 ps.
Cause: the NMOS switch conducts only while UP is above NS + Vt; at twice the current density NS sits
lower, so the sink's window grows against the source's. Fix, from three scratch runs (trE, trH, trH2, tt):
NMOS switches 16 x 2/0.15 (the former density, NS where it was) and the gate-load dummies kept at
8 x 2/0.15, so UP carries 7.2 um2 against DN's 4.8 um2 and its slower edges trim the sink's window:
no dummies -6.97 fC; 8 x 2/0.15 -1.56 fC (-11 ps), reset 478 / 480 ps, gain at +-10 ps 125 %.

### Bench
**"Timestep too small" at an FB edge (104.925 ns) in the first rewrite.** The preset PWL sources were moved
to 0.1 and 3.1 us to shorten the preset transient; they run through the detector's transient too, so
pump C's preset decoder and ladder switched during it, and ngspice stopped at the next edge (tt, ss 125 C,
with 10 ps and 20 ps steps). Fix: the preset steps start at 0.4 us, after the 290 ns detector transient.
Larger maximum steps in the detector transient (25, 40, 50 ps) ran 1.4 to 2x faster but moved q_0ps by
several fC and made q(-10 ps) < q(0): kept at 10 ps. KLU: 10 % faster, the same figures (trK).

**Presets: the low preset settled in 1.44 us at tt into 240 pF (was 1.29 us into 213 pF); about 1.9 us
expected at ss.** Fix: ladder units 5.73 x 6 um (0.41 kOhm, 23 units 9.5 kOhm, 0.15 mA while a preset is
on, was 0.10 mA) and the C1TOP switches 8 x 4/0.15 (were 4): the low preset settles within 1 mV in
0.94 us at tt 27 C, 1.22 us at ss 125 C, 1.24 us at ss -40 C (scratch d_cp2, f); ratios 0.9137 / 0.9569 / 1
at tt (21/23 and 22/23 are 0.9130 and 0.9565).

**Bench run time.** The bench keeps one deck; pump C (presets) is merged into pump A (CP_EN, PRE0, PRE1 from
sources, WELL held through 1 mOhm that a 1 TOhm alter frees for the presets), the taps' values come from DC
operating points, the preset transient is 6.4 us (was 12), the detector transient 290 ns (its idle 45 ns
cut to 10). Added: the sweeps at icp = 63 (12.5 mV steps), Icp at codes 1, 32, 63. Scratch CPU at tt 27 C
142 s (d_cp2; 164 s in a second run on the loaded machine), ss 125 C and ss -40 C 195 s. Not reached:
1.5 CPU-minutes. Tried: maximum step 20 ps in the detector transient stops at an FB edge ("timestep too
small"); 25 to 50 ps move q_0ps by 2 to 4 fC; `option bypass=1` saves 20 % but moves q_0ps by 0.4 fC;
KLU is no faster (153 s). What would reach it: the detector transient at one temperature a corner
(about 1.3 CPU-minutes a point on average), or a second deck for it without pump A (about a third less).

**Under `signoff sim` the DC sweeps fall back to gmin stepping at every point: about 1 CPU-minute a
71-point sweep.** The first nine-point run through signoff (folders ../scratch/pump2/so/tt) had spent
7.9 CPU-minutes a point after 7 of its 18 sweeps. Cause: signoff runs ngspice with its own .spiceinit
(`set ngbehavior=hsa`, numdgt 10, norefvalue); in that mode every DC point of the pump failed its
direct Newton solution and went through dynamic gmin stepping (the previous bench, old pump and old
deck, does the same: 56 gmin steppings in its first 75 s, scratch dcO); scratch runs without that init
(the former log's and this note's first runs) needed it only at the first points of each sweep, which is
where the former "2.6 to 3.6 CPU-minutes a point" came from. `option itl2=200`, `rshunt` 1e12 or 1e9,
`gmin`, `abstol`, `reltol`, and B sources replaced by V sources did not change it; part B removed did
not either (pump A alone). Fix in the bench: the well sweep is a transient per VRING and code, three states
of 80 us each, held 10 us at the span's bottom and ramped 0.35 V in 70 us, read every 1 us (5 mV), with the
filter on an ammeter so the pump's own current is i(VWA) + i(Vfl). Check against the DC sweep (scratch,
tt 27 C, icp = 36, VRING 1.40 V): UP alone within 0.004 uA of DC at 1.20 / 1.375 / 1.47 / 1.55 V; a ramp of
100 mV/us read DN alone 1.04 uA (0.7 %) low at the top (the replica loop's lag), 5 mV/us within 0.06 uA
there; a 2 us hold read it 0.16 uA high at the bottom, hence 10 us. Scratch runs from here on use
signoff's .spiceinit (SPICE_USERINIT_DIR).

**The well sweep as a slow ramp does not hold at ss -40 C; back to DC, in 25 mV steps.** The ramped
transient (above) matched DC at tt, but at ss -40 C the source alone settles with a time constant of about
10 us after each state change (DN alone: the sink pulls its 130 uA from the dummy, whose follower then
runs near its 148 uA tail, the dummy 0.17 to 0.2 V under WELL): after 10 us it read 153 uA against 130.6 uA
at DC (WELL 1.20 V), at 5 mV/us 123.5 uA against 131.7 uA at 1.55 V, and at 0.5 mV/us with a 60 us hold
still 131.2 / 130.0 against 130.6 / 131.7 uA, while both-on read 2.97 uA of net current at the bottom at
tt (DC 0.65 uA). Not a DC error of the pump: the operating points (scratch opss, ss -40 C, hsa init)
give 130.64 uA at 1.20 V and 131.73 uA at 1.55 V. Fix: DC sweeps again, at both codes, in 25 mV steps (15
points a sweep, both ends of the span and its middle on the grid), about 4 CPU-minutes of DC a point
under signoff's settings. Open: the hsa-mode fallback to gmin stepping costs every DC bench
of the project the same (the former cp bench about 9 CPU-minutes of DC a point under signoff).


## Control logic and d_cosim


### Log
- start: read the specification, architecture (2, 4, 5), design review, tool notes, the
  logic's description and the second review's cases.
- design choice: the search and the trim count PS (f/4) on both of its edges (two gated ripple
  counters, one per edge, summed: the half-period resolution of an f/2 count without an f/2 clock in
  the logic). The trim window is W = ceil(NW/N) REF cycles, so that N enters only through the window
  (Delta count ~ |Kvco|/N, as an FB count) and icp = K1*N*W/Delta count, rounded by a 6-step SAR.
- budget finding (no simulation yet, hand figures): Delta count >= 40 at kappa 0.48/V, 0.12 V between
  the presets, needs N*W >= 1389 REF cycles, i.e. 3.5 us a count at N = 8 and 1.7 us at N = 16, so the
  trim takes about 8.0 us at N = 8 against the plan's 3.5 us. The plan's figure holds only at 800 MHz
  with an f/2 count.
- first closed run (scratch smoke bench, model defaults, N = 16): locked at 13.79 us (release at
  12.27 us); lock windows counted 63 and 65 now and then.
  Failure: FB count off by one in lock. Cause: the FB counter's synchroniser ran on FB's falling
  edge, which in lock falls at REF's falling edge, where the window moves. Fix: synchronise on the
  counted edge, retime the gate by a third flop on the other edge (rtl/pll_count.sv); counts exact.
- tool: Icarus 13's $isunknown on a concatenation ({pre, cp_en, icp}) reported unknown for known
  values; testing each signal alone is right.
- bench tb/run.py, first full run (all 19 tests, 26 s wall, 34 CPU-s): lock time from RST_N at
  N = 8/10/12/14/16 = 18.77/15.87/15.35/14.47/13.77 us (model defaults, kappa 0.6); trim count
  difference 52/53/53/52/52; Icp*Kvco/N within -2.0..+2.4 % of 2 pi fc / R.
  Failure: at kappa = 0.48 the trim counted 39 (< 40) at N = 16 (cold16_k048). Cause: the window
  gave an expected 40.1, and each count is quantised to one half PS period. Fix: TRIM_NW 1389 -> 1459
  (expected 42 at kappa 0.48, so the measured one never falls under 40); cost 0.36 us at N = 8.
  Failure: lock time at N = 8 is 18.8 us against the plan's 17 us (within the 20 us limit). Cause:
  a count difference >= 40 at kappa 0.48 and presets 0.12 V apart takes 3.66 us a count at
  400 MHz (PS at 100 MHz, both edges); the plan's 3.5 us for the whole trim holds only at 800 MHz
  with an f/2 count. Not fixed in the logic: presets 0.15 V apart save 1.1 us at N = 8 (TRIM_NW
  1167), a bias wait of 1.0 us (the logic's description) 0.5 us.
  Failure: test nolock with a 1 fs lock window still locked (UP and DN rising in the same time step
  in the model); changed to a 5 uA well leak (static error 1.2 ns): FAIL after three acquisitions
  at 53.9 us, as designed.
  Failure: a park waited for an FB lock window still open (up to 1.3 us); fix: a park closes the
  window at once.
- d_cosim: `make -C rtl cosim` builds build/cosim/pll_ctrl_cosim.so through `ngspice vlnggen`
  (8.6 s). Failure: ngspice took `-Wno-fatal` and `--top-module` as its own options (log file
  "-fatal"). Fix: pass file names only (the top is the one uninstantiated module; the sources are
  lint-clean). vlnggen names the library after a .v file; with .sv only it is ".so", renamed.
  Failure: in the demo deck the dac_bridge outputs sat at 0.9 V (out_undef) for a logic 1. Cause:
  the analog nodes were the digital nodes' names in capitals, and SPICE names ignore case, so each
  analog output was the digital node itself. Fix: analog nodes named with a suffix (_a).
  Demo (scratch cosim_demo.sp, ideal stand-in oscillator 500 MHz + 10 MHz a band, +-40 MHz at the
  presets, INWIN high): band 30 found (800 MHz), icp 31 (hand figure 31), release at 7.29 us, LOCK
  at 7.91 us with the cosim's short waits; 2.2 s of ngspice.
- d_cosim's own output delay defaults to 1 ns (its `delay` parameter, like the bridges'): the demo
  deck and the loop lines set delay=10p (en_ldo then moves 46 ps after REF crosses VDD/2: 1 ps
  adc_bridge, 10 ps d_cosim, 25 ps to the dac_bridge's half swing).
- final run of the bench (python3 tb/run.py, 2026 run on this machine): failures = 0; 19 Icarus
  tests, Verilator lint, the d_cosim build and deck; about 23 s wall, 45 CPU-s.
  Lock time from RST_N (model defaults): N = 8: 18.77 us, 10: 15.87, 12: 15.35, 14: 14.47,
  16: 13.77 us; kappa 0.48: 18.53 (N = 8) and 13.81 (N = 16); kappa 0.9: 18.73 and 13.77; slow set
  (bands 0.8x, LDO 2 us, bias 1.4 us, 5 % pump mismatch, 100 nA leak) 18.83 us at N = 8.
  Trim count difference 42 (kappa 0.48) to 79 (kappa 0.9); Icp*Kvco/N -2.0 to +2.6 % of 2 pi fc/R.
  DR8: LOL 8 FB cycles after REF stopped, relock 10.42 us after it returned. DR19: LOL 7 cycles
  after FB went 1 % off; no LOL over 10,000 cycles of +-0.3 ns wander. DR7: 10,000 windows with FB
  swept +-1 ns, no LOL. No band reaching the target: FAIL at 7.6 us (search flag); dead ring: FAIL
  at 12.0 us; a loop that never locks: FAIL after three acquisitions at 53.9 us.

### The watchdog's flag kept the loop parked after REF returned
- What failed: with REF stopped and back, the loop never locked again. The sequencer parked,
  searched, trimmed, released, was parked again at once, and kept doing so until RST_N; a restart
  write did not end it. Meanwhile the trim read two equal counts and chose icp 63.
- Cause: the watchdog's `lost` cleared only on an FB edge after the REF domain disarmed it, but
  `lost` itself dropped CP_EN, and CP_EN low holds div_count at its load (FB high, no edges). FB
  stopped, so `lost` stayed, parked every release (`wd_s` in S_TRACK) and forced the middle preset
  on the trim. The logic bench passed because the real-number model ran its divider whatever CP_EN
  was: in `dr8` FB kept running and `lost` cleared.
- Fix, bench: the model's counter loads on every /2 edge while CP_EN is low and holds FB high, the
  first FB rise after CP_EN coming on the (N/2 + 1)th edge, as in div_count. On the logic of
  aacb034, `dr8` then gave no relock in 25 us (row `ref_return_relock`, new in ringpll.toml, without
  a figure).
- Fix, logic: disarming (`rst_n & arm`) clears `lost`, its count and the arm synchroniser
  asynchronously. `dr8` relocks 10.62 us after REF returns (logic bench at 4f51b30, failures 0).
- The held divider moved `dr8`'s LOL count, not its time: FB edges counted from the first missing
  REF edge read 9 where FB's edge there fell 23 ps after REF's, against 8 when it fell a few ps
  before, with LOL 184.8 ns after the stop in both. The bench now counts whole FB cycles after
  REF's last edge (8).
- The release now starts the model's divider from its load, so the model bench's lock times moved
  (signoff sim of the model bench at 4f51b30 at eight points, build/sim_model_*, against the
  .ci/run of 3f8b7d9): tt -40 C 18.71 against 18.57 us, tt 27 C 19.39 against 19.43, tt 125 C
  18.89 against 19.71, ss 27 C 19.93 against 19.59, ss 125 C 19.81 against 18.99, ff -40 C 19.33
  against 19.27, ff 27 C 19.89 against 19.99 and ff 125 C 20.01 against 20.09 (still over, pending).
  At ff 27 C the old model on the same measured blocks gave N = 10 to 16 -1.0 to +0.4 us from the
  new. Band, icp, bandwidth, phase margin and jitter did not move: the search and the trim count PS.

## Loop model and model bench


Running log of the loop model (model/loop.py), the filter design (model/filter_design.py) and the
command bench `model` (model/bench.py). Figures name the run that made them.

### Log
- model/loop.py: loop equations (type-2, third order; Tref/2 delay; C2 + Cwell; poles in the well's
  path with a fraction each), crossover, phase margin, -3 dB bandwidth, phase-step response by exact
  ZOH discretisation, step metrics (overshoot peak, time to peak, 10 %-settling) that read a per-cycle
  record as a continuous one. tests/test_loop_model.py: 13 cases pass (65.38 deg at the optimum of
  C2 = C1/20; bandwidth 1.478 fc at fz = fc/4.58; second-order step response against the closed form
  within 0.005 of the step; sampled vs continuous metrics within 3 %).
- model/filter_design.py: R from the pump's code range, fc/fz scanned for the worst phase margin over
  R +-20 %, C +-11.5 %, gain 0.855..1.155; C1 in groups of 20 MIM units. With kappa 0.45/0.57/0.9,
  Cwell 1 pF, a 100 MHz replica pole, bandwidth 2 MHz: R 3460 ohm, C1 152.3 pF (120 units),
  fc/fz 3.99, worst PM 56.15 deg, bandwidth 1.68 to 2.37 MHz (scratch run, no simulation).
- model/bench.py: measures at the corner: blocks deck (VRING, LDO settle, preset taps, Icp at codes
  8/16/32/63, R, C1, C2, preset time constant), bias deck (replica from EN, vco-loaded), 1-tap table
  runs (bands 0, 63, 31), the well-path deck (start-up, +-25 mV well step: Cwell from the charge, the
  well's pole and its fraction, leakage; a band change: its step and time constant), then rounds of
  the RTL's own search and trim in the SV model (Icarus), each round's picks measured at three taps
  (up to 3 bands a run, band bits switched while the ring runs).
- Test runs use a scratch stand-in of the first loop's 5-bit vco behind the new 6-bit port list
  (B0 ignored), because spice/ring.spice and vco.spice in the work tree went to 6 bits while the
  redesigned cells are still in progress.
- Run tt 27 C (stand-in, scratch b1): VRING 1.4028 V, LDO settle 1.10 us, taps 1.2815/1.3422/1.4028 V,
  preset tau 314 ns, Icp 16.80/33.56/67.01/131.56 uA at codes 8/16/32/63, R 3299.5 ohm, C1 202.4 pF,
  C2 10.12 pF, Cwell 0.908 pF, ring settle 15.5 ns (1 %) / 25.3 ns (0.2 %), well leak 18 nA.
  RTL trim: dcount 50..72, icp 31..45; PM 57.7..58.5 deg, bandwidth 2.28..2.46 MHz; model lock
  13.2..18.9 us (not printed as the row: the bias does not come up, below). 96 s of ngspice CPU.

### Failures
- The replica bias does not come up from its EN (tt 27 C, first-loop replica_bias, scratch
  b1/bias.sp and rb2.sp): with the vco as its load, VBN stays at 0.016 V and VBP slews down at about
  40 mV/us from VRING for 3 us; alone, VBN swings between 0 and 0.85 V for 30 us. Every earlier
  bench started it with EN high at the operating point, where the solver finds the biased state.
  Cause: no start-up path and a slow VBP node (to be confirmed by the replica's designer). Fix: a
  start-up circuit and a settle of VBN/VBP within the sequencer's 1.5 us, tested from EN. Until the
  bias settles within the bias deck's 3 us the model bench prints no lock_time_us.
- A current source into a node that nothing else touches (IREF with the regulator taken out) made
  ngspice 45 crash with a segmentation fault while reading the deck, with an empty log. Fix: remove
  the source with the block.
- Band picks of the search are marginal where two neighbouring bands sit nearly as far from
  N fref (count resolution 1.5 %, band step 3 to 4 %): a table interpolated from a few bands picks
  one band off. Fix: the bench runs the RTL's search in the model on the measured table, measures
  its picks at three taps and runs it again (three rounds); a last pick not measured itself stands
  on the table between measured neighbours and is printed as pick_measured_nN = 0.

### Runs on the redesigned ring (STAGE A cells, netlisted from the work tree into scratch netlist6)
Scratch emulation of signoff's command bench (header, cells, environment as signoff writes them):
../scratch/model/fake_signoff.py CORNER TEMP netlist6 RUNDIR python3 model/bench.py.
- tt 27 C (r_tt_27): VRING 1.4028 V, LDO 1.10 us, Cwell 2.04 pF (AC; 2.10 pF from the step's
  charge), leak -0.58 nA, ring settle 37/59 ns (1 %/0.2 %), well pole fraction -0.005 (none),
  band change -0.25 % / 24 ns, bias (VBN arrival) 1.41 us; kappa 0.727/0.475/0.435 per volt at bands
  0/31/63. RTL picks bands 8/20/32/46/63, icp 43/49/58/61/63 (saturated at N = 16, dcount 35);
  PM 56.8 to 57.5 deg, bandwidth 2.29 to 2.45 MHz; model lock 13.4 to 18.4 us, lock_time_us 18.37.
  128 s of ngspice CPU.
- ss 125 C (r_ss_125): the top band runs 672 MHz at the middle tap: N = 14 has its lock point 100 mV
  under the low tap and N = 16 no band (search_fail): no row figures. Well pole fraction 0.33 at
  13.8 MHz (the swing loop lags), bias arrival 2.15 us (over the sequencer's 1.5 us). PM at
  N = 8/10/12: 53.3/52.7/53.1 deg (the pole costs 1.7 deg; without it 55.0 at N = 8: the as-built
  filter puts fc/fz at 7.4 at ss, R and C1 both high). 125 s.
- ff -40 C (r_ff_-40b, with the tap-step correction): well pole fraction -0.60 at 6.0 MHz (a lead:
  the swing loop raises the high-frequency gain 1.6x), PM 65.3 deg, bandwidth 1.97 to 2.26 MHz,
  kappa 0.661/0.409/0.354; 200 s (the swing loop's 26 ns time constant lengthens every plateau).
- Every model run counts 1 to 2 assertion failures: C2 = 10.1 pF is under 10 Cwell (DR4).

### Failures (continued)
- The well current of the running ring swings by about 330 uA p-p a cycle (tt, band 63), so its
  mean over 8 cycles read from the transient scatters by +-1 uA and a 25 mV step's charge (50 fC)
  by 10 to 20 %: the first well leakage read 801 nA. Fix: leakage and Cwell from op and a 1 MHz AC
  analysis with the ring at its balanced point (the ring bench's method); the step's charge is
  printed as cwell_step_pf only as a cross-check (2.10 against 2.04 pF at tt).
- A vco left at its balanced point inside a transient (for the op/AC figures) started to oscillate
  and the bias deck took 461 s instead of 2 s. Fix: the op/AC figures in a deck of their own with
  no transient.
- With the swing loop in the replica, VBP follows the ring's swing, which an unkicked ring does not
  have (VBP 0.32 V against 0.55 V running at tt): the bias deck times only VBN's first arrival at
  its running value (an upper bound: the swing loop's integrator winds up at its full rate with no
  swing) and adds the kicked ring's start-up. A kicked start from EN would cost about 2 min a run.
- After a well or tap step the redesigned ring's frequency settles with the swing loop (tau 7 ns at
  tt, 12 ns at ss, 26 ns at ff -40 C): 5 cycles of settle read kappa up to 20 % off. Fix: the
  plateau waits min(3 tau, max(1.5 tau, 40 ns)) and the rest is taken out with the measured fraction
  and tau (plateau_freqs); at ff -40 C this moves kappa by 5 % against a 3-tau wait.

## Loop model and model bench, second pass


Running log of the second loop modeller. Runs are `signoff sim signoff/ringpll.toml model --corner C
[--at temp=T] --out ../scratch/model2/DIR` (named by DIR) on the cells of the work tree at the time
(ring of S2, VSET 0.6 VSW; filter R 2.6 kOhm, C1 228 pF, C2 11.4 pF; pump about 4 uA a code).

### Failures met

#### M1. The ring stopped in the bench's decks: "bands [63] gave no steady frequency"
- What failed: ../scratch/lead/model_tt27 (tt 27 C): kvco_step_mhz_per_v = nan, well_pole_fraction
  = nan, cwell_step_pf = 64.4, then the tuning decks gave no frequency in three tries.
- Cause (its wellpath.txt): the ring started from the kick, ran 15 ns and stopped (CLK flat from 20 to
  95 ns), then restarted when the 25 mV well step came. The bench set only VINT at the kick; the swing
  loop's detector holds (SMAX, SMIN) started at their balanced-ring values, read a swing far above the
  target, the loop cut the tails and the ring died. The empty windows made the nan figures; nothing
  checked that the ring ran through a window.
- Fix: the kick sets SMAX 0.5 V and SMIN 1.1 V with VINT 1.1 V (the ring bench's cold start, detectors
  reading no swing) where the replica has those nodes; every window is checked for a stop (no period
  over twice the median, none missing at its end), which fails the bench with its reason.

#### M2. The swing loop rings for 130 ns after a cold start
- Observed (scratch probe, tt 27 C, band 63, middle tap): from the kick the frequency swings 931 to
  964 MHz with a period of about 60 to 70 ns, within 1 % at 68 ns and 0.2 % at 125 ns (953.3 MHz
  settled); from a warm start (VINT, SMAX, SMIN of the settled ring) band 31 is within 0.1 % in 50 ns
  and band 0 within 0.3 % in 60 ns (its VINT still drifting).
- Fix: the well-path deck starts 130 ns before its first step (doubled, up to two times, if the top
  band is not within 1 % 12 cycles before it); the tuning decks start from the top band's settled
  swing-loop state and read each three-tap band at the middle tap before and after its low and high
  taps: the drift between the two middle readings is taken out linearly in time (0.3 % at tt 27 C),
  and more than 1 % fails the bench.

#### M3. 40 steps a cycle read the ring 1 % slow
- Observed (scratch, tt 27 C, tuning deck of bands 31 and 47): 40 trap steps a cycle in place of 50
  read every plateau 1.0 % lower (751.6 against 759.2 MHz), the tap difference the same (0.2 %). 27 %
  less CPU, but the band table would move against the ring bench's (50 steps). Kept 50.

#### M4. Band change of one band: no figure
- The 63 to 62 band change in the well-path deck is 0.3 to 0.8 % and its fitted time constant ran to
  the grid's end (400 ns) in a 20 ns hold. Fix: the band change is read where the bands switch by 16
  inside the tuning decks (31 to 47, 0 to 15), the larger step handed to the model.

#### M5. The gain trim cannot meet both dcount >= 40 at kappa 0.32 and lock <= 20 us at N = 8
- With N * W = TRIM_NW for every ratio, dcount >= 40 (expected 42) at kappa 0.32 and dV 0.121 V needs
  TRIM_NW >= 2066 (2188 with the margin); the model's lock time at N = 8 is then 20.9 (21.5) us,
  tt 27 C (SV model on the bench's r1 table and figures, K1 0.890). The windows are longest at N = 8,
  where kappa is highest (0.66 per volt at tt against 0.43 at N = 16).
- Taken: TRIM_NW 1664 (lock 19.45 us at N = 8, dcount 41 at N = 16 at tt 27 C; expected dcount
  32 at kappa 0.32). Not closed: needs an RTL change not yet made (a trim window that does not
  grow as 1/N, e.g. W = ceil(TRIM_NW / max(N, 12)), or a faster counted clock).

#### M6. -40 C and ss 27 C: the swing loop still rings after the start; the step fits ran away
- What failed: ../scratch/model2/old/n9_tt (tt -40 C) and old/n9_ss (ss -40 C, ss 27 C): "the three
  well steps give gains that disagree" (2136, 973, -246 MHz/V at tt -40 C).
- Cause (their wellpath.txt): at -40 C the swing loop rings for more than 200 ns after a cold start
  (tt -40 C, band 63: 1076 to 961 MHz at 45 to 70 ns, still +-1.3 % at 130 ns with a period of
  about 55 ns), and each plateau's settled value was taken from a fit A + B exp(-t/tau) whose tau
  ran to its grid's end, so A extrapolated far off.
- Fix: each tap's frequency is its plateau's mean over the last 70 % (tt -40 C: 1005.6 / 974.3 /
  956.3 MHz at the low, middle and high taps, kappa 0.42 per volt); the fit is kept for the slow part
  only where it is one (tau between 2 periods and half the hold, A within 30 % of the step from the
  mean), weighted over the steps kept; where none is kept the loop model has no pole in the well's
  path and a note says so (ss -40 C). The gains must still agree in sign.

#### M7. A band-switch fit with no settling handed the model a 18 % step lasting 550 ns
- What failed: old/n9_ss ss 125 C: band_switch_b47 -17.9 % with tau 552 ns; the model applied it to
  every band trial, read the rings 18 % fast during the search, and picked bands too low (N = 8: band
  3, its lock point 110 mV under the middle tap): no loop figures at any ratio.
- Fix: a band switch's figures are kept only where tau is under half its plateau; the larger kept
  step goes to the model; none kept fails the bench.

#### M8. ss -40 C: band 31 drifted 2 % from the warm start
- What failed: ../scratch/model2/f9_ss (ss_temp_-40): "band 31 drifted +2.05 % at the middle tap
  over its plateaus (more than 1 %)": the swing loop settles slower at -40 C than the top band's
  1 % settling from cold (the tuning decks' start) suggests.
- Fix: a deck whose middle-tap drift exceeds 1 % runs once more with its first plateau twice as late
  (f9_ss_m40: tune_b31_47_1); still more fails the bench.

#### M9. A lock time from a lock point outside the measured taps
- tt 125 C (f9_tt, tt_temp_125): band 0 reaches 400 MHz only at VRING + 0.06 V, 60 mV above the high
  tap; the model locked there on the table's quadratic extrapolated (lock_time_n8 20.85 us) and the
  row printed 20.846 us although N = 8 had no loop figures. Fix: lock_time_us is printed only where
  every N has its lock point within the measured taps (+-30 mV), else a note (f9_tt_125).

#### Not the bench's: the ring's range after S2 (drain switches W=1)
- ff 27 C (old/n9_ff, ff_temp_27): band 0 runs 512.9 MHz at the middle preset, so no band reaches
  400 MHz (N = 8): the search fails, no loop figures at N = 8, no rows at that point (range_low).
- ss 125 C (old/n9_ss): band 63 runs 779.4 MHz at the middle preset (794.6 at the low tap); its tuning
  curve, a quadratic through the three taps, peaks at 796 MHz: N = 16 does not lock in the model.

### Log
- r1 (tt 27 C, old trim constants TRIM_NW 1459, K1 1542, bench with M1 and M2 fixed): ran to its end;
  bandwidth 3.44 to 3.57 MHz, PM 52.1 deg (the trim assumed Icp R = 6.6 mV a code, the pump gives
  10.4: gain 1.7x), lock 17.5 us; 177.5 s CPU.
- Trim constants: TRIM_K1_MILLI = pi * 1.18 MHz * 0.12 V / (50 MHz * 10 mV) * 1000 = 890. SV model on
  r1's table: N = 8 lock 17.9 us (NW 1459), 20.9 us (2070), 21.5 us (2188).
- r2 (tt 27 C, K1 890, TRIM_NW 1600): bandwidth 1.910 to 2.131 MHz, PM 57.6 deg, lock 19.17 us
  (N = 8), dcount 63/54/47/41/39 at N = 8..16, icp 23..37; kappa 0.687/0.423/0.476 per volt at bands
  0/31/63; 159.4 s CPU.
- SV model on r2's figures: TRIM_NW 1664: lock 19.45 us at N = 8, dcount 41 at N = 16; 1700: 19.63 us,
  42.
- tb/run.py with K1 890, TRIM_NW 1600 and the model's new defaults (R 2600, C1 228, 3.85 uA a code):
  failures = 12: dr7_gain x 10 (the bench's FC 1.35 MHz and RF 3.3 kOhm), cosim_icp_final 18 (want 31),
  nolock (5 uA of leak now gives 1.04 ns of static error, the loop passes the window for 32 cycles,
  locks briefly and the retries restart: never FAIL). With FC 1.18e6, RF 2600, icp_final 18 and
  +well_leak_na=7000 in a scratch copy of tb/: failures = 0.
- r3 (tt 27 C, K1 890, TRIM_NW 1664, the bench as left: band change read in the tuning decks, start
  130 ns): bandwidth 1.870 to 2.046 MHz, PM 58.30 deg (58.3 to 58.7 over N), lock 18.91 us (N = 8),
  dcount 66/57/50/45/44, icp 22/26/30/33/34; well pole fraction 0.43 at 39 MHz; 161.9 s CPU (the
  machine at load 10; the same decks simulate 8 % fewer points than r2's).
  Between r2 and r3 kappa at band 31 read 0.423 and 0.451 per volt (the swing loop's ringing and the
  drift correction): the trim takes the table's kappa on both sides (its count and the lock point),
  so the bandwidth moves less than that (2.131 and 2.046 MHz at N = 16).
- Fault filter_shunt_c1_half (scratch copy ../scratch/model2/fault/proj, patch applied, make
  netlists there, `python3 model/check_pm.py --run build/check_pm`): C2 113.9 pF, PM 24.7 to 25.5 deg,
  bandwidth 1.10 to 1.18 MHz; check_pm exits 1 ("phase margin 24.655 deg at tt 27 C, under 55 deg").
  Clean (r3): exits 0 (58.303 deg).
- tb/run.py (scratch copy with the three expectation changes, K1 890, TRIM_NW 1664, Icarus tests):
  failures = 0; lock 18.89 us (N = 8) .. 14.61 (N = 16), cold8_slow 19.77 us, cold8_k048 19.63 us;
  dcount 47 at kappa 0.48 (N = 16).

#### M10. No pole found, no wait after a tap step
- What failed: old/f9_ss_m40 (ss -40 C, with the retry of M8): band 31 still drifted +2.0 % after the
  first plateau was moved twice (to 460 ns: settled at 616.9 MHz from 130 ns on). The drift came
  after the tap steps: the well-path deck kept no fit at ss -40 C (pole_fits 0), so the wait after a
  tap step was min(3 tau, ...) with tau = 0: five cycles. The high tap read 586 MHz rising to 614.
- Fix: with no slow part found the wait after a tap step is T_TAP_MAX (40 ns) (f9_ss_m40b).

### Nine points (f9_*: K1 890, TRIM_NW 1664, the bench as left; one simulation at a time a corner)
See the table below; runs ../scratch/model2/f9_tt (tt -40, 27), f9_tt_125 (tt 125, after M9),
f9_ss (ss 27, 125), f9_ss_m40b (ss -40, after M10), f9_ff (ff -40, 27, 125).

| point | run (under ../scratch/model2) | bandwidth_min_mhz | bandwidth_max_mhz | phase_margin_min_deg | lock_time_us | CPU s | why a row has no figure; per-N figures |
|---|---|---|---|---|---|---|---|
| tt -40 | f9_tt/spec/model/tt_temp_-40 | 1.7644 | 1.9888 | 62.302 | 18.906 | 193.9 | dcount 33 at N = 14, 35 at N = 16 |
| tt 27 | f9_tt/spec/model/tt_temp_27 | 1.8711 | 2.0238 | 58.572 | 18.846 | 128.0 | |
| tt 125 | f9_tt_125/spec/model/tt_temp_125.0 | - | - | - | - | 162.1 | N = 8: band 0 (428 MHz) reaches 400 MHz only 60 mV above the high tap; N = 10..16: PM 54.2/54.1/54.1/52.4, BW 2.20..2.56; well pole 0.80 at 11.7 MHz |
| ss -40 | f9_ss_m40b/spec/model/ss_temp_-40.0 | 1.2011 | 2.1440 | 58.025 | - | 150.3 | the bias deck's VBN never came up in 3 us from EN (ends at -0.002 V); no pole kept; kappa 0.72/0.25/0.40 at bands 0/31/63, dcount 25 at N = 12 |
| ss 27 | f9_ss/spec/model/ss_temp_27 | 1.8161 | 2.0225 | 59.467 | 18.986 | 115.4 | |
| ss 125 | f9_ss/spec/model/ss_temp_125 | - | - | - | - | 133.4 | N = 16: band 62 (776.2 MHz) never reaches 800 MHz, band 63 779.4 MHz; N = 8..14: PM 56.2/56.5/56.5/55.4, BW 1.99..2.18, lock 19.99 us at N = 8 |
| ff -40 | f9_ff/spec/model/ff_temp_-40 | - | - | - | - | 174.5 | N = 8: the bands run 435 to 1184 MHz; N = 10..16: PM 58.1, BW 1.90..1.95 |
| ff 27 | f9_ff/spec/model/ff_temp_27 | - | - | - | - | 176.5 | N = 8: 513 to 1183 MHz; N = 10..16: PM 55.75..55.82, BW 2.00..2.09 |
| ff 125 | f9_ff/spec/model/ff_temp_125 | - | - | - | - | 196.1 | N = 8, 10: 556 to 1083 MHz; N = 12..16: PM 53.4..53.6, BW 1.93..2.05; well pole 0.78 at 9.8 MHz |

(f9_tt/spec/model/tt_temp_125 and f9_ss/spec/model/ss_temp_-40 are superseded by f9_tt_125 and
f9_ss_m40b: M9 and M8/M10.)
- Fault check with the final bench (fault copy, `check_pm.py --run build/check_pm`): 24.929 deg, exit 1;
  clean f9_tt (tt 27 C): 58.572 deg, exit 0.
- tb/run.py, final constants: in the work tree failures = 11 (Icarus tests; dr7_gain x 10, nolock);
  in the scratch copy with FC 1.18e6, RF 2600, icp_final 18, +well_leak_na=7000: failures = 0 with
  lint and the d_cosim demo (icp 18, LOCK).

## Spur and duty benches


### Failure notes (what failed, its cause, its fix)

**Pump deck crashed ngspice (segmentation fault, empty log).** The first spur deck for detector,
pump and filter kept the loop bench's supply lines, IREF included: a 10 uA current source into a
node that nothing else touches in that deck. With the detector's `.nodeset` lines, ngspice 45 died
in the operating point with no message. Cause: a current source into a floating node (singular
matrix). Fix: that deck has only VDD, VREF and the ideal VRING.

**Charge per cycle wrong with a coarser time step.** To save time, the balance run (WELL held, FB
at offsets) was tried with a 50 ps and a 200 ps step limit, with trtol = 1 and 2, and with dense
breakpoints around the edges: the charge per cycle moved by 0.1 to 1 fC against a 10 ps run (the
10 ps and 5 ps runs agree within 0.04 fC, tt 27 C). Cause: the pump's and detector's internal
edges are not all at breakpoints, and the step control misses them. Fix: 10 ps steps; the cost is
cut instead by starting the first REF edge at 10 ns (not 45 ns: the second cycle is within 0.006 fC
of settled) and one cycle an offset after a warm-up cycle.

**Buffer's first duty readings 24 % and creeping for 60 ns.** The ring's start-up kick (`.ic` on
A1/A1N) also moves OUTP and OUTN in the initial operating point, and the buffer's AC coupling
(72 fF, 400 kOhm) then starts 0.7 V away from its settled charge; the duty read 24 % at 2 ns, 46 % at
30 ns, 49.3 % only after 60 ns (tt, no mismatch, band 14). Fix: the duty run also holds OUTP and OUTN
at the oscillating ring's mean level (from the band's trial) in its initial operating point, so the
coupling starts charged as when settled. Checked on sample 1 at tt: 47.47 % after 40 ns against
47.49 % after 185 ns of a run without it.

**`.if` cannot choose between two instance lines (ngspice 45).** A plain deck with `.param
nbits=5` and `.if (nbits == 6)` around a six-bit and a five-bit vco instance failed with "Too many
parameters for subcircuit vco": the instances are checked against the subcircuit before `.if` is
read (shown on a two-line test deck). Fix: the buffer bench is a command bench
(`benches/buffer.py`) that writes its deck from NBITS, so the six-bit switch stays one line.

**signoff sim of `buffer` broke mid-run when spice/vco.spice went to six bits.** 23 of 30 samples
failed with "Too few parameters for subcircuit vco" (run of 23:08, tt): the ring's redesign changed
spice/vco.spice while the run was going. Not a fault of the bench; the five-bit results below come
from a copy of the committed tree (HEAD 4b1d2c0 with its five-bit ring) under ../scratch.

### Six-bit ring (STAGE A READY), benches switched: NBITS = 6 in both (one line each)

**Other blocks changed under the benches (2026-12-21, 23:31 to about 23:50).** pfd got an EN pin (CP_EN
in pll_analog), REF and FB now pass through `inbuf`, a `lock_window` reads UP/DN, the pump became
Icp R = VREF/120 a code (loop.py: ICPR_CODE), and the filter R = 2.6 kOhm, C1 = 228 pF, C2 = 11.4 pF
(tt). The spur bench now instantiates the detector side as pll_analog does (inbuf on REF and FB,
pfd with EN, lock_window), reads FC, ICPR_CODE and PRESET_MID_DROP from benches/loop.py (plain
arithmetic allowed), and reads R, C1, C2 from the filter's netlist at the corner (AC of a spare copy).

**Detector-and-pump run stopped with "Timestep too small" at its very last time point** (tt 27 C,
balance_near run, time = 70 ns = tstop, on a pump body node). Cause: the stop time sat on the
reference-edge grid. Fix: each such run ends 2.5 ns before the next REF edge, after the last window.


## Loop bench and release


**The release left the detector latched.** With the divider held (FB high) while CP_EN is low, the
detector's REF flip-flop sets on the first reference edge and stays set (no FB edge resets it), so
at the release the pump would see UP for a whole reference period (about 1.5 pC into the filter, a
phase kick of several ns). Cause: the detector had no clear input. Fix: the pfd's first reset
inverter is a NAND with EN (CP_EN): EN low holds RB low and both flip-flops cleared; div_count's EN
low pulls its terminal-count decode high so it loads on every edge and FB stays high; the first FB
edge comes on the (K + 1)th rising edge of the /2 after CP_EN rises (the first edge reloads the count) (the divider starts on the reference edge that
the logic releases on, DR16).

**The first full loop run with the six-bit ring was cut by the bench's own time limit.** The run of
23:33 (tt, band 61, 8 us cycle limit) was stopped after 58 minutes with no figure. Cause: the six-bit
ring with its swing loop costs about 0.86 CPU-seconds a simulated ns on the loaded machine (30 ns
trial: 1526 accepted time points, 4.6 Newton iterations a point, 2.4 ms a matrix load), 2.5 times
the first ring. Fix: the run stops on LOCK (the logic through d_cosim) plus 42 cycles, the step runs
60 cycles, the cycle limit is 200 cycles, reltol 2e-3 (a sixth fewer iterations); the bench's
time-out is 90 minutes.

**The loop released 6 % off its target and slipped cycles for a microsecond.** Diagnostic run
(scratch diag, tt, 1.6 us): the band trial had read band 61 at 801 MHz at the middle preset, but at
the release the ring ran 751 MHz there; the pump drove WELL to VRING - 0.27 V (below the span) and
the phase slipped for over 1 us. Cause: the trial measured ten periods from the 8th edge of a 45 ns
run, before the swing loop's integrator and the regulator (tau about 150 ns with the running ring's
load) had settled: the frequency fell 792 to 782.5 MHz over 600 ns (band 61, tt). Fix: trials of
170 ns from the swing loop's running levels (.ic of VINT and its detectors), twenty periods from the
100th edge.

**At ss no band reaches 800 MHz.** The ring's top band runs 664 to 710 MHz at the middle preset and
698 to 762 MHz at the bottom of the well span at ss (ring bench nine-point table). A loop run there
would end at the cycle limit after about an hour. Fix in the bench: when the top band is short of
800 MHz at the middle preset, it is measured at the span's bottom, and the bench stops with that
figure if 800 MHz is out of reach (the row lock stays pending with it). The ring itself is open.


**The loop from VDD = 0 held WELL 0.75 V under VRING (make dr9, tt).** The power-up run (VDD ramped
0 to 1.8 V in 0.5 us, RST_N at 0.7 us, the logic driving the regulator and bias enables) released
the pump at 1.22 us, while VRING was still at about 1.1 V (within 2 % at 1.70 us); the loop drove
WELL down as the ring, on a low rail, ran slow, and WELL stayed at 0.65 V (VRING - 0.75 V) to the end
of the run at 4 us with no LOCK. Causes: the d_cosim build's waits are shortened for the loop bench
(regulator 0.2 us, bias 0.2 us against the product's 2.5 and 1.5 us), so the release came before the
regulator had settled; and far below the well span the ring's gain no longer pulls the loop back.
The run with the product's waits (make dr9, tt, 2026-12-22, build/signoff/dr9; rtl cosim-product)
failed the same way for another cause: VRING was up at 1.62 us and the release came at 4.82 us, but
the ring drew no current from VRING until then and FB ran 8 to 20 MHz after it; WELL went to
VRING - 0.76 V and stayed to 8 us, no LOCK. Cause (scratch run lead/en: oscillator and regulator,
VDD steady, EN at 0.1 us, no .ic): VBN comes up 0.5 to 0.9 us after EN; the ring then rests at its
balanced operating point (a differential ring has one) and first oscillates about 2.3 us after EN;
meanwhile the swing loop sees no swing and winds its integrator VINT to 0.28 V, its largest ratio
(ring current 3.9 mA at 3 us and falling back slowly). Every bench kicks the ring with an .ic, so
none saw it. Fix: open; a start-up kick in the ring (a small imbalance held while EN is low) or a
bias-good check (the ring's own swing detected) before the sequencer's release, and a well clamp.

**The counter miscounted at ss after the enable was added (div bench, sign-off run).** At ss 1.71 V
125 C the chain at 800 MHz gave FB 88.89 MHz for 100 at K = 4 and 47.06 MHz for 50 at K = 8
(div_errors 2; rerun of the sign-off deck, div bench at ss, same figures); tt and ff read 0.
Cause: not the decode's speed. The counter's DC solution at ss is the state S = 1 with Z high and FB
low, which counting never reaches (Z is high only in state 0). From it Z stays high for a second edge
(zd = (S == 1) is still true), the counter loads L twice, and the first FB period is K + 1 /2
periods (scratch K = 4 run at ss: FB rises at 2.26, 14.76, 24.76 ns, periods 12.5 then 10.0 ns).
The chain measures FB from its first rise, so the power-up period went into the figure. The first
loop's counter happened to solve to S = 3, Z low at ss (periods 10.0 ns); adding EN changed the DC
solution, not the timing. The decode has ample time: zd settles 0.36 ns (rise) and 0.31 ns (fall)
after the counter's clock at ss, 2.15 ns before the next edge of the 2.5 ns /2 period (the first
loop's counter, without EN: 0.35 and 0.25 ns), and the counter alone divides up to 789.7 MHz at ss
(f_count_max_mhz, twice the 400 MHz it runs at).
Fix: Z is an input of the decode, zd = (S == 1) and not Z (one more PMOS in the series stack, one
NMOS on the EN footer, so EN low still holds zd high). In counting Z is low whenever S = 1, so the
count is unchanged; from S = 1 with Z high the next edge clears Z, and from every start state each FB
rise is followed by a full count of K. With a forced start S = 1, Z high, FB low (scratch, ss) the
old decode gives a first period of 14.5 ns and the new one 12.0 ns (the first rise comes at the
first, partial, /2 edge), then 10.0 ns. zd now rises 0.39 ns and falls 0.25 ns after the clock at
ss; f_count_max_mhz is unchanged (789.7 at ss); the counter's current rose from 0.0401 to 0.0416 mA
at ss. EN is unchanged: held, FB stays high; the first FB rise after EN rises comes on the
(K + 1)th rising /2 edge (the first edge reloads L), then periods of K (scratch, K = 4 at ss, tt,
ff and K = 8 at ss; the same as before the fix). The div bench with the fix: div_errors 0 at ss,
tt and ff.

**The loop bench stopped before its step at ss (sign-off run).** At ss LOCK rose at 2.94 us, and
the bench ended with "the run stopped at 4.002e-06 s of 4.987e-06 s": the transient's stop time was
the lock run's cycle limit (200 reference cycles, 4.0 us), and ngspice's `resume` cannot run past
it, so the 42 locked cycles and the 60-cycle phase step after a LOCK later than 1.96 us never ran.
Cause: a bench fault (the limit is a stop condition, not the analysis's end). Fix: the transient's
stop time is the limit (185 cycles) plus the 40 locked cycles and the 50-cycle step, and the limit
is a `stop when time >` condition beside LOCK's; a LOCK at the limit still gets its step. The ss
run with the fix is in the README's loop table.

**The model's step response settled 36 to 46 % slower than the transistors' (row model_agreement).**
Sign-off run of 22e9305: at tt 10 %-settling 576 ns in the transistors against 782 ns in the model,
overshoot 13.8 % against 17.6 %; at ff 528 against 768 ns, time to peak 352 against 428 ns.
Causes, two: (1) the model took the pump's static current (UP or DN alone on, WELL held) as the
detector's gain, but near lock the detector and pump deliver more charge per ps of edge error than
that current: 1.19x at tt, 1.35x at ff (the loop bench's new detector run, below; the spur bench's
balance runs of the same run read 1.17x at tt 27 C, 1.36x at ff -40 C, 1.13x at ss 125 C, and the
pump bench's detector-and-pump charge 111 to 122 %), so the transistor loop's crossover is 19 to
35 % above the model's; (2) the model's exp(-s Tref/2) sampling delay, right for the phase margin's
worst case, puts a delay into the step that the charge pump does not have: its pulse comes at the
edge it measures. Fix: the loop bench measures the detector and pump's gain near lock itself (the
charge a cycle into WELL held at the lock point, FB 10 ps before and after REF, the spur bench's
balance deck, now shared in benches/lib/detector.py), and the model's step is the pump's charge at
each reference edge with that gain (model/loop.py, pulse_step_response). Re-read of the same
sign-off waveforms with the fix (scratch lt/tt and lt/ff, the trials, parameters and detector runs
made again under signoff's ngspice settings): step_error_pct 13.5 % at tt (model 15.0 % / 378 ns /
644 ns against 13.8 / 437 / 576) and 9.0 % at ff (16.2 / 331 / 575 against 15.6 / 352 / 528); the
continuous model with the static current gives 35.8 and 45.6 % on the same records.

**The transistors' step record carried the acquisition's tail.** At tt the loop had not settled
when the step came: its error drifted from -11 to -33 ps over the 40 cycles before the step (WELL
rising 3 mV), and the bench took the mean of those 40 cycles as the error without the step, so the
drift went into the record as a step response (about +0.05 of the step 50 cycles on, a shorter
10 %-settling). At ss it was worse (loop run of 2026-12-22 with the stop fixed, KLU): LOCK rose at
2.94 us with the error still at 144 ps on the loop's slow tail (the release there is 0.14 V from the
lock point, at the bottom of the well span), the 40 cycles after LOCK read 144 ps (row lock
missed), and the drift of -117 ps over those cycles gave a record that never came within 10 % of the
step. Fix: the error without the step is the mean of the last 5 cycles before it, and the step
comes 60 cycles after LOCK (the last 40 judged; at ss the error 20 cycles after LOCK is 62 ps);
a record that gives no step figures prints a note and no step_error_pct (the row model_agreement
fails there) instead of stopping the bench, so the lock and power rows stand. Re-read with the
5-cycle base (same waveforms, step still at 40 cycles): 13.6 % at tt (17.4 / 437 / 666 against the
model's 15.0 / 378 / 644) and 6.0 % at ff (16.4 / 352 / 549 against 16.2 / 331 / 575).

**The loop stopped at 42 ns at ff with KLU (sign-off runs of b83c56d, CI and a rerun here).** At ff
-40 C the loop deck's transient ended on "Timestep too small" at 42.0 ns, the trouble at a flip-flop
node of the counter (xcnt.f1_s3), after an operating point that needed true gmin stepping (singular
at the ring's VBN); the bench failed, and with it the row lock at ff. The same deck under the
sign-off's ngspice settings failed the same way at the same time point (scratch ff3); with ngspice's
Sparse in place of KLU (ff5) the operating point came by source stepping and the transient ran past
it, and without the kit's compatibility mode (ngbehavior hsa) both solvers ran past it. Cause: KLU's
factorisation of a near-singular start at this corner; not pursued further. Fix: the loop deck uses
Sparse (about a fifth more time in the loop); the buffer and spur decks, which passed at every
point with KLU, keep it.

**model_agreement: the step record with the acquisition's tail fitted out (attempt 3 of the row).**
The recorded attempts: (1) the model's step as the pump's charge at each edge with the detector's
measured gain (above); (2) the error without the step as the mean of the last 5 cycles before it
and the step 60 cycles after LOCK (above); (3) this one. In the sign-off run of b83c56d the ss loop
locked on its slow tail as before (LOCK 3.00 us, error drifting -49.8 ps over the 40 judged cycles)
and the 5-cycle constant left that drift in the record: step_error 170.9 % (transistors' overshoot
9.2 %, 10 %-settling 224 ns, against the model's 14.3 % and 608 ns). The drift is the loop's slowest
mode, the charge still moving from C2 into C1: over the 40 judged cycles the error fits a + c z^k
with z the model's slow pole (model/loop.py, pulse_slow_pole; 0.970 a cycle at ss) to 0.32 ps rms,
and that fit, carried on past the step, is the error without the step. Re-read of the same records
(the bench's own analysis with ngspice replaced by its logs, scratch mock): ss 14.5 % (13.6 % /
439 ns / 651 ns against the model's 14.3 / 376 / 608), met; tt 24.1 % (19.8 / 410 / 745 against
15.0 / 377 / 641; the 5-cycle constant gave 21.3 %), missed. The tt miss is the overshoot: the
transistor loop rings more than the model with the detector's gain near lock (1.19x the static
current), and less than it would with a later peak; the continuous model with the static current
gives 10.9 % at tt and 20.7 % at ss on the same records, and a pulse model with the detector's
charge measured at 13 offsets from -300 to +300 ps (its gain 1.0 to 1.1x far from lock, 1.2 to
2.0x within 20 ps; scratch det) gives 27.1 % at tt and 9.5 % at ss. No model of the three fits
both corners within 20 %. In the sign-off run of c9f2bea (the bench as committed, Sparse, so the
tt trajectory differs a little from the KLU run): tt 20.3 % (18.8 / 451 / 753 against 15.0 / 377 /
641), ss 14.4 %, ff 10.8 %. The row stays pending at tt with these figures, and the model's pump
charge over the whole step is the open question.

Also open: the model's frequency-domain rows
(model bench) still use the pump's static current and Tref/2: at tt and ff the loop bench's model
with the detector's gain gives a phase margin within 1 deg of the static one (58.2 against 59.3 deg
at tt), but the bandwidths read low by the detector's excess gain (up to 1.35x at ff): the model bench's
pump gain from the same detector run is not built yet.

## Crossing runs (ss cold, ff at the low supply hot, passives against devices)

Each block's shortest bench at the four crossing corners of signoff/crossings.toml (make crossings,
runs of 2026-12-22; the table is in the README). Two rows missed there that hold at the
specification's corners; both are mended. The ring's rows missed there are those already missed at
the specification's corners (on the pending list).

**The pump's source side fell 5.0 % at the span's top at ss with low resistors (row cp_side_dev)**
What failed: cp bench, crossing corner ss_rc_low (ss, 1.71 V, 125 C, resistors and capacitors low),
run build/signoff/crossings_ss_rc_low: side_dev_max_pct = 5.007 (limit 5), the source side alone (DN)
at icp = 63 with VRING = 1.428 V: 281.0 uA at mid-span, 267.0 uA at WELL = 1.578 V; cp_mismatch
4.06 % there. At the specification's ss 125 C point (resistors high) the same figure was 1.40 %.
Cause: the unit current is VREF over a copy of the filter's res_high_po, so low resistors raise Icp
at code 63 to 279.5 uA (210.9 uA at ss 125 C with high resistors). The source-to-WELL switch MPSW,
pfet_01v8 16 x 2/0.15, then drops 42 mV at a 1.578 V well and leaves the lvt source 90 mV of Vsd, in
triode; its current rests on OTA2 holding the replica's drain PR at PS, and OTA2's offset moves from
+1.6 mV at mid-span to -2.8 mV at the top (scratch op, ../scratch/cp3/dc/op_old.log).
Fix: MPSW and MPSD (its dummy-side twin, so PS does not move when the source is steered) 16 -> 32 x
2/0.15, and the replica's always-on switch MPRS 2 -> 4 x 2/0.15 (4 of 32 units, the same current
density as before, so XR stays near WELL and the replica sink's drain NR near the pump sink's NS).
The switch drops 22 mV at the top and leaves the source 110 mV; OTA2's offset there is -0.6 mV
(../scratch/cp3/dc/op_new.log). The sink side needs nothing: at the span's bottom (WELL 1.172 V,
VRING 1.372 V) its deviation is 0.032 % at icp = 63 on this corner, and its drain NS sits at 0.81 V.
Figures after the fix (cp bench, `signoff sim`, run folders under build/signoff/):

| point (run folder) | cp_side_dev % | cp_mismatch % | q_0ps fC | before: side_dev / mismatch / q_0ps |
|---|---|---|---|---|
| ss_rc_low 125 C (cp3_ss_rc_low) | 1.656 | 1.189 | -4.68 | 5.007 / 4.061 / -5.24 (crossings_ss_rc_low) |
| tt 27 C (cp3_tt27) | 0.145 | 0.690 | -0.16 | 0.150 / 0.705 / -1.55 (sign-off run) |
| ff -40 C (cp3_ff_m40) | 0.092 | 0.495 | +0.50 | 0.094 / 0.505 / -1.12 (sign-off run) |
| ss 125 C (cp3_ss125) | 0.551 | 0.946 | -2.56 | 1.405 / 0.943 / -2.61 (sign-off run) |

The doubled gate on DN and DNB (9.6 um2 against 4.8) shortens the DN pulse at the pump's pin by 22 to
31 ps at half supply (reset_dn_ps 480 -> 452 ps at tt) and raises the detector-and-pump supply by 5 uA;
the charge at zero offset moved toward zero at tt and ff, so the gate-load dummy on UP was kept.

Further points run (06:57 to 07:01, same netlist): crossing corners ff_lowv_hot 125 C (build/signoff/
cp3_ff_lowv_hot) side_dev 2.327 % (was 3.850, crossings_ff_lowv_hot), mismatch 1.485 % (2.640), q_0ps
+1.17 fC (+0.76); ss_cold -40 C (build/signoff/cp3_ss_cold) and the specification's ss -40 C
(build/signoff/cp3_ss_m40; the same corner, every printed figure equal) side_dev 0.854 % (0.826),
mismatch 1.288 % (1.310), q_0ps -1.13 fC (-1.98). The one figure that rose: at ss -40 C, code 36,
VRING 1.428 V, the source alone rises toward the span's top by 0.854 % (0.785 before); a scratch DC of
that sweep (../scratch/cp3/dc/sw36_old.log, sw36_new.log) gives +0.77 % and +0.84 % at WELL
1.578 V: a rise, not a fall, from the replica loop, and 4.1 points inside the row.
Not run with the mend: the specification's tt -40/125, ss 27 and ff 27/125 C points and the crossing
corner ff_rc_high (its run before the mend: 0.09 % and 0.41 %). No loop, model or spur run with the new pump.

**The div bench counted a start-up edge at ss -40 C (row div_count_errors).** Crossing run ss_cold
(build/signoff/crossings_ss_cold_div): div_errors 1, FB 48.30 MHz for 50 at N/2 = 8, every other
ratio exact. Cause: a fault of the bench, not of the counter: the chain starts from its DC operating
point with EN high, and at ss -40 C that point leaves the counter's Z latch balanced (Z 1.39 V, FB
0.82 V); FB crosses half supply at 2.23 ns as the latch resolves on the first clock edge, and the
bench timed its two periods from that crossing (41.41 ns); every later period is 20.0 ns. In the loop
EN holds the counter until the release, so the loop never starts from such a state. Fix: the bench
times FB from its second rise to its fourth, one FB period longer (div bench with the fix, runs
build/signoff/chk_div_sscold and chk_div_ss: div_errors 0 at ss_cold and at ss 125 C).


## Replica bias layout

The block drawn in Magic (layout/replica_bias.tcl, kit generator devices in one row over a channel
of metal3 tracks), judged by `signoff run signoff/replica_bias.toml`; runs in build/h2/ and
build/signoff/replica_bias/.

**N-well spacing, 29 KLayout and 34 Magic errors (nwell.2a).** The pfets stood 1.4 um apart, guard
ring to guard ring. Cause: each generator pfet draws its own n-well 0.165 um outside its n-tap ring,
so neighbouring wells were 1.07 um apart, under 1.27. Fix: 1.8 um between guard rings.

**Metal1 under its least area, 21 KLayout and 63 Magic errors (m1.6).** Cause: the generator gives
every transistor a poly contact above and below the channel; the wiring uses the lower one, and the
upper one's metal1 is smaller than 0.083 um2 on the short devices. Fix: the unused upper contact's
metal1 is widened upward (0.30 x 0.435 um).

**VSW 30 mV low on the extracted block (tt 27 C: VSET 0.4907 V against the schematic's 0.5036 V).**
The resistor string was drawn as ten equal 6.8 um segments (two for RS0, four for RS1, two each for
RS2 and RS3), every tap at a lower end. Cause: the kit's high_po model puts one contact end of about
590 Ohm in every device; six more devices than the schematic's four added 3.5 kOhm, 4.5 % of the
78 kOhm string, and VSW = Vsg(VSW/R) fell 3.5 %. Fix: the string and the comparators' degeneration
drawn one kit device for each schematic device, the upper end tapped by a metal1 jog beside the
body; VSET then 0.5003 V against 0.5036 V (-0.7 %). The filter resistors stay in ten 25 um segments
(nine more ends on 1.4 MOhm: under 1 %).

**An open at RS0's upper end (LVS).** Cause: the new tap's centre fell half a grid unit off the
0.005 um grid, its via1 rounded to 0.255 um and Magic wrote no cut for it. Fix: every contact's
centre is snapped to the grid first and its sizes counted in whole grid units.

### Drawn again on the present circuit

The script was brought to the schematic of the VBP follower (DR40), the loops' zeros (DR35), the
lighter unit's copies and the 8-unit tail diode; it matches (97 devices, 10 ports), DRC is clean in
both decks, and swing_hold reads 0.193 to 0.479 % extracted over the nine points (signoff run of
the replica configuration at 8eba9d4; 0.236 to 0.518 % on the schematic).

**Nets in both channels tied at the block's right edge (OUTP 101 fF, SMAX 131 fF, 3940 fF of wiring
in all).** Cause: the metal4 ties of every net that has a track in both channels sat right of the
rows, so each track spanned the block. Fix: each such net tied where its two tracks overlap or meet,
clear of the capacitors' straps: OUTP 18 fF, OUTN 16 fF, SMAX 61 fF, RMAX 75 fF, 2948 fF in all, and
the block 28 um narrower. The first try left tracks with one strap under metal3's least area; they
are lengthened.

**Detector holds with more wiring than the schematic's hold capacitors (open).** SMAX 61, RMAX 75,
SMIN 50 and RMIN 55 fF against about 30 fF each, since the sinks and the comparators' inputs sit
about 120 um apart. The comparators moved between the peak and valley detectors gave 55, 68, 35 and
43 fF, but raised OUTP and OUTN to 29 and 30 fF of load on the ring, so it was not kept. The swing
loop's steps on the extracted block are not yet run.

**VSET about 1 % low extracted (4.3 to 5.4 mV at every point).** Cause: Magic's extraction writes no
nrd or nrs; the schematic's MVD put back into the extracted netlist (or nrd = nrs = 0.414 added)
brings VX within 0.1 mV. swing_hold is unmoved, since MRD and MRB lose the same resistance; a bench
that mixes extracted and schematic blocks sees the offset.

## Replica bias: VBP driven, the swing loop damped

Runs below: scratch decks under build/scratch/ of the replica worktree (the kit's models through the
same header that signoff writes; not kept in the project), named by their folder, and `signoff sim
signoff/ringpll.toml BENCH --corner C --at temp=T --out build/signoff/BENCH_C_T` runs, named by
that folder.

**VBP on its filter node takes a band change's charge (DR40).** A 0.47 pC pulse into VBP of the
replica alone (the ring's gates as capacitors) moved it 40.0 mV, still 39.4 mV 0.3 us later and
25.7 mV 10 us later (fol_net_base_tran_tt_27); the vbp_step bench on the present replica read band 32
at 742.8 MHz 0.3 us after B5 and 762.3 MHz 20 us after, 11.6 quarter band steps apart (b_basev_tt_27,
tt 27 C). Cause: the filter's 1.8 MOhm and 10 pF are VBP's only drive. Fix: a follower after the
filter.

**A five-transistor follower was too noisy.** Attempts with a lvt pair (W=20 to 40, L=1 to 4) on an
nfet mirror, 20 to 40 uA: 20 to 30 nV/rtHz on VBP at 1 MHz against the filtered reference's 1 nV,
and a systematic offset of 3 to 13 mV (fol_net_f2 to f8, tt 27 C and the corners). Cause: the mirror
contributes as much thermal noise as the pair (per-device .noise at 1 MHz, fol_net_f3_op_tt_27), the
pair runs in moderate inversion (gm 129 uS at 10 uA) and the mirror's Vgs, not VBP, sets its drain.
With a second-order loop shaping (1 MHz, damping 0.9) and 1 GHz/V on VBP that is 3.2 ps against
the reference's 0.3 ps, and 22 or 44 pF of decoupling only brought it to 2.9 and 2.4 ps (fol_net_f9,
f11), since the noise from 100 kHz to a few MHz is what the loop passes. Fix: an NMOS source follower (MF, 40 uA) whose offset is cancelled by a matched replica
(MFR) in the reference path, VXH = VX + Vgs, filtered to VBPH.

**The source follower's first sizes put VSW off by 6 to 26 mV.** Cause: MF ran at twice MFR's current
density (the sink's mirror ratio), then the two mirrors (P1's pfet copy into MFR, NBIAS's nfet copy
under MF) sat off their nominal ratios and the W=1 L=1 injection sources differed by their Vds
(fol_net_s2 to s5). Fix: injection sources L=4, MFR W=3.1 (not 2.5): VSW 0.8530, 1.0240 and 0.6059 V
at tt 27, ss -40 and ff 125 C against the diode's 0.8506, 1.0210 and 0.6061 V (fol_net_s6_op_*). The
sink's share of the noise came from the bias diode: its gate is filtered (RNB, CNB).

**The swing loop rang: its detectors' pole sat under its crossover (DR35).** With VINT forced by a
10 mV step, band 48 (ol_b48_tt_27, ol_b48_tt_-40): VBN followed in 3.3 and 3.0 ns, the detectors'
current into VINT in 12 and 10 ns, 61.5 and 75 uS per volt of VINT. With 0.5 pF on VINT that is an
18 MHz integrator over a 13 to 16 MHz pole: about 41 degrees, a ring of 65 to 70 ns at tt band 48.
A band change 32 to 48 overshot by 46 to 52 % (VBN) at tt 27 and -40 C (base_b32_48_*).
- Attempt 1: a zero, 22 kOhm in series with 0.33 pF (z1_b32_48_*): the 20 mV well step settled with
  13 % overshoot in frequency at tt -40 C, the band change 32 to 48 still 55 % in swing. The valley
  hold rose at 4.3 mV/ns (0.6 uA into 0.13 pF) behind the ring's valley at 13 mV/ns.
- Attempt 2: holds 0.13 to about 0.04 pF (h1, h2): the band change 29 to 35 %; on the swing_step
  bench at ss -40 C (b_h2_ss_-40) the well step 15.6 % and the band step (32 to 36) 11 %.
- Attempt 3: the integrator's R and C (b_v1 to b_v4, b_z3, ss -40 C): 6 to 20 % whatever R and C,
  with a 5.8 ns ring left after the well step. Cause: the replica loop, excited by the well through
  the replica's body, rang at ss -40 C with a damping of about 0.06, on the present cells as well
  (rep_net_base_ss_-40). Fix: a zero in the replica loop, about 1.6 kOhm in series with CBR; VBNR
  then settles in 3 ns (rep_net_r1_ss_-40).
- With it, holds of about 0.03 pF, 0.4 pF and 12 kOhm on VINT and the follower's decoupling at about
  7 pF (22 pF left a slow tail from the follower's recovery), ss -40 C: overshoot 2.4 to 2.8 %,
  ringing 1.7 to 3.1 %, the well step's pole 35.8 to 37.2 MHz with 10 to 12 kOhm (b_w5r10, b_w5r12).

**The swing_step rows at the nine points (open).** On the present cells with 11 kOhm (signoff sim
swing_step, folders build/signoff/present/swing_step_C_T): overshoot 0.4 to 6.3 %, ringing 0.3 to
3.2 % (missed at ss -40 C), the well step's pole 42.7 to 48.0 MHz at -40 C, 55.9 and 97.4 MHz at ff
and tt 125 C, but 18.4 MHz at ss 125 C and 28.6 to 33.1 MHz at 27 C (missed). After the merge of the segment gate
switches (819184e), with 10 kOhm (build/signoff/swing_step_C_T): overshoot 4.1 to 31.2 %, missed at
tt and ss -40 and 27 C and tt 125 C; ringing 1.1 to 4.7 %, missed at -40 C and ff 27 C; the pole
24.6 and 30.5 MHz at tt and ss 27 C (missed), 39.2 to 60.9 MHz elsewhere.
- Cause of the slow warm points: the detectors' pole (C n Ut / I, with I fixed by the reference) grows
  with temperature while the loop's gain falls (61.5 against 75 uS per volt of VINT at tt 27 and
  -40 C, ol runs), so a zero placed for -40 C leaves 27 and 125 C overdamped. At ss 125 C the
  frequency's settled part is 16 % of the step and creeps with about 8.6 ns (dbg_ss125).
- Cause of the overshoot with the gate switches: B2 turning on (24 gates) lifts VBP by 7.5 mV for
  about 15 ns at ss -40 C, and the swing dips 31 % of its first deviation when VBP returns; the well
  step, with no switching, also went from 2.1 to 12.9 % there (dbg_m_ss40). Tried at ss -40 C on
  the merged cells: the follower at 80 uA (b_ma, b_mb): 25.1 and 23.3 % (band), 14.6 and 14.4 %
  (well); 14 kOhm (b_mc): 33.6 %; 0.6 pF (b_md): 21.6 and 6.2 %, ringing 4.0 %, a lower crossover.
- Not done: a detector bias that grows with temperature, so that the detectors' pole and the loop's
  gain hold still over -40 to 125 C; and the gate switches' charge taken from VRING rather than VBP
  (make-before-break or a local reservoir in the delay cell), so that VBP does not move at a band
  change.

**Bench: the swing read from a cycle's mean square had a pattern of 0.8 %.** Cause: meas avg divides
by the sampled span, not the cycle's. Fix: the square integrated over the cycle (near zero at its
crossings) and divided by the cycle's length. Two more: the first cycle after a step began before it
(a pole of 8 MHz at tt 27 C, b_r1_tt_27), so the pole is read from the largest distance in the first
10 ns; and the well window's last cycle ran into the band change (ringing 41 %), so each window ends
2 ns before the next event.

### The swing loop's second pole was the tail diode's node (DR35, DR42)

Runs below: `signoff sim signoff/ringpll.toml swing_step --corner C --at temp=T --out
build/signoff/ss_base_C_T` on main (87948a6) and `.../ss_vbn8_C_T` after the fix, and scratch decks
under build/scratch/ of the swing-loop work tree (the bench's header and cells, not kept), named by
their folder.

**What failed.** On main the swing_step rows were met at tt 27 C, tt -40 C and ss -40 C but missed at
four other points: overshoot 10.6 % at tt 125 C, 11.0 % at ff -40 C and 11.7 % at ff 125 C, ringing
4.6 % at ff -40 C, and the well step's pole 32.9 MHz at tt 125 C and 32.5 MHz at ss 27 C.

**Cause.** The loop was broken at VINT: VINT stepped by 2 mV, the comparators' output held at its
settled level, and the per-cycle averages fitted with two poles (ol_tt_T).

| Point | VBN pole | Detectors' pole | VINT to comparator current |
|---|---|---|---|
| tt -40 C | 57.9 MHz | 66.3 MHz | 48.2 uS |
| tt 27 C | 53.1 MHz | 57.9 MHz | 35.9 uS |
| tt 125 C | 45.5 MHz | 44.8 MHz | 32.6 uS |

The detectors' pole includes the ring's own amplitude response. The replica loop is faster than both
(VBNR settles within a cycle of the well step), but its correction reaches the ring through the same
VBN node, which carries the gates of the ring's 234 tail units against a diode of 4. The integrator
(about 0.42 pF, so a unity gain near 12 to 18 MHz) charges on the whole error while VBN lags. At
tt 125 C VINT overshot by 0.6 mV of its 1.0 mV move and came back over 15 to 20 ns with the
integrator's slow closed-loop pole (cyc_tt_125). That tail is what the overshoot row reads. The
frequency's settled response after the well step is set by the VBN pole.

**Fix.** The ring's tail diode is 8 units at twice the current (MND mult 8, MPE2 and MPU2 W=16), so the
current per unit and the mirror ratios are unchanged and VBN's gm doubles. VBN's pole is 102.7, 93.6
and 83.8 MHz at tt -40, 27 and 125 C (olA_tt_T). The detectors' pole is unchanged and is now the
loop's second pole. The rows read the worse of the well step and the band change (32 to 36).

| Point | Overshoot before | after | Ringing before | after | Well pole before | after |
|---|---|---|---|---|---|---|
| tt -40 C | 6.30 % | 1.21 % | 1.87 % | 0.64 % | 43.8 MHz | 46.4 MHz |
| tt 27 C | 6.76 % | 2.64 % | 0.94 % | 1.38 % | 55.6 MHz | 121.5 MHz |
| tt 125 C | 10.61 % | 4.67 % | 1.43 % | 1.26 % | 32.9 MHz | 48.3 MHz |
| ss -40 C | 4.76 % | 1.49 % | 1.89 % | 0.97 % | 41.0 MHz | 53.0 MHz |
| ss 27 C | 1.77 % | 0.48 % | 2.02 % | 0 % | 32.5 MHz | 44.2 MHz |
| ss 125 C | 5.84 % | 0.43 % | 1.62 % | 0 % | 52.3 MHz | 67.4 MHz |
| ff -40 C | 10.99 % | 14.38 % | 4.64 % | 5.65 % | 54.8 MHz | 62.7 MHz |
| ff 27 C | 4.88 % | 3.15 % | 1.32 % | 1.34 % | 43.4 MHz | 57.0 MHz |
| ff 125 C | 11.73 % | 7.66 % | 0.43 % | 2.27 % | 36.6 MHz | 52.7 MHz |

The settled state is unchanged: at band 32 and the middle preset VBN, VBNR and VBP moved by at most
0.1 mV at tt -40, 27 and 125 C, the swing by 0.06 % and the frequency by 0.04 % (cyc_tt_T against
A_tt_T). VINT settles 6 to 8 mV lower, from the larger mirrors' systematic offset. Band 63 at the well's
bottom, held for 300 ns, settles at 1106.1 and 1106.0 MHz before and after (b63c6_tt_27,
b63c6A_tt_27).

**Tried and not kept.** RINT at L=20 and L=30: the well step's overshoot fell to 5.5 and 1.4 % at
tt 125 C, but the band step rang 6.3 % at tt 27 C and 5.5 % at tt 125 C (r20_tt_27, r30_tt_125).
CINT halved: 29.0 % overshoot at tt 125 C, and 21.0 % with the 8-unit diode (c10_tt_125,
Ac10_tt_125). Twice the detectors' bias: the frequency at band 32 moved by 0.5 % at tt 125 C
(B_tt_125), which is a change of the settled state.

**Open: ff -40 C.** Both rows still miss there (14.4 and 5.6 %). The well step's first deviation at
that point is only 1.1 mV, and on the bench's 25 ps grid the per-cycle swing has a pattern of about
0.1 mV. The same deck with 10 ps steps reads 1.60 % and 0.78 % after the fix and 1.35 % and 0.58 %
before (fine_A_ff_-40, fine_base_ff_-40). At tt 125 C the two grids agree (4.07 against 4.67 %,
fine_A_tt_125). The bench needs a finer grid or a larger step at that point. The circuit is not the
cause.

**What it changes in the benches.** Ring bench at tt 27 C (`signoff sim signoff/ringpll.toml ring
--corner tt --at temp=27`, ring_base_tt27 and ring_vbn8_tt27):

| Figure | Before | After |
|---|---|---|
| f_low | 250.129 MHz | 250.349 MHz |
| f_high | 1096.01 MHz | 1109.25 MHz |
| Overlap | 10.0433 % | 10.0162 % |
| Swing error | 23.4315 % | 22.0539 % |
| I@800 | 2.23999 mA (band 35, 791.8 MHz) | 2.27126 mA (band 36, 802.3 MHz) |
| Tail margin | 0.0766 V | 0.0771 V |
| Pair margin | 0.2673 V | 0.2692 V |
| Load overdrive | 0.4344 V | 0.4344 V |

The sweep reads each point before the loop has settled. Its readings move toward the settled values
(band 63 at the well's bottom read 1096.0 before and 1109.3 MHz after, against 1106 MHz settled),
so the band nearest 800 MHz changed from 35 to 36. After a 20 mV well step (tt 27 C, 10 ps steps,
fine_base_tt_27 and fine_A_tt_27) the frequency is within 0.1 % after 3.1 and 1.8 ns and within
0.01 % after 16.4 and 4.5 ns. The swing never leaves 1 % (the step moves it 0.7 %) and is within
0.03 % after 17.7 and 7.1 ns. From the bench's kick at band 32 the settling is unchanged (0.01 % in
frequency after 38 and 41 ns at tt 27 C, cold_tt_27 and coldA_tt_27). That slow part is the
integrator's pole, not VBN's.

vbp_step reads 0.206 and 0.195 quarter steps at tt 27 C and ss -40 C after the fix (vbp_vbn8_tt,
vbp_vbn8_ss) against 0.164 and 0.125 on main's cells in the same decks (scratch vbp_base_tt,
vbp_base_ss_-40). Both are under the limit of 1 but larger, and the cause was not looked for. The
replica bench's swing_hold is unchanged (0.404 % at tt 27 C, rep_vbn8_tt and scratch rep_base_tt_27).
The drawn replica bias (layout/replica_bias.tcl) still has the 4-unit diode and W=8 mirrors, so its
LVS will refuse it until the layout follows the schematic.

## Ring layout

**Via pads of two rows on one track, 0.02 to 0.07 um apart (DRC: 138 m1.2, 108 m2.2, 6 via.2 in
KLayout's deck, the same in Magic's).** The load switches (0.48 um finger pitch) and the diode loads
(0.79 um) both brought their SR strips to the one SR track between them, each strip with its own via1;
the tail switch and the tail (TS) and the pair and the tail switch (CS) met the same way. Cause: two
finger pitches on one track put pads of the same net closer than the spacing rules allow. Fix
(layout/ring.tcl): a metal1 bar along such a track, the upper row's strips carry the vias and the lower
row's end on the bar. A bar 0.23 um tall left the pads 0.045 um below it, and the notches between a pad
and the next strip (0.055 to 0.075 um) were 42 more m1.2 errors: the bar is as tall as the pads (0.32 um).

**The wrap's metal3 tracks 0.22 um apart (m3.2, 0.3 um).** Cause: the wrap channel used the metal2
track pitch (0.55 um) for 0.33 um metal3. Fix: its two tracks 1.1 um apart.

**The extracted ring runs at 0.69 of the bare schematic, and range_high is missed.** ring_top at tt
27 C, read where the swing loop has settled (from 88 ns): 720 MHz extracted (signoff run of c33c0ea with
the ring leaf's scratch netlist, build/h3/signoff_run2) against 1042 MHz on the schematic without the
wire-load capacitors (scratch run of the same deck to 160 ns, build/h3/sim_sch_nocap_tt). Over the nine
points, read from 60 or 66 ns before the loop had settled (within 1.5 % at tt 27 C): ss 593 to 623,
tt 664 to 722, ff 801 to 903 MHz (build/signoff/ring and build/h3/sim_ext_ss, layout of d6d671f).
Cause: every stage node carries about 215 fF of extracted capacitance (a1: 42 fF to a1n, 39 fF to VSS,
33 fF to WELL, the rest to the segment nets and the band bits), against the 20 fF a side that the
schematic carried. The cells stand side by side so that all loads share one n-well, and each is 200 um
long, since the pair's 2m fingers of 0.5 um a side set a column's width; a stage node runs a cell's
length twice (the outputs' track and the next cell's inputs' track), beside the other side's tracks.
Doubling the pitch of those tracks took a1 from 237 to 215 fF. Not fixed: a cell about half as long
(each device a row of its own, so the widest row is one side's pair) or the cells stacked with the well
joined over them, and the row's bench with the swing loop read settled at every point.

### Drawn compact

The cells side by side over one WELL well with a p+ guard ring, seven columns (one a segment) of
sixteen rows, P side mirrored on N about the well's middle, a segment's units one device of m
fingers, the links between cells on metal3 and the wrap on metal4 over x2 (about 80 um); 252.8 x
65.4 um. DRC clean in both decks, LVS matched (303 devices, 14 ports). ring_top reads 820.1 to
1216.8 MHz over the nine points (signoff run of the ring configuration at c0ed1ec, simulated from
the reduced extraction).

**Stage nodes at 127 to 137 fF, over the 100 fF budget (open, attempt 1).** Cause: most of a node's
wiring is the devices' own finger wiring, not the links: on A1, 32.8 fF to VSS and 19.9 fF to WELL
(the output strap over the WELL well), 21.5 fF between the loads' drain and source strips, 16.2 fF
where the pair's source strips cross its gate bars, about 9 fF each to DA, DB and GB; the wrap adds
about 6 fF. The L = 0.38 loads with a gate bar at one end only saved about 4 fF a node (130.5 to
140.8 fF before). Next: narrower columns (b1 to b4 are as wide as the load switch and gate pull-up
sharing a row), no gate bar under the pair's source strips, the drain switches landing on the strap
without a metal2 track of their own.

**Same-net notches and crowded via1s (1842 metal2 and 174 metal1 spacing errors).** Cause: rows of
different finger pitch landing on one track (the tail switch and the tail on TS) put via pads too
close. Fix: the vias drawn per track at the end, pads closer than the spacing rule bridged, a via1
within 0.45 um of the last one left out.

**A tap tie on a bare stretch of the WELL track, and guard-ring contacts near the strips' contacts.**
Cause: a tie at the block's ends landed where the WELL track has no tap (an undersized local
interconnect island), and the ring's contacts at its corners came too close to the strip contacts.
Fix: that tie skipped, the ring's contacts started further in.

**The drawn ring simulated finger by finger (3273 devices on the old drawing).** Magic writes every
finger as a device, so ring_top took 283.8 CPU-s a point against about 20 for the same circuit with
m. Fix: the simulated netlist is signoff's extraction with identical parallel fingers merged
(layout/reduce_parallel.py, `make extracted`, named by the ring configuration's `extracted` keys);
the old drawing's ring_top at tt 27 C read 696.022 MHz both ways, 22.7 against 283.8 CPU-s.

## Noise budget

- **The thesis's sideband convention.** What failed: integrating the thesis's 65 MHz phase-noise
  table (appendix A) with the budget's own integrator gave 6.44 ps, not the thesis's 4.55 ps. Cause:
  the thesis (section 2.5.1) takes the power of one sideband as the phase variance; the budget takes
  S_phi = 2 L (both sidebands), the usual convention for integrated jitter. Fix: the budget keeps
  both sidebands; its pytest case reproduces 4.55 ps with one sideband and checks the factor sqrt(2)
  between the two (tests/test_noise_budget.py).
- **Sensitivities read on the ringing (DR35).** What failed: at -40 C the ring's settled sensitivity
  to VBN read +1023 MHz/V against -1538 early at tt (README, noise budget). Cause: the settled
  figure was the mean 24 to 40 ns after each 20 mV step, each step's baseline the previous step's
  end, on a swing loop that rings through the whole 40 ns hold. Fix: the settled ring's state is
  saved and four branches run from it, unstepped, VBN, VBP and VRING with WELL; each step's response
  is its branch less the unstepped one, fitted over its whole settling (held on while it has not
  settled, tests/test_step_fit.py), and the source's entry K(f) is that record's own transform. The
  swing step, whose sensitivity no budget line used, is no longer run. At tt -40 C the settled
  sensitivity to VBN now reads -127 MHz/V, with the sign of its early -1105, and its entry peaks at
  8.0 GHz/V near the swing loop's ringing (43 ns period); VBN's line is 6.31 ps against 15.51 and
  the total 14.08 ps against 21.87 (new5_ttm40, steps held 160 ns; README at 20223f6). Held at most
  120 ns, the VBN step has not settled (16 % of its peak left, a note says so; its fit reads -376
  MHz/V settled) and its line reads 7.27 ps, the total 14.53 ps (new7_ttm40). At tt 27 C the total
  is 11.09 ps against 9.89: VBN's entry peaks at 2.1 GHz/V (3.87 ps against 2.01) and VRING's
  settles at +667 MHz/V against +607 (9.47 ps against 8.67; new6_tt27, before_tt27), neither step
  quite settled in 120 ns.
- **Sensitivities read while the swing loop still rang.** What failed: the first sensitivity deck
  stepped VBN 40 ns after a warm start from band 63's swing-loop state and read k_vbn settled
  +1.9 GHz/V and k_vring +1.5 GHz/V, which gave 34 ps. Cause: the swing loop was still ringing from
  the start. Fix: the deck settles 160 ns at 50 steps a cycle first, and the impulse-sensitivity
  transient starts from that settled state (model/noise_meas.py).
- **The regulator's noise dominates.** At tt 27 C (signoff sim of 9e1a47f) the budget gives 9.90 ps,
  of which VRING's noise (54 nV/rtHz at 1 MHz, about 1 uV/rtHz at 1 kHz, through +528 MHz/V with the
  well following the rail) is 8.67 ps, against the plan's 3 ps for the regulator and VREF. Not fixed
  yet (vring_noise on the pending list): a filtered reference for the regulator, a larger
  error-amplifier pair for its flicker noise, or a ring less sensitive to its rail.

## Model bench: steps from one settled state

Runs named below: `signoff sim signoff/ringpll.toml model --corner tt --at temp=T --out
build/signoff/before_*` at f0d39e9, and the bench of this section run by hand on the header, cells
and `.spiceinit` that signoff wrote for those runs (folders `build/signoff/new*`, no time-out).

- **The well path's plateaus read the swing loop's overshoot.** What failed: at tt 27 C the well
  steps gave kvco_step -457.5 MHz/V and a pole of 0.196 of the well's gain at 26.67 MHz
  (before_tt27). Cause: the swing loop answers a well step with a fast part (about 4 ns) and a
  decaying sine of 64 to 69 ns period and 36 ns decay; the plateau's mean over the last 70 % of a
  35 ns hold sits on its overshoot, each step starts from the previous step's unsettled plateau,
  and the one-exponential fit took the overshoot's rise for a 6 ns pole. Fix: the state after the
  cold start is saved (snsave) and three branches run from it (snload), WELL held, to the low and to
  the high tap; each step is its branch less the held one, fitted over its whole settling (one
  pole, two poles, a decaying sine, or a pole and a decaying sine), every branch run on while a fit
  has not settled. The steps then settle at +26.19 and -26.41 MHz after 140 ns (kvco_step
  -434.6 MHz/V), and the pole handed to the loop model (the same early part and the same phase near
  DC) is 0.096 at 88 MHz (new4_tt27). Band 31's kappa, read with that response taken out of its
  plateaus, moved from 0.417 to 0.347 per volt, and the trim's icp at N = 16 from 36 to 42 (the
  transistor loop's trim picks 43 at kappa 0.346, README, loop table). Held at most three holds
  (105 ns), the same steps read within 0.05 % of that (new6_tt27).
- **At -40 C the swing loop's response was read as a phase lead.** What failed: at tt -40 C the
  well steps gave a pole of -0.498 of the gain at 10.26 MHz, a lead that put the phase margin at
  62.302 deg (before_ttm40). Cause: as at 27 C, the plateaus read a ringing response (here 43 ns
  period and 28 to 43 ns decay). Fix: as above; the steps from one saved state read the early
  response 27 to 51 % above the settled one and the pole -0.392 at 63.5 MHz, and the phase margin
  59.307 deg (new5_ttm40).
- **At ff 125 C the steps had not settled, and the pole was dropped.** What failed: neither well
  step had settled in 105 ns (its fit left 2 % of the peak: a rise of about 6 ns to an overshoot,
  then a decaying sine of 94 to 98 ns period and 41 ns decay), and the bench kept poles from
  settled steps only, so the loop model had none and read 58.61 to 58.65 deg (new8_ff125, on a
  header written after signoff's for ff, 1.89 V, res and cap low, 125 C). Fix: an unsettled step's
  fit still gives the pole (0.751 at 32.5 MHz there: 56.97 to 57.06 deg at N = 12 to 16 by loop.py
  on that run's figures; 53.4 to 53.6 deg with the old reading, 0.78 at 9.8 MHz), and a note names
  the step.
- **A fit with terms to spare reads a record that has not settled as settled.** What failed: a pole
  and a decaying sine fitted the first 35 ns of the tt 27 C low step to 0.4 % and read +26.75 MHz
  settled, 2 % above the 140 ns record's +26.19. Fix: a fit counts as settled only where its slowest
  time constant is under a third of the record, its transient has died to 1 % and the fit of the
  record's first two thirds gives the same settled value within 1 % of the peak; every step's
  branch runs on when one step has not settled.
- **snload leaves the devices at 27 C.** What failed: at tt -40 C the held branch ran at 800 to
  810 MHz right after the saved state, where the ring had run at 972 to 975 MHz
  (bad_snapload_ttm40). Cause: ngspice 45's snload restores the state without the temperature
  update of the devices, so every device ran at its nominal temperature (a diode at 1 mA read
  0.655 V, its 27 C value, against 0.771 V at -40 C in a two-line test). An `altermod` of any model
  runs the temperature update again for all devices. Fix: the saved netlist carries a diode of its
  own that carries no current, and every branch alters its model to its own value after snload.
- **Run time (open).** The bench ran into its 15-minute time-out at tt -40 C (before_ttm40, about
  eight simulations on the machine's eight cores). With the steps held until they settle on
  today's ringing swing loop, it takes more CPU, not less: 1215 s at tt 27 C against 864 s
  (new6_tt27, before_tt27), 1240 s at tt -40 C (new7_ttm40), 1202 s at ff 125 C (new8_ff125); the
  signoff sim at tt 27 C took 1186 s and 14 minutes with two simulations at a time
  (build/signoff/final_tt27). The well path's and the sensitivities' branches take 45 % of it, the
  ISF transient and the tuning decks, which every row reads, the rest. A swing loop that settles
  within its first hold (35 and 40 ns) would hold them a third as long.
- **Batch mode after the last branch.** ngspice printed "incomplete or empty netlist ... no
  simulations run" after the last `resume` of a branch deck, which the bench reads as a failed run.
  Fix: the branch deck's control block ends with `quit`.

**The model bench stopped at every point in a clone under a temporary folder whose name held capitals (.ci/run of
d28671a: SIGNOFF FAIL).** Cause: ngspice lowercases the file names of `snload`, and the branch runs
named their netlist and state by absolute path, so a run folder with capitals in its path was not
found ("wellpath.cir: No such file or directory"); earlier CI clones had lower-case paths. Fix
(model/noise_meas.py, branch_run): the files are named relative to the run folder, where the
branches run. The model bench at tt 27 C in such a clone then read the same figures as the .ci/run
of 3f8b7d9 (jitter 10.76 ps, signoff sim at the fix).

## Model bench run time

Runs named here are `signoff sim signoff/ringpll.toml model --corner tt --at temp=27 --out
build/signoff/NAME`. base_model_tt27 ran two simulations at a time on a machine at load 6 to 7;
base2_model_tt27 (the tree of 4336f9b) and klu_model_tt27 ran side by side, one simulation each,
at load about 4. Replays (build/study) rerun the bench's own reading on a run's records with one
reading changed, and simulate only the decks whose text changes.

- **Where the time goes.** base_model_tt27 took 919.2 CPU-s and base2_model_tt27 978.4, every
  figure the same. Of the runs' times in base_model_tt27: the well path's start 78 s and its
  branches 144 s (two holds, 70 ns), the tuning decks 212 s, the sensitivities' settling 71 s and
  branches 148 s (one hold, 70 ns), the ISF transient 209 s. A time point of the vco decks costs
  about 9 ms (about 450 transistors, 3.7 Newton iterations a point, the device load most of it, in
  a 10 ns stretch of the well-path deck, build/study/klu) and a deck's parse under 2 s, so only
  fewer points save time.
- **The uncut bench's figures move with a cycle.** With the tuning plateaus read one cycle later
  (replay r1), kappa_b0 moved 0.4 %, the trim's code at N = 12 went from 33 to 34 and the band at
  N = 14 from 28 to 27: bandwidth_min_mhz 1.9282 to 1.9341, lock_time_us 19.526 to 19.666,
  phase_margin_min_deg 59.835 to 59.832, jitter_ps 10.379 to 10.375. With the sensitivities'
  steps read 10 ns shorter (r3), jitter_ps read 10.337 and jitter_vring_ps 7.695 against 7.751.
  In r1 the band switch at band 15 read 26.262 % against 2.877 % on the same record: that fit is
  poorly conditioned.
- **Shorter settling moved the band at N = 16 (cut1_model_tt27, one run at load 4 to 5).** What
  failed: the well path's start was cut from 130 to 60 ns (band 63 is within 0.2 % by 26 ns and
  moves 3e-5 more by 130 ns) and the sensitivities' settling from 160 to 100 ns (within 5e-6 of
  its 160 ns frequency). The tuning decks then started from SMIN 1.0912 V in place of 1.0913 V and
  read band 47's switch as 13.762 % with 3.91 ns against 25.430 % with 2.19 ns. With that switch
  the model's band search picked band 35 for N = 16 in place of 36, the noise runs ran at band 35,
  its sensitivities needed 120 ns instead of 70, and the bench took 1015.8 CPU-s against 919.2.
  bandwidth_max_mhz moved from 2.0273 to 2.0147 and jitter_ps from 10.379 to 10.518. Cause: the
  pick at N = 16 hangs on the band-switch fit, which moves with the start state. Fix: both
  settlings stay as they were.
- **snload of a KLU netlist crashed ngspice 45** (exit -11 at wellpath_mid, the first
  klu_model_tt27). Fix: the netlists that branches load stay on Sparse.
- **KLU in the ISF and tuning decks.** klu_model_tt27 printed every figure of base2_model_tt27
  unchanged, in 917.4 CPU-s against 978.4: the ISF 181 s against 219 s and the tuning decks 203 s
  against 228 s. At ff -40 C (`--corner ff --at temp=-40`, klu_model_ffm40 against
  base_model_ffm40 of the tree of 4336f9b, overlapping at load 4 to 5) it took 1215.2 CPU-s
  against 1391.6, every row and jitter line the same, and three ISF figures moved in their sixth
  digit (noise_gamma_rms 0.732236 to 0.732237). A 40 ns stretch of the well-path deck gave the same
  time points and edges within 0.2 fs with either solver (build/study/klu).
- **Not cut (open).** The target of 200 CPU-s a point is not met. The ISF's ring is still settling
  after its 25 cycles: its period falls 0.1 ps a cycle and A1's swing, which sets q_max, grows
  about 1 % from cycle 15 to 24 (base_model_tt27), so fewer cycles move gamma. The tuning
  plateaus still drift at their ends (band 15 by 0.15 % over its last 30 ns), so shorter waits
  move the table. The well steps' fits settle at 40 to 50 ns, but the sensitivities' first hold
  follows the well path's and their VBN step settles only at 70 ns, so a shorter well hold would
  run them into a second hold. A band search that does not hang on the band-switch fit would let
  the settlings above be cut.

### Second look: resolution, and the sensitivities' first hold

The runs named here are `signoff sim signoff/ringpll.toml model` of a scratch tree:
m_base2_tt27, m_base_ttm40 and m_base_ffm40 (build/signoff_base) on the tree of 6b2e4f6, and
m_new2_tt27, m_new_ttm40, m_new2_ffm40, m_new_tt125 and m_new_ssm40 (build/signoff) with the
sensitivities' first run at two holds (build/first_hold.diff). Each base and new pair ran side by side at load 6 to 9 on this machine's 8 cores. Replays
(build/offline/replay.py) rerun the bench's reading on a finished run's records, every ngspice run
read back from its files. On the nine run folders of the `.ci/run` of 313d3ba they print every
figure unchanged.

- **Resolution of jitter_ps.** The ISF fitted from its first 23 kicks in place of its last 23 moved
  jitter_ps by 0.073 ps at ff 27 C, 0.031 at ss 125 C, 0.015 at ff -40 C and ff 125 C and 0.004 or
  less at the other points (replays). Continuing the sensitivity branches from 80 ns in place of
  40 ns, with records of the same length, moved it by 0.024 ps at tt -40 C and 0.001 at ff -40 C.
  The bench resolves jitter_ps to about 0.03 ps, and to about 0.07 ps at ff 27 C.
- **The sensitivities' first run at two holds (not kept).** The idea: after one hold (40 ns) the
  fits had not settled at tt 27 C, so every branch ran again to the 120 ns cap, and at tt -40 C a
  third time, each run paying a snapshot load. With the first run at 80 ns every row was unchanged
  (bandwidth, phase margin and lock time to the last digit), but the total work was not:

| Point | cpu_s base | cpu_s new | noise_cpu_s base | noise_cpu_s new | hold, ns | jitter_ps base | jitter_ps new |
|---|---|---|---|---|---|---|---|
| tt 27 C | 374.6 | 330.9 | 215.8 | 179.2 | 120 to 80 | 10.418 | 10.401 |
| tt -40 C | 493.2 | 496.4 | 249.6 | 263.0 | 120 | 12.745 | 12.769 |
| ff -40 C | 483.5 | 484.5 | 285.5 | 287.0 | 120 | 11.943 | 11.944 |
| tt 125 C | | 366.2 | | 203.0 | 70 to 80 | 12.034 | 12.038 |
| ss -40 C | | 432.8 | | 265.7 | 80 to 120 | 13.824 | 13.825 |

  Cause: the cap sets the records' length wherever the swing loop still rings, so at the cold
  points the work stays the same, and at ss -40 C the fits read settled at 80 ns only when the
  record was continued from 40 ns, so the new first run went on to 120 ns. Estimated from each
  point's branch lengths in the `.ci/run` of 313d3ba (0.15 CPU-s a simulated ns and 2.3 s a
  snapshot load at tt), the nine points together save about 6 CPU-s. Single CPU figures carry the
  machine's load: the same settle deck took 34 s of wall time in m_base_ttm40 and 59 s in
  m_new_ttm40.
- **Fewer ISF kicks (rejected).** With 20 kicks at the same spacing ff -40 C failed the phase-gap
  check (its ring runs 0.5 % off 800 MHz, so the golden-ratio phases bunch) and ss 125 C read
  11.128 ps against 11.060. With 12 kicks ff 125 C read 13.568 against 13.605.
- **Kicks 2.618 cycles apart (rejected).** The ISF deck would be 22 % shorter. At tt 27 C it read
  10.420 ps against 10.418, but at ff 27 C it read 10.898 against 11.029, with the double kick
  14.7 % off twice the single (0.5 % before) and the Fourier fit's residual 0.11 (0.064). Cause:
  1.6 cycles each side of a kick are too few for the delay fit while the swing loop still drifts.
- **Shorter sensitivity records (rejected).** With the cap at 80 ns in place of 120 ns (replays)
  tt -40 C read 12.845 ps against 12.745 and ff -40 C 11.856 against 11.943. At 105 ns ff -40 C
  still read 11.907. Cause: at the cold points two of the three fits have not settled by 120 ns,
  so jitter_ps follows the record's length.
- **KLU in the settle run and the branches (rejected).** A branch that loads a snapshot saved by a
  KLU run crashes ngspice 45 (signal 11), whether the branch's netlist is on KLU or on Sparse. The
  settle run alone was 9 % faster with KLU.
- **Where the time stays (open).** Run alone, the decks of m_base_tt27 took these CPU-s: the ISF
  60, the tuning decks 25 and 34, the well path's start 27 and its branches 9 each, the
  sensitivities' settling 25, their branches 9 to 11 for the first 40 ns and 15 to 16 for the next
  80 ns (about 2.3 s of each run is the snapshot load), the blocks deck 8. The bench's own sum is
  10 to 20 % higher under load. Each of these lengths sets a figure, so the budget of 5
  CPU-minutes a point is met at none of the points run (331 to 496 CPU-s today). At tt -40 C the
  tuning deck of bands 0 and 15 ran three times (its band 0 drifted more than 1 % twice), about
  100 CPU-s of the point.

## Loop bench run time

- **XSPICE lowers trtol.** What failed: the loop deck took 51 steps a ns at tt with one step in eight
  rejected. Cause: ngspice sets trtol to 1 whenever XSPICE devices are present (d_cosim and its
  bridges). Fix: `set xtrtol=7` with KLU; the 25 ps maximum step keeps 50 steps a cycle and no step is
  rejected: 26 % less CPU at tt (207b9ad). At ff -40 C trtol 7 cost more Newton iterations than it
  saved, and the Sparse fallback there keeps trtol 1.
- **KLU at ff -40 C still fails** at the counter (13.6 ns, "timestep too small"); the bench falls back
  to the sign-off run's Sparse deck and prints a note, so ff still takes about 60 CPU-minutes.
- **KLU at ff -40 C: the operating point, not the solver.** Scratch runs of the loop deck at ff
  -40 C, band 23, icp 43 (build/signoff/scr_ff, signoff's ngspice settings). What failed: with KLU the
  operating point needs true gmin stepping ("singular matrix: check node xpll.xvco.vbn" on the way),
  and the transient then crawls at the counter (30 ns not reached in 15 CPU-minutes, tr30_klu). Cause:
  two. VBN is the ring's tail diode, fed only by the replica's PMOS mirrors; in a state where those
  mirrors carry nothing, the diode is below threshold and VBN has no conducting path, which at
  -40 C falls under the solver's pivot, so dynamic gmin stepping fails there. True gmin stepping then
  lands on a counter state that counting never reaches: FB low while CP_EN holds the divider, every
  flip-flop of the counter the other way round from Sparse's solution (op_klu against op_sp). From
  that state the transient stalls. A 1 MOhm path from VBN to VSS in a copy of the replica bias
  (tr30_klu_r) clears the warning, but true gmin stepping then completes onto the same counter state
  and the transient stops at 2.0 ns at xcnt.f1_m3; a .nodeset of the counter alone does not move the
  solution either (tr30_klu_cnt: FB low, 30 ns in 737 s). Fix: the operating point is started from
  the state that the held divider has (the count loaded, Z and FB high, as .ic) and VBN and VBP at
  the band trial's running levels (.nodeset): the operating point then comes by source stepping to
  Sparse's solution (FB high) and the KLU transient runs at the normal 42 steps a ns (tr30_klu_cic:
  30 ns in 108 s of analysis, the operating point included). The run started in lock (two-run form,
  below) has this start. A design fix in div_count, so that EN low sets Z and FB statically and not
  only at the next clock edge, would make the held state the only DC solution; not done here.
- **The two-run form at ss and ff (the whole loop over the loop's share).** The loop's share of the
  sign-off is about 50 CPU-minutes over the three corners, and the whole loop took 28, 32 and about
  60 (sign-off run of 9540f9a); tt keeps it. At ss and ff the bench runs the specification's two runs
  (benches/loop.py, TWO_RUN). Failures met on the way:
  - The ring's frequency still moves for microseconds after the bench's start. A 700 ns run of the
    band trial at ss, band 63, WELL at VRING - 0.2 V (scratch scr_ss/drift) read twenty periods of
    24.233 ns from the 100th rise, 24.323 from the 200th and 24.343 from the 500th, while VBP fell
    from 0.614 to 0.606 V through its 18 us filter. The whole loop at ss locked with WELL at
    VRING - 0.200 V, the band trials' chord puts the lock point at VRING - 0.125 V: most of that
    0.14 V between release and lock is the bench's own VBP drift, not the loop. The two-run form
    reads the ring at the trials' window (130 to 170 ns) in both runs, so that its oscillator and its
    start in lock agree; it releases 0.06 V from the lock point at ss, not 0.14 V.
  - The release moves the ring in the run started in lock. A first run B at ff -40 C (scratch
    start_short) started with REF's first edge on FB's first rise (-51 ps), but the error then grew
    to -180 ps in four cycles: the ring ran about 0.2 % faster after CP_EN rose than in the 40 ns
    measured before it. WELL carries the ring's ripple (about 3 mV at ff), so the sign check
    averages it over whole cycles.
  - Run B released at 150 ns from the trial's averaged swing-loop levels missed at ss (loop bench
    at ss, build/signoff/two_ss): started from levels that were not the trial's own start, the ring
    ran 0.72 % slower than the trial at the release (start_ref_offset_ppm = -7247), the error swung
    to +124 ps nine cycles after the release and back, and after the step it came to rest near
    +150 ps, so the record never came within 10 % of the step and step_error_pct was not printed.
    The same run B at ff -40 C (build/signoff/two_ff) missed the same way: after the release the
    error swung from +58 ps (cycle 6) to -105 ps (cycle 13), and after the step it overshot to
    +142 ps and was still at +59 ps 42 cycles on; the 12-cycle tail fit (31.8 ps rms) could not
    take the release's own transient out of the record. In both runs the count was right (0 errors
    in 70 and 62 FB periods) and the correction had the right sign (WELL up 4.7 and 3.6 mV).
    Change made: run B starts the swing loop as the band trials do, and releases at 400 ns, where
    the ring's start has slowed to about 0.02 % in 120 ns (scr_ss/drift above); 16 cycles to the
    step, the tail fitted over the last ten. That run B at ss (scratch scr_b_ss, the deck of this
    change, 27.5 CPU-minutes on the loaded machine) missed as well: the ring ran 0.84 % under
    800 MHz at the release (REF followed it), the error rose from -49 to +172 ps nine cycles after
    the release, and after the step it overshot to +176 ps and was still at +119 ps at the end; no
    step figures, count and sign right. Open: the release itself moves the loop by more than the
    step's overshoot, so run B needs the loop's own settling, about 30 cycles, between the release
    and the step, or a release that does not disturb it; model_agreement at ss and ff has no figure
    until then.
- **`.options bypass=1` rejected:** 27 % less device-load time, but a band trial's period moved 0.9 %.
- **Run B's release transient outlasted 16 cycles at ss.** What failed: run B at ss
  (`signoff sim signoff/ringpll.toml loop --corner ss --out build/signoff/base_loop_ss`, 2449 CPU-s
  at a load of 5 to 7) gave no step figures. Cause: after the release the error rose by about 50 ps a
  cycle to +296 ps eight cycles on and WELL fell 12 mV, so the ring ran about 0.25 % slower once
  the pump and divider were released, and the loop took that up on its slow pole (0.970 a cycle).
  The ten-cycle tail fit lay inside that transient (18.2 ps rms). Fix: the step waits 56 cycles
  after REF's first edge and the tail is fitted over the last 20
  (`--out build/signoff/new_loop_ss`, 3392 CPU-s at a load of 3 to 6). The record now gives figures:
  peak 10.5 %, time to peak 414.9 ns, 10 % settling 448.2 ns, against the model's 13.6 %, 374.2 ns
  and 591.8 ns, so step_error_pct = 32.0 % (limit 20). The fit leaves 3.05 ps rms, but the tail is
  still 105.5 ps at the step. Run A and the lock row are unchanged (76.39 ps in both runs). The
  figure depends on the fit, so it is not yet a measure of the model: the same record read with the
  tail fitted over the last 10 cycles gives 13.7 % (0.28 ps rms), and over the last 30 or 40 cycles
  gives no figure (15.6 and 35.7 ps rms), so the tail before the step is not the model's slow pole
  alone. Open: a start nearer the transistors' own lock point (WELL and C1 where run B settles, about
  12 mV under the band trials' chord at ss), which would also be cheaper than more waiting.
- **The whole loop at tt: no cut keeps the figures.** The bench took 4088 CPU-s at tt at a load of
  4 to 7 (`--out build/signoff/base_loop_tt`, LOCK at 1.742 us, step at 2.947 us, end at 3.787 us).
  The band search, gain, parameter and detector runs took 9.3 minutes of wall time of it. The lock
  row still drifts on the loop's tail, so it cannot be read earlier: the same record reads 66.64 ps
  over the last 40 cycles before the step, 72.52 ps with the window ten cycles earlier and 79.46 ps
  twenty cycles earlier. The step figures read the same (11.3 %) from the first 36 of the 42 cycles
  after the step, and 10 % settling comes at 644.6 ns (32 cycles), so cutting STEP_CYCLES would save
  at most six cycles, about 3 % of the run, with a thin margin. The tt target of 20 CPU-minutes is not
  reached.
- **The step record's spread.** With the same band and LOCK time, the tt step error read 9.7, 19.6 and
  20.3 % in three runs that differ only in the counter's start state or the solver: the release is an
  edge race (0.13 ns of ring phase moved the first FB edge by one ÷2 period), so model_agreement at
  tt moves by about 10 points with the start alone.
- **Run B: the pump came up with the release.** What failed: in run B of the .ci/run of 313d3ba the
  error stayed within 27 ps for five cycles after the release at ff, then WELL fell 7.5 mV in four
  cycles and the error swung to -248 ps; after the step it came to rest near +100 ps, and no step
  figure was read. At ss the error rose by 26 to 56 ps a cycle from the release. Cause: CP_EN gates
  the pump's code legs, so the pump came up from off during the first cycles after the release, while
  the detector already ran, and its charge in those cycles was far more than the error's (WELL fell
  7.5 mV at ff with the error within 27 ps). Fix: run B drives a copy of pll_analog
  whose pump has its own enable (pump_biased_core), raised at 1 ns, while CP_EN still holds the
  detector and the divider until the release, so the pump carries no pulse before it. The first
  eight cycles at ff then stay within 23 ps (scratch build/scr/ff), and at ss the rise is halved
  (14 to 27 ps a cycle, build/scr/ss). The pump enabled from t = 0 was rejected: the operating point
  at ff -40 C then failed every stepping method, and ngspice's transient start put WELL at VRING
  (the ring 4 % slow). Run B at ff with this start (build/signoff/l_ff_pump) reads step_error_pct
  12.3 % (peak 15.0 % against the model's 15.7 %, 10 % settling 522.8 against 564.1 ns), the tail fit
  0.87 ps rms; run A's figures are those of the CI run. With the loads at L 0.38 the same start gave
  no figure at ff (the .ci/run of 3f8b7d9: the error still outside 10 % of the step at the record's
  end, the run from lock within 85 ps before the step), so the row stays open at ff as at ss.
- **Run B at ss: VRING still settling (open).** What failed: with the pump biased, run B at ss still
  gave no step figure (scratch build/scr/ss_full, release at 400 ns: the error at +268 ps before the
  step and +314 ps after it). Cause: VRING fell from 1.4197 V at 40 ns to 1.4029 V by 1.1 us (a tail
  of about 300 ns at ss 125 C), and the ring slowed with it (a period of 1253.7 ps at 40 ns, 1263.6 ps
  at 400 ns). REF, fixed at the ring's period before the release, leaves the loop a frequency ramp,
  which a type II loop tracks with an error of 200 to 300 ps. Most of the VRING step comes from the
  ring's start with the swing loop at the trials' generic levels (VRING 18 mV up in 40 ns).
  Tried and rejected: the swing loop's integrator and detectors started at the band trial's running
  levels. At ss VRING then stood at 1.4090 V at 40 ns and fell 0.25 mV in 40 ns at 400 ns against
  0.7 mV (build/scr/ss_sw), but the step record still never crossed zero (build/signoff/l_ss_swing,
  +242 ps after the step), and at ff the ring then drifted by 4 to 7 ps a cycle before the step, so
  the record ended outside 10 % and ff lost its figure (build/signoff/l_ff_swing, tail fit 1.29 ps
  rms). Open: VRING's own tail, which a later release only shortens.
- **Band search seeded at ss and ff.** The coarse trials took 1.5 minutes at ss and 2.6 at ff of each
  run, only to steer the search to the band that the full trials then confirm. BAND_SEED gives that
  candidate for the two-run corners. Its full trial and the band under it are the two trials that the
  choice reads anyway, so a seed that they confirm costs nothing, and one that they reject runs the
  coarse search as before, with a note. Same band, trials and decks as in the CI run at both corners
  (l_ss, l_ff_pump). tt keeps the search from the top band.
- **Run B's length.** The release at ff moved from 400 to 250 ns (the ring there within 0.02 % of
  its 400 ns period from 240 ns on), so run B at ff simulates 1.47 us in place of 1.62 us. The same
  release at ss was rejected: the ring still slowed with VRING, the error reached +419 ps before the
  step, and the WELL change after the step read -0.087 mV, the wrong sign (start_correction_ok 0,
  build/signoff/l_ss). ss keeps 400 ns, where the pump-biased run reads the right sign (WELL up
  1.79 mV, scratch ss_full). With the seeded search the bench took 1442 CPU-s at ff
  (l_ff_pump, at a load of 4 to 9) against 1520 in the CI run, and ss saves its coarse trials (about
  1.5 minutes). That is about 42 CPU-minutes for the two corners against a target of 25: run B still
  needs START_CYCLES and the 42 cycles of the step record, and its cost a simulated ns rose by about
  13 % on the loaded machine at the same 40 steps a ns.

## Sign-off run time, third revision (open)

- What failed: the landing CI of 4336f9b ran out of its 120 minutes. Measured one point each at a load
  of 4 to 7 on this machine's 8 cores, the benches cost: ring 628 CPU-s a point (ring_base_tt27),
  ring_top 418 (top_fix_tt27), the duty samples 86 to 125 a sample, the model bench 917 to 1391 a
  point, the loop 4088 at tt and 2449 at ss, about 650 CPU-minutes for the three configurations at
  that load against the 200 of the budget.
- Cause: each bench reads states that are still settling, so every shorter hold, earlier window or
  restart moves a figure (R5, R6, the duty samples' run time, the model bench run time, the loop
  bench run time). The slow states are the swing loop's integrator after a start (0.01 % of frequency
  after about 40 ns from a kick at tt 27 C), the off segments' load sources (R7), the buffer's
  self-bias (10 to 14 ns, R7) and the loop's own slow tail after LOCK. The time step is not the lever:
  the steps are set by the truncation error (R5).
- Done: KLU in the model bench's ISF and tuning decks (6 to 13 %, every figure the same); the swing
  loop's second pole moved up with an 8-unit tail diode (the well step settles to 0.01 % in 4.5 ns
  in place of 16.4 ns at tt 27 C, "The swing loop's second pole was the tail diode's node"), which
  does not shorten the settling from a cold kick.
- Open: the benches' settling criteria set from measured settling (the buffer's study mode prints the
  duty against the window's start), each bench started from its point's own settled state, and a
  hold for the off segments' load sources that costs nothing at ff 125 C.

## Sign-off run time, fourth revision (open)

- What failed: the `.ci/run` of 00f18fc, whole, on this machine's 8 cores: green (every verdict
  SIGNOFF OPEN) in 66.8 minutes, but 326.0 CPU-minutes against the 200 of the budget (ring 35.6,
  replica_bias 0.6, ringpll 289.8; of ringpll: loop 75.5, model 73.5, duty samples 48.7, ring 46.8,
  spur 28.8). The same benches on the same machine at the same load had taken 2 to 2.5 times as long
  on earlier days (third revision, above), so a CI machine on such a day would need about twice this.
- Cause: as in the third revision; in addition the duty samples' and ring_top's settings were
  chosen finer than their benches resolve.
- Done (each figure kept to its bench's resolution): the duty samples from a 140 ns start (Block
  bench run times, duty samples, second look); ring_top's step limit at 50 trap steps a period of the
  drawn ring at each corner (28, 32 and 22 ps at tt, ss and ff in place of 20 ps everywhere, 0.72 of
  the run at tt): 695.53 against 696.02 MHz at tt 27 C and 590.47 against 591.43 at ss 27 C, the trap
  rule's own error, on a drawing that misses the row by 13 to 35 % (build/signoff/q_top_tt27,
  q_top_ss27 and the scratch decks of each at the other limit); the fault filter_shunt_c1_half
  caught by a bench of its own (filter_pm: the model bench's blocks deck for the filter and pump,
  the ring's side of the loop from tests/cases/loop_tt27.json, written by model/loop_case.py from the
  model bench run q_model_tt27), 59.848 deg clean against the model bench's 59.849, 25.397 deg with
  the fault, 10.6 CPU-s where the check ran the whole model bench twice (about 14 CPU-minutes, the
  faults check being the run's last).
- Tried and rejected: the duty samples from the running state without mismatch (Block bench run
  times).
- Found on the way: the CPU report counted only deck benches (run.log), so the command benches'
  time (model, loop, spur, duty samples, logic: 227.3 of ringpll's 289.8 CPU-minutes) was printed as
  "the rest (extraction, DRC, LVS, faults, signoff)". Cause: its glob read run.log alone. Fix: each
  run folder's run.log or command.log (tests/test_cpu_report.py). The figures above are that report
  on the run's logs.
- Found on the way: the duty samples ran off 800 MHz. The bands of the buffer bench (tt 36, ss 63,
  ff 24) were typed in from the ring bench's band_800 before the 8-unit tail diode, at the middle
  preset, where the bench runs at the middle of the well span; with the diode the samples ran 786, 834
  and 815 MHz on average (the .ci/run of 00f18fc). Fix: the bands nearest 800 MHz without mismatch,
  from runs of the bench's own deck at MC_MM_SWITCH = 0: tt 37 (801.5 MHz), ss 57 (800.5), ff 22
  (792.1).
- The `.ci/run` of 313d3ba (the duty samples on their new bands, check_pm on the model bench's
  helpers, `make` running beside it for 45 minutes): green, 330.2 CPU-minutes in 67.4 minutes, every
  figure as in 00f18fc's run but the duty samples' (47.74 to 50.83 %).
- Open: the loop's run B at ss and ff (43 CPU-minutes, no step figure yet), the model bench's
  sensitivity branches (about half of its time), and the ring bench's 1840 simulated periods a point.
- The `.ci/run` of 3f8b7d9 (the delay cell's loads at L 0.38, `make` and two loop runs beside it at
  a load of up to 11 on the 8 cores): 386.2 CPU-minutes in 92 minutes (loop 100.6, model 90.5, duty
  samples 59.2, ring 55.4, ring_top 39.6, spur 20.1). A bench cost about a fifth more than in the
  quieter run of 313d3ba: the ring bench took 55.4 against 45.6 for the same steps, while the spur
  bench, seeded with its band, took 20.1 against 31.8.
- The `.ci/run` of 97928c3 (the ring configuration on the reduced extraction, nothing beside it):
  280.0 CPU-minutes in 58.5 minutes (model 73.6, loop 70.2, ring 47.5, duty samples 46.9, spur 17.5,
  ring_top 7.4). The whole loop at tt took 31.3 of them, over the plan's 30 a corner.

## Block bench run times

Runs named here are `signoff sim signoff/ringpll.toml BENCH --corner tt --at temp=27` with
`--out build/signoff/NAME`, on a machine running about eight simulations on its eight cores, so their
CPU times are two to three times those of a quiet machine; each pair was compared at the same load.

- **Lock window: 121.8 CPU-s a point, rerun at every point by its fault.** Cause: 30 cycles at the
  50 ps step limit, of which 16 (the threshold's sweep from 0.35 to 0.65 ns, and +-0.5 ns) feed no
  row. Fix: only the cycles the row counts, 261 ns in place of 601: 34.8 CPU-s (new_lw_tt against
  base_lw_tt), errors and every inwin figure the same. The cycles before 180 ns, which hold the
  +-0.3 ns cases that the fault lock_window_short_timer trips, are unchanged, and the fault still
  fails the row at tt 27 C (errors = 2, +0.3 ns read low; a patched copy of this tree, folder
  fault_lw_tt). Errors 0 at ss -40 C as well (38.5 CPU-s against 101.4, new_lw_ssm40 against
  base_lw_ssm40) and ff 27 C (32.6, new_lw_ff27). Rejected: a 0.5 ns step limit, which moved the
  threshold from 0.425 to 0.325 ns. The threshold's spread (lock_window_spread) now needs a run of
  its own.
- **Pump bench: most DC points fall into gmin stepping.** Under signoff's settings (ngbehavior hsa)
  the direct Newton solution of a DC point of pump A failed at 26 of 45 points of three sweeps, with
  KLU as well, and 400 iterations in place of 50 cost more than they saved. Fix: `option noopiter`
  and `option itl2=20` for the 18 sweeps alone, which send a point to gmin stepping after 20
  iterations and skip the 100 of the operating point's direct attempt: 509.0 CPU-s against 670.7
  at tt 27 C (new3_cp_tt against base_cp_tt) and 750.2 against 1039.5 at ff -40 C (new3_cp_ffm40
  against base_cp_ffm40). Every figure after the sweeps is the same; of the DC figures, four at
  tt and thirteen at ff -40 C moved in their sixth or seventh digit, as far as the solver's own
  tolerance reaches, side_dev_max_pct among them at ff -40 C (0.0916561 to 0.0916559 %). Set for
  the whole deck, the settings had also moved q_m200ps_fc from 30.9924 to 30.9917 fC (new2_cp_tt).
  The cost is the off detector side, not pump A: three sweeps of pump A alone took 4.6 CPU-s
  against 44.5 with the unpowered side beside it (scratch decks from base_cp_tt's netlist, the same
  figures to the sixth digit), and the detector transient without pump A 164.4 against 296.2, the
  charge figures the same to every digit. Only separate decks (the DC rows, the detector's charge)
  would take that; `.if` cannot (next note).
  Rejected: one cycle an offset in the detector transient (170 ns in place of 290), which moved
  q_m50ps_fc by 0.10 fC and q_0ps_fc by 0.03 fC (new_cp_tt).
- **Divider bench: 27 speed-sweep runs.** Cause: each ladder (50 % rungs, then 4 % rungs) was walked
  from its bottom. Fix: each ladder is bisected between its last good and first bad rung: 15 runs,
  the same rungs and figures, 474.9 CPU-s against 598.4 (new_div_tt against base_div_tt); at ff,
  14 runs against 31, 624.6 CPU-s against 838.9, the same figures (new_div_ff, base_div_ff). Not
  fixed: every step still loads the idle instances (the div2 sweep uses 13 of the deck's 342
  devices). The speed sweeps without the chain's instances took 68.2 CPU-s against 238.3, the same
  figures (scratch decks), so separate decks for the chain and the sweeps would halve the bench.
  `.if` cannot leave them out: any `.if` under the kit's header stops ngspice at the kit's models
  with undefined parameters (rrdl, cp1f), a one-resistor deck at tt as well.
- **Duty samples: 110 to 114 CPU-s a sample at tt (base_buf_tt), 101 at ss and 172 at ff
  (base_buf_ss, base_buf_ff, sample 1), not cut.** With the damped swing loop the ring's swing
  settles by about 45 ns, but the buffer's AC-coupled self-bias (72 fF, 400 kOhm) starts about
  0.57 V off after the kick and decays with a time constant of about 10 ns at tt and 14 ns at ss,
  and the duty follows it. After that the duty over 10 periods still moves in its last printed
  digit with the window's start (ff sample 1: 49.6155 to 49.6176 % from 100 to 180 ns, 49.6147 %
  from 200 ns), so a shorter run gives another figure. A 140 ns start at tt held samples 1 and 2
  (new_buf_tt against base_buf_tt, 91 CPU-s against 110 to 114) and moved sample 3 from 48.6372
  to 48.6381 %. A 160 ns start at ss held sample 1 (83.7 CPU-s against 101.0) and moved sample 2
  from 49.5979 to 49.5947 % (new2_buf_ss). The 200 ns figures of samples 2 at ss and 3 at tt come
  from the bench's own decks run in build/study. T_SETTLE stayed at 200 ns then. A start with the
  coupling capacitors at their running charge is what would cut the run. It has not been tried.
- **Duty samples, second look (2026-12-23): a 140 ns start.** The criterion above asked the
  duty to keep its fourth decimal, finer than the bench resolves: at ff the figure over 10 periods
  spreads over 0.011 % as the window's start moves from 170 to 200 ns, with the circuit settled.
  The bench's study mode on the present cells (the 8-unit tail diode), samples 1 and 2 at ss and ff
  (build/signoff/q_buf_ss, q_buf_ff), read the duty from a start of 120, 140 and 200 ns: a 140 ns
  start is within 0.006 % of the 200 ns figure in all four (ss 49.321 and 49.593 against 49.321 and
  49.598 %; ff 49.566 and 50.166 against 49.572 and 50.168 %), a 120 ns start 0.022 % off in ss
  sample 2. Fix: T_SETTLE = 140 ns, 0.72 of the run; the row's figures keep their value to the
  bench's resolution, 3 % from either limit. The same runs took 35 to 40 CPU-s a sample at ss and
  55 to 58 at ff with a 200 ns start, at about the load of the runs above: this machine's CPU time
  at a given load differs from day to day by up to two and a half times.
- **Duty samples from a warm start: rejected.** Tried: each sample started (`.ic`) from its corner's
  running state without mismatch (stage outputs, the buffer's first stages, the swing loop's
  integrator and holds, VBN and VBP at a crossing of OUTP and OUTN 190 ns after a kick; scratch runs
  of the bench's deck with MC_MM_SWITCH = 0 in ../scratch/snap), samples 1 to 3 at each corner in
  study mode from 20 ns (build/signoff/w_buf_tt, w_buf_ss, w_buf_ff). It settled no faster than the
  kick: within 0.01 % of its own 200 ns figure by about 90 to 100 ns, against 120 to 140 ns from the
  kick, and at ff it settled elsewhere: 49.598 and 50.193 % at 200 ns in samples 1 and 2 against
  the kick's 49.572 and 50.168 %, 0.025 to 0.029 % apart, so a state slower than the run (the VBP
  filter, tens of microseconds) sets where each start ends. It also made the operating point's
  self-bias offset (buf_bias_offset_mv) the same in every sample. The kick and the 140 ns start
  stay.
- **Spur bench: 553.1 CPU-s at tt (base_spur_tt), cut to 417.4 (new_spur_tt).** Cause: five long
  runs in the band search (bands 63, 38, 35, 36, 37), since the top band's early-to-settled ratio,
  0.988, sent the first guess two bands high, where the ratio is 0.970 to 0.972 (bands 35 to 38).
  Fix: the trials are divided by a fixed 0.971, the top band is run only where the search reaches
  it, and the refinement steps from the guess to its neighbour before any secant. Two long runs
  (37, 36) pick band 36 as before, and every figure but trial_ratio, band_long_runs and cpu_s is
  the same to every digit (spur_dbc -80.28 dBc), again in a rerun of the committed bench (422.0
  CPU-s, new2_spur_tt). At ss 125 C it ran three long runs for band 55 (448.0 CPU-s,
  new_spur_ss125, with no run of the old search there to compare). Still over the share: six trials (about 10 s
  of wall time each), the two long runs and the gain run (about 80 s each), the balance run
  (about 70 s) and the ripple run (about 100 s), the last two benches/lib/detector.py's.
- **Spur bench, second cut: 1591 CPU-s over the nine points, cut to 936 (side by side on this
  machine, a baseline of HEAD and the new bench at each point at once:
  build/basetree/build/signoff/pb_* against build/signoff/pn_*; CI's run of 313d3ba had 1905).**
  Cause: six short trials and two to five long runs a point for the band; the trials'
  early-to-settled ratio runs from 0.866 (ff 27 C) to 1.138 (ss -40 C), not the 0.971 of tt 27 C, so
  the first guess lay up to 14 bands off (ss -40 C: guess 38, long runs 38, 39, 50, 52, 51). Fix:
  BAND_SEED, the band and its neighbour across 800 MHz by corner and temperature from that CI run.
  The band runs long, the neighbour only to the end of 10 settled periods (76 ns against 117.5); its
  settled frequency, estimated with the band's own ratio of its 40 periods to its first 10, came
  within 0.09 MHz of the CI run's long run at every point (ff 27 C the worst), against the 1 MHz
  (E_CHECK) the check allows. A seed not confirmed falls back to the long runs from the band, and a
  point with no seed to the trials, each with a note (both tried at ss 125 C: fbA_ss125 with a wrong
  seed 56/57, fbB_ss125 with none; band 55 and every figure as CI). KLU in the detector and pump
  decks (16 % off the balance, 4 % off the ripple at tt 27 C). Band, lock point, |Kvco|, icp and
  spur_dbc as in the CI run at all nine points, and every other figure too but
  well_drift_uv_per_cycle (ss -40 C 2.0398 to 2.0421, tt -40 C 1.6700 to 1.6701) and ripple_a1/a2_uv
  at ss -40 C in their fifth digit, from KLU. 92 to 132 CPU-s a point (the baseline 121 to 268 at
  the same load, about 7 to 11 on 8 cores).
- **The gain step inside the band's long run: rejected.** WELL stepped 30 mV at 117.5 ns (tt 27 C,
  band 36, build/study/tt27/step.sp) gave |Kvco| 391 to 428 MHz/V for windows from 120 to 170 ns,
  against the bench's 361.9. Cause: the settled frequency still rises with VRING, which creeps from
  1.391 V at 40 ns to 1.398 V at 280 ns (the regulator settling after the ring starts: about +0.03
  MHz a ns at 100 ns), so a later window adds 1 to 2 MHz to the step's 10.9 MHz; the separate gain
  run reads the same window after the same start, and the creep cancels. The same 300 ns trace shows
  no +-0.2 % ringing of 50 ns (the bench's text): the 10-period frequency rises monotonically.
- **A 50 ps maximum step in the ripple run: rejected.** 12.1 CPU-s against 29.1 at tt 27 C, but
  spur1 -79.40 against -80.32 dBc (A_1 29.60 against 26.64 uV): the pump's pulse needs the 10 ps.
- **Pump and divider benches: the idle instances cost more than the rows' own runs.** Cause: every
  DC point and every time step loads the whole deck: the detector side slowed the pump's DC points
  about tenfold (the note above), and the divider's idle sweep instances slowed the chain's
  transients as well as the sweeps. Fix: the rows' decks hold only what the rows read.
  `benches/cp.sp` is the pump and its filter alone (the sweeps, Icp, Icp*R, the codes): 22.3 CPU-s
  against 488.0 at tt 27 C (new_cp_tt against base_cp_tt) and 53.5 against 839.2 at ff -40 C
  (new_cp_ffm40 against base_cp_ffm40). mismatch_max_pct and side_dev_max_pct are the same to every
  digit at both points (0.68988 and 0.145354 % at tt, 0.494735 and 0.0916559 % at ff -40 C); of the
  other DC figures, eight at tt and two at ff -40 C moved in their seventh digit, as far as the
  solver's tolerance reaches. `benches/div.sp` is the chain at each ratio and the ratio change:
  71.5 CPU-s against 438.1 at tt (new_div_tt against base_div_tt), every one of its twelve figures
  the same. The detector's charge, the reset pulse and the presets went to
  `benches/pump_dynamics.sp` (418.4 CPU-s at tt 27 C and 532.8 at ff -40 C, its 26 figures the
  same as base_cp_tt's and base_cp_ffm40's, new_pd_tt and new_pd_ffm40), and the dividers' speed
  limits to `benches/div_speed.sp` (82.0 CPU-s at tt, the same 15 rungs and both limits as
  base_div_tt, new_ds_tt). No row reads them: they run outside CI by
  `make pump-dynamics` and `make div-speed`. At the same load the pump bench took 312.0 CPU-s over
  its nine points (15.8 at ss 125 C to 71.4 at tt -40 C, build/signoff/new_cp_tt, new_cp_ffm40 and
  new_cp_CORNER_TEMP for the other seven) and the divider bench 299.1 over its three corners (71.5
  at tt, 83.6 at ss, 144.0 at ff, new_div_CORNER), every row met.
