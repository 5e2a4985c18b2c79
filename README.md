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
A watchdog clocked by FB parks the pump when REF stops, and the sequence starts again from the band
search when REF returns.
Every analog block is a transistor circuit on the kit's 1.8 V devices (sky130_fd_pr). A noise budget
turns the ring's impulse sensitivity and the blocks' simulated noise into integrated jitter. The ring
and its replica bias are drawn in Magic and match their schematics; the loop still runs the
schematics. The logic's flow and the datasheet are still to come.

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

The figures come from a whole `.ci/run` of 97928c3 on a clean clone on an 8-core machine (logs in
`build/signoff/ring`, `replica_bias` and `ringpll` of that run), except where a figure names another
run. The ring and the whole IP were SIGNOFF OPEN, with everything that failed on `signoff/pending`,
and the replica bias SIGNOFF PASS. The sign-offs took 280.0 CPU-minutes against a budget of 200
(`ci_cpu_budget`); the run times of each revision are in `doc/failures.md`.

The ring's nine points (ring bench, schematic with the layout's wire loads, ideal 1.40 V rail; f in
MHz at the ends of the well span, VRING − 0.20 to + 0.15 V; margins at the swing peaks; band_800
the band nearest 800 MHz at the middle preset):

| corner | °C | f_low | f_high | overlap % | swing error % | I@800 mA | tail margin V | pair margin V | load overdrive V | band_800 |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | −40 | 214.2 | 1136.0 | 9.95 | 22.8 | 2.53 | 0.098 | 0.252 | 0.413 | 38 |
| tt | 27 | 241.3 | 1108.4 | 9.75 | 21.7 | 2.42 | 0.069 | 0.246 | 0.463 | 36 |
| tt | 125 | 270.5 | 1029.9 | 9.84 | 18.9 | 2.12 | 0.059 | 0.254 | 0.501 | 37 |
| ss | −40 | 170.6 | 976.5 | 9.53 | 22.5 | 2.76 | 0.079 | 0.214 | 0.391 | 51 |
| ss | 27 | 183.5 | 955.1 | 9.95 | 21.4 | 2.76 | 0.053 | 0.193 | 0.445 | 52 |
| ss | 125 | 204.8 | 893.1 | 11.10 | 20.5 | 2.60 | 0.019 | 0.182 | 0.490 | 56 |
| ff | −40 | 300.6 | 1376.8 | 8.10 | 21.1 | 2.34 | 0.078 | 0.308 | 0.449 | 24 |
| ff | 27 | 346.9 | 1344.2 | 5.78 | 19.7 | 2.09 | 0.051 | 0.322 | 0.493 | 20 |
| ff | 125 | 363.5 | 1202.0 | 8.60 | 17.1 | 1.73 | 0.063 | 0.336 | 0.520 | 22 |

Every ring row but swing is met at the nine points, and the extremes keep the plan's margins for
the drawn ring: the least f_high is 893.1 MHz (840) and the greatest f_low 363.5 MHz (380). The
swing stays 17.1 to 22.8 % short of its target.

The loop model at the nine points (model bench: bandwidth and phase margin over N = 8 to 16 after
the trim, lock time from cold start, integrated jitter at 800 MHz, 12 kHz to 20 MHz):

| corner | °C | bandwidth MHz | phase margin ° | lock time µs | jitter ps | largest jitter lines ps |
|---|---|---|---|---|---|---|
| tt | −40 | 1.89 to 1.98 | 60.3 | 18.71 | **13.68** | VRING 12.27, VBP 4.24 |
| tt | 27 | 1.92 to 1.97 | 60.0 | 19.39 | 10.76 | |
| tt | 125 | 1.94 to 2.09 | 59.2 | 18.89 | 10.86 | |
| ss | −40 | 1.91 to 2.04 | 60.2 | none (VBN not within 1 % in 3 µs from EN) | **15.33** | VRING 13.83, VBP 4.37 |
| ss | 27 | 1.90 to 2.06 | 59.4 | 19.93 | **12.24** | VRING 10.54, VBP 4.48 |
| ss | 125 | 1.95 to 2.07 | 58.5 | 19.81 | 10.50 | |
| ff | −40 | 1.91 to 1.94 | 59.2 | 19.33 | **13.17** | VRING 11.92, ring 4.58 |
| ff | 27 | 1.94 to 2.02 | 58.7 | 19.89 | 9.30 | |
| ff | 125 | 1.84 to 2.07 | 58.8 | **20.01** | **12.78** | VBN 9.15, ring 8.14 |

