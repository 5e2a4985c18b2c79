v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {loop_filter: series R-C1 with shunt C2 = C1/20 (architecture, section 4)} -300 -200 0 0 0.4 0.4 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=WELL}
C {iopin.sym} -300 30 0 0 {name=p2 lab=C1TOP}
C {iopin.sym} -300 60 0 0 {name=p3 lab=VRING}
T {loop filter: R from WELL to C1TOP, C1 and C2 = C1/20 to VRING, so the well rides on the rail} -40 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RZ W=1.41 L=10.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=WELL}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=C1TOP}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=0}
T {R = 2.60 kOhm at tt: W 1.41 um x L 10.1 um. Sized from the redesigned ring (|Kvco|/f about 0.3 to 0.5 per volt at 800 MHz, the well 2.2 pF; model/filter_design.py): closed-loop bandwidth 2 MHz nominal (fc about 1.2 MHz, fc/fz 4.4), worst phase margin 55.9 deg over R +-20 %, C +-11.5 % and trim +-15 %. The pump's bias copy is 12 of this same resistor in series (Icp*R = icp x 10 mV at every corner, DR5). Body: the substrate, global ground.} 40 18 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 140 0 0 {name=C1 model=cap_mim_m3_1 W=25 L=25 MF=180 spiceprefix=X}
C {lab_pin.sym} 0 110 0 0 {name=l4 sig_type=std_logic lab=C1TOP}
C {lab_pin.sym} 0 170 0 0 {name=l5 sig_type=std_logic lab=VRING}
T {C1 = 180 units of 1.269 pF (MIM 25 x 25 um) = 228 pF at tt: large against the well's own 2.2 pF, which sits in parallel with C2 and lowers the phase margin (DR4); fz = 1/(2 pi R C1) = 268 kHz. Bottom plate (met3) on VRING.} 40 158 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 280 0 0 {name=C2 model=cap_mim_m3_1 W=25 L=25 MF=9 spiceprefix=X}
C {lab_pin.sym} 0 250 0 0 {name=l6 sig_type=std_logic lab=WELL}
C {lab_pin.sym} 0 310 0 0 {name=l7 sig_type=std_logic lab=VRING}
T {C2 = 9 of the same units = 11.4 pF = C1/20 exactly by unit count; with the well's 2.2 pF the shunt is 13.6 pF (5.2x the well, not the 10x of DR4: the phase margin is kept by the larger C1 instead, model/filter_design.py).} 40 298 0 0 0.15 0.15 {}
