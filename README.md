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
Every analog block is a transistor circuit on the kit's 1.8 V devices (sky130_fd_pr). A noise budget
turns the ring's impulse sensitivity and the blocks' simulated noise into integrated jitter. The ring
and its replica bias are drawn in Magic, but the drawings predate the present circuits, and the loop
runs their schematics. The logic's flow and the datasheet are still to come.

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

### This revision

The ring's off segments take their VBP-gated loads' gates to VRING (DR32). The delay cell carries
the drawn ring's wiring budget, 100 fF a stage node, on a lighter unit (loads L = 0.35 µm
W = 0.7 µm, drain switches W = 0.7 µm, pair W = 0.84 µm, n0 = 15 units, six bits; DR34). The
replica bias drives VBP through a source follower after its filter (DR40), and its swing loop and
replica loop carry zeros (DR35, DR42). The ring's tail diode in the replica bias is 8 units at
twice the current, which moves VBN's pole above the detectors' and damps the swing loop. The transistor loop runs whole at tt and in the
specification's two-run form at ss and ff. CI prints each configuration's and each bench's
CPU-minutes.

No whole `.ci/run` of this revision has finished: the landing CI of 4336f9b ran out of its 120
minutes, and the sign-off needs about 650 CPU-minutes at a load of 4 to 7 against a budget of 200
(pending `ci_cpu_budget`). The figures below come from the ring bench of an unfinished `.ci/run` of
c91a1f2 (the same circuits, logs of `build/signoff/ringpll/spec/ring/`) and from `signoff sim` runs
of one bench at one point.

The ring's nine points (ring bench, schematic with the layout's wire loads, ideal 1.40 V rail; f in
MHz at the ends of the well span, VRING − 0.20 to + 0.15 V; margins at the swing peaks; band_800
the band nearest 800 MHz at the middle preset):

| corner | °C | f_low | f_high | overlap % | swing error % | I@800 mA | tail margin V | pair margin V | load overdrive V | band_800 |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | −40 | 218.2 | 1134.8 | 10.83 | 23.7 | 2.36 | 0.106 | 0.272 | 0.388 | 37 |
| tt | 27 | 250.1 | 1096.0 | 10.04 | 23.4 | 2.24 | 0.077 | 0.267 | 0.434 | 35 |
| tt | 125 | 279.0 | 1025.8 | 10.07 | 22.1 | 1.96 | 0.076 | 0.261 | 0.473 | 36 |
| ss | −40 | 171.0 | 988.6 | 10.18 | 24.7 | 2.65 | 0.085 | 0.221 | 0.366 | 52 |
| ss | 27 | 186.0 | 951.5 | 10.81 | 23.7 | 2.60 | 0.061 | 0.204 | 0.417 | 52 |
| ss | 125 | 211.8 | 889.2 | 11.51 | 24.5 | 2.40 | 0.029 | 0.184 | 0.463 | 54 |
| ff | −40 | 321.0 | 1362.7 | 6.89 | 22.3 | 2.16 | 0.076 | 0.336 | 0.423 | 22 |
| ff | 27 | 364.2 | 1320.6 | 5.09 | 21.5 | 1.92 | 0.063 | 0.350 | 0.461 | 19 |
| ff | 125 | 394.4 | 1210.9 | 6.49 | 31.3 | 1.57 | 0.064 | 0.346 | 0.474 | 21 |

Every ring row but swing is met at the nine points. The least f_high (889 MHz) keeps the plan's
margin for the drawn ring (840 MHz), and the greatest f_low (394.4 MHz at ff 125 °C) does not (380
MHz, pending `range_low_margin`). The swing stays 21.5 to 31.3 % short of its target.

Runs of one bench at one point (the loop and model runs before the 8-unit tail diode, the vbp_step and swing_step runs with it):

