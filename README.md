# singlewell-ringpll

singlewell-ringpll is a 400 to 800 MHz integer-N PLL on SKY130, the sampling-clock IP for the
10-bit converters of a mixed-signal sensing chip, running from 1.8 V ± 5% over −40 to 125 °C. Its
oscillator is a three-stage differential ring of symmetric-load cells on a regulated 1.40 V rail
(VRING), tuned through the shared n-well of its PMOS loads (WELL). A replica bias sets the loads'
gate swing, and a continuous swing loop (peak detectors on the ring against replicas of
themselves) scales the ring's tail current until the ring's own swing equals the replica's target
VSET. Six binary band bits switch whole segments of each cell (loads, pair at its drains, tail).
A 50 MHz reference enters, like the feedback, through an equal input buffer; a NAND
phase-frequency detector with a lock-window detector beside it, a current-steering pump whose
current comes from VREF across copies of the filter resistor, a series-RC filter returned to
VRING, a TSPC ÷2 and a ÷4..÷8 counter close the loop at N = 8 to 16 with a bandwidth near 2 MHz.
The SystemVerilog control logic runs the start-up (regulator, bias, band search, gain trim,
release), lock and loss of lock and the registers; it acts in the transistor loop through d_cosim.
Every analog block is a transistor circuit on the kit's 1.8 V devices (sky130_fd_pr); the noise
budget, the layout, the logic's flow and the datasheet are still to come (see "Status").

```
 REF 50M ─►┌───────┐   ┌─────┐ UP,DN ┌──────────┐ Icp ┌──────────────────────┐
           │ inbuf ├──►│ pfd ├──┬───►│ cp       ├────►│ loop_filter R─C1, C2 │────────┐ WELL
 FB ──────►│ inbuf ├──►│     │  │    │ presets  │     │ (returned to VRING)  │        │
     ▲     └───────┘   └─────┘  │    └────▲─────┘     └──────────────────────┘  ┌─────▼───────────┐
     │        ┌─────────────┐   │         │ icp<5:0>, pre<1:0>, cp_en            │ replica_bias +  │
     │        │ lock_window ├◄──┘         │                          VBN, VBP ◄──┤ swing loop      │
     │        └──────┬──────┘ INWIN       │                                      └─────▲───────────┘
 ┌───┴────────┐ ┌────┴─────┐  ┌──────────┐ ┌───────────┐  ┌──────────────────┐        │ OUTP,OUTN
 │ div_count  │◄┤div2_tspc │◄─┤ buf_d2s  │◄┤ ring: 3 x │◄─┤ band<5:0>        │────────┘
 │ ÷4..÷8, EN │ │ ÷2, ÷2→PS│  │ diff→CMOS│ │ delay_cell│  └──────────────────┘
 └────────────┘ └──────────┘  └────┬─────┘ └───────────┘
                                    └─► CLK_OUT 400..800 MHz
 VREF 1.2 ─►┌─────┐
 IREF 10µ ─►│ ldo ├─► VRING 1.40 V (ring, replica, pump presets, filter return); NBIAS
 VDD  ─────►└─────┘
 logic (rtl/, REF clock; FB and PS counted in their own domains): sequencer, band search, gain trim,
 lock (INWIN 32 cycles) and loss of lock, REF watchdog, registers
```

## Results

Every figure in this section is from one run unless it says otherwise: `.ci/run` on a clean clone of
commit 22e9305 (2026-12-22, 8 cores), that is `signoff run signoff/ringpll.toml` on the schematic
netlists with their estimated wire loads (nothing is drawn yet). Its report is
`build/signoff/ringpll/report.json`, its table `build/signoff/ringpll/spec/table.md` and each run's
log under `build/signoff/ringpll/spec/BENCH/POINT/`. Its verdict was SIGNOFF FAIL: two rows
that it missed were not yet on that commit's pending list (div_count_errors at ss and
model_agreement); both are listed now, with every other row it missed. The faults check passed
(3 of 3 caught). The whole `signoff run` took 493.1 CPU-minutes, over the budget of 200 (on the
pending list). Rows not met are on `signoff/pending`.

### Rows of the specification

