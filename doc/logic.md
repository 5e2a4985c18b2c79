# The control logic: its description (to be built)

The SystemVerilog logic is not built yet; it is on the pending list (`signoff/pending`, keys
`logic_*`). This page is its description as the project will build it: the plan's start-up and
modes (architecture, section 5) with the rules that the design review and the second review of the
plan added. Each rule names the case that it answers and the test that must show it.

## Clocks and domains

- The logic runs on REF (50 MHz). FB is counted in its own clock domain; a counting window opens and
  closes on REF's falling edge through two-flop synchronisers, and the count is read only after the
  window has closed and a done flag has crossed back (architecture, section 5).
- **FB counter speed (second review, case 3).** The FB clock domain, and the gated prescaler that the
  gain trim counts (design review DR6), are constrained in the flow at the highest frequency that any
  trial band, preset and ratio gives at any corner and temperature: the ring bench's highest
  frequency (top band, well at the bottom of its span, every point of the nine-point table) divided
  by the lowest ratio that the search or trim counts at, with 10% margin. That clock, not the 20 ns of
  FB in lock, is the period of the FB domain in the SDC, and the gate-level simulation drives FB at
  that rate with the routed delays. The figure is taken from the ring bench's nine-point run; until
  the ring covers all nine points it is the highest frequency measured so far: 1969 MHz (ff 125 °C,
  top band, well at the bottom of its span; the sign-off run on commit 08022e5), so FB at N = 8 runs
  at up to 246 MHz (4.1 ns) and the ÷2 output at up to 985 MHz (1.0 ns), against FB's 20 ns in lock.

## Start-up sequence

| step | budget |
|---|---|
| reset: middle preset, pump off (DR9); regulator on, wait | 2.5 µs |
| bias on, wait | 1.0 µs |
| band search at the middle preset, binary over the band bits, 0.3 µs settle + count each | 5.0 µs |
| gain trim: counts at the low and high presets, then icp = K / Δcount (DR7), clamped, saturation flagged | 3.5 µs |
| release: preset none, pump on | 0 |
| settle; lock detector confirms over 32 cycles | 4.5 µs |

## Lock and loss of lock

- **Lock window (second review, case 2).** The lock window is ±0.5 ns of edge error. `pll_analog`
  detects it from the detector's UP and DN pulses: a pulse still high 0.5 ns after it began means
  the edge error is outside the window. It returns that as a named signal, `INWIN` (REF domain, one
  bit a reference cycle), beside FB. LOCK rises after 32 consecutive reference cycles with `INWIN`
  high. The real-number model carries the same detector (same width), so `lock_time` is judged on
  the detector that the transistors have, not on a count.
- **Loss of lock (second review, case 1).** LOL rises on either of:
  1. two consecutive FB-count windows whose count differs from W by two or more (large errors;
     DR7: a W-cycle window counts W FB edges in lock); or
  2. `INWIN` low for 4 consecutive reference cycles (a loop that slips cycles at a small frequency
     error, which the count test cannot see: at 1% error and W = 64 a window counts 63 or 64).
  LOL clears LOCK, parks the pump at the middle preset and restarts the band search.
- **Reference watchdog (DR8).** Clocked by FB: REF/2 synchronised into FB; 8 FB cycles with no toggle
  clears LOCK, sets LOL and parks the pump; the sequence restarts when REF returns.

## Registers

0 control (enable, restart, band override on, pump override on), 1 ratio N, 2 band, 3 icp, 4 status
(lock, lol, refused write, trim saturated, state), 5 band found, 6 icp chosen. A ratio that is odd or
outside 8 to 16 is refused: the register keeps its value and the status bit says so. A new ratio,
band or pump override written while running restarts the sequence.

## Tests this description owes (pending until the logic exists)

- Logic bench: FB locked for 10,000 windows with its phase swept ±1 ns around REF: no LOL (DR7).
- Logic bench and model: a locked loop whose ring drifts 1% low with WELL at the end of its span:
  LOL within 8 reference cycles of the first slip, LOCK low, a new search (second review, case 1).
- Model: `lock_time` read from the `INWIN` detector; a run with the ring still 0.5% off after release
  must not raise LOCK before the edge error is inside ±0.5 ns (second review, case 2).
- Flow: the FB domain constrained at the highest trial frequency; gate simulation at that rate with
  routed delays (second review, case 3).
- REF stopped for 1 µs in the logic bench and the model: LOL within 8 FB cycles, relock within 20 µs
  of REF's return (DR8).