The transistor loop at tt, whole from the presets, locks at
1.862 µs with a worst edge error of 47.12 ps over the last 40 cycles (lock_typical, ≤ 100) at
6.830 mW (≤ 14), and its phase step departs 12.3 % from the model's (≤ 20). At ss and ff the
specification's two-run form gives lock 78.46 and 20.45 ps; the run from lock counts right and
corrects with the right sign, but gives no step figure yet. The reference spur is −70.53 dBc
at worst (ss 125 °C, ≤ −30). The duty cycle under mismatch reads 47.79 to 50.84 % over 90 samples
(47 to 53). The swing loop's steps meet their rows at eight points and ring 4.16 % at ss −40 °C
(pending). The drawn ring and replica bias match their schematics.
Extracted, the ring's top band at the well's bottom reaches 820.1 to 1216.8 MHz over the nine points
(≥ 800; `signoff run` of the ring configuration at c0ed1ec), but its stage nodes carry 127 to
137 fF of wiring against the 100 fF budget (pending). The replica bias holds its swing reference to
0.193 to 0.479 % extracted (≤ 3; `signoff run` of the replica configuration at 8eba9d4)
and signs off. Earlier revisions are in `doc/revisions.md`.

## Set-up and use

On a fresh machine of this kind (Debian with the EDA tools and `$PDK_ROOT/sky130A`), two commands do
all the set-up and the work:

- `make`: netlists every leaf schematic (xschem, into `build/netlist/`), builds the logic for
  d_cosim (`make cosim`, Verilator through ngspice's vlnggen), runs the typical-corner lock and
  phase step (`signoff sim signoff/ringpll.toml loop --corner tt`, 31 CPU-minutes in the `.ci/run`
  of 97928c3, with a time-out of 60) and makes its plot (`doc/lock_tt.png`; `doc/tuning_tt.png` comes from the ring bench's tt
  run, `make ring-run`).
- `make test`: netlists, the drawn blocks' GDS (`make layout`) and their extractions with each
  device's fingers merged (`make extracted`), the pytest cases, then three sign-offs (`signoff/ring.toml` and `signoff/replica_bias.toml`, each
  drawn block alone and extracted, and `signoff/ringpll.toml`, the whole IP), each followed by its
  CPU-minutes, by bench.

`.ci/run` installs what these use (`requirements.txt` through pip; make, Icarus and Verilator
through apt where missing), checks the tools, prints the pending list and calls `make test`.

The project needs the `signoff` tool: it judges every row of the specification from the project's
benches and prints the verdict as its last line. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is on the pending list, `signoff/pending`; it is not a sign-off.

Runs made once outside CI, with their figures in `doc/revisions.md`: `make dr9` (power-up from
VDD = 0), `make dr10` (the loop at ss locked at VRING − 0.1 V), `make crossings` (the crossing
corners of `signoff/crossings.toml`) and `make logic` (the logic bench alone).

## Layout of the project

| folder | what |
|---|---|
| `xschem/` | the leaf cells, one schematic and symbol each, with `delay_cell` beside `ring`; estimated wire loads are marked capacitors, left out of the LVS netlist (`lvs_ignore=open`) |
| `layout/` | one Magic Tcl script a drawn block: `ring.tcl`, `replica_bias.tcl` (the kit's device generators placed in rows and wired in the script); `make layout` writes `build/layout/*.gds`; `reduce_parallel.py` merges an extraction's parallel fingers (`make extracted`) |
| `spice/` | hand-written levels above the leaves: `vco` (ring, replica bias, buffer), `pll_analog` (the whole analog core, supply pins split by block) |
| `benches/` | plain ngspice decks `ring`, `cp`, `ldo`, `div`, `lock_window`, `ring_top` (the drawn ring's top band), `node_caps.py` (its stage nodes' extracted wiring) and `replica` (the drawn replica bias's static hold); command benches `loop.py` (the transistor loop with the logic through d_cosim, lock and phase step), `spur.py`, `buffer.py` (duty under mismatch) |
| `rtl/` | the control logic in SystemVerilog (`pll_ctrl`, `pll_count`) and its d_cosim wrapper |
| `tb/` | the logic's self-checking bench around the real-number model (`python3 tb/run.py`) |
| `model/` | the real-number model (`pll_analog_model.sv`), loop equations (`loop.py`), noise budget (`noise_budget.py`, `noise_meas.py`), filter design, the model bench (`bench.py`) and `check_pm.py` |
| `signoff/` | the locked `*.limits.toml`, `ringpll.toml` (cells, benches, the project's rows and faults), `ring.toml` and `replica_bias.toml` (the drawn blocks alone), `crossings.toml`, `pending` |
| `tests/` | pytest cases; `cases/` inputs the project writes, `fixtures/` figures typed in from the thesis (its 65 MHz phase-noise table), `faults/` the fault patches |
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
