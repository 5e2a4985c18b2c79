* ring: the body-tuned oscillator core, three delay_cell stages closed as a differential ring.
* Ports:
*   .subckt ring VDD VSS VRING WELL VBN VBP B0 B1 B2 B3 B4 B5 OUTP OUTN
*   VDD    1.8 V supply (only the band-bit inverters inside the cells use it)
*   VSS    ground
*   VRING  the regulated 1.40 V ring rail (loads and load switches)
*   WELL   the shared n-well of every load (the tuning input, VRING-0.20 .. VRING+0.15 V)
*   VBN    tail gate, from the swing loop in replica_bias (the ring's tail diode)
*   VBP    load bias from replica_bias (VRING - VSW)
*   B0..B5 band bits, 1.8 V CMOS, 1 = segment on; the cell has a base of n0 units plus 1, 2, 4, 8,
*          16, 32 units switched by B0..B5 (n0 in the delay_cell schematic), so band code
*          b = sum(Bk 2^k) runs n0 + b units a cell.
*   OUTP, OUTN  outputs of the third stage, read by the buffer and by the swing loop's detectors
* Each cell is non-inverting from (INP-INN) to (OUTP-OUTN); the crossed pair at the wrap
* makes the loop inverting. Kick it by an initial condition on A1/A1N.
.subckt ring VDD VSS VRING WELL VBN VBP B0 B1 B2 B3 B4 B5 OUTP OUTN
X1 VDD VSS VRING WELL VBN VBP OUTN OUTP A1 A1N B0 B1 B2 B3 B4 B5 delay_cell
X2 VDD VSS VRING WELL VBN VBP A1 A1N A2 A2N B0 B1 B2 B3 B4 B5 delay_cell
X3 VDD VSS VRING WELL VBN VBP A2 A2N OUTP OUTN B0 B1 B2 B3 B4 B5 delay_cell
* estimated input load of the output buffer (its AC-coupling capacitors and their wiring): 15 fF a side
CBUFP OUTP VSS 15f
CBUFN OUTN VSS 15f
.ends ring
