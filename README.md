# singlewell-ringpll

singlewell-ringpll is a 400 to 800 MHz integer-N PLL on SKY130, the sampling-clock IP for the
10-bit converters of a mixed-signal sensing chip, running from 1.8 V ± 5% over −40 to 125 °C. Its
oscillator is a three-stage differential ring of symmetric-load cells on a regulated 1.40 V rail
(VRING), tuned through the shared n-well of its PMOS loads (WELL) so that a replica bias can hold
the swing while the frequency moves; binary bands of matched tail-and-load segments set the range.
A 50 MHz reference, a NAND phase-frequency detector, a current-steering pump whose current comes
from VREF across a copy of the filter resistor, a series-RC filter returned to VRING, a TSPC ÷2 and
a ÷4..÷8 counter close the loop at N = 8 to 16 with a bandwidth near 2 MHz. Every block is a
transistor circuit on the kit's 1.8 V devices (sky130_fd_pr); the control logic, the real-number
model, the noise budget and the layout are still to come (see "Status").

```
 REF 50M ──►┌─────┐ UP,DN ┌──────────┐ Icp ┌──────────────────────┐
            │ pfd ├──────►│ cp       ├────►│ loop_filter R─C1, C2 │──────────────┐ WELL
      FB ──►└─────┘       │ presets  │     │ (returned to VRING)  │              │ (shared n-well)
       ▲                  └────▲─────┘     └──────────────────────┘     ┌────────▼─────────┐
       │                       │ icp<5:0>, pre<1:0>, cp_en     VBN, VBP │ replica_bias     │
 ┌─────┴──────┐  ┌──────────┐  │                              ◄─────────┤ (unit segment)   │
 │ div_count  │◄─┤div2_tspc │◄─┴──┐                                     └──────────────────┘
 │ ÷4..÷8     │  │ ÷2       │     │  ┌───────────┐  ┌──────────────────┐
 └────────────┘  └──────────┘     └──┤ buf_d2s   │◄─┤ ring: 3 x        │◄── band<4:0>
   nhalf<2:0>                        │ diff→CMOS ├─►│ delay_cell       │
                                     └───────────┘  └──────────────────┘   CLK_OUT
 VREF 1.2 ─►┌─────┐
 IREF 10µ ─►│ ldo ├─► VRING 1.40 V (ring, replica, pump presets, filter return); NBIAS
 VDD  ─────►└─────┘
 logic (REF clock, not built yet): sequencer, band search, gain trim, lock, registers
```

## Results

Every figure below is from one run: `.ci/run` on a clean clone of commit 08022e5 (2026-12-21), that
is `signoff run signoff/ringpll.toml` on the schematic netlists with their estimated wire loads
(nothing is drawn yet). Its report is `build/signoff/ringpll/report.json` and its table
`build/signoff/ringpll/spec/table.md`. "Missed" rows are on `signoff/pending`.

### Rows of the specification

| row | limit | figure | where | status |
|---|---|---|---|---|
| lock_typical | ≤ 100 ps | 74.2 ps | tt, band 14, icp 36 | **met** |
| lock | ≤ 100 ps | 74.2 ps tt; 170 ps ss; 31.0 ps ff | every corner | **missed** (ss still settling at the end of the run) |
| power | ≤ 14 mW | 2.97 mW | tt, 800 MHz | **met** |
| range_low | ≤ 400 MHz | 93 to 647 MHz | nine points | **missed** at tt 125 °C, ff 27 °C, ff 125 °C |
| range_high | ≥ 800 MHz | 714 to 1969 MHz | nine points | **missed** at ss −40 °C |
| band_overlap | ≥ 5 % | −7.7 to 31 % | nine points | **missed** at ff 125 °C |
| swing | ≤ 10 % | 43 to 100 % | nine points | **missed** everywhere |
| jitter, bandwidth, phase_margin, lock_time | | not built | | pending (model, noise budget, logic) |
| spur, duty_cycle | | not built | | pending (benches not built) |
| model_agreement | ≤ 20 % | not built | | pending (the model) |
| logic_bench, flow_* | | not built | | pending (the logic) |

Power split at tt (loop bench, over the last 40 reference cycles): regulator 1.73 mW (its VDD
current carries the ring's 0.83 mA and the replica's 0.03 mA from VRING), buffer 0.56, pump 0.38,
replica bias 0.12, counter 0.08, detector 0.05, ÷2 0.03 mW. The chosen band was 14 (812 MHz at the
middle preset, |Kvco|/f = 0.57 per volt), icp = 36; WELL locked at 1.358 V (VRING − 0.046 V).

### The ring's nine-point table (ring bench, transistors, ideal 1.40 V rail)

