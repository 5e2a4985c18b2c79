Design review: every finding, its test and its result
=====================================================

One table for every finding of the design review (DR1 to DR55: the review of the plan, the second
revision from the first closed loop's measurements, the reviews of its fixes, the third round on the
drawn ring and the noise budget, and the fourth round on the third revision as built with a reading
of its fixes) and for the three cases of the second review of the plan. Each row names the test or
run that answers the finding, its result and its status. No limit of the specification was eased.

Unless a row says otherwise, its figures come from the ``.ci/run`` of 97928c3 on a clean clone,
which simulates schematic netlists with estimated wire loads in the whole IP's configuration and
judges the ring and the replica bias extracted in their own configurations. Figures from design runs
name their run. "Pending" rows are on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 14 30 36 20

   * - finding
     - test or run
     - result
     - status
   * - DR1 load devices and the swing window
     - ring bench at 3 corners x 3 temperatures: ``vsw_v``, ``load_ov_top_v``,
       ``pair_vds_margin_min_v`` (drain switch included), ``f_low_mhz``, ``f_high_mhz``; rows
       ``ring_pair_saturation``, ``ring_load_overdrive``
     - lvt loads; VSW is now the Vsg of an lvt load unit at VSW/R (not an NMOS pair replica: the
       frequency spread over the nine points fell from 2.3x to 1.5x); the pair's margin is checked
       at the swing peaks instead. VSW 0.54 to 1.00 V over the nine points; load overdrive at the well's top 0.39 to 0.52 V; the pair's vds - vdsat at the swing peaks 0.18 V or more (drain switch included); least f_high 893.1 MHz (ss 125 C), greatest f_low 363.5 MHz (ff 125 C)
     - met (pair, overdrive and range rows)
   * - DR2 band plan and the dividers at over-speed
     - nine-point ring table (six bits, n0 = 15); div bench ``f_div2_max_mhz``,
       ``f_count_max_mhz``; the model's band search on the measured table
     - six bits, n0 = 15: every point covers 800 MHz (least f_high 893.1 MHz, ss 125 C) and 400 MHz (greatest f_low 363.5 MHz, ff 125 C); band step 4.9 to 6.9 %, least overlap 5.78 % (ff 27 C); the dividers as in the first loop (div bench); the model's search on the measured table
     - met (range_low, range_high, band_overlap)
   * - DR3 Kvco several times the plan's
     - ring bench ``kappa_800_per_v`` and ``kappa_b*_per_v`` at every point; loop bench
       ``kappa_per_v``
     - \|Kvco\|/f at the band nearest 800 MHz is 0.33 to 0.47 per volt over the nine points; the
       filter and pump were resized from the ring bench runs of 2026-12-22 (0.32 to 0.52 per volt)
       to R 2.6 kOhm, C1 228 pF, C2 11.4 pF and Icp R 10 mV a code
     - met (filter resized); the noise budget's resistor term (4kTR through the filter's divider,
       the well path and the loop, with the measured Kvco) is 0.37 to 0.76 ps over the nine points
       (signoff sim of the model bench at 20223f6), against the plan's 4 ps
   * - DR4 the well's own capacitance
     - ring bench ``well_cap_pf_*``; model bench ``cwell``; the model adds it
     - 1.07 to 1.45 pF with the six-bit ring. C2 = 11.4 pF is 7.8 to 10.6 times it, not 10 times
       at every point, and the phase margin is kept by a larger C1 instead (model/filter_design.py:
       worst 55.9 degrees over the R, C and trim corners with the well included)
     - open: C2 is not raised to 10 times the well's capacitance at every point; the margin is
       judged by the row phase_margin, met
   * - DR5 phase-margin budget
     - model bench: the loop gain with the well, Tref/2 and the swing loop's measured pole at every
       corner, temperature and ratio; cp bench ``icp_r_v``
     - least phase margin over the ratios 58.5 to 60.3 deg at the nine points, the swing loop's measured pole included; Icp R 0.374 to 0.375 V at code 36 at every point (pump bench)
     - met (Icp R tracking, phase_margin)
   * - DR6 gain-trim resolution
     - logic bench (``cold*`` tests: trim count difference ``dcount_n*``); model bench ``dcount``
     - count difference 31 to 52 over the nine points and the five ratios (40 to 42 at tt 27 C, 31 to 35 at ff 27 C); 47 to 79 in the logic bench's model runs at kappa 0.48 to 0.9
     - open (trim_count_difference pending)
   * - DR7 counts of FB, not of the VCO
     - logic bench ``dr7``: FB locked 10,000 windows with its phase swept +-1 ns; Icp Kvco / N at
       N = 8 and 16
     - no LOL in 10,000 windows; Icp Kvco / N within -2.0 to +2.6 % of its target (logic bench)
     - met
   * - DR8 a stopped reference
     - logic bench ``dr8``: REF stopped 1 us, divider held while CP_EN is low; row ``ref_return_relock``
     - LOL after 8 FB cycles; relock 10.62 us after REF returned (logic bench at 4f51b30)
     - met (logic bench only)
   * - DR9 reset state
     - reset state middle preset, pump off (logic ``reset`` test); the transistor loop from VDD = 0
       with the product's waits (``make dr9``)
     - reset state met in the logic; from VDD = 0 (2026-12-22, tt) the ring had not started when the logic released the pump at 4.82 us (it first oscillates about 2.3 us after the bias's EN without a kick, and the swing loop winds to its largest ratio meanwhile), and the loop held WELL at VRING - 0.76 V with no LOCK by 8 us (doc/failures.md, "Loop bench and release")
     - open (dr9_power_up pending): a start-up kick or a bias-good check
   * - DR10 the pump at the top of the span; well leakage
     - cp bench over 1.20 to 1.55 V at nine points (rows ``cp_mismatch``, ``cp_side_dev``); the loop
       at ss with the lock point at VRING - 0.1 V (``make dr10``)
     - cp_mismatch 0.49 to 1.46 % and cp_side_dev 0.08 to 0.85 % over 1.20 to 1.55 V at the nine points (sign-off run of c9f2bea); ``make dr10`` (2026-12-22): at ss 125 C no band reaches 800 MHz above VRING - 0.19 V, so the bench chose band 63 as the ss loop does, and the loop locked at WELL = VRING - 0.20 V, the span's bottom (LOCK 2.94 us); the lock point at VRING - 0.1 V is out of the ring's reach at ss (range_high)
     - met (pump, range_high); ``make dr10`` not made again on the present ring
   * - DR11 regulator dropout
     - ldo bench at every corner with 6 mA (rows ``ldo_regulation``, ``ldo_dropout``)
     - VRING within 0.65 % from 0.2 to 6 mA at every corner, 0.31 V of headroom at ss with 6 mA, phase margin 61.7 to 62.3 deg (ldo bench)
     - met
   * - DR12 ring current
     - loop bench power split by block; ring bench ``i_ring_800_ma`` (row ``ring_current``)
     - 6.83 mW at tt and 800 MHz (loop bench, over the 40 cycles before the step); ring current at the band nearest 800 MHz 1.73 to 2.76 mA
     - met (power, ring_current)
   * - DR13 replica bias and swing reference in the jitter budget
     - model bench noise runs (``model/noise_meas.py``): ``.noise`` of VBN and VBP with the swing
       loop's integrator at its running value, df/dVBN and df/dVBP from steps on the running ring
       (early and settled, joined by the swing loop's time constant), into ``model/noise_budget.py``
       as lines of their own
     - nine points: VBN 0.36 to 9.15 ps (the largest at ff 125 C, where df/dVBN reads -2.28 GHz/V
       early), VBP 1.86 to 4.48 ps; at tt 27 C df/dVBP -1.61 GHz/V settled and df/dVBN +353 MHz/V
       early and +28 settled give 3.76 and 1.20 ps. The swing loop's detectors are not in the
       budget yet
     - built; the jitter row is missed at -40 C, ss 27 C and ff 125 C (pending ``jitter``,
       ``noise_budget_sources``)
   * - DR14 the ring never reaches its set swing
     - the swing loop (replica bias); ring bench: swing of every band at five well points, VSET,
       margins at the swing peaks; three recorded attempts (doc/failures.md)
     - the swing loop holds the swing within 17.1 to 22.8 % of VSET (ring bench, nine points) after five recorded attempts; the analysis is in doc/failures.md
     - pending (row swing), out of reach in this revision
   * - DR15 a fixed pair couples the low bands
     - the pair split into the band's segments, each switched at drain and tail; ring bench band 0
       and top band at the nine points
     - band 0 oscillates at every point (f_low 170.6 to 363.5 MHz); its swing is inside the same 17.1 to 22.8 % as the top band's
     - met (the low bands oscillate); swing: see DR14
   * - DR16 the lock run ends on the loop's slow tail
     - filter resized (fz 268 kHz at tt, fc/fz 4.4); band step from the nine-point table; release
       with the divider held and the detector cleared until CP_EN (div_count and pfd EN); the loop
       bench runs 60 cycles after LOCK (the last 40 judged), then a 50-cycle phase step, LOCK due within 185 cycles, and prints
       ``release_phase_error_ns``
     - sign-off run of c9f2bea: the release starts the divider on a reference edge with FB 3.23 ns (tt), 2.50 ns (ss) and 3.01 ns (ff) late; LOCK at 1.82, 3.00 and 1.78 us; 25.3, 57.0 and 24.6 ps over the 40 cycles ending 60 cycles after LOCK. At ss the loop locks on its slow tail at the span's bottom (the error drifts -49.9 ps over the judged cycles); the step record has that tail fitted out (doc/failures.md, "Loop bench and release")
     - met at tt, ss and ff
   * - DR17 the pump's top 50 mV
     - cp bench: each side alone and both, 1.20 to 1.55 V, at every corner and temperature (rows
       ``cp_mismatch``, ``cp_side_dev``); the same bench at the four crossing corners
     - each side alone within 0.85 % of its mid-span value, mismatch 1.46 % at most, 1.20 to 1.55 V, nine points (sign-off run of c9f2bea); at the crossing corner ss with low resistors the source side lost 5.01 % at the span's top (280 uA at code 63), mended with source switches twice as wide: 1.66 % there (doc/failures.md, "Crossing runs")
     - met
   * - DR18 the lock window has no circuit
     - ``lock_window`` leaf; its bench driven by the real detector at 0, +-0.3, +-0.5, +-0.7 ns at
       nine points (row ``lock_window_errors``); the logic and the model on INWIN
     - errors 0 at the nine points; threshold 0.375 to 0.575 ns (-25 to +15 %, the plan asks +-20 %; sign-off run of c9f2bea); the logic's lock_consec test; the fault lock_window_short_timer fails the row
     - met (row); the threshold's spread pending (lock_window_spread)
   * - DR19 a slow slip keeps LOCK high
     - logic bench ``dr19_slip`` (FB 1 % off) and ``dr19_wander`` (+-0.3 ns over 10,000 cycles)
     - LOL 7 cycles after FB went 1 % off; no LOL over 10,000 cycles of wander
     - met
   * - DR20 the FB counter timed at the wrong rate
     - the flow's FB and PS clocks at the highest trial rate
     - not built (the flow is a later issue's); the logic keeps the PS domain to a ripple counter
       and its synchronisers (rtl/pll_count.sv states the rates)
     - pending (``logic_flow``, ``case_fb_counter_speed``)
   * - DR21 CI outgrows a small machine
     - ``make test`` prints the CPU-minutes of the whole ``signoff run``
     - 347.3 CPU-minutes for ringpll in the CI run of 9540f9a, 37.8 more for the two drawn blocks
       (printed by CI; 443.3 in the run of c9f2bea), about 110 minutes on 8 cores; the loop bench 28
       (tt) and 32 (ss) CPU-minutes with KLU and trtol 7, about 60 at ff where KLU stops and Sparse
       runs; the pump bench about 40 % less than before
     - printed; over the budget (ci_cpu_budget pending)
   * - DR22 ideal edges at the reference
     - ``inbuf`` on REF and FB in pll_analog; benches feed REF through 200 ohm with a real edge; cp
       bench static charge and reset pulse with the buffers
     - static charge at zero offset -2.56 to +5.43 fC (-21 to +34 ps, the larger at ff 125 C), reset pulse 358 to 667 ps, with the buffers and a 200 ohm source (sign-off run of c9f2bea)
     - met
   * - DR23 a clamping load cannot reach 800 MHz
     - ring bench ``load_ov_top_v`` and the top band at the span's bottom
     - load overdrive 0.36 to 0.53 V kept for speed (ring bench runs of 2026-12-22); the top band at the span's bottom: 947 MHz at ss -40 C, 1015 MHz at tt 27 C
     - met at ss -40 C and tt 27 C
   * - DR24 the clamp's formula misses the swing row
     - the swing is regulated by the swing loop instead (DR14)
     - see DR14
     - see DR14
   * - DR25 INWIN would measure the reset pulse
     - the lock window times UP.DNB and DN.UPB only; its bench at ss 125 C and ff -40 C among the
       nine points
     - the reset pulse never counts: 0 ns reads in the window at every point, +-0.7 ns out
     - met
   * - DR26 a buffer on REF alone shifts the lock point
     - equal ``inbuf`` cells on REF and FB with equal loads; loop bench phase error at the pins
     - mean edge error at the pins over the judged 40 cycles: +38.02 ps at tt, -42.84 ps at ss and -11.25 ps at ff (run A at ss and ff); the error still drifts on the loop's slow tail where it is read
     - open (20 ps asked: missed at tt and ss, met at ff; ``dr26_offset`` pending)
   * - DR27 an off segment switched at its tail stays on the nodes
     - each segment switched at its drain and its tail; the drain switch's drop counted in
       ``pair_vds_margin_min_v``
     - off segments leave the nodes through their drain switches (W 1 a unit); pair margin 0.18 V or more with the switch's drop
     - met
   * - DR28 two targets for one swing
     - VBP stays at VRING - VSW; VSET is the replica's own static target; the ring bench prints VSW,
       VSET and reads VSET as the set swing
     - built as written; VSET = 0.6 VSW (0.7 VSW left the tail out of saturation at ss)
     - met (structure); the swing row itself: see DR14
   * - DR29 a peak detector reads low by its conduction angle
     - replica followers at K = 5 times the current (a PTAT offset n Ut ln K); ring bench
       ``det_err`` at the bands nearest 400 MHz and 2 GHz
     - the detectors' largest error 9.0 to 14.1 % of VSET over the nine points (ring bench det_err_max_pct)
     - open: the detectors' error is not brought within the 3 % asked; no row reads it alone, and the
       swing row that carries it is pending
   * - DR30 a frozen trim neither holds the swing nor keeps the lock point
     - a continuous loop (no frozen trim); model bench: the swing loop's pole and share of the
       well's gain at each corner
     - the swing loop's share of the well's gain and its pole are measured at each point by the model bench (tt 27 C: -0.094 of the gain at 52 MHz; ff 125 C: 0.43 at 56 MHz) and enter the loop equations
     - met (phase_margin at the nine points, the swing loop's pole included)
   * - DR31 the actuator's gain must stay flat
     - the ring's tails take 0.5 to 3 times the replica's unit current through a mirror ratio
     - built; the loop's step response at the end bands was not run separately
     - open: the loop's step response at the end bands is not run; the model bench measures the well
       path at the top band only
   * - DR32 an off band segment is not off
     - each segment's VBP-gated loads switch their gate to VRING with the band bit
       (``xschem/delay_cell.sch``); ring bench at ff 125 C, band 0 at the well's top
     - with the switches alone (20 fF loads, signoff sim ``gs_ff125``): band 0 from 499 to
       398.7 MHz, its swing error -9.9 %, the worst swing error from 41.0 to 17.8 %, the tail margin
       from -0.057 to +0.083 V; on the final cells tail margin +0.033 V or more at the nine points
       (signoff sim ``k1_*``)
     - met (ring_tail_saturation met); the swing row stays open
   * - DR33 the drawn ring strings its cells out
     - the ring redrawn compact; ``signoff/ring.toml`` with the extracted stage nodes
     - drawn again side by side over one WELL well with a p+ guard ring, LVS matched, DRC clean;
       bench ``node_caps`` (rows ``node_cap_max``, ``node_cap_spread``): 126.6 to 136.7 fF a stage
       node, spread 7.95 %; ``ring_top`` 820.1 to 1216.8 MHz over the nine points (ring
       configuration's ``signoff run`` at c0ed1ec, from the reduced extraction)
     - partly met: range_high and the spread met; the 100 fF budget missed (``ring:spec:node_cap_max``,
       attempt 1 in the failure notes)
   * - DR34 a compact layout alone does not reach 800 MHz at ss
     - the delay cell's wire loads at the layout's budget (100 fF a stage node, OUTP and OUTN no
       more); a lighter unit (loads L 0.35 W 0.7, since R8 L 0.38, drain switches W 0.7, pair
       W 0.84, n0 = 15); ring bench at the nine points
     - with the loads at L 0.38 least f_high 893.1 MHz (ss 125 C), greatest f_low 363.5 MHz
       (ff 125 C), ring current at 800 MHz 1.73 to 2.76 mA; the shorter load's flicker current 2.0 to
       3.2 dB above the old one's from 1 MHz to 1 kHz (scratch ``.noise`` at 12 uA, tt 27 C)
     - met on the schematic at both ends once the loads went to L 0.38 (DR44); the drawn ring is
       the next issue's
   * - DR35 the swing loop rings; sensitivities read on the ringing
     - zeros in the swing loop's and the replica loop's integrators, 0.03 pF detector holds
       (``xschem/replica_bias.sch``); the ring's tail diode MND of 8 units at twice the current,
       which moves VBN's pole from 45 to 58 MHz up to 84 to 103 MHz, so that the detectors' pole is
       the loop's second; bench ``swing_step`` (rows ``swing_step_overshoot``,
       ``swing_step_ringing``); the model bench's sensitivities from one saved state against an
       unstepped branch, fitted over the whole settling (``tests/test_step_fit.py``)
     - with the loads at L 0.38 overshoot 0.72 to 6.84 % at the nine points and ringing 0 to
       2.42 % at eight, 4.16 % at ss -40 C on the band change (``.ci/run`` of 3f8b7d9); with the
       loads at L 0.35 ff -40 C read 14.38 and 5.65 %, where the step's 1.1 mV first deviation met
       the bench's 25 ps grid (``.ci/run`` of 00f18fc); before the 8-unit diode 1.77 to 11.73 % and
       0.43 to 4.64 % (swing_step runs ``ss_vbn8_*`` and ``ss_base_*`` of the swing-loop study); at
       tt -40 C the settled VBN sensitivity has the sign of its early one (-376 against -1105 MHz/V,
       model bench design run ``new7_ttm40``)
     - partly met: the ringing at ss -40 C pending
   * - DR36 the regulator judged against a capacitor the chip does not have
     - the ldo bench loaded as the chip loads VRING
     - not built in this revision
     - open (the issue "The ring drawn compact", part 4)
   * - DR37 the jitter budget leaves out the reference path, folds flicker wrongly
     - the reference line, per-device noise-modulating functions, the tail added coherently
     - not built in this revision
     - open (the issue "The jitter budget made whole")
   * - DR38 CI will not fit on two cores
     - CI prints each configuration's and each bench's CPU-minutes (``benches/lib/cpu_report.py``
       from every run's own ``cpu_s``); the two-run form of the loop at ss and ff
     - the pump bench cut to its rows' circuit (22.3 against 488.0 CPU-s at tt 27 C, rows the same
       to every digit), the divider bench likewise (71.5 against 438.1), the lock window to the
       counted cycles (34.8 against 121.8), the spur band search to two long runs (422 against 553),
       KLU in the model bench's ISF and tuning decks (917 against 978 at tt 27 C); the landing CI
       of 4336f9b ran out of its 120 minutes; then the duty samples from a 140 ns start, ring_top at
       50 trap steps a period and the filter fault on a blocks-deck bench (``filter_pm``), each
       figure kept to its bench's resolution; the CPU report counts the command benches too. The
       ``.ci/run`` of 00f18fc on this machine's 8 cores: 326.0 CPU-minutes in 66.8 minutes (loop
       75.5, model 73.5, duty 48.7, ring 46.8, ring_top 34.8, spur 28.8). Other cuts of the ring,
       ring_top, duty, model and loop benches moved a row's figure, since the swing loop, the off
       segments' floating nodes, the buffer's self-bias and the VBP filter still settle when they
       are read (``doc/failures.md``). Then the spur bench's band from a seed table checked at run
       time (936 against 1591 CPU-s over the nine points at the same load, every figure the same)
       and the loop's band search seeded; the model bench's second look found no cut that keeps
       jitter_ps within its 0.03 ps resolution. The ``.ci/run`` of 3f8b7d9, at a load of up to 11
       on 8 cores: 386.2 CPU-minutes in 92 minutes (loop 100.6, model 90.5, duty 59.2, ring 55.4,
       ring_top 39.6, spur 20.1). The quiet ``.ci/run`` of 97928c3: 280.0 CPU-minutes in 58.5
       minutes (model 73.6, loop 70.2, ring 47.5, duty 46.9, spur 17.5, ring_top 7.4)
     - open: printed, 280.0 CPU-minutes against 200 (``ci_cpu_budget``)
   * - DR39 at power-up the loop releases before the ring runs
     - make dr9 at tt, ss -40 C and ff
     - not built in this revision
     - open (the issue "The jitter budget made whole, power-up on transistors")
   * - DR40 switching the segments' gates dumps charge onto VBP
     - VBP from an NMOS source follower after its filter, its Vgs cancelled by a matched replica in
       the reference path; bench ``vbp_step`` (rows ``vbp_band_change``,
       ``vbp_band_change_ss_cold``)
     - f 0.3 us and 20 us after B5 turns on within 0.206 (tt 27 C) and 0.195 (ss -40 C) of a quarter
       band step with the 8-unit tail diode, 0.164 and 0.125 before it (vbp_step runs ``vbp_vbn8_*``
       and ``build/scratch/vbp_base_*`` of the swing-loop study); the old replica read 21.1 at
       tt 27 C
     - met
   * - DR41 VBP is the slowest node at power-up
     - the filter bypassed during the bias step; make dr9
     - not built in this revision
     - open (the issue "The jitter budget made whole, power-up on transistors")
   * - DR42 damping the swing loop by lowering its crossover costs the margin
     - damping by zeros, not a lower crossover; bench ``swing_step`` (row ``swing_step_speed``); the
       model's well pole fitted over the whole settling
     - the settled response's pole 44.1 to 162.6 MHz over the nine points with the loads at L 0.38
       (``.ci/run`` of 3f8b7d9), 44.2 to 121.5 MHz at L 0.35 with the 8-unit tail diode, 32.5 to
       55.6 MHz before it (swing_step runs ``ss_vbn8_*``, ``ss_base_*``); the model's pole at tt
       27 C -0.094 of the gain at 52 MHz (was 0.196 at 27 MHz)
     - met at the nine points
   * - DR43 the two-run form alone does not bring CI within budget
     - the two-run form at ss and ff keeps the detector, pump, filter and well in transistors
       (run A) and the lock row reads its last 40 cycles; each bench cut to what its rows read
     - lock from run A at ss and ff (78.46 and 20.45 ps in the ``.ci/run`` of 3f8b7d9, tt 47.12 ps
       whole); the transistor run from lock shows the right count and sign but no step figures
       yet; with the pump biased before its release and REF at the detector's balance offset it
       read 12.3 % at ff on the loads at L 0.35 (scratch run ``l_ff_pump``), none on the present
       loads; the bench took 17.1 and 21.8 CPU-minutes at ss and ff
     - partly met (``model_agreement`` at ss and ff, ``ci_cpu_budget`` pending)
   * - DR44 a single range ratio passes rings that miss
     - the extremes of the nine-point table against 840 and 380 MHz
     - with the loads at L 0.38 least f_high 893.1 MHz (ss 125 C), greatest f_low 363.5 MHz
       (ff 125 C), least overlap 5.78 % (ff 27 C) on the schematic with the layout's wire loads
       (ring bench of the ``.ci/run`` of 3f8b7d9); at L 0.35 898.7, 391.7 and 5.28 (``.ci/run`` of
       00f18fc), and n0 = 14 373.2 MHz with 4.75 % (``doc/failures.md``, R8)
     - met on the schematic
   * - DR45 the swing sits above VSET, more at higher frequency
     - ring bench ``swing`` row at the nine points
     - worst departure from VSET 17.1 to 22.8 %; the detectors' shared bias, scaled with the band,
       not built
     - pending (``ringpll:spec:swing``, ``dr45_dr51_detector_bias``)
   * - DR46 the width-specific poly resistors are noiseless in ngspice
     - a known resistor's noise read back, the operating point printed with and without
     - not built
     - pending (``dr46_dr54_resistor_noise``)
   * - DR47 the regulator's noise is mainly its error amplifier's devices
     - VRING line of the noise budget at the nine points, against 3 ps
     - 1.5 to 13.8 ps (8.90 ps at tt 27 C)
     - pending (``vring_noise``)
   * - DR48 a met row went back to pending
     - ``model_agreement`` at tt, ss and ff
     - 12.3 % at tt from the whole loop, met; no figure at ss and ff from run B
     - pending (``ringpll:spec:model_agreement``)
   * - DR49 VBP's line is the follower's flicker
     - VBP line of the noise budget at the nine points
     - 1.86 to 4.48 ps; the check by device and MF and MFR scaled together not built
     - pending (``dr49_dr52_vbp_follower``)
   * - DR50 the CPU budget, three attempts on
     - the CPU and wall time that CI prints
     - 280.0 CPU-minutes against 200, in 58.5 minutes of wall time
     - pending (``ci_cpu_budget``)
   * - DR51 the ring's detectors scaled alone make DR45 worse
     - detector error at bands 0 and 63 and the swing step at both, nine points
     - not built
     - pending (``dr45_dr51_detector_bias``)
   * - DR52 the follower misread; an RC after it breaks power-up
     - VBP line, ``vbp_band_change`` at tt and ss -40 C, ``make dr9``
     - not built
     - pending (``dr49_dr52_vbp_follower``)
   * - DR53 the run-time rule does not make landings land
     - time-outs, run times
     - time-outs at most 60 minutes; wall 58.5 minutes (45 asked); whole loop at tt 31.3
       CPU-minutes (30 asked), kept as run B lacks a step figure
     - pending (``dr53_run_time``)
   * - DR54 DR46's generic model moves the noise deck's operating point
     - VSW, VSET, VBN and VBP with and without the added noise, within 0.1 mV
     - not built
     - pending (``dr46_dr54_resistor_noise``)
   * - DR55 nothing bounds or filters VREF
     - VRING line with VREF's part printed; ldo bench settling from EN
     - no VREF filter; VREF is ideal in the benches
     - pending (``dr55_vref_filter``)
   * - Case 1 (second review): LOCK stays high while the loop slips
     - logic bench ``dr19_slip``
     - LOL 7 cycles after the slip began
     - met
   * - Case 2 (second review): the lock window had no width and no signal
     - ``lock_window`` leaf and bench; ``INWIN`` in pll_analog; the logic's ``lock_consec`` test;
       the model's detector
     - ``lock_window`` built (errors 0 at nine points); INWIN in pll_analog; the logic's ``lock_consec`` test; the model's detector of the same width
     - met
   * - Case 3 (second review): the FB counter had no speed requirement
     - the flow's constraint and gate simulation
     - not built (the flow is a later issue's)
     - pending (``case_fb_counter_speed``)
