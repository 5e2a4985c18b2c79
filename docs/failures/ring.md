# Design failures: ring, delay_cell, replica_bias (first cut)

Each note: what failed, its cause, its fix (done or proposed). Figures are from the ring bench
(`signoff sim signoff/ringpll.toml ring`), schematic netlists with the 20 fF wire-load estimates.

## 1. The replica loop settled at zero current
- What failed: the first replica bias took the swing reference from a pair copy fed by a VBN-biased
  tail. The operating point came out at VBN = 0.08 V, no current anywhere, ring stopped.
- Cause: with no current the reference drop and the replica's drop are both zero, so the zero-current
  state satisfies the loop and is stable (the amplifier sees VREPL just below VBP and pulls VBN down).
- Fix (done): the reference copy of the pair runs from its own 20 µA, mirrored from NBIAS (L = 2,
  W = 2 per 10 µA), independent of VBN. The loop now has one operating point.

## 2. Divider of the swing reference the wrong way round
- What failed: VBP came out at 1.29 V (VSW = 0.11 V); the ring did not oscillate.
- Cause: the tap of the divider between VRING and VLR was placed near VRING.
- Fix (done): 154 µm of res_high_po_0p35 from VRING to the tap and 21 µm from the tap to VLR
  (about 154 kΩ and 21 kΩ): VSW = 0.88 (VRING - VLR).

## 3. Swing far below VSW (row `swing`, open)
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

## 4. Range, overlap and oscillation at the hot and fast points (rows `range_low`, `range_high`, `band_overlap`, open)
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

## 5. Kvco smaller than planned
- Observed: |Kvco|/f = 0.03 to 1.2 per volt over the nine points (0.48 to 0.89 at tt 27 °C)
  against the plan's 1.5 to 4 per volt, because the load overdrive is large (note 3). Not a limit of the specification, but the filter
  (R = 2.5 kΩ, C1 = 250 pF) and the pump current were sized for κ = 2 per volt and need the measured κ.

## 6. Swing-reference filter resistor a sixth of its intended value
- What failed: the filter resistor was drawn as 1000 squares of res_high_po_0p35, taken as 2 MΩ;
  the kit's model gives about 1 kΩ per µm of length, 350 kΩ, so the pole was near 40 kHz against
  DR13's 12 kHz (and the divider drew about 5 µA, not 1 µA).
- Fix (done): the filter resistor is res_xhigh_po_0p35, L = 250 µm (about 1.8 MΩ); the measured
  -3 dB frequency from VTAP to VBP with the ring connected is 8.5 kHz at tt 27 °C. The divider's
  ratio (154 : 21) is unchanged; its comments now give the real values.

## 7. Bench: coarse steps on the first point of each band
- What failed: the first bench run read the first point of band 0 10 to 20 % low at 27 and 125 °C
  (a non-monotonic tuning curve).
- Cause: its time step came from a fixed guess of 40 MHz a unit, about 30 steps a cycle at 125 °C.
- Fix (done): the guess comes from the previous band's first point; a run whose frequency comes out
  more than 10 % above its guess is run again at the measured frequency (50 steps a cycle).