| corner | °C | f_low (≤ 400) | f_high (≥ 800) | overlap % (≥ 5) | swing error % (≤ 10) | VSW V | \|Vtp\| at top V | overdrive V | pair vds − vdsat V | ring current, top band mA |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | −40 | 164 | 1068 | 24.5 | **52.5** | 0.816 | 0.522 | 0.294 | 0.232 | 1.41 |
| tt | 27 | 271 | 1315 | 16.1 | **67.5** | 0.789 | 0.385 | 0.404 | 0.270 | 1.69 |
| tt | 125 | **471** | 1579 | 6.9 | **93.7** | 0.756 | 0.185 | 0.571 | 0.333 | 2.05 |
| ss | −40 | 93 | **714** | 31.2 | **43.0** | 0.853 | 0.627 | 0.225 | 0.155 | 1.05 |
| ss | 27 | 166 | 943 | 22.0 | **57.7** | 0.827 | 0.491 | 0.336 | 0.186 | 1.34 |
| ss | 125 | 318 | 1231 | 11.4 | **79.8** | 0.794 | 0.292 | 0.503 | 0.250 | 1.71 |
| ff | −40 | 280 | 1554 | 18.0 | **62.8** | 0.781 | 0.416 | 0.365 | 0.329 | 1.81 |
| ff | 27 | **436** | 1788 | 10.7 | **77.0** | 0.752 | 0.278 | 0.474 | 0.368 | 2.07 |
| ff | 125 | **647** | 1969 | **−7.7** | **99.8** | 0.718 | 0.077 | 0.641 | 0.418 | 2.39 |

Bold: outside the limit. The well's capacitance is 0.88 to 0.99 pF (middle of the span) and
|Kvco|/f 0.48 to 0.89 per volt over the bands at tt 27 °C. The frequency spreads about 6x from
ss −40 °C to ff 125 °C because the loads' |Vtp| falls 0.55 V while VSW falls 0.13 V; the swing is
short because the three-stage ring runs near-sinusoidal with this much load overdrive. This table is
the input to the next design step (`docs/failures.md`, ring notes 3 and 4).

### The project's own rows (the plan's block budgets), every corner

| row | limit | worst | status |
|---|---|---|---|
| ldo_regulation (VRING error, 0.2 to 6 mA) | ≤ 2 % | 0.65 % (ss) | met |
| ldo_dropout (6 mA) | ≤ 0.25 V | 0.090 V (ss) | met |
| ldo_quiescent | ≤ 150 µA | 106 µA (ff) | met |
| ldo_phase_margin | ≥ 45° | 61.7° (ff) | met |
| ldo_settle | ≤ 2 µs | 1.52 µs (ss) | met |
| cp_mismatch (1.20 to 1.50 V) | ≤ 5 % | 1.16 % (ss) | met |
| div_count_errors (N/2 = 4 to 8 at 800 MHz) | 0 | 0 | met |
| div_ratio_change (at terminal count only) | 1 | 1 | met |
| buffer_duty_nominal (ideal input, no mismatch) | 47 to 53 % | 50.30 % (ff) | met |
| ring_current (top band, well at its bottom) | ≤ 3.0 mA | 2.39 mA (ff 125 °C) | met |
| ring_pair_saturation | ≥ 0 V | 0.155 V (ss −40 °C) | met |
| ring_load_overdrive | ≥ 0.15 V | 0.225 V (ss −40 °C) | met |

Pump (cp bench): Icp at icp = 36 is 75.4 / 63.2 / 90.1 µA at tt / ss / ff and R is 3300 / 3938 /
2764 Ω, so Icp·R is 0.249 V at all three (DR5); the net charge at zero phase offset is −0.56 /
−0.94 / −0.13 fC a cycle. Dividers (div bench): the ÷2 divides to 6.7 / 5.1 / 8.3 GHz and the counter
to 1.05 / 0.79 / 1.44 GHz at tt / ss / ff.

![lock transient at tt](docs/lock_tt.png) ![tuning curves at tt](docs/tuning_tt.png)

