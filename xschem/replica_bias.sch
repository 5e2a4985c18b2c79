v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {replica_bias} 0 -160 0 0 0.4 0.4 {}
T {replica_bias: half-cell replica of ONE unit segment of the delay cell plus an amplifier that sets VBN (the tails)} 0 -120 0 0 0.25 0.25 {}
T {so that the unit load drops VSW at the unit current for any WELL. VBP = VRING - VSW drives the bias halves of the loads.} 0 -100 0 0 0.25 0.25 {}
T {VSW = 0.88 (VRING - VLR), VLR the source of a unit-pair copy at about the full unit current: it tracks Vtn (DR1), never VREF.} 0 -80 0 0 0.25 0.25 {}
T {EN = 1 on (1.8 V logic); EN = 0 turns the amplifier and the mirrors off and holds VBN low.} 0 -60 0 0 0.25 0.25 {}
T {NBIAS: gate of the 10 uA reference diode (nfet_01v8 W=2 L=2); mirrored with L=2 devices, W=2 per 10 uA.} 0 -40 0 0 0.25 0.25 {}
C {iopin.sym} -200 140 0 0 {name=p1 lab=VDD}
C {lab_pin.sym} -200 140 0 0 {name=lp1 sig_type=std_logic lab=VDD}
C {iopin.sym} -200 160 0 0 {name=p2 lab=VSS}
C {lab_pin.sym} -200 160 0 0 {name=lp2 sig_type=std_logic lab=VSS}
C {iopin.sym} -200 180 0 0 {name=p3 lab=VRING}
C {lab_pin.sym} -200 180 0 0 {name=lp3 sig_type=std_logic lab=VRING}
C {iopin.sym} -200 200 0 0 {name=p4 lab=WELL}
C {lab_pin.sym} -200 200 0 0 {name=lp4 sig_type=std_logic lab=WELL}
C {ipin.sym} -200 220 0 0 {name=p5 lab=NBIAS}
C {lab_pin.sym} -200 220 0 0 {name=lp5 sig_type=std_logic lab=NBIAS}
C {ipin.sym} -200 240 0 0 {name=p6 lab=EN}
C {lab_pin.sym} -200 240 0 0 {name=lp6 sig_type=std_logic lab=EN}
C {opin.sym} -200 260 0 0 {name=p7 lab=VBN}
C {lab_pin.sym} -200 260 0 0 {name=lp7 sig_type=std_logic lab=VBN}
C {opin.sym} -200 280 0 0 {name=p8 lab=VBP}
C {lab_pin.sym} -200 280 0 0 {name=lp8 sig_type=std_logic lab=VBP}
C {sky130_fd_pr/pfet_01v8.sym} 200 140 0 0 {name=MIEP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=lp10 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 180 140 0 0 {name=lp11 sig_type=std_logic lab=EN}
C {lab_pin.sym} 220 110 0 0 {name=lp12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 140 0 0 {name=lp13 sig_type=std_logic lab=VDD}
T {EN inverter} 140 190 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 140 0 0 {name=MIEN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 110 0 0 {name=lp14 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 600 140 0 0 {name=lp15 sig_type=std_logic lab=EN}
C {lab_pin.sym} 640 170 0 0 {name=lp16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 140 0 0 {name=lp17 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 140 0 0 {name=MB1 L=2 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 110 0 0 {name=lp18 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1020 140 0 0 {name=lp19 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 1060 170 0 0 {name=lp20 sig_type=std_logic lab=MBS}
C {lab_pin.sym} 1060 140 0 0 {name=lp21 sig_type=std_logic lab=VSS}
T {mirror of the 10 uA reference diode (W=2 L=2 per 10 uA): 40 uA into the pfet diode} 980 190 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 140 0 0 {name=MBS L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 110 0 0 {name=lp22 sig_type=std_logic lab=MBS}
C {lab_pin.sym} 1440 140 0 0 {name=lp23 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1480 170 0 0 {name=lp24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 140 0 0 {name=lp25 sig_type=std_logic lab=VSS}
T {enable switch of the mirror} 1400 190 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 140 0 0 {name=MPB L=1 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 170 0 0 {name=lp26 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1860 140 0 0 {name=lp27 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1900 110 0 0 {name=lp28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1900 140 0 0 {name=lp29 sig_type=std_logic lab=VDD}
T {pfet diode, 40 uA, L=1 for matching} 1820 190 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 140 0 0 {name=MPEN L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 170 0 0 {name=lp30 sig_type=std_logic lab=P1}
C {lab_pin.sym} 2280 140 0 0 {name=lp31 sig_type=std_logic lab=EN}
C {lab_pin.sym} 2320 110 0 0 {name=lp32 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2320 140 0 0 {name=lp33 sig_type=std_logic lab=VDD}
T {pulls P1 to VDD when EN=0: the amplifier is off} 2240 190 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=MPT L=1 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 430 0 0 {name=lp34 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 180 400 0 0 {name=lp35 sig_type=std_logic lab=P1}
C {lab_pin.sym} 220 370 0 0 {name=lp36 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 400 0 0 {name=lp37 sig_type=std_logic lab=VDD}
T {amplifier tail, 80 uA (2x the diode)} 140 450 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 400 0 0 {name=MA1 L=0.5 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 430 0 0 {name=lp38 sig_type=std_logic lab=OA1}
C {lab_pin.sym} 600 400 0 0 {name=lp39 sig_type=std_logic lab=VREPL}
C {lab_pin.sym} 640 370 0 0 {name=lp40 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 640 400 0 0 {name=lp41 sig_type=std_logic lab=TAIL}
T {amplifier input (+): the replica node; pfet inputs for the 0.6 V common mode and lower flicker} 560 450 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 400 0 0 {name=MA2 L=0.5 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 430 0 0 {name=lp42 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1020 400 0 0 {name=lp43 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1060 370 0 0 {name=lp44 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1060 400 0 0 {name=lp45 sig_type=std_logic lab=TAIL}
T {amplifier input (-): the filtered swing reference VBP} 980 450 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 400 0 0 {name=MA3 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 370 0 0 {name=lp46 sig_type=std_logic lab=OA1}
C {lab_pin.sym} 1440 400 0 0 {name=lp47 sig_type=std_logic lab=OA1}
C {lab_pin.sym} 1480 430 0 0 {name=lp48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 400 0 0 {name=lp49 sig_type=std_logic lab=VSS}
T {mirror load} 1400 450 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 400 0 0 {name=MA4 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 370 0 0 {name=lp50 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1860 400 0 0 {name=lp51 sig_type=std_logic lab=OA1}
C {lab_pin.sym} 1900 430 0 0 {name=lp52 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1900 400 0 0 {name=lp53 sig_type=std_logic lab=VSS}
T {mirror load; its drain is VBN, which drives every tail of the ring (about 1 pF)} 1820 450 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 400 0 0 {name=MNEN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 370 0 0 {name=lp54 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2280 400 0 0 {name=lp55 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2320 430 0 0 {name=lp56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 400 0 0 {name=lp57 sig_type=std_logic lab=VSS}
T {holds VBN low when EN=0 (ring stopped)} 2240 450 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 660 0 0 {name=MRS L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 690 0 0 {name=lp58 sig_type=std_logic lab=RSR}
C {lab_pin.sym} 180 660 0 0 {name=lp59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 630 0 0 {name=lp60 sig_type=std_logic lab=VRING}
C {lab_pin.sym} 220 660 0 0 {name=lp61 sig_type=std_logic lab=VRING}
T {replica of one unit: load switch, always on} 140 710 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 660 0 0 {name=MRD L=0.5 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 690 0 0 {name=lp62 sig_type=std_logic lab=VREPL}
C {lab_pin.sym} 600 660 0 0 {name=lp63 sig_type=std_logic lab=VREPL}
C {lab_pin.sym} 640 630 0 0 {name=lp64 sig_type=std_logic lab=RSR}
C {lab_pin.sym} 640 660 0 0 {name=lp65 sig_type=std_logic lab=WELL}
T {replica of one unit: diode half of the load} 560 710 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 660 0 0 {name=MRB L=0.5 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 690 0 0 {name=lp66 sig_type=std_logic lab=VREPL}
C {lab_pin.sym} 1020 660 0 0 {name=lp67 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1060 630 0 0 {name=lp68 sig_type=std_logic lab=RSR}
C {lab_pin.sym} 1060 660 0 0 {name=lp69 sig_type=std_logic lab=WELL}
T {replica of one unit: bias half of the load} 980 710 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 660 0 0 {name=MRP L=0.15 W=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 630 0 0 {name=lp70 sig_type=std_logic lab=VREPL}
C {lab_pin.sym} 1440 660 0 0 {name=lp71 sig_type=std_logic lab=VRING}
C {lab_pin.sym} 1480 690 0 0 {name=lp72 sig_type=std_logic lab=RCS}
C {lab_pin.sym} 1480 660 0 0 {name=lp73 sig_type=std_logic lab=VSS}
T {replica of one unit of the pair, gate at VRING: all the unit current on this side (a swing peak)} 1400 710 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 660 0 0 {name=MRTS L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 630 0 0 {name=lp74 sig_type=std_logic lab=RCS}
C {lab_pin.sym} 1860 660 0 0 {name=lp75 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1900 690 0 0 {name=lp76 sig_type=std_logic lab=RTS}
C {lab_pin.sym} 1900 660 0 0 {name=lp77 sig_type=std_logic lab=VSS}
T {replica of one tail switch (above the tail, as in the cell); EN=0 opens it} 1820 710 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 660 0 0 {name=MRT L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 630 0 0 {name=lp78 sig_type=std_logic lab=RTS}
C {lab_pin.sym} 2280 660 0 0 {name=lp79 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2320 690 0 0 {name=lp80 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 660 0 0 {name=lp81 sig_type=std_logic lab=VSS}
T {replica of one unit tail} 2240 710 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 920 0 0 {name=MVT L=0.15 W=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 890 0 0 {name=lp82 sig_type=std_logic lab=VRING}
C {lab_pin.sym} 180 920 0 0 {name=lp83 sig_type=std_logic lab=VRING}
C {lab_pin.sym} 220 950 0 0 {name=lp84 sig_type=std_logic lab=VLR}
C {lab_pin.sym} 220 920 0 0 {name=lp85 sig_type=std_logic lab=VSS}
T {swing reference: a copy of one unit of the pair, gate at VRING, at 20 uA (about the full unit current): VRING - VLR = Vgs of the pair at a peak, tracking Vtn} 140 970 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 920 0 0 {name=MVM L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 890 0 0 {name=lp86 sig_type=std_logic lab=VLR}
C {lab_pin.sym} 600 920 0 0 {name=lp87 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 640 950 0 0 {name=lp88 sig_type=std_logic lab=MVS}
C {lab_pin.sym} 640 920 0 0 {name=lp89 sig_type=std_logic lab=VSS}
T {20 uA for the swing reference, mirrored from NBIAS (W=2 L=2 per 10 uA), not from VBN so that the loop has no zero-current state} 560 970 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 920 0 0 {name=MVS L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 890 0 0 {name=lp90 sig_type=std_logic lab=MVS}
C {lab_pin.sym} 1020 920 0 0 {name=lp91 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1060 950 0 0 {name=lp92 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 920 0 0 {name=lp93 sig_type=std_logic lab=VSS}
T {enable switch} 980 970 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1460 920 0 0 {name=RDA L=154 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1460 890 0 0 {name=lp94 sig_type=std_logic lab=VRING}
C {lab_pin.sym} 1460 950 0 0 {name=lp95 sig_type=std_logic lab=VTAP}
C {lab_pin.sym} 1440 920 0 0 {name=lp96 sig_type=std_logic lab=VSS}
T {divider, upper part (about 154 kOhm): VTAP = VLR + 0.12 (VRING - VLR)} 1400 970 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1880 920 0 0 {name=RDB L=21 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1880 890 0 0 {name=lp97 sig_type=std_logic lab=VTAP}
C {lab_pin.sym} 1880 950 0 0 {name=lp98 sig_type=std_logic lab=VLR}
C {lab_pin.sym} 1860 920 0 0 {name=lp99 sig_type=std_logic lab=VSS}
T {divider, lower part (about 21 kOhm): VSW = 0.88 Vgs, the margin under the saturation edge (DR1); about 5 uA} 1820 970 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2300 920 0 0 {name=RF L=250 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2300 890 0 0 {name=lp100 sig_type=std_logic lab=VTAP}
C {lab_pin.sym} 2300 950 0 0 {name=lp101 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2280 920 0 0 {name=lp102 sig_type=std_logic lab=VSS}
T {swing-reference filter resistor, xhigh_po, about 1.8 MOhm (DR13)} 2240 970 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1180 0 0 {name=CF model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 1150 0 0 {name=lp103 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 200 1210 0 0 {name=lp104 sig_type=std_logic lab=VRING}
T {filter capacitor, about 10 pF to VRING; with RF and the ring load gates, a pole near 8 kHz (DR13)} 140 1230 0 0 0.18 0.18 {}
