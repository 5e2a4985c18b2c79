| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| lowest frequency of the lowest band, well at its top (ring rail + 0.15 V) | at most 400 |  | MHz |  |  |  | not measured |
| highest frequency of the highest band, well at its bottom (ring rail - 0.2 V) | at least 800 |  | MHz |  |  |  | not measured |
| least overlap of a band with its neighbour, over the well span | at least 5 |  | % |  |  |  | not measured |
| worst departure of the ring's swing from its set value, over every band and its well span | at most 10 |  | % |  |  |  | not measured |
| integrated jitter, 12 kHz to 20 MHz, at 800 MHz: the noise budget from .noise and impulse-sensitivity runs | at most 12 |  | ps rms |  |  |  | not measured |
| the stretch goal for the integrated jitter | at most 9 |  | ps rms |  |  |  | not measured (stretch) |
| least closed-loop bandwidth over every ratio N = 8 to 16, after gain trim | at least 1 |  | MHz |  |  |  | not measured |
| greatest closed-loop bandwidth over every ratio N = 8 to 16, after gain trim | at most 4 |  | MHz |  |  |  | not measured |
| least phase margin over every ratio N = 8 to 16, after gain trim | at least 55 |  | deg |  |  |  | not measured |
| cold start to lock, regulator, bias, band search and gain trim included, worst over every ratio | at most 20 |  | us |  |  |  | not measured |
| reference spur at 800 MHz, from the detector and pump bench with the ring's measured gain and well load | at most -30 |  | dBc |  |  |  | not measured |
| the stretch goal for the reference spur | at most -35 |  | dBc |  |  |  | not measured (stretch) |
| output duty cycle at 800 MHz, untrimmed, every fixed-seed mismatch sample | at least 47, at most 53 |  | % |  |  |  | not measured |
| locked at 800 MHz: the worst reference-to-feedback edge error over the last 40 reference cycles, at the typical corner | at most 100 |  | ps |  |  |  | not measured |
| locked at 800 MHz: the worst reference-to-feedback edge error over the last 40 reference cycles | at most 100 |  | ps |  |  |  | not measured |
| supply power of the locked loop at 800 MHz | at most 14 |  | mW |  |  |  | not measured |
| worst of peak error, time to peak and settling time of the model's phase-step response against the transistors' | at most 20 |  | % |  |  |  | not measured |
| failed checks of the SystemVerilog bench of the sequencer, band search, gain trim, lock detection and registers | at most 0 |  |  |  |  |  | not measured |
| worst setup slack of the routed logic at the slow Liberty corner | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack of the routed logic at the fast Liberty corner | at least 0 |  | ns |  |  |  | not measured |
| DRC markers of the kit's deck on the logic's GDS | at most 0 |  |  |  |  |  | not measured |
| mismatches of the logic's layout against its netlist (Magic and Netgen) | at most 0 |  |  |  |  |  | not measured |
| failed checks of the logic bench run on the routed netlist | at most 0 |  |  |  |  |  | not measured |