| bench, point | figures | run |
|---|---|---|
| loop, tt | lock 66.64 ps (≤ 100), power 6.38 mW (≤ 14), model agreement 11.3 % (≤ 20) | `build/signoff/base_loop_tt` |
| loop, ss (two-run form) | lock 76.39 ps (run A); model agreement no figure | `build/signoff/base_loop_ss` |
| model, tt 27 °C | bandwidth 1.93 to 2.03 MHz, phase margin 59.8°, lock time 19.53 µs, jitter 10.38 ps | `build/signoff/klu_model_tt27` |
| model, ff −40 °C | bandwidth 1.89 to 1.96 MHz, phase margin 59.2°, lock time 19.43 µs, jitter 11.72 ps | `build/signoff/klu_model_ffm40` |
| model, tt 27 °C, with the 8-unit tail diode | bandwidth 1.91 to 2.01 MHz, phase margin 59.8°, lock time 18.89 µs, jitter 10.42 ps | `build/signoff/lead_model_diode_tt27` |
| model, tt 125 °C | bandwidth 1.92 to 1.98 MHz, phase margin 59.5°, lock time 19.19 µs, jitter **12.33 ps** (VBN 7.38) | `build/signoff/lead_model_tt125` |
| model, ss −40 °C | bandwidth 1.96 to 2.09 MHz, phase margin 59.7°, no lock time (VBN not within 1 % in 3 µs from EN), jitter **14.41 ps** (VRING 12.82) | `build/signoff/lead_model_ss-40` |
| model, ss 125 °C | bandwidth 1.96 to 2.04 MHz, phase margin 58.6°, lock time 19.75 µs, jitter 11.11 ps | `build/signoff/lead_model_ss125` |
| model, ff 125 °C | no loop figures: the search finds no band for N = 8 (band 0 at 433.7 MHz at the middle preset); jitter **13.95 ps** (ring 9.55, VBN 9.38) | `build/signoff/lead_model_ff125` |
| vbp_step, tt 27 °C and ss −40 °C | the frequency 0.3 µs and 20 µs after B5 turns on within 0.206 and 0.195 of a quarter band step (limit 1) | `vbp_vbn8_tt`, `vbp_vbn8_ss` |
| swing_step, nine points | overshoot 0.43 to 7.66 % and ringing 0 to 2.27 % at eight points, 14.38 and 5.65 % at ff −40 °C (the bench's 25 ps grid); the settled pole 44.2 to 121.5 MHz | `ss_vbn8_*` |

The drawn ring and replica bias predate these circuits, so their LVS fails until they are redrawn.
What is not met or not built is on `signoff/pending`; the previous revision's results are in
`doc/revisions.md`.

## Set-up and use

On a fresh machine of this kind (Debian with the EDA tools and `$PDK_ROOT/sky130A`), two commands do
all the set-up and the work:

- `make`: netlists every leaf schematic (xschem, into `build/netlist/`), builds the logic for
  d_cosim (`make cosim`, Verilator through ngspice's vlnggen), runs the typical-corner lock and
  phase step (`signoff sim signoff/ringpll.toml loop --corner tt`, about 40 to 60 minutes on one
  core) and makes its plot (`doc/lock_tt.png`; `doc/tuning_tt.png` comes from the ring bench's tt
  run, `make ring-run`).
- `make test`: netlists, the drawn blocks' GDS (`make layout`: Magic runs `layout/ring.tcl` and
  `layout/replica_bias.tcl` in batch into `build/layout/`), the project's own tests (pytest: the
  edge-timing measure, the loop equations, the noise budget's cases, that every leaf and level is
  transistors), then three sign-offs: `signoff run signoff/ring.toml` and `signoff run
  signoff/replica_bias.toml` (each drawn block alone: DRC, LVS, extraction and its own row on the
  extracted netlist), and `signoff run signoff/ringpll.toml` (the whole IP), followed by the
  CPU-minutes that the runs took.

`.ci/run` installs what these use (`requirements.txt` through pip; make, Icarus and Verilator
through apt where missing), checks the tools, prints the pending list and calls `make test`.

