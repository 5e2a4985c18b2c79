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
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RZ W=1.41 L=13.12 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=WELL}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=C1TOP}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=0}
T {R = 3.30 kOhm at tt: W 1.41 um (a drawn width of the kit) x L 13.12 um. Sized from the measured ring gain (kappa = |Kvco|/f about 0.57 per volt at 800 MHz, tt; DR3): fc = Icp*R*|Kvco|/(2 pi N) = 1.1 MHz with Icp about 72 uA at N = 16. The pump's bias copy is 18 of this same resistor in series (Icp*R tracks over corners, DR5). Body: the substrate, global ground.} 40 18 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 140 0 0 {name=C1 model=cap_mim_m3_1 W=25 L=25 MF=160 spiceprefix=X}
C {lab_pin.sym} 0 110 0 0 {name=l4 sig_type=std_logic lab=C1TOP}
C {lab_pin.sym} 0 170 0 0 {name=l5 sig_type=std_logic lab=VRING}
T {C1 = 160 units of 1.269 pF (MIM 25 x 25 um) = 203 pF at tt: the zero fz = 1/(2 pi R C1) = 239 kHz = fc/4.6 (architecture, section 4); resize by MF only. Bottom plate (met3) on VRING.} 40 158 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 280 0 0 {name=C2 model=cap_mim_m3_1 W=25 L=25 MF=8 spiceprefix=X}
C {lab_pin.sym} 0 250 0 0 {name=l6 sig_type=std_logic lab=WELL}
C {lab_pin.sym} 0 310 0 0 {name=l7 sig_type=std_logic lab=VRING}
T {C2 = 8 of the same units = 10.2 pF = C1/20 exactly by unit count; >= 10x the well's own capacitance (0.88 to 1.0 pF measured, DR4).} 40 298 0 0 0.15 0.15 {}
