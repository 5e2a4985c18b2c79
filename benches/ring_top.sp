* ring_top: the drawn ring's highest frequency (row range_high): every band bit on, the well at its bottom
* (VRING - 0.20 V, VRING = 1.40 V ideal), biased by replica_bias with its swing loop settled, loaded as in
* the loop: 21 fF a side, the buffer's input (6 fF: buf_d2s's AC-coupled input at 0.8 to 1.5 GHz, an AC
* run of its schematic at tt, 1.1 V common mode) and 15 fF for the route to the buffer, which the
* present drawing does not carry (the layout's budget counts it in OUTP and OUTN's own wiring). A
* capacitor, not the buffer itself, so that every cell of this bench is drawn and the row is judged on
* the extracted ring and replica bias.
*
* From a cold start the extracted swing loop settles and rings for about 80 ns (at tt 27 C the frequency
* over five cycles read 678 MHz at 2 ns, 700 at 26 ns, 697.4 at 70 ns, 696.0 at 88 ns and 693.0 at 110 ns:
* scratch run of this deck's earlier 100 ns form to 120 ns, build/signoff/scr_top1). The transient
* therefore starts from that run's state at 78 ns (the .ic below) and reads the same five cycles from 10 ns.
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
* state at 78 ns of the cold start at tt 27 C: the ring's labelled nodes, VBP, VBN and every named net
* of the replica bias. The replica's nets carry the extraction's names of the present drawing, which has
* no internal labels. A redrawn cell loses them, and the deck then prints no figure: take the state of
* the new drawing's own cold start in their place (VBP held without them started the swing loop at its
* limit, 637 MHz and a 0.73 V swing, scratch run scr_top3)
.ic v(xring.a1)=1.27365 v(xring.a1n)=0.70608 v(xring.a2)=1.13684 v(xring.a2n)=0.74141
+ v(outp)=0.93307 v(outn)=1.11820 v(vbp)=0.54923 v(vbn)=0.82820
.ic v(xrep.net_0_815_n59_725)=0.77734 v(xrep.net_0_965_6_93)=0.00028 v(xrep.net_1_315_n59_285)=0.35851
+ v(xrep.net_8_125_6_885)=0.01229 v(xrep.net_13_555_6_885)=0.41287 v(xrep.net_20_965_n59_285)=0.63074
+ v(xrep.net_24_895_n59_285)=0.47298 v(xrep.net_24_995_6_445)=0.55548 v(xrep.net_28_925_6_445)=0.88097
+ v(xrep.net_36_355_6_885)=0.55900 v(xrep.net_39_785_6_445)=0.00009 v(xrep.net_51_905_n65_725)=1.19443
+ v(xrep.net_55_835_n65_725)=1.22968 v(xrep.net_56_225_6_93)=1.38569 v(xrep.net_56_335_n65_285)=0.50531
+ v(xrep.net_60_655_6_93)=0.78809 v(xrep.net_93_245_6_765)=0.90009 v(xrep.net_96_725_6_765)=0.72961
+ v(xrep.net_103_885_6_93)=1.36979 v(xrep.net_107_315_6_445)=0.90180 v(xrep.net_114_885_6_885)=0.81281
+ v(xrep.net_118_465_6_885)=0.48060 v(xrep.net_130_495_6_93)=1.53483 v(xrep.net_134_425_6_93)=0.74327
+ v(xrep.net_137_855_6_445)=0.89969 v(xrep.net_195_155_6_765)=1.40848 v(xrep.net_195_155_38_765)=1.42448
+ v(xrep.net_198_635_6_765)=0.26333 v(xrep.net_198_635_38_765)=0.27184 v(xrep.net_202_115_33_765)=0.55453
+ v(xrep.net_202_945_6_765)=0.55379 v(xrep.net_203_775_33_765)=0.55322 v(xrep.net_204_605_6_765)=0.55264
+ v(xrep.net_205_435_33_765)=0.55207 v(xrep.net_206_265_6_765)=0.55152 v(xrep.net_207_095_33_765)=0.55097
+ v(xrep.net_207_925_6_765)=0.55041 v(xrep.net_208_755_33_765)=0.54995 v(xrep.net_210_415_33_765)=0.89984
+ v(xrep.net_211_245_6_765)=0.89973 v(xrep.net_212_075_33_765)=0.89974 v(xrep.net_212_905_6_765)=0.89972
+ v(xrep.net_213_735_33_765)=0.89972 v(xrep.net_214_565_6_765)=0.89971 v(xrep.net_215_395_33_765)=0.89971
+ v(xrep.net_216_225_6_765)=0.89970 v(xrep.net_217_055_33_765)=0.89970 v(xrep.net_243_285_n61_33)=0.78932
+ v(xrep.net_247_215_n61_33)=0.80155 v(xrep.net_260_505_n59_285)=0.52634 v(xrep.net_281_655_n61_285)=0.56965
+ v(xrep.well_162_385_n66_425)=1.01864 v(xrep.well_165_6_23)=0.74611 v(xrep.well_169_945_n66_425)=1.00885
+ v(xrep.well_182_06_6_23)=0.71278
.control
set num_threads=1
option noinit
save v(outp) v(outn) v(xrep.well_165_6_23)
tran 20p 22n 0 20p
let probe = -1
let probe = v(xrep.well_165_6_23)[0]
set fit = 1
if probe < 0
  set fit = 0
  echo "note: the saved state does not fit this netlist (no net xrep.well_165_6_23); no figure"
end
* five whole cycles from the first rising crossing after 10 ns (five fit in the 12 ns left above 450 MHz),
* checked against the five cycles before them
meas tran t1 when v(outp)=v(outn) rise=1 td=10n
meas tran t9 when v(outp)=v(outn) rise=6 td=10n
let tp = t1 - 1.1*(t9 - t1)
if tp < 0.5e-9
  let tp = 0.5e-9
end
meas tran t0 when v(outp)=v(outn) rise=1 td=$&tp
meas tran t5 when v(outp)=v(outn) rise=6 td=$&tp
let fq = 5/(t9 - t1)/1e6
let fp = 5/(t5 - t0)/1e6
let dfp = abs(fq - fp)/fq*100
echo "settle_df_pct = $&dfp"
* a state that does not fit this drawing or corner: 100 ns from it, read from 88 ns as the cold start was
if dfp > 0.5 & $fit = 1
  echo "note: the frequency moved $&dfp % between two windows from the saved state; run again to 100 ns"
  destroy all
  save v(outp) v(outn)
  tran 20p 100n 0 20p
  meas tran t1 when v(outp)=v(outn) rise=1 td=88n
  meas tran t9 when v(outp)=v(outn) rise=6 td=88n
  let fq = 5/(t9 - t1)/1e6
end
meas tran vmx max v(outp) from=$&t1 to=$&t9
meas tran vmn min v(outp) from=$&t1 to=$&t9
let sw = vmx - vmn
if $fit = 1
  echo "f_high_mhz = $&fq"
  echo "swing_high_v = $&sw"
end
shell python3 $SPICE_USERINIT_DIR/../../../../benches/lib/cpu_s.py
.endc
.end