The project needs the `signoff` tool: it judges every row of the specification from the project's
benches and prints the verdict as its last line. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is on the pending list, `signoff/pending`; it is not a sign-off.

Runs made once outside CI, whose figures are recorded in `doc/revisions.md`: `make dr9` (the loop from VDD = 0),
`make dr10` (the loop at ss with its lock point at VRING − 0.1 V), `make crossings` (each block's
shortest bench at the crossing corners of `signoff/crossings.toml`), `make logic` (the logic bench
alone).

## Layout of the project

| folder | what |
|---|---|
| `xschem/` | the leaf cells, one schematic and symbol each: `ldo`, `replica_bias` (with the swing loop), `ring` (three `delay_cell` stages, the cell's schematic beside it), `buf_d2s`, `div2_tspc`, `div_count`, `inbuf`, `pfd`, `lock_window`, `cp`, `loop_filter`; sizes explained beside the devices, estimated wire loads as marked capacitors (the delay cell's marked `lvs_ignore=open`, left out of the LVS netlist) |
| `layout/` | one Magic Tcl script a drawn block: `ring.tcl`, `replica_bias.tcl` (the kit's device generators placed in rows and wired in the script); `make layout` writes `build/layout/*.gds` |
| `spice/` | hand-written levels above the leaves: `vco` (ring, replica bias, buffer), `pll_analog` (the whole analog core, supply pins split by block) |
| `benches/` | plain ngspice decks `ring`, `cp`, `ldo`, `div`, `lock_window`, `ring_top` (the drawn ring's top band) and `replica` (the drawn replica bias's static hold); command benches `loop.py` (the transistor loop with the logic through d_cosim, lock and phase step), `spur.py`, `buffer.py` (duty under mismatch) |
| `rtl/` | the control logic in SystemVerilog (`pll_ctrl`, `pll_count`) and its d_cosim wrapper |
| `tb/` | the logic's self-checking bench around the real-number model (`python3 tb/run.py`) |
| `model/` | the real-number model (`pll_analog_model.sv`), the loop equations (`loop.py`), the noise budget (`noise_budget.py`) and its measurements (`noise_meas.py`), the filter design (`filter_design.py`), the model bench (`bench.py`) and the phase-margin check of a fault (`check_pm.py`) |
| `signoff/` | `ringpll.limits.toml`, `ring.limits.toml`, `replica_bias.limits.toml` (locked copies), `ringpll.toml` (cells, benches, the project's rows and faults), `ring.toml` and `replica_bias.toml` (the drawn blocks alone), `crossings.toml` (the crossing corners, for `signoff sim`), `pending` |
| `tests/` | pytest cases of the project's own; `tests/cases/` inputs the project writes, `tests/fixtures/` figures typed in from a cited document (the thesis's 65 MHz phase-noise table); `tests/faults/` the fault patches, each a deliberate test bug |
| `doc/` | `design_review.rst` (every finding with its test and result), `failures.md` (design failures: what, cause, fix), `logic.md` (the control logic's description), plots and their scripts (`doc/plots/`) |

### pll_analog ports

`VDD VSS VREF IREF REF EN_LDO EN_BIAS CP_EN PRE0 PRE1 B0..B5 ICP0..ICP5 N0 N1 N2 CLK_OUT FB PS INWIN`.
Presets PRE1 PRE0: 00 middle (reset state), 01 low, 10 high, 11 none (loop closed); the taps are
0.914, 0.957 and 1.000 of VRING. Band b = B5..B0 runs 15 + b unit segments a cell. The pump's
Icp·R is icp × VREF/120 (10 mV a code; about 3.85 µA a code at tt). N = 2 (4 + N2 N1 N0). CP_EN low
holds the detector cleared and the divider at its load (FB high), so the release starts the divider
on the reference edge on which the logic raises CP_EN (DR16). PS is the output divided by 4 for the
logic's counts. INWIN is high for a reference cycle whose edge error stayed inside about ±0.5 ns.
Kvco is negative: UP (reference leading) pulls WELL down.
