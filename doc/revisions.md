# Earlier revisions: results

The results of the sign-off run of the previous revision (commit 9540f9a) and the runs made beside it,
moved here from the README when the ring and the replica bias changed (DR32 to DR44). Each table names
its run; none of them holds for the present circuits unless the README says so.

## What the present revision changed

The ring's off segments take their VBP-gated loads' gates to VRING (DR32). The delay cell carries
the drawn ring's wiring budget, 100 fF a stage node, on a lighter unit (loads L = 0.35 µm
W = 0.7 µm, drain switches W = 0.7 µm, pair W = 0.84 µm, n0 = 15 units, six bits; DR34). The
replica bias drives VBP through a source follower after its filter (DR40), and its swing loop and
replica loop carry zeros (DR35, DR42). The ring's tail diode in the replica bias is 8 units at
twice the current, which moves VBN's pole above the detectors' and damps the swing loop. The
transistor loop runs whole at tt and in the specification's two-run form at ss and ff. In the
`.ci/run` of 00f18fc the duty samples still ran the bands of the revision before (tt 36, ss 63,
ff 24), at 786, 834 and 815 MHz on average, and read 47.73 to 50.78 %.

Later in the same revision the loads went from L = 0.35 to 0.38 µm (failure notes, R8). With the
loads at 0.35 the `.ci/run` of 313d3ba read the greatest f_low 391.7 MHz (ff 125 °C), the least
f_high 898.7 MHz (ss 125 °C), the least overlap 5.28 % (ff 27 °C) and the swing error 19.7 to
28.3 %. Its loop model had no band for N = 8 at ff 125 °C, and its jitter read 10.42 to 13.82 ps
(13.61 ps at ff 125 °C). The whole tt loop locked with 65.37 ps of edge error at 6.491 mW, and its
phase step departed 12.4 % from the model's. The duty samples read 47.74 to 50.83 % on bands 37,
57 and 22.

## The previous revision's sign-off run

