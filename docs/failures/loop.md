# Design failures: closing the loop (loop steps and the loop bench)

- **Step 0: WELL started at 2.74 V.** The behavioural loop with `.ic v(well)=1.34` and `tran ... uic`
  started WELL at 1.34 V above VRING (2.74 V) and the pump drove it further up all run. Cause: with
  `uic` the series and shunt capacitors took their initial voltages across themselves, not as node
  voltages to ground. Fix: no `uic`; the operating point is solved with the `.ic` nodes held.
- **Loop bench: no band oscillated.** The first band choice measured 60 rising edges of CLK in a
  60 ns run, which no band under 1 GHz gives, so every measure failed and every band read as
  stopped. Fix: 10 periods after the 8th edge of a 45 ns run; and a binary search over the band bits
  (as the sequencer will do), 7 short runs instead of 32.
- **Loop bench: the run was cut at 4.08 µs of 6 µs.** The first whole-loop run (6 µs at a 20 ps
  step, every node saved) ran 0.53 s of CPU a ns and was stopped at 40 minutes; ngspice ends an
  interrupted `tran` and goes on with the control lines, so the waveform file looked whole. Fix:
  `.save` of only the vectors the figures read, a 25 ps step (50 a cycle at 800 MHz, the tool notes),
  release at 0.3 µs and a 4 µs run (0.35 s a ns); the bench now fails when the waveform ends before
  the run's stop time.
- **Loop bench: power measures missing.** The measure windows were `.param` names, which ngspice's
  control language does not evaluate (`from=tw0`); then the figure parser dropped `meas` lines that
  go on with `from= to=` after the number. Fix: numeric windows, and a parser that takes the first
  number after `name =`.
- **Loop gain 35% under the plan with the plan's filter.** The ring's measured |Kvco|/f at 800 MHz
  at tt is 0.57 per volt (loop bench, band 14: −466 MHz/V), not the plan's 2; with R = 2.5 kΩ the
  pump needs about 95 µA for fc = 1.1 MHz and was clamped at 63 µA (1 µA steps), giving fc ≈ 0.73 MHz
  and a slow tail (the first locked run still moved 25 ps a µs at its end). Cause: the kit's lvt
  loads have |Vtp| 0.15 to 0.3 V under the plan's figure, so the load overdrive is large and the
  well tunes weakly (ring failure notes). Fix: the filter and pump resized from the measured κ
  (design review DR3): R = 3.3 kΩ, C1 ≈ 203 pF, C2 = C1/20 ≈ 10.2 pF (≥ 10x the well's 0.9 to 1.0 pF,
  DR4), pump steps of 2 µA.
