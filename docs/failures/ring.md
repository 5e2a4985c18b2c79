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
- Fix (done): 880 kΩ from VRING to the tap, 120 kΩ from the tap to VLR:
  VSW = 0.88 (VRING - VLR).

## 3. Swing far below VSW (row `swing`, open)
- What failed: single-ended peak-to-peak swing of a ring output is 0.3 to 0.5 V against VSW ≈ 0.79 V
  at tt 27 °C (swing_error_max_pct ≈ 60 %), and worse at 125 °C (≈ 80 %), against a 10 % limit.
  It also varies across each band's well span by about 15 % and grows from the lowest to the highest band.
- Cause: a three-stage ring of symmetric-load cells runs with a near-sinusoidal waveform. Each output
  moves for only about two load time constants between its input's crossings, and the pair steers
  gradually, so no output reaches either end of the load's static range (VRING and VRING - VSW).
  The shortfall grows with the load overdrive VSW - |Vtp|: the lvt loads' |Vtp| in the kit's model
  is about 0.39 V at 27 °C and 0.18 V at 125 °C (BSIM vth at the load's bias), against the 0.55 V
  that the plan assumed, so the overdrive is 0.29 to 0.57 V instead of ≈ 0.15 V, and the load
  behaves like a near-linear resistor. Checked in prototypes at tt: more wire capacitance (20 → 300 fF)
  leaves the ratio unchanged (0.43 → 0.45 V); a per-segment pair, a longer or narrower load, a wider pair,
  the tail switch above the tail and a lower VSW (0.55 V) each move the ratio by at most 0.1.
  A five-stage ring of the same cells reaches 0.62 V (78 % of VSW), which confirms the cause.
- Fix (proposed, not done): loads whose |Vtp| sits 0.15 to 0.2 V under VSW at every corner, or
  a VSW chosen that close to |Vtp| (with the pair's margin still checked), so that the load
  behaves as a clamp near its full current; the prototypes suggest that this alone is not enough for
  10 %, and the lead should decide whether the row's set swing is the replica's static drop.

## 4. Range at 125 °C and the band plan (rows `range_low`, `band_overlap`, open at some points)
- What failed (first run, n0 = 8): f_low at tt 125 °C was 546 MHz (limit ≤ 400 MHz); f_high and the
  overlap held at tt -40/27/125 °C.
- Cause: the loads' |Vtp| falls by about 0.34 V from -40 °C to 125 °C while VSW (tracking Vtn) falls
  by only 0.06 V, so the unit current at the same drop, and the frequency, rise by about 2.5× over
  temperature (the design review's DR1). Five bits with a base of n0 units give a range of
  (n0 + 31)/n0 in units but less in frequency, because the switched loads add their own capacitance
  (band 31 / band 0 = 3.4 at tt against 39/8 units).
- Fix (partly done): n0 = 6 (range 37/6); the lowest band steps by 1/6 of its current, so its overlap
  at 125 °C, where the well tunes least (κ ≈ 0.5 per volt), is tight. A sixth bit, or a temperature-
  tracking VSW, is the proposed fix if the nine-point table still misses.

## 5. Kvco smaller than planned
- Observed: |Kvco|/f = 0.25 to 1.0 per volt (tt, -40 to 125 °C) against the plan's 1.5 to 4 per
  volt, because the load overdrive is large (note 3). Not a limit of the specification, but the filter
  (R = 2.5 kΩ, C1 = 250 pF) and the pump current were sized for κ = 2 per volt and need the measured κ.

## 6. Bench: coarse steps on the first point of each band
- What failed: the first bench run read the first point of band 0 10 to 20 % low at 27 and 125 °C
  (a non-monotonic tuning curve).
- Cause: its time step came from a fixed guess of 40 MHz a unit, about 30 steps a cycle at 125 °C.
- Fix (done): the guess comes from the previous band's first point; a run whose frequency comes out
  more than 10 % above its guess is run again at the measured frequency (50 steps a cycle).
