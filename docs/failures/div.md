# Failure notes: buf_d2s, div2_tspc, div_count and the div bench

- **Counter speed from a first sizing without junction capacitance.** The first counter, simulated as
  hand SPICE without drain and source areas, divided by 8 up to 1.6 GHz at tt; the xschem netlist,
  which carries the kit's ad/as/pd/ps, miscounts above about 1.1 GHz at tt and 0.72 GHz at ss 125 C.
  Cause: the junction capacitance of the pass-gate chain (decrement gate, next-state mux, master
  gate) roughly doubles its delay. Fix: none yet; ss still leaves the counter above the 0.6 GHz that a
  1.2 GHz ring needs after the div2. Speed-up for the next cut: a registered load select already
  exists, so the next step is to replace the two pass-gate stages of bit 2 with one complex gate.
- **Bench: idle pulse sources set the time step.** The first full bench ran past 10 minutes: the
  sweep clocks, parked at zero amplitude but still at 1 GHz and above, put breakpoints at their edges
  in every run. Fix: an idle sweep clock is set to 1 kHz.
- **Bench: a verdict read after its plot was destroyed.** The first speed sweep read the pass/fail
  vector after `destroy all`, found nothing and stepped to 0 Hz. Fix: the verdict goes into a shell
  variable before the plot is destroyed.
- **Bench: the first FB edge is not a count.** Measuring the counter's period from its first FB edge
  gave a false miscount at 0.7 GHz (tt): the first edge comes out of the power-up state (the DC
  solution leaves one latch of the FB flip-flop half-way). Fix: periods from the second FB edge on.
- **Bench: the chain window at ff -40 C.** At ff the K = 4 run found only two FB edges and
  div_errors read 1: the counter can power up in state 7, so its first FB edge may come ten clock
  periods (25 ns) after the start, and the window of 5 ns + 3.3 FB periods was too short at K = 4.
  Fix: the window is 30 ns + 2.3 FB periods. Not a miscount: FB was 100.01 MHz once the window held it.
- **Bench: run time at ff.** The whole deck takes 3.5 to 3.8 minutes at ss and tt but 5.2 minutes at
  ff 125 C and 6.1 at ff -40 C, over the 5-minute budget: the speed sweeps climb further (to 8.3 GHz
  for the div2). Fix still to do: start the div2 sweep higher or cap it at 4 GHz (twice DR2's need).
