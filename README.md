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

RESULTS_TABLE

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

STATUS_TEXT