Plots: `docs/lock_tt.png` (WELL, output frequency and phase error against time) and
`docs/tuning_tt.png` (every band's frequency against WELL at tt 27 °C), made by
`docs/plots/lock_transient.py` and `docs/plots/tuning_curves.py` from the run above; each names
its run folder in its title.

## How the loop was closed

The loop was first closed on behavioural blocks, then each block was swapped for its transistors
one at a time, the loop locked after every swap (`benches/steps/`, one deck a step; `signoff sim
signoff/ringpll.toml loop_stepK --corner tt`; each run of 2026-12-21 on the cells of commit 08022e5;
the failures on the way are in `docs/failures.md`, "Closing the loop"). Figures: worst |REF − FB|
over the last 40 reference cycles, except step 0, whose deck reads the last edge only.

| step | in transistors | still behavioural | phase error |
|---|---|---|---|
| 0 | none | detector, pump, filter, oscillator (the plan's gain), ÷16 | 10 ps (last edge) |
| 1 | pfd | pump, filter, oscillator (band 14's measured tuning curve), ÷16 | 11.3 ps |
| 2 | pfd, cp, loop_filter | oscillator, ÷16; VRING ideal | 4.2 ps |
| 3 | + ring, replica_bias, buf_d2s | ÷16 (XSPICE, on the buffer's CLK); VRING ideal | 83.4 ps |
| 4 | + div2_tspc, div_count | VRING ideal | 69.2 ps |
| 5 | + ldo: the loop bench (`benches/loop.py`) | none | 74.2 ps (the sign-off run) |

Steps 3 to 5 still carry the slow tail of a type-2 loop (its time constant is R·C1 ≈ 0.7 µs): the
error falls from about 1 ns at 0.7 µs towards zero and is 25 to 50 ps on average over the last 40
cycles of the 3 µs run.

## Set-up and use

On a fresh machine of this kind (Debian with the EDA tools and `$PDK_ROOT/sky130A`), two commands do
all the set-up and the work:

- `make`: netlists every leaf schematic (xschem, into `build/netlist/`), runs the typical-corner lock
  (`signoff sim signoff/ringpll.toml loop --corner tt`, about 30 minutes on one core) and makes its
  plots (`docs/lock_tt.png`; `docs/tuning_tt.png` from the ring bench's tt run, `make ring-run`).
- `make test`: the project's own tests (pytest: the edge-timing measure, and that every leaf and
  every level above is transistors) and then `signoff run signoff/ringpll.toml`, the sign-off.

`.ci/run` installs what these use (`requirements.txt` through pip; make through apt where
missing), checks the tools, prints the pending list and calls `make test`.

The project needs the `signoff` tool: it judges every row of the specification from the project's
benches and prints the verdict as its last line. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is on the pending list, `signoff/pending`; it is not a sign-off.

## Layout of the project

| folder | what |
|---|---|
| `xschem/` | the leaf cells, one schematic and symbol each: `ldo`, `replica_bias`, `delay_cell`, `buf_d2s`, `div2_tspc`, `div_count`, `pfd`, `cp`, `loop_filter`; sizes explained beside the devices, estimated wire loads as marked capacitors |
| `spice/` | hand-written levels above the leaves: `ring` (three `delay_cell`s), `vco` (ring, replica bias, buffer), `pll_analog` (the whole analog core, supply pins split by block) |
| `benches/` | plain ngspice decks `ring`, `cp`, `ldo`, `div`; the command bench `loop.py`; `steps/` the loop closed step by step from behavioural blocks |
| `signoff/` | `ringpll.limits.toml` (locked copy of the specification's limits), `ringpll.toml` (cells, benches, the project's own rows), `pending` |
| `tests/` | pytest cases of the project's own |
| `docs/` | `failures.md` (design failures: what, cause, fix), `review.md` (the design review's findings and their tests), `logic.md` (the control logic's description, to be built), plots and their scripts (`docs/plots/`) |
| `doc/` | `design_review.rst`: the cases of the second review of the plan |

### pll_analog ports

`VDD VSS VREF IREF REF EN_LDO EN_BIAS CP_EN PRE0 PRE1 B0..B4 ICP0..ICP5 N0 N1 N2 CLK_OUT FB`.
Presets PRE1 PRE0: 00 middle (reset state), 01 low, 10 high, 11 none (loop closed); the taps are
VRING − 0.12 V, VRING − 0.06 V and VRING. Band b = B4..B0 runs 6 + b unit segments a cell. The pump
current is icp × 2 µA. N = 2 (4 + N2 N1 N0). Kvco is negative: UP (reference leading) pulls WELL
down.

## Status

This is the first closed loop: every analog block is a first-cut transistor circuit, and the loop
locks at 800 MHz at the typical corner. What is not built yet, and every row not met, is on
`signoff/pending` (CI prints it). In short:

- **Met:** `lock_typical` and `power` at tt; the regulator's, pump's and dividers' budgets (the
  project's own rows); the ring's current and its pair's saturation margin at all nine points.
- **Built, not met:** `lock` at ss (170 ps: the loop is still on its slow tail at the end of the
  3 µs run, with the lock point 0.09 V under VRING); the ring's range, band overlap and swing over the nine points (the nine-point
  table above decides the next design step: the kit's lvt loads give a load overdrive of 0.2 to
  0.6 V where the plan assumed 0.15, so the three-stage ring runs near-sinusoidal, short of its set
  swing, and its frequency spreads about 6x over process and temperature; see `docs/failures.md`).
- **Measured and changed from the plan:** |Kvco|/f is 0.45 to 0.7 per volt at 800 MHz, not 1.5 to 4
  (design review DR3), so the filter is R = 3.3 kΩ, C1 ≈ 203 pF, C2 = C1/20, and the pump steps are
  2 µA (icp × 2 µA).
- **Not built:** the control logic (its description, with the second review's rules, is
  `docs/logic.md`), the real-number model, the noise budget and its faults, the spur and
  mismatch-duty benches, the drawn ring and replica bias, the logic's flow, the datasheet.

The schematics were first placed by scratch scripts outside the project, and some have been edited
as text since; the `.sch` files are the sources (`make netlists` netlists them), and no generator of
them is kept. The regulator's
"two-stage OTA" is a current-mirror input stage driving the PMOS pass device as its second stage.
