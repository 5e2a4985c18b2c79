# The control logic: its description

The SystemVerilog logic is built: `rtl/pll_ctrl.sv` (sequencer, band search, gain trim, lock and
loss of lock, registers), `rtl/pll_count.sv` (the PS and FB counters in their own clock domains,
the REF watchdog) and `rtl/pll_ctrl_cosim.sv` (the one-vector wrapper that the transistor loop runs
through d_cosim). Its bench is `tb/` (`python3 tb/run.py`, the sign-off's bench `logic`, row
`logic_bench`), around the real-number model `model/pll_analog_model.sv`. This page is its
description: the plan's start-up and modes (architecture, section 5) with the rules that the design
review and the second review of the plan added. Each rule names the case that it answers and the
test that shows it. Where the built logic differs from the first description, the text below says
so. Its flow (OpenROAD) is not built yet.

As built, the band search and the gain trim count PS (the output divided by 4 in transistors) on
both of its edges, not FB; the trim's window is W = ceil(TRIM_NW / N) reference cycles, so that
icp = K1 N W / (count difference) keeps Icp |Kvco| / N constant (DR7). At the least |Kvco|/f of
0.32 per volt taken in the model bench's second pass (doc/failures.md, M5), a count difference of 40
at every corner would need TRIM_NW >= 2066 and a lock time of 20.9 us or more at N = 8. TRIM_NW is
1664, and the count difference reads 31 to 52 over the nine points, 40 to 42 at tt 27 °C (model
bench of the `.ci/run` of 97928c3), so the conflict is open.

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
  that rate with the routed delays. The ring bench's nine points give 1376.8 MHz at most (ff −40 °C,
  top band, well at the bottom of its span; the `.ci/run` of 97928c3), so FB at N = 8 runs at up to
  172 MHz (5.8 ns) and the ÷2 output at up to 688 MHz (1.45 ns), against FB's 20 ns in lock. The
  RTL's comments still carry the 1969 MHz of an earlier ring, a wider bound.

## Start-up sequence

| step | budget |
|---|---|
| reset: middle preset, pump off (DR9); regulator on, wait | 2.5 µs |
| bias on, wait | 1.5 µs |
| band search at the middle preset, binary over the band bits, 0.3 µs settle + count each | 5.0 µs |
| gain trim: counts at the low and high presets, then icp = K / Δcount (DR7), clamped, saturation flagged | 3.5 µs |
| release: preset none, pump on | 0 |
| settle; lock detector confirms over 32 cycles | 4.5 µs |

## Lock and loss of lock

- **Lock window (second review, case 2).** The lock window is ±0.5 ns of edge error. The
  transistor leaf `lock_window` in `pll_analog` times only the part of a reference cycle in which UP
  and DN differ (UP and not DN, DN and not UP) against an RC of kit parts, so the reset pulse that
  both carry in lock never counts (DR25); it returns `INWIN` (REF domain, one bit a reference cycle,
  held for the logic's read at REF rising). LOCK rises after 32 consecutive reference cycles with
  `INWIN` high. The real-number model carries the same detector (same width), so `lock_time` is
  judged on the detector that the transistors have, not on a count.
- **Loss of lock (second review, case 1).** LOL rises on either of:
  1. two consecutive FB-count windows whose count differs from W by two or more (large errors;
     DR7: a W-cycle window counts W FB edges in lock); or
  2. `INWIN` low for 4 consecutive reference cycles (a loop that slips cycles at a small frequency
     error, which the count test cannot see: at 1% error and W = 64 a window counts 63 or 64).
  LOL clears LOCK, parks the pump at the middle preset and restarts the band search.
- **Reference watchdog (DR8).** Clocked by FB, with REF/2 synchronised into FB. Eight FB cycles
  with no toggle clear LOCK, set LOL and park the pump at the middle preset. CP_EN low also holds
  the divider at its load, so FB stops with REF, and the watchdog's flag cannot wait for an FB edge
  to clear. When REF returns, the REF domain sees the flag and parks, and disarming the watchdog
  clears the flag and its arm synchroniser asynchronously. The sequence then restarts with the band
  search.

## Registers

0 control (enable, restart, band override on, pump override on), 1 ratio N, 2 band, 3 icp, 4 status
(lock, lol, refused write, trim saturated, state), 5 band found, 6 icp chosen. A ratio that is odd or
outside 8 to 16 is refused: the register keeps its value and the status bit says so. A new ratio,
band or pump override written while running restarts the sequence.

## Its tests (logic bench, `python3 tb/run.py`)

Each test below is in `tb/tb_pll.sv`; the figures are from the logic bench's run in the sign-off
named in the README's results.

- `dr7`: FB held locked for 10,000 windows with its phase swept ±1 ns around REF: no LOL; Icp·Kvco/N
  at N = 8 and 16 within 5 % of its target (DR7).
- `dr19_slip`: FB 1 % off: LOL within 200 cycles (second review, case 1; DR19); `dr19_wander`:
  ±0.3 ns of edge wander over 10,000 locked cycles: no LOL.
- `lock_consec`: INWIN high 31 of every 32 cycles for 1,000 cycles: LOCK stays low; then INWIN high
  for good: LOCK after 32 consecutive cycles plus its synchroniser (second review, case 2; DR18). The
  fault `lock_count_not_cleared` (a lock counter that is not cleared by a cycle outside the window)
  must fail it.
- `dr8`: REF stopped for 1 µs, with the model's divider held at its load while CP_EN is low as the
  transistors hold it: LOL within 8 whole FB cycles of REF's last edge, relock within 20 µs of REF's
  return (row `ref_return_relock`).
- `cold8` to `cold16` and their variants: cold start at every ratio, band search and gain trim
  included, on the real-number model; `nocal_slow`, `nocal_dead`: no band reaches the target, or the
  ring is dead: flagged FAIL, never a hang; `nolock`: a loop that never locks ends in FAIL after
  three acquisitions; `regs`: refused odd and out-of-range ratios, restart on a write while running;
  `reset`: no unknown output after reset (Icarus).
- Not yet: the flow's FB-domain constraint and the gate simulation at that rate (second review,
  case 3; the flow is a later issue's).
