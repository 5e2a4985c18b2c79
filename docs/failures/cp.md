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
