# Failure notes: detector, pump, filter (first cut)

**Preset ladder taps off by 12 mV (first tt run).** The middle tap read 0.9448 of VRING instead of
0.9565 and the ladder drew 32 uA instead of 17 uA; the replica loop's gate VBP sat at the rail. Cause:
the replica OTA's tail node and the ladder's second tap were both named `T2` in the pump's
schematic, so the OTA's tail current was drawn out of the ladder. Fix: the tail is `TR`; the netlist
is checked for a name used by two blocks. Taps now 0.91493 and 0.95703 of VRING (targets 21/23 and
22/23).

**Source current low at the top of the span in the DN-only DC state.** With DN alone held on in DC,
the dummy buffer must sink the whole sink current, its input pair is then far out of balance, the
dummy sits tens of mV from WELL, and the replica that sets the lvt source's gate matches at the wrong
voltage: 2.5 % mismatch at 1.50 V and 4.0 % at 1.55 V (tt). Cause: a DC state that no pulse reaches
(the 2 pF dummy capacitor carries a pulse). Fix: the source current is measured with UP and DN both
on (dummy unloaded, as in the reset overlap and in lock): 0.47 % at tt. The DN-only figures are still
printed (`idn_dnonly_*`, `mismatch_dnonly_*`) so the harsher state stays visible; the buffer's tail
was raised from 20 to 40 uA so that it can carry up to 40 uA during acquisition.

**Reset pulse 0.79 ns and 2.4 fC per cycle at zero offset (tt).** Four long (L = 0.3 um) inverters
in the reset path made the overlap pulse 0.79 ns; UP ran 40 ps longer than DN because DN and DNB
drive the lvt PMOS switches (about 48 fF each) and UP and UPB the smaller NMOS switches, so the
steering pairs switched at different times. 2.4 fC at 28.9 uA is an 83 ps static phase offset,
against the lock row's 100 ps. Fix: two minimum inverters in the reset path and an 8 x 2/0.2 NMOS
gate-load dummy on UP and on UPB in the pump, so both pairs see the same load.

**Detector + pump transient stopped at ss, and the early cycles were wrong.** At ss 125 C the
transient stopped with "timestep too small" at a REF or FB ramp (with a 10 or 20 ps step limit), and
the printed charges of the cycles after it read 0 because a measure over a missing interval keeps
no value. Before that, the first cycles carried a slow settling of the pump's bit gates (each bit's
gate reaches VBN or VBP through a 0.42/0.15 pass switch onto about 1 pF, a few ns) from the
operating point: the sink carried 41 uA instead of 24 uA at 5 ns. Fix: the REF and FB sources are
plain PWL sources at {vdd} (no B-sources), no step limit, the first edge at 45 ns, and the deck stops
without printing any charge figure when the transient ends early.

**Detector gain 2.6x too high near zero offset (ss); open.** At ss 125 C the charge per cycle
changed by 1.25 fC between -10 and +10 ps (62 uA against Icp = 24 uA), 1.6x over +-50 ps and
1.07x over +-200 ps; tt 1.28x, ff 1.26x, ss -40 C 1.23x at +-10 ps. The detector's own outputs are
linear (UP width minus DN width moves 1.06 ps per ps of offset), and splitting the pump's charge by
switch puts the excess on the source side. Cause (partly shown): the source's common node PS follows
the dummy through its closed switch, so every kick that the UP and UPB edges give the dummy reaches
WELL as C(PS) x kick, and the kick depends on how close the UP and DN edges are; PS carries the
drains of all 63 source units. Fix so far: the dummy capacitor from 2 to 8 pF, which halved the
excess at ss (1.5x at +-10 ps, B-only run). Still to try: a smaller PS (fewer, narrower units),
feedthrough cancellation on the dummy, and a separate bias line for the two OTA tails, which now
share VBN with the sink's bit gates.

**Static charge at zero offset up to 1.8 fC; open.** -0.29 fC at tt, -0.97 fC at ss, +0.74 fC at ff
and -1.83 fC at ss -40 C (before the 8 pF dummy); at 24 to 35 uA that is a static phase offset of 10
to 70 ps against the lock row's 100 ps. Cause: UP's pulse is 40 to 50 ps wider than DN's at every
corner (DN's steering pair switches later, its lvt PMOS gates load DN more than the NMOS pair loads
UP even with the gate-load dummy) and the switches' charge injection differs. Still to try:
matched edges from the driver (size DN's driver for its load, not UP's) and half-size dummy switches
on WELL.

**Bench over its time budget at ff and ss -40 C; open.** 6.3 and 5.9 minutes against 5. Cause:
three pump instances are solved through both transients, and the 24 us preset run had a 20 ns step
limit. Tried: a 100 ns step limit on the preset run: tt and ss now 3.5 and 2.9 minutes, but ff
still 5.6 and ss -40 C 6.2 minutes. Still to try: fewer instances in the transients, or the preset
run in a deck of its own.

