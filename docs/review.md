# Review table: the design review's findings and what covers them

One row per finding of the design review of the architecture (DR1 to DR13): the test or run that
covers it, its result, or the issue it waits for. "Run" names the run that gave the figure; the
sign-off run is `signoff run signoff/ringpll.toml` inside `.ci/run` (its report is
`build/signoff/ringpll/report.json`, its table `build/signoff/ringpll/spec/table.md`). The second
review of the plan (three cases on the logic) is recorded on its own page, "Design review: cases
from the second review of the plan", and on the pending list.

| finding | test or run | result | status |
|---|---|---|---|
| DR1 load devices and the swing window | ring bench at 3 corners x 3 temperatures: `vsw_v`, `vtp_v`, `load_ov_top_v`, `pair_vds_margin_min_v`, f of the lowest and highest band at the span's ends; rows `ring_pair_saturation`, `ring_load_overdrive`, `range_low`, `range_high` | RESULT_DR1 | partly met: see the nine-point table in the README |
| DR2 band plan and dividers at over-speed | nine-point table (ring bench); div bench: `f_div2_max_mhz`, `f_count_max_mhz` at every corner | RESULT_DR2 | band plan open; the model run of the band search with a divider that drops counts waits for the model issue |
| DR3 Kvco several times the plan's | ring bench: `kappa_bK_per_v` from a ±10 mV well step around each band's middle, every band, every point; loop bench `kappa_per_v` | RESULT_DR3 | filter and pump resized from the measured κ; the noise budget's resistor term waits for the noise budget |
| DR4 the well's own capacitance | ring bench: `well_cap_pf_lo/_mid/_hi` (schematic; extracted waits for the drawn ring) | RESULT_DR4 | met on the schematic; the model's phase margin with it waits for the model |
| DR5 phase-margin budget | cp bench: `icp_r_v` at tt, ss, ff (Icp·R across the resistor corners); replica loop crossover | RESULT_DR5 | Icp·R tracking met; the model's loop gain at every corner, temperature and ratio waits for the model |
| DR6 gain-trim resolution | presets from a res_high_po ladder on VRING (cp bench `pre_*_ratio`); the trim sweep over κ and N | RESULT_DR6 | ladder built; the trim and its model sweep wait for the logic and the model |
| DR7 counts of FB, not of the VCO | logic bench (10,000 locked windows, ±1 ns), Icp·Kvco/N at N = 8 and 16 | not built | waits for the logic issue (pending `logic_lock_detect`, `logic_gain_trim`) |
| DR8 a stopped reference | logic bench and model with REF stopped for 1 µs | not built | waits for the logic issue (pending `logic_lock_detect`) |
| DR9 reset state | reset state is the middle preset with the pump off (cp: PRE = 00, CP_EN = 0; loop bench starts there) | RESULT_DR9 | the run from VDD = 0 is pending (`dr9_power_up`) |
| DR10 pump at the top of the span; well leakage | cp bench: Iup and Idn from 1.15 to 1.60 V at tt, ss 125 °C, ff, ss −40 °C (row `cp_mismatch`); ring bench `iwell_top_ua`, `iwell_bot_ua` at three temperatures | RESULT_DR10 | the loop run at ss with the lock point at VRING − 0.1 V waits for lock at ss |
| DR11 regulator dropout | ldo bench at every corner with 6 mA load (rows `ldo_regulation`, `ldo_dropout`); the ring's largest current from the ring bench (`ring_current`) | RESULT_DR11 | met |
| DR12 ring current | loop bench: `power_mw` split by block (`p_vdd_*_mw`, `i_vring_*_ma`) at tt, 800 MHz; ring bench `i_ring_max_ma` | RESULT_DR12 | met at tt |
| DR13 replica bias and swing reference in the jitter budget | swing-reference filter corner (replica_bias); .noise of VBN and VBP and df/dVSW into the noise budget | RESULT_DR13 | the noise budget waits (pending `noise_budget`) |