| row | limit | figure | where | status |
|---|---|---|---|---|
| range_low | ≤ 400 MHz | 219 to 499 MHz | nine points | **missed** at ff 27 °C (446) and ff 125 °C (499) |
| range_high | ≥ 800 MHz | 797 to 1265 MHz | nine points | **missed** at ss 125 °C (797) |
| band_overlap | ≥ 5 % | 3.9 to 24.6 % | nine points | **missed** at ff 125 °C (3.9) |
| swing | ≤ 10 % | 20.8 to 41.0 % | nine points | **missed** everywhere (five recorded attempts; doc/failures.md) |
| jitter | ≤ 12 ps | not built | | pending (the noise budget) |
| bandwidth_min, bandwidth_max | 1 to 4 MHz | 1.20 to 2.14 MHz where printed | tt −40/27, ss −40/27 °C | **no figure** at tt 125, ss 125 °C and ff (the ring's range) |
| phase_margin | ≥ 55° | 58.0 to 62.3° where printed | as above | **no figure** at tt 125, ss 125 °C and ff |
| lock_time | ≤ 20 µs | 18.85 to 18.99 µs where printed | tt −40/27, ss 27 °C | **no figure** at tt 125 °C, ss −40/125 °C and ff |
| spur | ≤ −30 dBc (stretch −35) | −73.2 to −81.9 dBc | nine points | **met**, stretch met |
| duty_cycle | 47 to 53 % | 47.72 to 51.05 % | 30 samples at tt, ss, ff | **met** |
| lock_typical | ≤ 100 ps | 33.7 ps | tt | **met** |
| lock | ≤ 100 ps | 33.7 ps tt; 19.0 ps ff; ss no figure | every corner | met at tt and ff; **no figure at ss** (a bench fault: the run ended at the lock limit before its step) |
| power | ≤ 14 mW | 7.95 mW | tt, 800 MHz | **met** |
| model_agreement | ≤ 20 % | 35.8 % tt; 45.6 % ff; ss no figure | every corner | **missed** at tt and ff |
| logic_bench | 0 | 0 failures (20 tests, lint, d_cosim deck) | RTL | **met** |
| flow_* | | not built | | pending (the logic's flow) |

### The ring's nine-point table (ring bench, transistors, ideal 1.40 V rail)

f in MHz at the ends of the well span (VRING − 0.20 to + 0.15 V); band step the largest at the
middle preset; swing error against VSET, the replica's own target; margins at the swing peaks with
the swing loop's current; band_800 the band nearest 800 MHz at the middle preset (its frequency),
with its current and |Kvco|/f; the detector's largest error in % of VSET.

| corner | °C | f_low | f_high | overlap % | band step % | swing err % | VSW V | VSET V | load ov V | pair margin V | tail margin V | band_800 (f MHz) | I@800 mA | κ_800 /V | C_well pF | det err % |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | −40 | 276 | 1068 | 22.1 | 5.96 | 27.2 | 0.932 | 0.552 | 0.411 | 0.266 | -0.015 | 37 (802) | 3.05 | 0.42 | 2.01 | 15.0 |
| tt | 27 | 320 | 1015 | 17.2 | 3.68 | 25.4 | 0.851 | 0.504 | 0.469 | 0.254 | -0.055 | 36 (806) | 3.06 | 0.38 | 2.05 | 14.6 |
| tt | 125 | 375 | 899 | 9.7 | 3.36 | 24.9 | 0.692 | 0.410 | 0.515 | 0.260 | -0.074 | 36 (805) | 2.76 | 0.44 | 2.11 | 13.8 |
| ss | −40 | 219 | 947 | 24.6 | 7.46 | 29.9 | 1.023 | 0.606 | 0.394 | 0.218 | -0.034 | 52 (804) | 3.24 | 0.52 | 2.11 | 16.8 |
| ss | 27 | 251 | 892 | 19.1 | 4.32 | 26.5 | 0.944 | 0.559 | 0.455 | 0.198 | -0.061 | 55 (804) | 3.33 | 0.42 | 2.13 | 15.7 |
| ss | 125 | 292 | 797 | 12.3 | 3.36 | 25.0 | 0.794 | 0.470 | 0.508 | 0.180 | -0.097 | 63 (775) | 3.15 | 0.47 | 2.19 | 13.8 |
| ff | −40 | 372 | 1265 | 18.3 | 3.89 | 24.6 | 0.853 | 0.505 | 0.441 | 0.311 | -0.022 | 24 (812) | 2.93 | 0.39 | 1.92 | 14.9 |
| ff | 27 | 446 | 1224 | 10.5 | 3.49 | 20.8 | 0.768 | 0.455 | 0.496 | 0.320 | -0.054 | 19 (814) | 2.70 | 0.41 | 1.96 | 13.1 |
| ff | 125 | 499 | 1074 | 3.9 | 3.46 | 41.0 | 0.602 | 0.356 | 0.534 | 0.332 | -0.057 | 15 (796) | 2.22 | 0.32 | 2.01 | 21.3 |

Six bits, n0 = 20 units a cell, each segment switched at its loads, its pair's drains and its tail;
VSW is the Vsg of an lvt load unit at VSW/R; VSET = 0.6 VSW. The ring covers 800 MHz at eight points
and 400 MHz at seven; halving the drain switches bought the speed at ss and cost f_low at ff (the
speed spreads 1.9x between ss and ff at a band, and 400 to 800 MHz across corners needs 2.0x). The
swing is short everywhere; the analysis and the five attempts are in `doc/failures.md`.

### The pump over the whole span (pump bench, WELL 1.20 to 1.55 V, VRING 1.40 V ± 2 %)

| corner | °C | mismatch % | each side vs mid-span % | Icp at code 1 / 32 / 63 µA | Icp·R at 36 / 63 V | static charge fC (ps) | reset pulse ps | low preset settles µs |
|---|---|---|---|---|---|---|---|---|
| tt | −40 | 0.58 | 0.16 | 4.14 / 131.2 / 258.1 | 0.374 / 0.655 | -1.51 (-10) | 457 | 0.96 |
| tt | 27 | 0.70 | 0.15 | 4.04 / 127.7 / 251.3 | 0.374 / 0.654 | -1.55 (-11) | 478 | 0.94 |
| tt | 125 | 1.02 | 0.11 | 3.93 / 121.1 / 238.2 | 0.375 / 0.655 | +0.31 (+2) | 508 | 0.96 |
| ss | −40 | 1.31 | 0.83 | 3.67 / 116.1 / 228.3 | 0.374 / 0.653 | -1.98 (-15) | 615 | 1.24 |
| ss | 27 | 0.88 | 0.96 | 3.58 / 113.1 / 222.4 | 0.374 / 0.654 | -3.19 (-25) | 637 | 1.20 |
| ss | 125 | 0.94 | 1.40 | 3.43 / 107.2 / 210.9 | 0.374 / 0.655 | -2.61 (-22) | 667 | 1.22 |
| ff | −40 | 0.50 | 0.09 | 4.82 / 152.6 / 300.2 | 0.375 / 0.655 | -1.12 (-7) | 358 | 0.72 |
| ff | 27 | 0.70 | 0.10 | 4.71 / 148.5 / 292.1 | 0.374 / 0.655 | +0.10 (+1) | 376 | 0.71 |
| ff | 125 | 1.45 | 0.08 | 4.88 / 140.9 / 276.9 | 0.375 / 0.655 | +3.27 (+21) | 402 | 0.73 |
Rows cp_mismatch (both sides against each other, and UP alone against DN alone, at codes 36 and 63, VRING 1.40 V ± 2 %) and cp_side_dev (each side alone against its own mid-span value) met at every point. The pump, detector and presets draw 0.34 to 0.48 mA from VDD at code 36, over the plan's 0.25 mA (pending `cp_supply_current`).

### The lock-window detector (lock_window bench: the real detector and input buffers)

| corner | °C | errors | threshold, REF leads / FB leads, ns |
|---|---|---|---|
| tt | −40 | 0 | 0.525 / 0.425 |
| tt | 27 | 0 | 0.475 / 0.425 |
| tt | 125 | 0 | 0.475 / 0.375 |
| ss | −40 | 0 | 0.625 / 0.525 |
| ss | 27 | 0 | 0.575 / 0.475 |
| ss | 125 | 0 | 0.525 / 0.425 |
| ff | −40 | 0 | 0.425 / 0.375 |
| ff | 27 | 0 | 0.425 / 0.325 |
| ff | 125 | 0 | 0.425 / 0.325 |

INWIN is high at 0 and ±0.3 ns of offset and low at ±0.7 ns at every point (row
`lock_window_errors` met); the threshold, located in 50 ps steps, spreads −35 to +25 % about
0.5 ns against the plan's ±20 % (pending `lock_window_spread`).

### The loop (loop bench: transistors, the logic through d_cosim, lock, then a 0.3 ns phase step)

In this run the bench ran 42 cycles after LOCK and 60 after the step within a 200-cycle run; it
now runs 40 and 50 within 185 cycles (3.7 us), to keep the sign-off within CI's time.

| corner | band (f at the middle preset) | κ /V | icp (µA) | release error ns | LOCK rose µs | phase error, last 40 cycles ps (mean) | WELL − VRING at lock V | power mW | step: overshoot % / t_peak ns / 10 % settling ns, transistors | model | step_error % |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 36 (803 MHz) | 0.346 | 43 (172) | +3.23 | 1.82 | 33.7 (-22.1) | -0.099 | 7.95 | 13.8 / 437 / 576 | 17.6 / 434 / 782 | 35.8 |
| ss | 63 (778 MHz) | 0.452 | 34 (114) | – | 2.94 | – (–) | – | – | – / – / – | – / – / – | – |
| ff | 23 (794 MHz) | 0.349 | 43 (205) | +3.00 | 1.78 | 19.0 (+13.7) | -0.108 | 8.40 | 15.6 / 352 / 528 | 20.3 / 428 / 768 | 45.6 |

The model's 10 %-settling time is 36 to 46 % longer than the transistors' (782 against 576 ns at
tt, 768 against 528 ns at ff) and its overshoot larger, with the time to peak close at tt: the
model's loop is slower to settle than the transistor loop; not yet explained (pending). In the ss
run LOCK rose at 2.94 us and the bench stopped at its limit before its figures.

### The model (model bench: the blocks measured at each point, the RTL's band search and gain trim in the real-number model, the loop equations)

| corner | °C | bandwidth MHz | phase margin ° | lock time µs | C_well pF | why a row has no figure |
|---|---|---|---|---|---|---|
| tt | −40 | 1.76 to 1.99 | 62.3 | 18.91 | 2.01 | |
| tt | 27 | 1.87 to 2.02 | 58.6 | 18.85 | 2.04 | |
| tt | 125 | – | – | – | 2.09 | N = 8: band 0 reaches 400 MHz only 65 mV above the measured taps |
| ss | −40 | 1.20 to 2.14 | 58.0 | – | 2.12 | the replica bias does not come up from EN within 3 µs |
| ss | 27 | 1.82 to 2.02 | 59.5 | 18.99 | 2.13 | |
| ss | 125 | – | – | – | 2.19 | N = 16: no band reaches 800 MHz |
| ff | −40 | – | – | – | 1.91 | N = 8: no band reaches 400 MHz |
| ff | 27 | – | – | – | 1.94 | N = 8: no band reaches 400 MHz |
| ff | 125 | – | – | – | 1.99 | N = 8, 10: no band reaches 400 or 500 MHz |

The logic bench (model defaults) locks from RST_N in 18.89 µs at N = 8 and 14.61 µs at N = 16.

### Spur and duty

Spur (spur bench; detector, pump and filter in transistors with the ring's measured gain, each
harmonic of the well's ripple as narrow-band FM): worst −73.2 dBc (ss −40 °C); static phase offset
−22.3 to +0.3 ps; ripple 1.8 to 3.0 mV peak to peak. Duty (buffer bench, 30 fixed-seed mismatch
samples at each corner, untrimmed, at the band nearest 800 MHz without mismatch): 47.86 to 50.39 %
(tt), 47.72 to 50.52 % (ss), 48.71 to 51.05 % (ff); the samples' mismatch moves the frequency to 694
to 869 MHz and the buffer's two input stages' bias by −28 to +41 mV.

### Runs outside the sign-off

- The loop from VDD = 0 (`make dr9`, tt, 2026-12-22): with the d_cosim build's shortened waits the
  logic released the pump at 1.22 µs, before VRING was up (1.70 µs), and the loop held WELL at
  VRING − 0.75 V to the end of the 4 µs run; DR9 is open (pending `dr9_power_up`).
- The loop at ss with its lock point at VRING − 0.1 V (`make dr10`) and the crossing runs (`make
  crossings`) were not run in this revision (pending).

### The project's own rows (the plan's block budgets and the design review's tests), every corner

The regulator holds VRING within 0.65 % from 0.2 to 6 mA (ldo_regulation, worst at ss) with 80°
or more of phase margin; the pump's rows are in its table above; the lock window's in its; the
ring's pair saturation and load overdrive rows are met at the nine points (0.18 V and 0.39 V at
least); the ring's current at 800 MHz and its tails' saturation are not (pending). The detailed
figures of every row are in the run's `spec/table.md`.

## How the loop was closed

The first loop was closed on behavioural blocks, then each block was swapped for its transistors
one at a time, and the loop locked after every swap (step decks of commit 08022e5, since removed:
they ran the five-bit ring; the failures on the way are in `doc/failures.md`, "Closing the loop").
This revision replaced the ring, the replica bias, the pump's scale, the filter and the detector's
release, added the input buffers, the lock window, the logic and the model, and closes the loop in
the loop bench with all of them.

## Status

This is the second revision: the ring with its swing loop, the control logic in the transistor
loop, the real-number model and the loop equations. What is not built yet, and every figure not
met, is on `signoff/pending` (CI prints it). In short:

- **Met:** spur (with 43 dB to spare) and duty at every corner; the logic bench; the pump over the
  whole span at every corner and temperature (DR17); the lock window (DR18, DR25); lock_typical (33.7 ps) and power (7.95 mW) at tt, lock at tt and ff (19.0 ps); the logic in the transistor loop releases and raises LOCK (1.82 µs at tt).
- **Built, not met:** the ring's range at ff 27/125 °C and ss 125 °C, its overlap at ff 125 °C
  and its swing everywhere (the swing loop holds the swing within 21 to 41 % of its target, after
  five recorded attempts); the ring's current at 800 MHz (3.05 to 3.33 mA at tt −40/27 °C and at
  ss, against 3.0) and its tails' saturation at the swing peaks; the model's rows where the ring's
  range leaves a ratio without a band, and at tt 125 °C and ff 125 °C the phase margin (52 to 54°
  where computed); the loop at ss (LOCK at 2.94 µs, but the bench's run ended before its figures: a bench fault) and model_agreement (35.8 % at tt, 45.6 % at ff); the power-up run (DR9); the sign-off's CPU time (DR21).
- **Changed from the plan on measurement:** VSW comes from an lvt load unit run at VSW/R, not from an
  NMOS pair replica (the frequency's spread over the nine points fell from 2.3x to 1.5x); VSET is
  0.6 VSW; the ring's |Kvco|/f at 800 MHz is 0.32 to 0.52 per volt and the well carries 1.9 to 2.2
  pF, so the filter is R = 2.6 kΩ, C1 = 228 pF, C2 = C1/20 = 11.4 pF (worst phase margin 55.9° over
  the R, C and trim corners in `model/filter_design.py`), and the pump gives Icp·R = icp × VREF/120
  (about 3.85 µA a code); the band search and the trim count PS (the output ÷4) on both edges.
- **Not built:** the noise budget and its faults, the drawn ring and replica bias, the logic's
  flow, the datasheet.

The schematics of the first revision were first placed by scratch scripts outside the project and
some have been edited as text since; the `.sch` files are the sources (`make netlists` netlists
them), and no generator of them is kept. The new leaves `inbuf` and `lock_window` are drawn with
wires.

## Set-up and use

On a fresh machine of this kind (Debian with the EDA tools and `$PDK_ROOT/sky130A`), two commands do
all the set-up and the work:

- `make`: netlists every leaf schematic (xschem, into `build/netlist/`), builds the logic for
  d_cosim (`make cosim`, Verilator through ngspice's vlnggen), runs the typical-corner lock and
  phase step (`signoff sim signoff/ringpll.toml loop --corner tt`, about 40 to 60 minutes on one
  core) and makes its plot (`doc/lock_tt.png`; `doc/tuning_tt.png` comes from the ring bench's tt
  run, `make ring-run`).
- `make test`: the project's own tests (pytest: the edge-timing measure, the loop equations, that
  every leaf and level is transistors) and then `signoff run signoff/ringpll.toml`, the sign-off,
  followed by the CPU-minutes that the whole run took.

`.ci/run` installs what these use (`requirements.txt` through pip; make, Icarus and Verilator
through apt where missing), checks the tools, prints the pending list and calls `make test`.

The project needs the `signoff` tool: it judges every row of the specification from the project's
benches and prints the verdict as its last line. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is on the pending list, `signoff/pending`; it is not a sign-off.

Runs made once outside CI, whose figures are recorded above: `make dr9` (the loop from VDD = 0),
`make dr10` (the loop at ss with its lock point at VRING − 0.1 V), `make crossings` (each block's
shortest bench at the crossing corners of `signoff/crossings.toml`), `make logic` (the logic bench
alone).

## Layout of the project

| folder | what |
|---|---|
| `xschem/` | the leaf cells, one schematic and symbol each: `ldo`, `replica_bias` (with the swing loop), `delay_cell`, `buf_d2s`, `div2_tspc`, `div_count`, `inbuf`, `pfd`, `lock_window`, `cp`, `loop_filter`; sizes explained beside the devices, estimated wire loads as marked capacitors |
| `spice/` | hand-written levels above the leaves: `ring` (three `delay_cell`s), `vco` (ring, replica bias, buffer), `pll_analog` (the whole analog core, supply pins split by block) |
| `benches/` | plain ngspice decks `ring`, `cp`, `ldo`, `div`, `lock_window`; command benches `loop.py` (the transistor loop with the logic through d_cosim, lock and phase step), `spur.py`, `buffer.py` (duty under mismatch) |
| `rtl/` | the control logic in SystemVerilog (`pll_ctrl`, `pll_count`) and its d_cosim wrapper |
| `tb/` | the logic's self-checking bench around the real-number model (`python3 tb/run.py`) |
| `model/` | the real-number model (`pll_analog_model.sv`), the loop equations (`loop.py`), the filter design (`filter_design.py`), the model bench (`bench.py`) and the phase-margin check of a fault (`check_pm.py`) |
| `signoff/` | `ringpll.limits.toml`, `ring.limits.toml`, `replica_bias.limits.toml` (locked copies), `ringpll.toml` (cells, benches, the project's rows and faults), `crossings.toml` (the crossing corners, for `signoff sim`), `pending` |
| `tests/` | pytest cases of the project's own; `tests/faults/` the fault patches, each a deliberate test bug |
| `doc/` | `design_review.rst` (every finding with its test and result), `failures.md` (design failures: what, cause, fix), `logic.md` (the control logic's description), plots and their scripts (`doc/plots/`) |

### pll_analog ports

`VDD VSS VREF IREF REF EN_LDO EN_BIAS CP_EN PRE0 PRE1 B0..B5 ICP0..ICP5 N0 N1 N2 CLK_OUT FB PS INWIN`.
Presets PRE1 PRE0: 00 middle (reset state), 01 low, 10 high, 11 none (loop closed); the taps are
0.914, 0.957 and 1.000 of VRING. Band b = B5..B0 runs 20 + b unit segments a cell. The pump's
Icp·R is icp × VREF/120 (10 mV a code; about 3.85 µA a code at tt). N = 2 (4 + N2 N1 N0). CP_EN low
holds the detector cleared and the divider at its load (FB high), so the release starts the divider
on the reference edge on which the logic raises CP_EN (DR16). PS is the output divided by 4 for the
logic's counts. INWIN is high for a reference cycle whose edge error stayed inside about ±0.5 ns.
Kvco is negative: UP (reference leading) pulls WELL down.
