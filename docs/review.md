# Review table: the design review's findings and what covers them

One row per finding of the design review of the architecture (DR1 to DR13): the test or run that
covers it, its result, or the issue it waits for. Unless a row says otherwise, its figures are from
the sign-off run inside `.ci/run` on a clean clone of commit 08022e5 (2026-12-21), on the schematic
netlists (report `build/signoff/ringpll/report.json`, table `build/signoff/ringpll/spec/table.md`). The second
review of the plan (three cases on the logic) is recorded on its own page, "Design review: cases
from the second review of the plan", and on the pending list.

| finding | test or run | result | status |
|---|---|---|---|
| DR1 load devices and the swing window | ring bench at 3 corners x 3 temperatures: `vsw_v`, `vtp_v`, `load_ov_top_v`, `pair_vds_margin_min_v`, f of the lowest and highest band at the span's ends; rows `ring_pair_saturation`, `ring_load_overdrive`, `range_low`, `range_high` | VSW 0.72 to 0.85 V tracks Vtno; load overdrive 0.23 to 0.64 V (target ≥ 0.15 met, but far above the plan's 0.15 to 0.2, which shortens the swing); pair vds − vdsat ≥ 0.155 V; f_high 714 MHz at ss −40 °C, f_low 471 to 647 MHz at tt 125 °C, ff 27 °C and ff 125 °C | partly met: see the nine-point table in the README |
| DR2 band plan and dividers at over-speed | nine-point table (ring bench); div bench: `f_div2_max_mhz`, `f_count_max_mhz` at every corner | five bits, n0 = 6 miss the range at four of nine points; ÷2 divides to 5.1 GHz (ss) and 8.3 GHz (ff), the counter to 0.79 GHz (ss) and 1.44 GHz (ff), above half the top band's 1.23 GHz (ss 125 °C) and 1.97 GHz (ff 125 °C) | band plan open; the model run of the band search with a divider that drops counts waits for the model issue |
| DR3 Kvco several times the plan's | ring bench: `kappa_bK_per_v` from a ±10 mV well step around each band's middle, every band, every point; loop bench `kappa_per_v` | |Kvco|/f 0.48 to 0.89 per volt over the bands at tt 27 °C (0.57 at the 800 MHz band), not 1.5 to 4 | filter and pump resized from the measured κ; the noise budget's resistor term waits for the noise budget |
| DR4 the well's own capacitance | ring bench: `well_cap_pf_lo/_mid/_hi` (schematic; extracted waits for the drawn ring) | 0.88 to 0.99 pF at the span's middle over the nine points; drawn C2 = 10.2 pF ≥ 10x | met on the schematic; the model's phase margin with it waits for the model |
| DR5 phase-margin budget | cp bench: `icp_r_v` at tt, ss, ff (Icp·R across the resistor corners); replica loop crossover | Icp·R = 0.249 V at tt, ss and ff (cp bench); replica loop crossover 155 MHz at tt (a side deck of the ring's first cut, not a bench) | Icp·R tracking met; the model's loop gain at every corner, temperature and ratio waits for the model |
| DR6 gain-trim resolution | presets from a res_high_po ladder on VRING (cp bench `pre_*_ratio`); the trim sweep over κ and N | taps 0.9135, 0.9568 and 1.000 of VRING at every corner; the trim is not built | ladder built; the trim and its model sweep wait for the logic and the model |
| DR7 counts of FB, not of the VCO | logic bench (10,000 locked windows, ±1 ns), Icp·Kvco/N at N = 8 and 16 | not built | waits for the logic issue (pending `logic_lock_detect`, `logic_gain_trim`) |
| DR8 a stopped reference | logic bench and model with REF stopped for 1 µs | not built | waits for the logic issue (pending `logic_lock_detect`) |
| DR9 reset state | reset state is the middle preset with the pump off (cp: PRE = 00, CP_EN = 0; loop bench starts there) | the loop bench starts in the reset state and releases at 0.1 µs; locked at tt | the run from VDD = 0 is pending (`dr9_power_up`) |
| DR10 pump at the top of the span; well leakage | cp bench: Iup and Idn from 1.15 to 1.60 V at tt, ss 125 °C and ff (row `cp_mismatch`), and at ss −40 °C in a `signoff sim --at temp=-40` run while designing (0.57 %); ring bench `iwell_top_ua`, `iwell_bot_ua` at three temperatures | mismatch ≤ 1.16 % from 1.20 to 1.50 V at every corner; at 1.55 V, ss 125 °C the pump works with 5.5 % mismatch; I(WELL) at the span's ends ≤ 0.025 µA at every point | the loop run at ss with the lock point at VRING − 0.1 V waits for lock at ss |
| DR11 regulator dropout | ldo bench at every corner with 6 mA load (rows `ldo_regulation`, `ldo_dropout`); the ring's largest current from the ring bench (`ring_current`) | VRING within 0.65 % to 6 mA at every corner; dropout 0.090 V at ss; the ring's largest current 2.39 mA (ff 125 °C) | met |
| DR12 ring current | loop bench: `power_mw` split by block (`p_vdd_*_mw`, `i_vring_*_ma`) at tt, 800 MHz; ring bench `i_ring_max_ma` | 2.97 mW in all at tt; ring 0.83 mA from VRING; split by block in the README | met at tt |
| DR13 replica bias and swing reference in the jitter budget | swing-reference filter corner (replica_bias); .noise of VBN and VBP and df/dVSW into the noise budget | swing-reference filter −3 dB at 8.5 kHz (a side deck of the ring's first cut, not a bench); no noise figure yet | the noise budget waits (pending `noise_budget`) |
