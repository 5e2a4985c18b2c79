* vco: the ring (the leaf xschem/ring.sch), its replica bias with the swing loop, and the
* differential-to-CMOS buffer.
* Supplies are split by block so that the loop bench can read each one's current.
*   VDD_RING VDD_RB VDD_BUF        1.8 V for the ring's band logic, the replica and swing loop, the buffer
*   VRING_RING VRING_RB VRING_BUF  the regulated 1.40 V rail, one pin each
*   WELL     the loads' shared n-well: the tuning input
*   NBIAS    bias from the regulator's IREF diode
*   EN       replica bias and swing loop on
*   B0..B5   band (B5 most significant)
*   CLK      CMOS output
* The swing loop in replica_bias reads the ring's outputs (outp, outn) and drives its tail gate vbn.
.subckt vco VDD_RING VDD_RB VDD_BUF VSS VRING_RING VRING_RB VRING_BUF WELL NBIAS EN B0 B1 B2 B3 B4 B5 CLK
xrb   VDD_RB VSS VRING_RB WELL NBIAS EN outp outn vbn vbp replica_bias
xring VDD_RING VSS VRING_RING WELL vbn vbp B0 B1 B2 B3 B4 B5 outp outn ring
xbuf  VDD_BUF VSS VRING_BUF outp outn CLK buf_d2s
* no wire load here: the wiring to the buffer and the swing detectors is part of the 100 fF a stage
* node that the delay cell carries as its estimate until the extracted ring is back in the loop
.ends vco
