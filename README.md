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
and its replica bias are drawn in Magic and pass DRC and LVS, but the loop still runs their
schematics: the extracted ring does not reach 800 MHz yet. The logic's flow and the datasheet are
still to come (see "Status").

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

### This revision: the ring for its drawn range, and the sign-off's run time

The circuits changed after the sign-off run described below, so its figures hold for the previous
circuits only. The ring's off segments now take their VBP-gated loads' gates to VRING (DR32); the
delay cell carries the drawn ring's wiring budget, 100 fF a stage node, on a lighter unit (loads
L = 0.35 µm W = 0.7 µm, drain switches W = 0.7 µm, pair W = 0.84 µm, n0 = 15 units, six bits; DR34);
the replica bias drives VBP through a source follower after its filter (DR40), and its swing loop
and replica loop are damped by zeros (DR35, DR42). The transistor loop runs whole at tt and in the
specification's two-run form at ss and ff. CI prints each configuration's and each bench's
CPU-minutes. No whole `.ci/run` of this revision has finished: the design runs behind the figures
below are `signoff sim` runs of one bench at one point, on a machine running about eight
simulations on eight cores, whose CPU times read two to three times a quiet machine's.

The ring's nine-point table on the schematic with the layout's wire loads (ring bench, signoff sim
folders `k1_CORNER_TEMP`):

| corner | °C | f_low | f_high | overlap % | band step % | swing err % | VSW V | VSET V | tail margin V | band_800 (f MHz) | I@800 mA | κ_800 /V | C_well pF |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | −40 | 216 | 1100 | 11.20 | 6.68 | 24.6 | 0.846 | 0.501 | 0.109 | 38 (803) | 2.34 | 0.46 | 1.17 |
| tt | 27 | 250 | 1072 | 9.36 | 6.04 | 25.5 | 0.755 | 0.447 | 0.076 | 37 (804) | 2.27 | 0.48 | 1.19 |
| tt | 125 | 274 | 996 | 8.78 | 5.66 | 23.6 | 0.586 | 0.346 | 0.083 | 39 (797) | 1.96 | 0.56 | 1.24 |
| ss | −40 | 168 | 958 | 11.06 | 6.98 | 26.4 | 0.956 | 0.566 | 0.088 | 52 (800) | 2.59 | 0.47 | 1.23 |
| ss | 27 | 184 | 931 | 11.32 | 6.38 | 25.9 | 0.870 | 0.515 | 0.063 | 53 (803) | 2.58 | 0.46 | 1.25 |
| ss | 125 | 210 | 868 | 10.86 | 6.01 | 25.7 | 0.714 | 0.422 | 0.033 | 56 (794) | 2.40 | 0.56 | 1.30 |
| ff | −40 | 320 | 1327 | 6.66 | 6.24 | 23.7 | 0.747 | 0.443 | 0.075 | 23 (810) | 2.17 | 0.40 | 1.11 |
| ff | 27 | 364 | 1293 | **4.97** | 6.10 | 21.5 | 0.649 | 0.385 | 0.065 | 20 (798) | 1.94 | 0.37 | 1.14 |
| ff | 125 | 385.6 | 1156 | 5.53 | 4.80 | 34.8 | 0.464 | 0.274 | 0.076 | 24 (795) | 1.57 | 0.54 | 1.17 |

In the ring bench of the unfinished `.ci/run` of c91a1f2 (the merged circuits, follower and damped
swing loop included) every ring row but swing is met at the nine points: f_high 889 MHz or more,
f_low 394.4 MHz or less, overlap 5.09 % or more (ff 27 °C), ring current at 800 MHz 1.57 to 2.65 mA,
tail margin +0.029 V or more, swing error 21.5 to 31.3 %. The greatest f_low stays over the plan's
380 MHz for the drawn ring. The VBP
follower holds the ring's frequency within 0.04 (tt 27 °C) and 0.08 (ss −40 °C) of a quarter band
step between 0.3 µs and 20 µs after B5 turns on (vbp_step runs); the swing loop's step rows
(swing_step) are met at some points and open at others (`signoff/pending`). The drawn ring and
replica bias predate these changes, so their LVS fails until the next issue redraws them.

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