**Detector metastable at the operating point; the 8 pF dummy then spoiled the first cycles at ff.**
The operating point solved the detector's latches at a symmetric middle state (UPB 0.85 V at ff),
so the transient began with the steering pairs half on and the dummy away from WELL; with 8 pF on
the dummy it had not recovered by the first measured cycle, and at ff the charge at -200 ps read
1.39 fC (below that at -50 ps). Fix: `.nodeset` of both flip-flops' cleared state in the bench
(what the loop's reset gives).

# Failure notes: pump and filter resized to the measured ring gain (2 uA units, R = 3.3 kOhm)

**The dummy latched low and the source stayed off at Icp = 75 uA (first tt run at 2 uA a unit).**
After the DN-only DC sweep the detector transient began from a second operating point: the dummy
near ground, VBP at the rail, the source off, and about -18 uA net into WELL in every cycle
(q = -356 fC per cycle at zero offset); the DN-only source current read 0.5 nA. Cause: with UP off
the sink pulls its whole current from the dummy, and the follower that holds the dummy can source at
most its tail, a fixed 40 uA, less than the 75 uA sink; the dummy falls, the replica's OTA (which
compares the replica's node with the dummy) turns the source off, and nothing brings the dummy back.
The same state follows any long DN-only stretch of acquisition. Fix: the follower's tail is a base
of 5 units (10 uA) plus one unit for each unit on in the pump (six bit devices sharing the sink's
bit gates), so it can always carry the whole steered current.

**Static charge -5.3 fC per cycle at zero offset (tt, 75 uA), -5.2 fC at ss.** UP's pulse was 43 ps
wider than DN's at VDD/2 (the old 40 to 50 ps), and splitting WELL's current by switch at ss showed
the sink taking 40.5 fC and the source giving 35.3 fC. Causes, found one at a time in a short
detector-and-pump deck: (1) the dummy sat 9 to 20 mV below WELL (ss worst), and the source's common
node PS, which follows the node its switch connects, steps by that offset at each steering edge:
forcing the dummy to WELL moved the net charge at ss from -5.2 to +2.2 fC (about 0.3 fC per mV).
The follower's lvt mirror (4/0.5) had an overdrive of about 0.4 V at 36 uA against VDD - WELL =
0.31 V at ss, so its output device was in triode and the follower's gain gone. (2) The UP driver's
PMOS (4 um) made UP's rise, and so the sink's window, the longer. Fixes: the follower's pair 16/1
and lvt mirror 48/1 (dummy within -9 to +2 mV of WELL), then UP's output PMOS 3.2 um instead of 4
(chosen from runs at 2.5, 3.4 and 4 um at all four corners: 3.4 um gave -0.8 to -1.3 fC, 2.5 um
+1.3 to +5.4 fC).

**The low preset took 6 to 7 us to settle within 1 mV.** Cause: the 81 kOhm ladder's low tap has
about 6.4 kOhm of source resistance, plus 1 kOhm of switch, into C1 + C2. Fix: ladder units of
0.60 kOhm (2.85 x 4 um, 13.8 kOhm in all, 0.1 mA from VRING only while a preset is on), preset
switches 4 x 4/0.15 and a 3 x 4/0.15 foot switch: 1.29 us for the low preset and 0.34 us for the
high one at tt with the new filter; the bench's preset steps were shortened from 8 to 4 us.

**Pump current 3.6 % above icp x VREF/(18 R)/10.** At tt Icp = 75.2 uA at icp = 36 against
72.7 uA from 20.2 uA / 10; the bias mirror's reference side (the resistor copy at VREF, the NMOS
reference at its own gate) and the pump's source and sink sit at other drain voltages. Not fixed:
Icp*R still tracks over corners (the gain trim sets icp from the measured gain); noted so that the
model takes Icp from this bench, not from the code.

**Static charge still -0.56 fC (tt) and -0.94 fC (ss) at zero offset with 63 to 75 uA; open** (ff
-0.13 fC, ss -40 C -0.41 fC). The short
deck (the first cycles of zero offset) read -0.2 fC at tt for the 3.2 um UP driver; the bench's
later zero-offset cycle reads -0.56 fC at tt and -0.94 fC at ss, against the 0.5 fC aim (13 and
15 ps of static phase offset, against the lock row's 100 ps). Cause: what is left after the dummy fix
is the edge-shape difference of the two steering pairs (the NMOS sink switch conducts only near the
top of UP's swing, the lvt PMOS source switch near the middle of DNB's), which the driver sizes
balance at one corner only. Still to try: a driver PMOS of about 3.0 um (the sink's window shorter
by about 10 ps), or a steering pair whose switches both turn at mid-swing.

**The DN-only DC state of the harsher check degrades at ss (14.6 % at 1.50 V); not a pulse state.**
With DN alone held on in DC the follower must source the whole 63 uA sink current from its 73 uA
tail, its pair is far out of balance, and the replica matches at a dummy tens of mV off WELL.
Printed as before (`idn_dnonly_*`, `mismatch_dnonly_*`); the mismatch rows use the UP-and-DN state.

**Bench time over 5 minutes at ff and ss -40 C: closed.** With the preset steps cut from 8 to 4 us
(the presets now settle within 1.0 to 1.7 us) the bench ran in 216 s (tt), 241 s (ss), 264 s (ff)
and 247 s (ss -40 C) on one core, while other work shared the machine.

**Detector gain near zero offset, after the dummy fix (icp = 36): 118 % (tt), 107 % (ss), 142 %
(ff), 113 % (ss -40 C) at +-10 ps; 106 to 113 % at +-200 ps.** The ss excess of the first cut
(150 to 260 %) is gone at the new sizes (which change did it was not isolated); ff is now the worst. Open.
