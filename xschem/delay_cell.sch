v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {delay_cell} 0 -180 0 0 0.4 0.4 {}
T {delay_cell: differential symmetric-load delay cell of the body-tuned ring (one of three).} 0 -140 0 0 0.25 0.25 {}
T {Segments: a base of 20 units always on, plus binary band segments B0..B5 of 1, 2, 4, 8, 16, 32 units (1 = segment on).} 0 -120 0 0 0.25 0.25 {}
T {Each segment is a whole half-circuit: its loads (switched at their source from VRING), its own input pair (switched at} 0 -100 0 0 0.25 0.25 {}
T {its drains by series nfets that the band bit holds on) and its own tail (switched between CS and the tail); the base} 0 -80 0 0 0.25 0.25 {}
T {segment has the same switches held on, so every unit sees the same drops. An off segment leaves no pair drain on the} 0 -60 0 0 0.25 0.25 {}
T {outputs and no tail on CS (design review DR15, DR27). All load bodies on WELL: the loop tunes |Vtp| of the loads.} 0 -40 0 0 0.25 0.25 {}
T {VBN (tail gate) comes from the swing loop; VBP (load gate) = VRING - VSW from the replica bias.} 0 -20 0 0 0.25 0.25 {}
C {iopin.sym} -200 140 0 0 {name=p1 lab=VDD}
C {lab_pin.sym} -200 140 0 0 {name=lp1 sig_type=std_logic lab=VDD}
C {iopin.sym} -200 160 0 0 {name=p2 lab=VSS}
C {lab_pin.sym} -200 160 0 0 {name=lp2 sig_type=std_logic lab=VSS}
C {iopin.sym} -200 180 0 0 {name=p3 lab=VRING}
C {lab_pin.sym} -200 180 0 0 {name=lp3 sig_type=std_logic lab=VRING}
C {iopin.sym} -200 200 0 0 {name=p4 lab=WELL}
C {lab_pin.sym} -200 200 0 0 {name=lp4 sig_type=std_logic lab=WELL}
C {ipin.sym} -200 220 0 0 {name=p5 lab=VBN}
C {lab_pin.sym} -200 220 0 0 {name=lp5 sig_type=std_logic lab=VBN}
C {ipin.sym} -200 240 0 0 {name=p6 lab=VBP}
C {lab_pin.sym} -200 240 0 0 {name=lp6 sig_type=std_logic lab=VBP}
C {ipin.sym} -200 260 0 0 {name=p7 lab=INP}
C {lab_pin.sym} -200 260 0 0 {name=lp7 sig_type=std_logic lab=INP}
C {ipin.sym} -200 280 0 0 {name=p8 lab=INN}
C {lab_pin.sym} -200 280 0 0 {name=lp8 sig_type=std_logic lab=INN}
C {opin.sym} -200 300 0 0 {name=p9 lab=OUTP}
C {lab_pin.sym} -200 300 0 0 {name=lp9 sig_type=std_logic lab=OUTP}
C {opin.sym} -200 320 0 0 {name=p10 lab=OUTN}
C {lab_pin.sym} -200 320 0 0 {name=lp10 sig_type=std_logic lab=OUTN}
C {ipin.sym} -200 340 0 0 {name=p11 lab=B0}
C {lab_pin.sym} -200 340 0 0 {name=lp11 sig_type=std_logic lab=B0}
C {ipin.sym} -200 360 0 0 {name=p12 lab=B1}
C {lab_pin.sym} -200 360 0 0 {name=lp12 sig_type=std_logic lab=B1}
C {ipin.sym} -200 380 0 0 {name=p13 lab=B2}
C {lab_pin.sym} -200 380 0 0 {name=lp13 sig_type=std_logic lab=B2}
C {ipin.sym} -200 400 0 0 {name=p14 lab=B3}
C {lab_pin.sym} -200 400 0 0 {name=lp14 sig_type=std_logic lab=B3}
C {ipin.sym} -200 420 0 0 {name=p15 lab=B4}
C {lab_pin.sym} -200 420 0 0 {name=lp15 sig_type=std_logic lab=B4}
C {ipin.sym} -200 440 0 0 {name=p16 lab=B5}
C {lab_pin.sym} -200 440 0 0 {name=lp16 sig_type=std_logic lab=B5}
C {sky130_fd_pr/pfet_01v8.sym} 200 140 0 0 {name=MSWbase L=0.15 W=2 nf=1 mult=20 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 110 0 0 {name=lp17 sig_type=std_logic lab=VRING}
C {lab_pin.sym} 180 140 0 0 {name=lp18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 170 0 0 {name=lp19 sig_type=std_logic lab=SR_base}
C {lab_pin.sym} 220 140 0 0 {name=lp20 sig_type=std_logic lab=VRING}
T {load switch of segment base (20 units): W=2 per unit, about 10 mV at the unit current; always on} 140 190 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 140 0 0 {name=MLDbaseOUTP L=0.5 W=1 nf=1 mult=20 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 110 0 0 {name=lp21 sig_type=std_logic lab=SR_base}
C {lab_pin.sym} 600 140 0 0 {name=lp22 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 640 170 0 0 {name=lp23 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 640 140 0 0 {name=lp24 sig_type=std_logic lab=WELL}
T {diode half of the symmetric load on OUTP, lvt (DR1), L=0.5 W=1 per unit; body on WELL} 560 190 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 140 0 0 {name=MLBbaseOUTP L=0.5 W=1 nf=1 mult=20 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 110 0 0 {name=lp25 sig_type=std_logic lab=SR_base}
C {lab_pin.sym} 1020 140 0 0 {name=lp26 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1060 170 0 0 {name=lp27 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1060 140 0 0 {name=lp28 sig_type=std_logic lab=WELL}
T {bias half of the symmetric load on OUTP, gate at VBP; matched to the diode half} 980 190 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 140 0 0 {name=MLDbaseOUTN L=0.5 W=1 nf=1 mult=20 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 110 0 0 {name=lp29 sig_type=std_logic lab=SR_base}
C {lab_pin.sym} 1440 140 0 0 {name=lp30 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1480 170 0 0 {name=lp31 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1480 140 0 0 {name=lp32 sig_type=std_logic lab=WELL}
T {diode half of the symmetric load on OUTN, lvt (DR1), L=0.5 W=1 per unit; body on WELL} 1400 190 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 140 0 0 {name=MLBbaseOUTN L=0.5 W=1 nf=1 mult=20 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1900 110 0 0 {name=lp33 sig_type=std_logic lab=SR_base}
C {lab_pin.sym} 1860 140 0 0 {name=lp34 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1900 170 0 0 {name=lp35 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1900 140 0 0 {name=lp36 sig_type=std_logic lab=WELL}
T {bias half of the symmetric load on OUTN, gate at VBP; matched to the diode half} 1820 190 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 140 0 0 {name=MPAbase L=0.15 W=1.0 nf=2 mult=20 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 110 0 0 {name=lp37 sig_type=std_logic lab=DA_base}
C {lab_pin.sym} 2280 140 0 0 {name=lp38 sig_type=std_logic lab=INP}
C {lab_pin.sym} 2320 170 0 0 {name=lp39 sig_type=std_logic lab=CS_base}
C {lab_pin.sym} 2320 140 0 0 {name=lp40 sig_type=std_logic lab=VSS}
T {input pair of segment base, minimum L, 0.5 um fingers (narrow: higher Vtn, DR1), W=1.0 a unit: low Vgs keeps the tail saturated} 2240 190 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MPBbase L=0.15 W=1.0 nf=2 mult=20 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=lp41 sig_type=std_logic lab=DB_base}
C {lab_pin.sym} 180 400 0 0 {name=lp42 sig_type=std_logic lab=INN}
C {lab_pin.sym} 220 430 0 0 {name=lp43 sig_type=std_logic lab=CS_base}
C {lab_pin.sym} 220 400 0 0 {name=lp44 sig_type=std_logic lab=VSS}
T {input pair of segment base, matched to MPAbase} 140 450 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 400 0 0 {name=MDAbase L=0.15 W=1.0 nf=1 mult=20 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 370 0 0 {name=lp45 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 600 400 0 0 {name=lp46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 640 430 0 0 {name=lp47 sig_type=std_logic lab=DA_base}
C {lab_pin.sym} 640 400 0 0 {name=lp48 sig_type=std_logic lab=VSS}
T {drain switch of segment base: W=1.0 per unit (W=2 was about a sixth of the node: the ring 16 to 20 % faster, failure notes), about 50 mV at 40 uA and the output's low level; counted in the pair's margin (DR27)} 560 450 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 400 0 0 {name=MDBbase L=0.15 W=1.0 nf=1 mult=20 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 370 0 0 {name=lp49 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1020 400 0 0 {name=lp50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 430 0 0 {name=lp51 sig_type=std_logic lab=DB_base}
C {lab_pin.sym} 1060 400 0 0 {name=lp52 sig_type=std_logic lab=VSS}
T {drain switch of segment base, matched to MDAbase} 980 450 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 400 0 0 {name=MTSbase L=0.15 W=2 nf=1 mult=20 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 370 0 0 {name=lp53 sig_type=std_logic lab=CS_base}
C {lab_pin.sym} 1440 400 0 0 {name=lp54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 430 0 0 {name=lp55 sig_type=std_logic lab=TS_base}
C {lab_pin.sym} 1480 400 0 0 {name=lp56 sig_type=std_logic lab=VSS}
T {tail switch of segment base, above the tail: an off segment leaves CS_base floating} 1400 450 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 400 0 0 {name=MTbase L=0.5 W=2.0 nf=1 mult=20 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 370 0 0 {name=lp57 sig_type=std_logic lab=TS_base}
C {lab_pin.sym} 1860 400 0 0 {name=lp58 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1900 430 0 0 {name=lp59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1900 400 0 0 {name=lp60 sig_type=std_logic lab=VSS}
T {tail of segment base: W=2.0 L=0.5 a unit, the swing loop's diode copied 20 times; wide for a low vdsat at the crossings, where CS is lowest} 1820 450 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 400 0 0 {name=MIb0P L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 370 0 0 {name=lp61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2280 400 0 0 {name=lp62 sig_type=std_logic lab=B0}
C {lab_pin.sym} 2320 430 0 0 {name=lp63 sig_type=std_logic lab=B0N}
C {lab_pin.sym} 2320 400 0 0 {name=lp64 sig_type=std_logic lab=VDD}
T {inverter of B0: the load switch of segment b0 is on when B0N is low} 2240 450 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 660 0 0 {name=MIb0N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 630 0 0 {name=lp65 sig_type=std_logic lab=B0N}
C {lab_pin.sym} 180 660 0 0 {name=lp66 sig_type=std_logic lab=B0}
C {lab_pin.sym} 220 690 0 0 {name=lp67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 660 0 0 {name=lp68 sig_type=std_logic lab=VSS}
T {inverter of B0 (1.8 V logic)} 140 710 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 660 0 0 {name=MSWb0 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 630 0 0 {name=lp69 sig_type=std_logic lab=VRING}
C {lab_pin.sym} 600 660 0 0 {name=lp70 sig_type=std_logic lab=B0N}
C {lab_pin.sym} 640 690 0 0 {name=lp71 sig_type=std_logic lab=SR_b0}
C {lab_pin.sym} 640 660 0 0 {name=lp72 sig_type=std_logic lab=VRING}
T {load switch of segment b0 (1 units): W=2 per unit, about 10 mV at the unit current} 560 710 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 660 0 0 {name=MLDb0OUTP L=0.5 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 630 0 0 {name=lp73 sig_type=std_logic lab=SR_b0}
C {lab_pin.sym} 1020 660 0 0 {name=lp74 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1060 690 0 0 {name=lp75 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1060 660 0 0 {name=lp76 sig_type=std_logic lab=WELL}
T {diode half of the symmetric load on OUTP, lvt (DR1), L=0.5 W=1 per unit; body on WELL} 980 710 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 660 0 0 {name=MLBb0OUTP L=0.5 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 630 0 0 {name=lp77 sig_type=std_logic lab=SR_b0}
C {lab_pin.sym} 1440 660 0 0 {name=lp78 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1480 690 0 0 {name=lp79 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1480 660 0 0 {name=lp80 sig_type=std_logic lab=WELL}
T {bias half of the symmetric load on OUTP, gate at VBP; matched to the diode half} 1400 710 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 660 0 0 {name=MLDb0OUTN L=0.5 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1900 630 0 0 {name=lp81 sig_type=std_logic lab=SR_b0}
C {lab_pin.sym} 1860 660 0 0 {name=lp82 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1900 690 0 0 {name=lp83 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1900 660 0 0 {name=lp84 sig_type=std_logic lab=WELL}
T {diode half of the symmetric load on OUTN, lvt (DR1), L=0.5 W=1 per unit; body on WELL} 1820 710 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 660 0 0 {name=MLBb0OUTN L=0.5 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 630 0 0 {name=lp85 sig_type=std_logic lab=SR_b0}
C {lab_pin.sym} 2280 660 0 0 {name=lp86 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2320 690 0 0 {name=lp87 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 2320 660 0 0 {name=lp88 sig_type=std_logic lab=WELL}
T {bias half of the symmetric load on OUTN, gate at VBP; matched to the diode half} 2240 710 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 920 0 0 {name=MPAb0 L=0.15 W=1.0 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 890 0 0 {name=lp89 sig_type=std_logic lab=DA_b0}
C {lab_pin.sym} 180 920 0 0 {name=lp90 sig_type=std_logic lab=INP}
C {lab_pin.sym} 220 950 0 0 {name=lp91 sig_type=std_logic lab=CS_b0}
C {lab_pin.sym} 220 920 0 0 {name=lp92 sig_type=std_logic lab=VSS}
T {input pair of segment b0, minimum L, 0.5 um fingers (narrow: higher Vtn, DR1), W=1.0 a unit: low Vgs keeps the tail saturated} 140 970 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 920 0 0 {name=MPBb0 L=0.15 W=1.0 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 890 0 0 {name=lp93 sig_type=std_logic lab=DB_b0}
C {lab_pin.sym} 600 920 0 0 {name=lp94 sig_type=std_logic lab=INN}
C {lab_pin.sym} 640 950 0 0 {name=lp95 sig_type=std_logic lab=CS_b0}
C {lab_pin.sym} 640 920 0 0 {name=lp96 sig_type=std_logic lab=VSS}
T {input pair of segment b0, matched to MPAb0} 560 970 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 920 0 0 {name=MDAb0 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 890 0 0 {name=lp97 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1020 920 0 0 {name=lp98 sig_type=std_logic lab=B0}
C {lab_pin.sym} 1060 950 0 0 {name=lp99 sig_type=std_logic lab=DA_b0}
C {lab_pin.sym} 1060 920 0 0 {name=lp100 sig_type=std_logic lab=VSS}
T {drain switch of segment b0: W=1.0 per unit (W=2 was about a sixth of the node: the ring 16 to 20 % faster, failure notes), about 50 mV at 40 uA and the output's low level; counted in the pair's margin (DR27)} 980 970 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 920 0 0 {name=MDBb0 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 890 0 0 {name=lp101 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1440 920 0 0 {name=lp102 sig_type=std_logic lab=B0}
C {lab_pin.sym} 1480 950 0 0 {name=lp103 sig_type=std_logic lab=DB_b0}
C {lab_pin.sym} 1480 920 0 0 {name=lp104 sig_type=std_logic lab=VSS}
T {drain switch of segment b0, matched to MDAb0} 1400 970 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 920 0 0 {name=MTSb0 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 890 0 0 {name=lp105 sig_type=std_logic lab=CS_b0}
C {lab_pin.sym} 1860 920 0 0 {name=lp106 sig_type=std_logic lab=B0}
C {lab_pin.sym} 1900 950 0 0 {name=lp107 sig_type=std_logic lab=TS_b0}
C {lab_pin.sym} 1900 920 0 0 {name=lp108 sig_type=std_logic lab=VSS}
T {tail switch of segment b0, above the tail: an off segment leaves CS_b0 floating} 1820 970 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 920 0 0 {name=MTb0 L=0.5 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 890 0 0 {name=lp109 sig_type=std_logic lab=TS_b0}
C {lab_pin.sym} 2280 920 0 0 {name=lp110 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2320 950 0 0 {name=lp111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 920 0 0 {name=lp112 sig_type=std_logic lab=VSS}
T {tail of segment b0: W=2.0 L=0.5 a unit, the swing loop's diode copied 1 times; wide for a low vdsat at the crossings, where CS is lowest} 2240 970 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1180 0 0 {name=MIb1P L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1150 0 0 {name=lp113 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 1180 0 0 {name=lp114 sig_type=std_logic lab=B1}
C {lab_pin.sym} 220 1210 0 0 {name=lp115 sig_type=std_logic lab=B1N}
C {lab_pin.sym} 220 1180 0 0 {name=lp116 sig_type=std_logic lab=VDD}
T {inverter of B1: the load switch of segment b1 is on when B1N is low} 140 1230 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1180 0 0 {name=MIb1N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1150 0 0 {name=lp117 sig_type=std_logic lab=B1N}
C {lab_pin.sym} 600 1180 0 0 {name=lp118 sig_type=std_logic lab=B1}
C {lab_pin.sym} 640 1210 0 0 {name=lp119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 1180 0 0 {name=lp120 sig_type=std_logic lab=VSS}
T {inverter of B1 (1.8 V logic)} 560 1230 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1180 0 0 {name=MSWb1 L=0.15 W=2 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1150 0 0 {name=lp121 sig_type=std_logic lab=VRING}
C {lab_pin.sym} 1020 1180 0 0 {name=lp122 sig_type=std_logic lab=B1N}
C {lab_pin.sym} 1060 1210 0 0 {name=lp123 sig_type=std_logic lab=SR_b1}
C {lab_pin.sym} 1060 1180 0 0 {name=lp124 sig_type=std_logic lab=VRING}
T {load switch of segment b1 (2 units): W=2 per unit, about 10 mV at the unit current} 980 1230 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 1180 0 0 {name=MLDb1OUTP L=0.5 W=1 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 1150 0 0 {name=lp125 sig_type=std_logic lab=SR_b1}
C {lab_pin.sym} 1440 1180 0 0 {name=lp126 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1480 1210 0 0 {name=lp127 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1480 1180 0 0 {name=lp128 sig_type=std_logic lab=WELL}
T {diode half of the symmetric load on OUTP, lvt (DR1), L=0.5 W=1 per unit; body on WELL} 1400 1230 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 1180 0 0 {name=MLBb1OUTP L=0.5 W=1 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1900 1150 0 0 {name=lp129 sig_type=std_logic lab=SR_b1}
C {lab_pin.sym} 1860 1180 0 0 {name=lp130 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1900 1210 0 0 {name=lp131 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1900 1180 0 0 {name=lp132 sig_type=std_logic lab=WELL}
T {bias half of the symmetric load on OUTP, gate at VBP; matched to the diode half} 1820 1230 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 1180 0 0 {name=MLDb1OUTN L=0.5 W=1 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 1150 0 0 {name=lp133 sig_type=std_logic lab=SR_b1}
C {lab_pin.sym} 2280 1180 0 0 {name=lp134 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 2320 1210 0 0 {name=lp135 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 2320 1180 0 0 {name=lp136 sig_type=std_logic lab=WELL}
T {diode half of the symmetric load on OUTN, lvt (DR1), L=0.5 W=1 per unit; body on WELL} 2240 1230 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1440 0 0 {name=MLBb1OUTN L=0.5 W=1 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1410 0 0 {name=lp137 sig_type=std_logic lab=SR_b1}
C {lab_pin.sym} 180 1440 0 0 {name=lp138 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 220 1470 0 0 {name=lp139 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 220 1440 0 0 {name=lp140 sig_type=std_logic lab=WELL}
T {bias half of the symmetric load on OUTN, gate at VBP; matched to the diode half} 140 1490 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1440 0 0 {name=MPAb1 L=0.15 W=1.0 nf=2 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1410 0 0 {name=lp141 sig_type=std_logic lab=DA_b1}
C {lab_pin.sym} 600 1440 0 0 {name=lp142 sig_type=std_logic lab=INP}
C {lab_pin.sym} 640 1470 0 0 {name=lp143 sig_type=std_logic lab=CS_b1}
C {lab_pin.sym} 640 1440 0 0 {name=lp144 sig_type=std_logic lab=VSS}
T {input pair of segment b1, minimum L, 0.5 um fingers (narrow: higher Vtn, DR1), W=1.0 a unit: low Vgs keeps the tail saturated} 560 1490 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1440 0 0 {name=MPBb1 L=0.15 W=1.0 nf=2 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1410 0 0 {name=lp145 sig_type=std_logic lab=DB_b1}
C {lab_pin.sym} 1020 1440 0 0 {name=lp146 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1060 1470 0 0 {name=lp147 sig_type=std_logic lab=CS_b1}
C {lab_pin.sym} 1060 1440 0 0 {name=lp148 sig_type=std_logic lab=VSS}
T {input pair of segment b1, matched to MPAb1} 980 1490 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1440 0 0 {name=MDAb1 L=0.15 W=1.0 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1410 0 0 {name=lp149 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1440 1440 0 0 {name=lp150 sig_type=std_logic lab=B1}
C {lab_pin.sym} 1480 1470 0 0 {name=lp151 sig_type=std_logic lab=DA_b1}
C {lab_pin.sym} 1480 1440 0 0 {name=lp152 sig_type=std_logic lab=VSS}
T {drain switch of segment b1: W=1.0 per unit (W=2 was about a sixth of the node: the ring 16 to 20 % faster, failure notes), about 50 mV at 40 uA and the output's low level; counted in the pair's margin (DR27)} 1400 1490 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 1440 0 0 {name=MDBb1 L=0.15 W=1.0 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 1410 0 0 {name=lp153 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1860 1440 0 0 {name=lp154 sig_type=std_logic lab=B1}
C {lab_pin.sym} 1900 1470 0 0 {name=lp155 sig_type=std_logic lab=DB_b1}
C {lab_pin.sym} 1900 1440 0 0 {name=lp156 sig_type=std_logic lab=VSS}
T {drain switch of segment b1, matched to MDAb1} 1820 1490 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1440 0 0 {name=MTSb1 L=0.15 W=2 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 1410 0 0 {name=lp157 sig_type=std_logic lab=CS_b1}
C {lab_pin.sym} 2280 1440 0 0 {name=lp158 sig_type=std_logic lab=B1}
C {lab_pin.sym} 2320 1470 0 0 {name=lp159 sig_type=std_logic lab=TS_b1}
C {lab_pin.sym} 2320 1440 0 0 {name=lp160 sig_type=std_logic lab=VSS}
T {tail switch of segment b1, above the tail: an off segment leaves CS_b1 floating} 2240 1490 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1700 0 0 {name=MTb1 L=0.5 W=2.0 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1670 0 0 {name=lp161 sig_type=std_logic lab=TS_b1}
C {lab_pin.sym} 180 1700 0 0 {name=lp162 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 220 1730 0 0 {name=lp163 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 1700 0 0 {name=lp164 sig_type=std_logic lab=VSS}
T {tail of segment b1: W=2.0 L=0.5 a unit, the swing loop's diode copied 2 times; wide for a low vdsat at the crossings, where CS is lowest} 140 1750 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 1700 0 0 {name=MIb2P L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1670 0 0 {name=lp165 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 1700 0 0 {name=lp166 sig_type=std_logic lab=B2}
C {lab_pin.sym} 640 1730 0 0 {name=lp167 sig_type=std_logic lab=B2N}
C {lab_pin.sym} 640 1700 0 0 {name=lp168 sig_type=std_logic lab=VDD}
T {inverter of B2: the load switch of segment b2 is on when B2N is low} 560 1750 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1700 0 0 {name=MIb2N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1670 0 0 {name=lp169 sig_type=std_logic lab=B2N}
C {lab_pin.sym} 1020 1700 0 0 {name=lp170 sig_type=std_logic lab=B2}
C {lab_pin.sym} 1060 1730 0 0 {name=lp171 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 1700 0 0 {name=lp172 sig_type=std_logic lab=VSS}
T {inverter of B2 (1.8 V logic)} 980 1750 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 1700 0 0 {name=MSWb2 L=0.15 W=2 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1670 0 0 {name=lp173 sig_type=std_logic lab=VRING}
C {lab_pin.sym} 1440 1700 0 0 {name=lp174 sig_type=std_logic lab=B2N}
C {lab_pin.sym} 1480 1730 0 0 {name=lp175 sig_type=std_logic lab=SR_b2}
C {lab_pin.sym} 1480 1700 0 0 {name=lp176 sig_type=std_logic lab=VRING}
T {load switch of segment b2 (4 units): W=2 per unit, about 10 mV at the unit current} 1400 1750 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 1700 0 0 {name=MLDb2OUTP L=0.5 W=1 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1900 1670 0 0 {name=lp177 sig_type=std_logic lab=SR_b2}
C {lab_pin.sym} 1860 1700 0 0 {name=lp178 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1900 1730 0 0 {name=lp179 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1900 1700 0 0 {name=lp180 sig_type=std_logic lab=WELL}
T {diode half of the symmetric load on OUTP, lvt (DR1), L=0.5 W=1 per unit; body on WELL} 1820 1750 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 1700 0 0 {name=MLBb2OUTP L=0.5 W=1 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 1670 0 0 {name=lp181 sig_type=std_logic lab=SR_b2}
C {lab_pin.sym} 2280 1700 0 0 {name=lp182 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2320 1730 0 0 {name=lp183 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 2320 1700 0 0 {name=lp184 sig_type=std_logic lab=WELL}
T {bias half of the symmetric load on OUTP, gate at VBP; matched to the diode half} 2240 1750 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1960 0 0 {name=MLDb2OUTN L=0.5 W=1 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1930 0 0 {name=lp185 sig_type=std_logic lab=SR_b2}
C {lab_pin.sym} 180 1960 0 0 {name=lp186 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 220 1990 0 0 {name=lp187 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 220 1960 0 0 {name=lp188 sig_type=std_logic lab=WELL}
T {diode half of the symmetric load on OUTN, lvt (DR1), L=0.5 W=1 per unit; body on WELL} 140 2010 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 1960 0 0 {name=MLBb2OUTN L=0.5 W=1 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 1930 0 0 {name=lp189 sig_type=std_logic lab=SR_b2}
C {lab_pin.sym} 600 1960 0 0 {name=lp190 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 640 1990 0 0 {name=lp191 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 640 1960 0 0 {name=lp192 sig_type=std_logic lab=WELL}
T {bias half of the symmetric load on OUTN, gate at VBP; matched to the diode half} 560 2010 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1960 0 0 {name=MPAb2 L=0.15 W=1.0 nf=2 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1930 0 0 {name=lp193 sig_type=std_logic lab=DA_b2}
C {lab_pin.sym} 1020 1960 0 0 {name=lp194 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1060 1990 0 0 {name=lp195 sig_type=std_logic lab=CS_b2}
C {lab_pin.sym} 1060 1960 0 0 {name=lp196 sig_type=std_logic lab=VSS}
T {input pair of segment b2, minimum L, 0.5 um fingers (narrow: higher Vtn, DR1), W=1.0 a unit: low Vgs keeps the tail saturated} 980 2010 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1960 0 0 {name=MPBb2 L=0.15 W=1.0 nf=2 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1930 0 0 {name=lp197 sig_type=std_logic lab=DB_b2}
C {lab_pin.sym} 1440 1960 0 0 {name=lp198 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1480 1990 0 0 {name=lp199 sig_type=std_logic lab=CS_b2}
C {lab_pin.sym} 1480 1960 0 0 {name=lp200 sig_type=std_logic lab=VSS}
T {input pair of segment b2, matched to MPAb2} 1400 2010 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 1960 0 0 {name=MDAb2 L=0.15 W=1.0 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 1930 0 0 {name=lp201 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1860 1960 0 0 {name=lp202 sig_type=std_logic lab=B2}
C {lab_pin.sym} 1900 1990 0 0 {name=lp203 sig_type=std_logic lab=DA_b2}
C {lab_pin.sym} 1900 1960 0 0 {name=lp204 sig_type=std_logic lab=VSS}
T {drain switch of segment b2: W=1.0 per unit (W=2 was about a sixth of the node: the ring 16 to 20 % faster, failure notes), about 50 mV at 40 uA and the output's low level; counted in the pair's margin (DR27)} 1820 2010 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1960 0 0 {name=MDBb2 L=0.15 W=1.0 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 1930 0 0 {name=lp205 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 2280 1960 0 0 {name=lp206 sig_type=std_logic lab=B2}
C {lab_pin.sym} 2320 1990 0 0 {name=lp207 sig_type=std_logic lab=DB_b2}
C {lab_pin.sym} 2320 1960 0 0 {name=lp208 sig_type=std_logic lab=VSS}
T {drain switch of segment b2, matched to MDAb2} 2240 2010 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2220 0 0 {name=MTSb2 L=0.15 W=2 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2190 0 0 {name=lp209 sig_type=std_logic lab=CS_b2}
C {lab_pin.sym} 180 2220 0 0 {name=lp210 sig_type=std_logic lab=B2}
C {lab_pin.sym} 220 2250 0 0 {name=lp211 sig_type=std_logic lab=TS_b2}
C {lab_pin.sym} 220 2220 0 0 {name=lp212 sig_type=std_logic lab=VSS}
T {tail switch of segment b2, above the tail: an off segment leaves CS_b2 floating} 140 2270 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 2220 0 0 {name=MTb2 L=0.5 W=2.0 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 2190 0 0 {name=lp213 sig_type=std_logic lab=TS_b2}
C {lab_pin.sym} 600 2220 0 0 {name=lp214 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 640 2250 0 0 {name=lp215 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 2220 0 0 {name=lp216 sig_type=std_logic lab=VSS}
T {tail of segment b2: W=2.0 L=0.5 a unit, the swing loop's diode copied 4 times; wide for a low vdsat at the crossings, where CS is lowest} 560 2270 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 2220 0 0 {name=MIb3P L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 2190 0 0 {name=lp217 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 2220 0 0 {name=lp218 sig_type=std_logic lab=B3}
C {lab_pin.sym} 1060 2250 0 0 {name=lp219 sig_type=std_logic lab=B3N}
C {lab_pin.sym} 1060 2220 0 0 {name=lp220 sig_type=std_logic lab=VDD}
T {inverter of B3: the load switch of segment b3 is on when B3N is low} 980 2270 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 2220 0 0 {name=MIb3N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 2190 0 0 {name=lp221 sig_type=std_logic lab=B3N}
C {lab_pin.sym} 1440 2220 0 0 {name=lp222 sig_type=std_logic lab=B3}
C {lab_pin.sym} 1480 2250 0 0 {name=lp223 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 2220 0 0 {name=lp224 sig_type=std_logic lab=VSS}
T {inverter of B3 (1.8 V logic)} 1400 2270 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 2220 0 0 {name=MSWb3 L=0.15 W=2 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 2190 0 0 {name=lp225 sig_type=std_logic lab=VRING}
C {lab_pin.sym} 1860 2220 0 0 {name=lp226 sig_type=std_logic lab=B3N}
C {lab_pin.sym} 1900 2250 0 0 {name=lp227 sig_type=std_logic lab=SR_b3}
C {lab_pin.sym} 1900 2220 0 0 {name=lp228 sig_type=std_logic lab=VRING}
T {load switch of segment b3 (8 units): W=2 per unit, about 10 mV at the unit current} 1820 2270 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 2220 0 0 {name=MLDb3OUTP L=0.5 W=1 nf=1 mult=8 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 2190 0 0 {name=lp229 sig_type=std_logic lab=SR_b3}
C {lab_pin.sym} 2280 2220 0 0 {name=lp230 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 2320 2250 0 0 {name=lp231 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 2320 2220 0 0 {name=lp232 sig_type=std_logic lab=WELL}
T {diode half of the symmetric load on OUTP, lvt (DR1), L=0.5 W=1 per unit; body on WELL} 2240 2270 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 2480 0 0 {name=MLBb3OUTP L=0.5 W=1 nf=1 mult=8 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 2450 0 0 {name=lp233 sig_type=std_logic lab=SR_b3}
C {lab_pin.sym} 180 2480 0 0 {name=lp234 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 220 2510 0 0 {name=lp235 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 220 2480 0 0 {name=lp236 sig_type=std_logic lab=WELL}
T {bias half of the symmetric load on OUTP, gate at VBP; matched to the diode half} 140 2530 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 2480 0 0 {name=MLDb3OUTN L=0.5 W=1 nf=1 mult=8 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 2450 0 0 {name=lp237 sig_type=std_logic lab=SR_b3}
C {lab_pin.sym} 600 2480 0 0 {name=lp238 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 640 2510 0 0 {name=lp239 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 640 2480 0 0 {name=lp240 sig_type=std_logic lab=WELL}
T {diode half of the symmetric load on OUTN, lvt (DR1), L=0.5 W=1 per unit; body on WELL} 560 2530 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 2480 0 0 {name=MLBb3OUTN L=0.5 W=1 nf=1 mult=8 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 2450 0 0 {name=lp241 sig_type=std_logic lab=SR_b3}
C {lab_pin.sym} 1020 2480 0 0 {name=lp242 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1060 2510 0 0 {name=lp243 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1060 2480 0 0 {name=lp244 sig_type=std_logic lab=WELL}
T {bias half of the symmetric load on OUTN, gate at VBP; matched to the diode half} 980 2530 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 2480 0 0 {name=MPAb3 L=0.15 W=1.0 nf=2 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 2450 0 0 {name=lp245 sig_type=std_logic lab=DA_b3}
C {lab_pin.sym} 1440 2480 0 0 {name=lp246 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1480 2510 0 0 {name=lp247 sig_type=std_logic lab=CS_b3}
C {lab_pin.sym} 1480 2480 0 0 {name=lp248 sig_type=std_logic lab=VSS}
T {input pair of segment b3, minimum L, 0.5 um fingers (narrow: higher Vtn, DR1), W=1.0 a unit: low Vgs keeps the tail saturated} 1400 2530 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 2480 0 0 {name=MPBb3 L=0.15 W=1.0 nf=2 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 2450 0 0 {name=lp249 sig_type=std_logic lab=DB_b3}
C {lab_pin.sym} 1860 2480 0 0 {name=lp250 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1900 2510 0 0 {name=lp251 sig_type=std_logic lab=CS_b3}
C {lab_pin.sym} 1900 2480 0 0 {name=lp252 sig_type=std_logic lab=VSS}
T {input pair of segment b3, matched to MPAb3} 1820 2530 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 2480 0 0 {name=MDAb3 L=0.15 W=1.0 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 2450 0 0 {name=lp253 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 2280 2480 0 0 {name=lp254 sig_type=std_logic lab=B3}
C {lab_pin.sym} 2320 2510 0 0 {name=lp255 sig_type=std_logic lab=DA_b3}
C {lab_pin.sym} 2320 2480 0 0 {name=lp256 sig_type=std_logic lab=VSS}
T {drain switch of segment b3: W=1.0 per unit (W=2 was about a sixth of the node: the ring 16 to 20 % faster, failure notes), about 50 mV at 40 uA and the output's low level; counted in the pair's margin (DR27)} 2240 2530 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2740 0 0 {name=MDBb3 L=0.15 W=1.0 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2710 0 0 {name=lp257 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 180 2740 0 0 {name=lp258 sig_type=std_logic lab=B3}
C {lab_pin.sym} 220 2770 0 0 {name=lp259 sig_type=std_logic lab=DB_b3}
C {lab_pin.sym} 220 2740 0 0 {name=lp260 sig_type=std_logic lab=VSS}
T {drain switch of segment b3, matched to MDAb3} 140 2790 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 2740 0 0 {name=MTSb3 L=0.15 W=2 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 2710 0 0 {name=lp261 sig_type=std_logic lab=CS_b3}
C {lab_pin.sym} 600 2740 0 0 {name=lp262 sig_type=std_logic lab=B3}
C {lab_pin.sym} 640 2770 0 0 {name=lp263 sig_type=std_logic lab=TS_b3}
C {lab_pin.sym} 640 2740 0 0 {name=lp264 sig_type=std_logic lab=VSS}
T {tail switch of segment b3, above the tail: an off segment leaves CS_b3 floating} 560 2790 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2740 0 0 {name=MTb3 L=0.5 W=2.0 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 2710 0 0 {name=lp265 sig_type=std_logic lab=TS_b3}
C {lab_pin.sym} 1020 2740 0 0 {name=lp266 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1060 2770 0 0 {name=lp267 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 2740 0 0 {name=lp268 sig_type=std_logic lab=VSS}
T {tail of segment b3: W=2.0 L=0.5 a unit, the swing loop's diode copied 8 times; wide for a low vdsat at the crossings, where CS is lowest} 980 2790 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 2740 0 0 {name=MIb4P L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 2710 0 0 {name=lp269 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1440 2740 0 0 {name=lp270 sig_type=std_logic lab=B4}
C {lab_pin.sym} 1480 2770 0 0 {name=lp271 sig_type=std_logic lab=B4N}
C {lab_pin.sym} 1480 2740 0 0 {name=lp272 sig_type=std_logic lab=VDD}
T {inverter of B4: the load switch of segment b4 is on when B4N is low} 1400 2790 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 2740 0 0 {name=MIb4N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 2710 0 0 {name=lp273 sig_type=std_logic lab=B4N}
C {lab_pin.sym} 1860 2740 0 0 {name=lp274 sig_type=std_logic lab=B4}
C {lab_pin.sym} 1900 2770 0 0 {name=lp275 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1900 2740 0 0 {name=lp276 sig_type=std_logic lab=VSS}
T {inverter of B4 (1.8 V logic)} 1820 2790 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 2740 0 0 {name=MSWb4 L=0.15 W=2 nf=1 mult=16 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 2710 0 0 {name=lp277 sig_type=std_logic lab=VRING}
C {lab_pin.sym} 2280 2740 0 0 {name=lp278 sig_type=std_logic lab=B4N}
C {lab_pin.sym} 2320 2770 0 0 {name=lp279 sig_type=std_logic lab=SR_b4}
C {lab_pin.sym} 2320 2740 0 0 {name=lp280 sig_type=std_logic lab=VRING}
T {load switch of segment b4 (16 units): W=2 per unit, about 10 mV at the unit current} 2240 2790 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 3000 0 0 {name=MLDb4OUTP L=0.5 W=1 nf=1 mult=16 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 2970 0 0 {name=lp281 sig_type=std_logic lab=SR_b4}
C {lab_pin.sym} 180 3000 0 0 {name=lp282 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 220 3030 0 0 {name=lp283 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 220 3000 0 0 {name=lp284 sig_type=std_logic lab=WELL}
T {diode half of the symmetric load on OUTP, lvt (DR1), L=0.5 W=1 per unit; body on WELL} 140 3050 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 3000 0 0 {name=MLBb4OUTP L=0.5 W=1 nf=1 mult=16 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 2970 0 0 {name=lp285 sig_type=std_logic lab=SR_b4}
C {lab_pin.sym} 600 3000 0 0 {name=lp286 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 640 3030 0 0 {name=lp287 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 640 3000 0 0 {name=lp288 sig_type=std_logic lab=WELL}
T {bias half of the symmetric load on OUTP, gate at VBP; matched to the diode half} 560 3050 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 3000 0 0 {name=MLDb4OUTN L=0.5 W=1 nf=1 mult=16 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 2970 0 0 {name=lp289 sig_type=std_logic lab=SR_b4}
C {lab_pin.sym} 1020 3000 0 0 {name=lp290 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1060 3030 0 0 {name=lp291 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1060 3000 0 0 {name=lp292 sig_type=std_logic lab=WELL}
T {diode half of the symmetric load on OUTN, lvt (DR1), L=0.5 W=1 per unit; body on WELL} 980 3050 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 3000 0 0 {name=MLBb4OUTN L=0.5 W=1 nf=1 mult=16 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 2970 0 0 {name=lp293 sig_type=std_logic lab=SR_b4}
C {lab_pin.sym} 1440 3000 0 0 {name=lp294 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1480 3030 0 0 {name=lp295 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1480 3000 0 0 {name=lp296 sig_type=std_logic lab=WELL}
T {bias half of the symmetric load on OUTN, gate at VBP; matched to the diode half} 1400 3050 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 3000 0 0 {name=MPAb4 L=0.15 W=1.0 nf=2 mult=16 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 2970 0 0 {name=lp297 sig_type=std_logic lab=DA_b4}
C {lab_pin.sym} 1860 3000 0 0 {name=lp298 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1900 3030 0 0 {name=lp299 sig_type=std_logic lab=CS_b4}
C {lab_pin.sym} 1900 3000 0 0 {name=lp300 sig_type=std_logic lab=VSS}
T {input pair of segment b4, minimum L, 0.5 um fingers (narrow: higher Vtn, DR1), W=1.0 a unit: low Vgs keeps the tail saturated} 1820 3050 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 3000 0 0 {name=MPBb4 L=0.15 W=1.0 nf=2 mult=16 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 2970 0 0 {name=lp301 sig_type=std_logic lab=DB_b4}
C {lab_pin.sym} 2280 3000 0 0 {name=lp302 sig_type=std_logic lab=INN}
C {lab_pin.sym} 2320 3030 0 0 {name=lp303 sig_type=std_logic lab=CS_b4}
C {lab_pin.sym} 2320 3000 0 0 {name=lp304 sig_type=std_logic lab=VSS}
T {input pair of segment b4, matched to MPAb4} 2240 3050 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 3260 0 0 {name=MDAb4 L=0.15 W=1.0 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 3230 0 0 {name=lp305 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 180 3260 0 0 {name=lp306 sig_type=std_logic lab=B4}
C {lab_pin.sym} 220 3290 0 0 {name=lp307 sig_type=std_logic lab=DA_b4}
C {lab_pin.sym} 220 3260 0 0 {name=lp308 sig_type=std_logic lab=VSS}
T {drain switch of segment b4: W=1.0 per unit (W=2 was about a sixth of the node: the ring 16 to 20 % faster, failure notes), about 50 mV at 40 uA and the output's low level; counted in the pair's margin (DR27)} 140 3310 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 3260 0 0 {name=MDBb4 L=0.15 W=1.0 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 3230 0 0 {name=lp309 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 600 3260 0 0 {name=lp310 sig_type=std_logic lab=B4}
C {lab_pin.sym} 640 3290 0 0 {name=lp311 sig_type=std_logic lab=DB_b4}
C {lab_pin.sym} 640 3260 0 0 {name=lp312 sig_type=std_logic lab=VSS}
T {drain switch of segment b4, matched to MDAb4} 560 3310 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 3260 0 0 {name=MTSb4 L=0.15 W=2 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 3230 0 0 {name=lp313 sig_type=std_logic lab=CS_b4}
C {lab_pin.sym} 1020 3260 0 0 {name=lp314 sig_type=std_logic lab=B4}
C {lab_pin.sym} 1060 3290 0 0 {name=lp315 sig_type=std_logic lab=TS_b4}
C {lab_pin.sym} 1060 3260 0 0 {name=lp316 sig_type=std_logic lab=VSS}
T {tail switch of segment b4, above the tail: an off segment leaves CS_b4 floating} 980 3310 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 3260 0 0 {name=MTb4 L=0.5 W=2.0 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 3230 0 0 {name=lp317 sig_type=std_logic lab=TS_b4}
C {lab_pin.sym} 1440 3260 0 0 {name=lp318 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1480 3290 0 0 {name=lp319 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 3260 0 0 {name=lp320 sig_type=std_logic lab=VSS}
T {tail of segment b4: W=2.0 L=0.5 a unit, the swing loop's diode copied 16 times; wide for a low vdsat at the crossings, where CS is lowest} 1400 3310 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 3260 0 0 {name=MIb5P L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 3230 0 0 {name=lp321 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1860 3260 0 0 {name=lp322 sig_type=std_logic lab=B5}
C {lab_pin.sym} 1900 3290 0 0 {name=lp323 sig_type=std_logic lab=B5N}
C {lab_pin.sym} 1900 3260 0 0 {name=lp324 sig_type=std_logic lab=VDD}
T {inverter of B5: the load switch of segment b5 is on when B5N is low} 1820 3310 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 3260 0 0 {name=MIb5N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 3230 0 0 {name=lp325 sig_type=std_logic lab=B5N}
C {lab_pin.sym} 2280 3260 0 0 {name=lp326 sig_type=std_logic lab=B5}
C {lab_pin.sym} 2320 3290 0 0 {name=lp327 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 3260 0 0 {name=lp328 sig_type=std_logic lab=VSS}
T {inverter of B5 (1.8 V logic)} 2240 3310 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 3520 0 0 {name=MSWb5 L=0.15 W=2 nf=1 mult=32 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 3490 0 0 {name=lp329 sig_type=std_logic lab=VRING}
C {lab_pin.sym} 180 3520 0 0 {name=lp330 sig_type=std_logic lab=B5N}
C {lab_pin.sym} 220 3550 0 0 {name=lp331 sig_type=std_logic lab=SR_b5}
C {lab_pin.sym} 220 3520 0 0 {name=lp332 sig_type=std_logic lab=VRING}
T {load switch of segment b5 (32 units): W=2 per unit, about 10 mV at the unit current} 140 3570 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 3520 0 0 {name=MLDb5OUTP L=0.5 W=1 nf=1 mult=32 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 3490 0 0 {name=lp333 sig_type=std_logic lab=SR_b5}
C {lab_pin.sym} 600 3520 0 0 {name=lp334 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 640 3550 0 0 {name=lp335 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 640 3520 0 0 {name=lp336 sig_type=std_logic lab=WELL}
T {diode half of the symmetric load on OUTP, lvt (DR1), L=0.5 W=1 per unit; body on WELL} 560 3570 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 3520 0 0 {name=MLBb5OUTP L=0.5 W=1 nf=1 mult=32 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 3490 0 0 {name=lp337 sig_type=std_logic lab=SR_b5}
C {lab_pin.sym} 1020 3520 0 0 {name=lp338 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1060 3550 0 0 {name=lp339 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1060 3520 0 0 {name=lp340 sig_type=std_logic lab=WELL}
T {bias half of the symmetric load on OUTP, gate at VBP; matched to the diode half} 980 3570 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 3520 0 0 {name=MLDb5OUTN L=0.5 W=1 nf=1 mult=32 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 3490 0 0 {name=lp341 sig_type=std_logic lab=SR_b5}
C {lab_pin.sym} 1440 3520 0 0 {name=lp342 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1480 3550 0 0 {name=lp343 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1480 3520 0 0 {name=lp344 sig_type=std_logic lab=WELL}
T {diode half of the symmetric load on OUTN, lvt (DR1), L=0.5 W=1 per unit; body on WELL} 1400 3570 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 3520 0 0 {name=MLBb5OUTN L=0.5 W=1 nf=1 mult=32 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1900 3490 0 0 {name=lp345 sig_type=std_logic lab=SR_b5}
C {lab_pin.sym} 1860 3520 0 0 {name=lp346 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1900 3550 0 0 {name=lp347 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1900 3520 0 0 {name=lp348 sig_type=std_logic lab=WELL}
T {bias half of the symmetric load on OUTN, gate at VBP; matched to the diode half} 1820 3570 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 3520 0 0 {name=MPAb5 L=0.15 W=1.0 nf=2 mult=32 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 3490 0 0 {name=lp349 sig_type=std_logic lab=DA_b5}
C {lab_pin.sym} 2280 3520 0 0 {name=lp350 sig_type=std_logic lab=INP}
C {lab_pin.sym} 2320 3550 0 0 {name=lp351 sig_type=std_logic lab=CS_b5}
C {lab_pin.sym} 2320 3520 0 0 {name=lp352 sig_type=std_logic lab=VSS}
T {input pair of segment b5, minimum L, 0.5 um fingers (narrow: higher Vtn, DR1), W=1.0 a unit: low Vgs keeps the tail saturated} 2240 3570 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 3780 0 0 {name=MPBb5 L=0.15 W=1.0 nf=2 mult=32 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 3750 0 0 {name=lp353 sig_type=std_logic lab=DB_b5}
C {lab_pin.sym} 180 3780 0 0 {name=lp354 sig_type=std_logic lab=INN}
C {lab_pin.sym} 220 3810 0 0 {name=lp355 sig_type=std_logic lab=CS_b5}
C {lab_pin.sym} 220 3780 0 0 {name=lp356 sig_type=std_logic lab=VSS}
T {input pair of segment b5, matched to MPAb5} 140 3830 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 3780 0 0 {name=MDAb5 L=0.15 W=1.0 nf=1 mult=32 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 3750 0 0 {name=lp357 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 600 3780 0 0 {name=lp358 sig_type=std_logic lab=B5}
C {lab_pin.sym} 640 3810 0 0 {name=lp359 sig_type=std_logic lab=DA_b5}
C {lab_pin.sym} 640 3780 0 0 {name=lp360 sig_type=std_logic lab=VSS}
T {drain switch of segment b5: W=1.0 per unit (W=2 was about a sixth of the node: the ring 16 to 20 % faster, failure notes), about 50 mV at 40 uA and the output's low level; counted in the pair's margin (DR27)} 560 3830 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 3780 0 0 {name=MDBb5 L=0.15 W=1.0 nf=1 mult=32 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 3750 0 0 {name=lp361 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1020 3780 0 0 {name=lp362 sig_type=std_logic lab=B5}
C {lab_pin.sym} 1060 3810 0 0 {name=lp363 sig_type=std_logic lab=DB_b5}
C {lab_pin.sym} 1060 3780 0 0 {name=lp364 sig_type=std_logic lab=VSS}
T {drain switch of segment b5, matched to MDAb5} 980 3830 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 3780 0 0 {name=MTSb5 L=0.15 W=2 nf=1 mult=32 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 3750 0 0 {name=lp365 sig_type=std_logic lab=CS_b5}
C {lab_pin.sym} 1440 3780 0 0 {name=lp366 sig_type=std_logic lab=B5}
C {lab_pin.sym} 1480 3810 0 0 {name=lp367 sig_type=std_logic lab=TS_b5}
C {lab_pin.sym} 1480 3780 0 0 {name=lp368 sig_type=std_logic lab=VSS}
T {tail switch of segment b5, above the tail: an off segment leaves CS_b5 floating} 1400 3830 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 3780 0 0 {name=MTb5 L=0.5 W=2.0 nf=1 mult=32 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 3750 0 0 {name=lp369 sig_type=std_logic lab=TS_b5}
C {lab_pin.sym} 1860 3780 0 0 {name=lp370 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1900 3810 0 0 {name=lp371 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1900 3780 0 0 {name=lp372 sig_type=std_logic lab=VSS}
T {tail of segment b5: W=2.0 L=0.5 a unit, the swing loop's diode copied 32 times; wide for a low vdsat at the crossings, where CS is lowest} 1820 3830 0 0 0.18 0.18 {}
C {capa.sym} 2300 3780 0 0 {name=CWOUTP m=1 value=20f footprint=1206 device=capacitor lvs_ignore=open}
C {lab_pin.sym} 2300 3750 0 0 {name=lp373 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 2300 3810 0 0 {name=lp374 sig_type=std_logic lab=VSS}
T {wire-load estimate: 20f on OUTP (routing to the next stage and the buffer tap), for the schematic runs of the loop until the extracted ring is back in it; lvs_ignore=open: left out of the LVS netlist (make netlists, build/netlist_lvs), where the drawn ring brings its own wiring} 2240 3830 0 0 0.18 0.18 {}
C {capa.sym} 200 4040 0 0 {name=CWOUTN m=1 value=20f footprint=1206 device=capacitor lvs_ignore=open}
C {lab_pin.sym} 200 4010 0 0 {name=lp375 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 200 4070 0 0 {name=lp376 sig_type=std_logic lab=VSS}
T {wire-load estimate: 20f on OUTN, as on OUTP; lvs_ignore=open} 140 4090 0 0 0.18 0.18 {}
