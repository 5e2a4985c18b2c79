* ring_top: the drawn ring's highest frequency (row range_high): every band bit on, the well at its bottom
* (VRING - 0.20 V, VRING = 1.40 V ideal), biased by replica_bias with its swing loop settled, loaded as in
* the loop: 21 fF a side, the buffer's input (6 fF: buf_d2s's AC-coupled input at 0.8 to 1.5 GHz, an AC
* run of its schematic at tt, 1.1 V common mode) and 15 fF for the route to the buffer, which the
* present drawing does not carry (the layout's budget counts it in OUTP and OUTN's own wiring). A
* capacitor, not the buffer itself, so that every cell of this bench is drawn and the row is judged on
* the extracted ring and replica bias. One transient: 100 ns from a kick on x1's outputs. The swing loop rings as it settles: on
* the schematic at tt 27 C the swing over five cycles read 0.68, 0.48, 0.43, 0.48 and 0.61 V from 20, 40,
* 50, 60 and 80 ns, then 0.57 to 0.59 V from 100 to 140 ns, with the frequency 1015 to 1045 MHz and
* within 0.2 % of 1042 MHz from 80 ns on (scratch run of this deck to 160 ns); so it is read over five
* whole cycles from 88 ns. The run takes as many steps as its limit allows, so the limit is set for
* 50 trap steps a period of the drawn ring's top band at each corner (the compact drawing: tt 939 to
* 1009 MHz, ss 819 to 874, ff 1089 to 1214): 19 ps at tt, 22 ps at ss, 16 ps at ff.
.param vring=1.40
VDD VDD 0 {vdd}
VR VRING 0 {vring}
VW WELL 0 {vring-0.20}
* bench bias: the 10 uA reference diode that the regulator cell makes in the product
IREF VDD NB {iref}
XNB NB NB 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1
VEN EN 0 {vdd}
VB0 B0 0 {vdd}
VB1 B1 0 {vdd}
VB2 B2 0 {vdd}
VB3 B3 0 {vdd}
VB4 B4 0 {vdd}
VB5 B5 0 {vdd}
XREP VDD 0 VRING WELL NB EN OUTP OUTN VBN VBP replica_bias
XRING VDD 0 VRING WELL VBN VBP B0 B1 B2 B3 B4 B5 OUTP OUTN ring
CLDP OUTP 0 21f
CLDN OUTN 0 21f
.options klu
* kick: x1's outputs apart. The swing loop starts from the operating point: the drawn replica bias has no
* internal labels, and an .ic on its schematic's nodes (xrep.vint, smax, smin) only made ngspice warn,
* which signoff takes for a run without a figure
.ic v(xring.a1)=1.3 v(xring.a1n)=0.7
.control
set num_threads=1
option noinit
save v(outp) v(outn)
* step limit by corner, told by the supply (ss 1.71 V, tt 1.80 V, ff 1.89 V)
let vsup = @vdd[dc]
set tmx = 19p
if vsup < 1.75
  set tmx = 22p
end
if vsup > 1.85
  set tmx = 16p
end
tran 20p 100n 0 $tmx
* five whole cycles from the first rising crossing after 88 ns (five fit in the 12 ns left above 450 MHz;
* eight from 66 ns of an 80 ns run missed the slow corner, ss 27 and 125 C, at 593 to 623 MHz)
meas tran t1 when v(outp)=v(outn) rise=1 td=88n
meas tran t9 when v(outp)=v(outn) rise=6 td=88n
meas tran vmx max v(outp) from=$&t1 to=$&t9
meas tran vmn min v(outp) from=$&t1 to=$&t9
let fq = 5/(t9 - t1)/1e6
let sw = vmx - vmn
echo "f_high_mhz = $&fq"
echo "swing_high_v = $&sw"
shell python3 $SPICE_USERINIT_DIR/../../../../benches/lib/cpu_s.py
.endc
.end