Every figure in the sections below is from one run unless it says otherwise: `.ci/run` on a clean clone of
commit 9540f9a (2026-12-22, 8 cores, empty HOME), that is `signoff run` of `signoff/ring.toml` and
`signoff/replica_bias.toml` (the drawn blocks alone, extracted) and of `signoff/ringpll.toml` (the
whole IP on the schematic netlists, the ring with its estimated wire loads: none of its figures is
extracted). Its reports are `build/signoff/NAME/report.json`, its tables
`build/signoff/NAME/spec/table.md` and each run's log under `build/signoff/NAME/spec/BENCH/POINT/`.
pytest 47 passed. ring: SIGNOFF OPEN (range_high on the pending list); replica_bias: SIGNOFF PASS.
ringpll: SIGNOFF FAIL, only because the row lock had no figure at ff (below); every other row that it missed is on `signoff/pending`; the faults check passed (6 of 6 caught, the noise budget's three among them). The runs took 347.3 CPU-minutes for ringpll (budget 200, on the pending list) and 37.8 for the two drawn blocks, 385.1 in all, and about 110 minutes on 8 cores. The ring, pump, lock-window, regulator and divider benches gave the same
figures as the sign-off run of c9f2bea (the ring leaf replaced spice/ring.spice with the same
circuit; three pump figures moved in their last digit), as did spur and duty; so the tables below
that name no other run hold for both. Two things of that run were mended after it: the ff loop's
figures (printed, the lock row met) were dropped by signoff, since the bench's note on its KLU
fallback repeated ngspice's message (the note no longer does); and the model bench's noise runs
stopped at ss −40, ss 27 and ff 27 °C (fixed in 20223f6; the jitter figures below come from a run of
that commit). `make` on its own clean clone with an empty HOME exited 0 and drew its plot.

## Rows of the specification

| row | limit | figure | where | status |
|---|---|---|---|---|
| range_low | ≤ 400 MHz | 219 to 499 MHz | nine points | **missed** at ff 27 °C (446) and ff 125 °C (499) |
| range_high | ≥ 800 MHz | 797 to 1265 MHz | nine points | **missed** at ss 125 °C (797) |
| band_overlap | ≥ 5 % | 3.9 to 24.6 % | nine points | **missed** at ff 125 °C (3.9) |
| swing | ≤ 10 % | 20.8 to 41.0 % | nine points | **missed** everywhere (five recorded attempts; doc/failures.md) |
| jitter | ≤ 12 ps (stretch 9) | 6.89 to 31.37 ps (noise budget, estimate) | eight points; ss 125 °C no band reaches 800 MHz | **missed** at tt, ss, ff −40 °C and ff 125 °C; met at the other four; stretch met at ss 27 °C only |
| bandwidth_min, bandwidth_max | 1 to 4 MHz | 1.20 to 2.14 MHz where printed | tt −40/27, ss −40/27 °C | **no figure** at tt 125, ss 125 °C and ff (the ring's range) |
| phase_margin | ≥ 55° | 58.0 to 62.3° where printed | as above | **no figure** at tt 125, ss 125 °C and ff |
| lock_time | ≤ 20 µs | 18.85 to 18.99 µs where printed | tt −40/27, ss 27 °C | **no figure** at tt 125 °C, ss −40/125 °C and ff |
| spur | ≤ −30 dBc (stretch −35) | −73.9 to −94.0 dBc | nine points | **met**, stretch met |
| duty_cycle | 47 to 53 % | 47.72 to 51.05 % | 30 samples at tt, ss, ff | **met** |
| lock_typical | ≤ 100 ps | 26.2 ps | tt | **met** |
| lock | ≤ 100 ps | 26.2 ps tt; 60.8 ps ss; 21.6 ps ff | every corner | **met** (the ff figure printed, dropped by signoff in that run: see above) |
| power | ≤ 14 mW | 7.97 mW | tt, 800 MHz | **met** |
| model_agreement | ≤ 20 % | 10.1 % tt; 16.0 % ss; 10.1 % ff | every corner | **met** (ff as for lock; the figure moves by about 10 points with the release's start state: doc/failures.md, loop bench run time) |
| logic_bench | 0 | 0 failures (20 tests, lint, d_cosim deck) | RTL | **met** |
| flow_* | | not built | | pending (the logic's flow) |

## The ring's nine-point table (ring bench, transistors, ideal 1.40 V rail)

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

## The pump over the whole span (pump bench, WELL 1.20 to 1.55 V, VRING 1.40 V ± 2 %)

| corner | °C | mismatch % | each side vs mid-span % | Icp at code 1 / 32 / 63 µA | Icp·R at 36 / 63 V | static charge fC (ps) | reset pulse ps | low preset settles µs |
|---|---|---|---|---|---|---|---|---|
| tt | −40 | 0.55 | 0.15 | 4.14 / 131.2 / 258.1 | 0.374 / 0.655 | -0.35 (-2) | 457 | 0.96 |
| tt | 27 | 0.69 | 0.15 | 4.04 / 127.7 / 251.3 | 0.374 / 0.654 | -0.16 (-1) | 478 | 0.94 |
| tt | 125 | 1.02 | 0.12 | 3.93 / 121.1 / 238.2 | 0.375 / 0.655 | +1.36 (+10) | 508 | 0.96 |
| ss | −40 | 1.29 | 0.85 | 3.67 / 116.0 / 228.3 | 0.374 / 0.653 | -1.13 (-9) | 615 | 1.24 |
| ss | 27 | 0.88 | 0.32 | 3.58 / 113.1 / 222.4 | 0.374 / 0.654 | -2.32 (-18) | 637 | 1.20 |
| ss | 125 | 0.95 | 0.55 | 3.43 / 107.2 / 210.9 | 0.374 / 0.655 | -2.56 (-21) | 667 | 1.22 |
| ff | −40 | 0.49 | 0.09 | 4.82 / 152.6 / 300.2 | 0.375 / 0.655 | +0.50 (+3) | 358 | 0.72 |
| ff | 27 | 0.68 | 0.09 | 4.71 / 148.5 / 292.1 | 0.374 / 0.655 | +2.02 (+12) | 376 | 0.71 |
| ff | 125 | 1.46 | 0.08 | 4.88 / 140.9 / 276.8 | 0.375 / 0.655 | +5.43 (+34) | 402 | 0.73 |

Rows cp_mismatch (both sides against each other, and UP alone against DN alone, at codes 36 and 63,
VRING 1.40 V ± 2 %) and cp_side_dev (each side alone against its own mid-span value) met at every
point, with the source switches twice as wide as in the run of 22e9305 (the crossing runs, below).
The pump draws 0.34 to 0.48 mA from VDD at code 36 (0.38 to 0.52 mA with the detector clocked),
over the plan's 0.25 mA (pending `cp_supply_current`).

## The lock-window detector (lock_window bench: the real detector and input buffers)

| corner | °C | errors | threshold, REF leads / FB leads, ns |
|---|---|---|---|
| tt | −40 | 0 | 0.475 / 0.475 |
| tt | 27 | 0 | 0.425 / 0.475 |
| tt | 125 | 0 | 0.425 / 0.425 |
| ss | −40 | 0 | 0.575 / 0.575 |
| ss | 27 | 0 | 0.525 / 0.575 |
| ss | 125 | 0 | 0.475 / 0.525 |
| ff | −40 | 0 | 0.375 / 0.425 |
| ff | 27 | 0 | 0.375 / 0.375 |
| ff | 125 | 0 | 0.375 / 0.425 |

INWIN is high at 0 and ±0.3 ns of offset and low at ±0.7 ns at every point (row
`lock_window_errors` met); the threshold, located in 50 ps steps, spreads −25 to +15 % about
0.5 ns against the plan's ±20 % (pending `lock_window_spread`).

## The loop (loop bench: transistors, the logic through d_cosim, lock, then a 0.3 ns phase step)

The bench runs 60 cycles after LOCK (the last 40 judged) and 50 after the step; LOCK must rise
within 185 cycles (3.7 µs). The step record is read against the error the loop would have had
without the step: the acquisition's slow tail fitted over the 40 judged cycles (a + c z^k, z the
model's slow mode) and carried past the step. The model is the pump's charge at each reference edge
with the detector and pump's gain measured near lock (`detector gain`, in times the pump's static
current).

| corner | band (f at the middle preset) | κ /V | icp (µA) | detector gain | release error ns | LOCK rose µs | phase error, last 40 cycles ps (mean) | WELL − VRING at lock V | power mW | tail at the step ps | step: overshoot % / t_peak ns / 10 % settling ns, transistors | model | step_error % |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 36 (803 MHz) | 0.346 | 43 (172) | 1.190 | +0.86 | 1.94 | 26.2 (+10.3) | -0.100 | 7.97 | 5.7 | 16.7 / 399 / 610 | 15.0 / 377 / 641 | 10.1 |
| ss | 63 (778 MHz) | 0.452 | 34 (114) | 1.150 | +2.58 | 3.02 | 60.8 (+24.5) | -0.200 | 7.78 | 26.2 | 16.1 / 422 / 724 | 14.3 / 376 / 608 | 16.0 |
| ff | 23 (794 MHz) | 0.349 | 43 (205) | 1.354 | +3.01 | 1.78 | 21.6 (+18.4) | -0.108 | 8.41 | 0.4 | 18.0 / 364 / 582 | 16.2 / 330 / 574 | 10.1 |

The lock row is met at every corner (at ff on the printed figures: see above). At ss the band nearest
800 MHz is the top one, so the loop locks at the bottom of the well span, 0.14 V below the release
preset, and LOCK rises on the loop's slow tail. With the tail fitted out of the step record, the
model agrees within 10.1 % (tt), 16.0 % (ss) and 10.1 % (ff). At tt the figure read 20.3 % in the
sign-off run of c9f2bea and 19.6 % in a design run of 207b9ad on the same band and LOCK time: the
release is an edge race (0.86 ns of release error here against 3.23 ns then), and the step record
moves by about 10 points with it. The loop bench now runs KLU with trtol 7 (the band trials and the
loop), falling back to the Sparse deck of the earlier sign-off where KLU stops short, as at ff.
Lock plot: `doc/lock_tt.png` (`make` on a clean clone of 9540f9a, its tt loop run, the same figures as the sign-off run's tt).

## The model (model bench: the blocks measured at each point, the RTL's band search and gain trim in the real-number model, the loop equations)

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

## Spur and duty

Spur (spur bench; detector, pump and filter in transistors with the ring's measured gain, each
harmonic of the well's ripple as narrow-band FM): worst −73.9 dBc (tt 125 °C), −94.0 dBc at
best (ff −40 °C); static phase offset −13.3 to +11.7 ps; ripple 2.1 to 3.1 mV peak to peak. Duty (buffer bench, 30 fixed-seed mismatch
samples at each corner, untrimmed, at the band nearest 800 MHz without mismatch): 47.86 to 50.39 %
(tt), 47.72 to 50.52 % (ss), 48.71 to 51.05 % (ff); the samples' mismatch moves the frequency to 694
to 869 MHz and the buffer's two input stages' bias by −28 to +41 mV.

## The noise budget (model bench: the noise runs at N = 16, `model/noise_budget.py`)

Integrated jitter from 12 kHz to 20 MHz at 800 MHz, an estimate from simulated sensitivities and the
kit's device noise (the ring's impulse sensitivity from 24 charge kicks in one transient at 200 steps
a cycle, its device noise from `.noise` at eight bias points of the cycle, the pump in lock, VBN and
VBP from the replica bias, VRING from the regulator, each through the ring's measured sensitivity and
the loop's closed-loop shaping), ps rms. These figures are from `signoff sim signoff/ringpll.toml
model` at commit 20223f6 (folder `build/lead/model_all`, schematic netlists): the sign-off run named
above stopped the noise runs at ss −40 °C, ss 27 °C (the node's capacitance read at 1 GHz, near the
ring's own frequency, came out negative) and ff 27 °C (an operating point), fixed in 20223f6; at its
other five points with a figure it gave the same totals within 0.03 ps.

| point | total | ring | pump | filter R | VBN | VBP | VRING | clock SNR at 800 MHz |
|---|---|---|---|---|---|---|---|---|
| tt −40 °C | **21.87** | 3.35 | 1.76 | 0.38 | 15.51 | 2.73 | 14.69 | 19.2 dB |
| tt 27 °C | 9.89 | 3.54 | 2.02 | 0.53 | 2.01 | 1.33 | 8.67 | 26.1 dB |
| tt 125 °C | 9.83 | 4.79 | 2.40 | 0.76 | 7.03 | 2.65 | 3.30 | 26.1 dB |
| ss −40 °C | **31.37** | 3.18 | 1.57 | 0.37 | 26.27 | 5.93 | 15.69 | 16.0 dB |
| ss 27 °C | 6.89 | 3.27 | 2.34 | 0.56 | 0.51 | 2.26 | 5.06 | 29.2 dB |
| ss 125 °C | no figure | | | | | | | no band reaches 800 MHz |
| ff −40 °C | **12.93** | 3.58 | 1.61 | 0.42 | 1.28 | 1.23 | 12.18 | 23.7 dB |
| ff 27 °C | 11.54 | 4.79 | 1.78 | 0.53 | 4.52 | 0.87 | 9.25 | 24.7 dB |
| ff 125 °C | **12.57** | 7.39 | 1.94 | 0.62 | 9.21 | 1.85 | 3.29 | 24.0 dB |

The row jitter (≤ 12 ps) is met at four of the nine points and the stretch goal (9 ps) at one (ss
27 °C). The regulator's noise on VRING is the largest line at 27 °C and below, against the plan's 3 ps
(the pending row vring_noise); VBN's line grows at −40 °C, where the ring's settled sensitivity to VBN
reads with the opposite sign to its early one (+1023 against −1538 MHz/V at tt −40 °C), so the swing
loop's settling there is the first thing to look at. Not in the budget yet: the swing loop's
detectors, VREF's own noise, the buffer and dividers (pending row noise_budget_sources). The budget
takes both sidebands (σφ² = 2∫L df); the thesis's 65 MHz and 100 MHz cases count one sideband, which
the pytest cases reproduce explicitly. The phase noise by source at tt 27 °C is in
`doc/phase_noise_800.png` (`make noise-plot`).

## The drawn ring and replica bias (their own sign-offs, extracted)

From the same `.ci/run`: `signoff run signoff/ring.toml` (SIGNOFF OPEN: range_high missed, on the
pending list) and `signoff run signoff/replica_bias.toml` (SIGNOFF PASS). Both layouts are written by
their Magic Tcl scripts (`make layout`), pass the kit's KLayout DRC deck and Magic's full rules with
zero errors, and match their schematics in LVS (Magic's extraction and Netgen); the figures below are
simulated on the extracted netlists (capacitance only).

| block | size | area | wiring | row | figure |
|---|---|---|---|---|---|
| ring (`layout/ring.tcl`, `doc/layout_ring.png`) | 634.5 × 47.8 µm | 30,354 µm² | 4,504 fF | range_high ≥ 800 MHz | **missed**: 574 to 874 MHz |
| replica_bias (`layout/replica_bias.tcl`, `doc/layout_replica_bias.png`) | 315.6 × 185.3 µm | 58,483 µm² | 2,743 fF | swing_hold ≤ 3 % | **met**: 0.23 to 0.45 % |

The extracted ring's top band with the well at its bottom (ring_top bench; ring and replica bias
extracted, 21 fF a side of buffer load), MHz:

| corner | −40 °C | 27 °C | 125 °C |
|---|---|---|---|
| tt | 703.9 | 688.2 | 655.4 |
| ss | 580.7 | 583.6 | 573.6 |
| ff | 826.6 | 873.8 | 793.3 |

The drawn ring runs at 0.69 of its bare schematic at tt 27 °C (720 MHz against 1042 MHz in a design run
of the ring alone, `doc/failures.md`, "Ring layout"): each stage node carries about 215 fF of wiring,
since a cell is 200 µm long (the pair's fingers set the column width) and every stage node runs a
cell's length twice; the replica bias's detector wiring adds about 60 fF a side on OUTP and OUTN.
Until the cells are shortened or the ring resized, the whole IP's sign-off below still simulates the
ring and the replica bias from their schematics, the ring with its 20 fF wire-load estimates: none of
the `ringpll` figures is extracted.

## Runs outside the sign-off

- The loop from VDD = 0 (`make dr9`, tt, run of 2026-12-22 in `build/signoff/dr9`, the logic with
  the product's waits): VRING was up at 1.62 µs and the logic released the pump at 4.82 µs, but the
  ring had not started: it drew no current from VRING before the release, FB ran 8 to 20 MHz after
  it, and the loop drove WELL to VRING − 0.76 V and held it there to the end at 8 µs, with no LOCK.
  A scratch run of the oscillator alone from EN (tt, no initial kick) shows why: VBN comes up 0.5 to
  0.9 µs after EN, the ring then rests at its balanced operating point and first oscillates about
  2.3 µs after EN, and the swing loop, seeing no swing, winds its integrator to its largest ratio
  meanwhile. The benches start the ring with a kick (.ic), so none of them saw this. DR9 is open
  (pending `dr9_power_up`): a start-up kick in the ring or a bias-good check before the release.
- The loop at ss with its lock point at VRING − 0.1 V (`make dr10`, run of 2026-12-22 in
  `build/signoff/dr10`): the bench chose band 63, the same as the ss loop run, since at ss 125 °C no
  band reaches 800 MHz higher in the well span (band 63 runs 791.5 MHz at VRING − 0.1 V); the loop
  locked with WELL at 1.2008 V, VRING − 0.20 V, the bottom of the span, LOCK at 2.94 µs. The lock
  point at VRING − 0.1 V is out of the ring's reach at ss (row range_high); the pump's rows cover
  the span's bottom (cp_side_dev 0.55 % at ss 125 °C). That run was made with the bench of commit
  1f8d39c, whose step figures stopped it (the fault fixed since); its lock figures were printed.

## Crossing runs

Each block's shortest bench once at four corners beside the specification's three (issue 6,
part 9): slow devices cold, fast devices at the low supply and hot, and the passives against the
devices (slow devices with resistors and capacitors low, fast devices with them high), from
`signoff/crossings.toml` by `make crossings`. Runs of 2026-12-22 on the schematics, logs under
`build/signoff/crossings_<corner>/` (`div` under `crossings_<corner>_div/`). Every bench ran to
its end and every band of the ring oscillated. Missed rows in bold: † also missed at the
specification's corners (on `signoff/pending`), ‡ new at a crossing corner and mended since.

| corner | ldo | cp | lock_window | ring | div |
|---|---|---|---|---|---|
| ss_cold: ss, 1.71 V, −40 °C, R and C high | regulation 0.66 %, dropout 0.107 V, Iq 100.4 µA, PM 70.9°, settles 1.39 µs | mismatch 1.31 %, side 0.83 % | errors 0 (threshold 0.625 / 0.525 ns) | f_low 219, f_high 947 MHz, overlap 24.6 %, **swing 29.9 %†**, **I@800 3.24 mA†**, **tail −0.034 V†**, pair 0.218 V, load ov 0.394 V | **errors 1‡** (a start-up edge timed by the bench), ratio change 1, duty 48.36 % |
| ff_lowv_hot: ff, 1.71 V, 125 °C, R and C low | regulation 1.10 %, dropout 0.070 V, Iq 104.7 µA, PM 56.8°, settles 1.01 µs | mismatch 2.64 %, side 3.85 % | errors 0 (0.425 / 0.325 ns) | **f_low 474†**, f_high 1027 MHz, overlap 5.10 %, **swing 32.9 %†**, I@800 2.32 mA, **tail −0.046 V†**, pair 0.241 V, load ov 0.534 V | errors 0, ratio change 1, duty 49.84 % |
| ss_rc_low: ss, 1.71 V, 125 °C, R and C low | regulation 0.57 %, dropout 0.088 V, Iq 103.6 µA, PM 52.0°, settles 1.07 µs | mismatch 4.06 %, **side 5.01 %‡** | errors 0 (0.425 / 0.375 ns) | **f_low 407†**, f_high 993 MHz, overlap 10.0 %, **swing 75.4 %†**, **I@800 3.63 mA†**, **tail −0.163 V†**, pair 0.151 V, load ov 0.621 V | errors 0, ratio change 1, duty 50.03 % |
| ff_rc_high: ff, 1.89 V, −40 °C, R and C high | regulation 0.46 %, dropout 0.081 V, Iq 101.4 µA, PM 73.3°, settles 1.31 µs | mismatch 0.41 %, side 0.09 % | errors 0 (0.525 / 0.475 ns) | f_low 307, f_high 1014 MHz, overlap 20.6 %, **swing 24.9 %†**, I@800 2.64 mA, tail +0.034 V, pair 0.329 V, load ov 0.364 V | errors 0, ratio change 1, duty 50.15 % |

The two new misses were mended (doc/failures.md, "Crossing runs"). The pump's source side lost
5.01 % at the span's top at ss with low resistors (its unit current is VREF over a copy of the
filter's resistor, so it rises to 280 µA at code 63 and the source kept 90 mV); its switches are now
twice as wide: 1.66 % there (run build/signoff/cp3_ss_rc_low), 2.33 % at ff_lowv_hot (cp3_ff_lowv_hot),
and 0.15, 0.09, 0.55 and 0.85 % at tt 27 °C, ff −40 °C, ss 125 °C and ss −40 °C (cp3_tt27, cp3_ff_m40,
cp3_ss125, cp3_ss_m40). The div bench timed a first FB edge that the counter's balanced start-up state
made at ss −40 °C; it now times FB from its second rise to its fourth: 0 errors at ss_cold and ss
(chk_div_sscold, chk_div_ss). The ring's misses are those of the specification's corners, worst with
slow devices and low resistors: VSW is the Vsg of a load unit at VSW/R, so low R raises VSW to 0.91 V
and the swing loop's largest ratio cannot bring band 0 to its larger VSET. Near their limits there:
band overlap 5.10 % and the regulator's phase margin 52.0°. The crossing corners run outside CI.

## The project's own rows (the plan's block budgets and the design review's tests), every corner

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

## Status of the previous revision

This is the third revision: the ring as one leaf, the ring and the replica bias drawn in Magic and
judged extracted in their own configurations, and the noise budget. What is not built yet, and every
figure not met, is on `signoff/pending` (CI prints it). In short:

- **Met:** spur (with 43 dB to spare) and duty at every corner; the logic bench; the pump over the
  whole span at every corner and temperature (DR17); the lock window (DR18, DR25); lock_typical
  (26.2 ps) and power (7.97 mW) at tt, lock at tt, ss and ff (60.8 ps at worst, ss);
  model_agreement at every corner (10.1 to 16.0 %); the drawn replica bias (DRC, LVS, swing_hold
  0.45 % at worst, extracted); the drawn ring's DRC and LVS; jitter at tt 27/125, ss 27 and ff 27 °C
  (6.89 to 11.54 ps, an estimate).
- **Built, not met:** the drawn ring's top band (574 to 874 MHz extracted, against 800: about 215 fF
  of wiring a stage node); jitter at the −40 °C points and ff 125 °C (12.6 to 31.4 ps: the
  regulator's noise on VRING and VBN's line), no figure at ss 125 °C; the ring's range at ff
  27/125 °C and ss 125 °C on its schematic, its overlap at ff 125 °C and its swing everywhere (21 to
  41 % of its target after five recorded attempts); the ring's current at 800 MHz (3.05 to 3.33 mA
  at tt −40/27 °C and at ss, against 3.0) and its tails' saturation; the model's rows where the
  ring's range leaves a ratio without a band; the power-up run (DR9); the sign-off's CPU time
  (347.3 CPU-minutes against 200, DR21).
- **Changed from the plan on measurement:** VSW comes from an lvt load unit run at VSW/R, not from an
  NMOS pair replica (the frequency's spread over the nine points fell from 2.3x to 1.5x); VSET is
  0.6 VSW; the ring's |Kvco|/f at 800 MHz is 0.32 to 0.52 per volt and the well carries 1.9 to 2.2
  pF, so the filter is R = 2.6 kΩ, C1 = 228 pF, C2 = C1/20 = 11.4 pF (worst phase margin 55.9° over
  the R, C and trim corners in `model/filter_design.py`), and the pump gives Icp·R = icp × VREF/120
  (about 3.85 µA a code); the band search and the trim count PS (the output ÷4) on both edges.
- **Not built:** the extracted ring and replica bias back in the loop (the ring must first reach
  800 MHz drawn: a shorter cell or a resized ring, then bands, filter and pump reset from its gain),
  the noise budget's lines for the swing loop's detectors, VREF and the dividers, the logic's flow,
  the datasheet.

The schematics of the first revision were first placed by scratch scripts outside the project and
some have been edited as text since; the `.sch` files are the sources (`make netlists` netlists
them), and no generator of them is kept. The new leaves `inbuf` and `lock_window` are drawn with
wires.
