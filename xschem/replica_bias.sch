v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {replica_bias} 0 -220 0 0 0.4 0.4 {}
T {replica_bias: the load bias VBP = VRING - VSW, the static target VSET, a replica of one unit segment held at VSET,} 0 -180 0 0 0.25 0.25 {}
T {and the swing loop that sets the ring's tail gate VBN so that the ring's own swing equals VSET (design review DR14, DR28 to DR31).} 0 -160 0 0 0.25 0.25 {}
T {VSW: Vsg of a unit lvt load (body at VRING) at the current VSW/R (R = the 68 kOhm string): the loads run at a fixed overdrive} 0 -140 0 0 0.25 0.25 {}
T {whatever |Vtp|, so the ring's speed tracks 1/(R C) instead of |Vtp| (ring failure note 4). VSET = 0.6 VSW, a tap of the same string.} 0 -120 0 0 0.25 0.25 {}
T {Swing loop: peak (NMOS) and valley (lvt PMOS) followers on the ring's outputs against the same followers fed with the string's taps} 0 -100 0 0 0.25 0.25 {}
T {TH = VRING - 0.20 VSW and TL = VRING - 0.80 VSW (TH - TL = VSET); the replica followers run at K times the current, which adds} 0 -80 0 0 0.25 0.25 {}
T {n Ut ln K, a PTAT offset for the detectors' conduction angle (DR29). The two differences are summed on an integrating node VINT,} 0 -60 0 0 0.25 0.25 {}
T {which steers copies of the replica's unit current I_u into the ring's tail diode (8 tail units): each ring tail unit carries 0.5 to 3 I_u, a mirror ratio (DR31).} 0 -40 0 0 0.25 0.25 {}
T {VBP is driven by an NMOS follower (MF) after its filter. The filter takes VXH = VX + Vgs of a matched replica (MFR), so VBP = VX, and a band change puts its gate charge on the follower, not on the filter (DR40).} 0 -20 0 0 0.25 0.25 {}
T {The swing loop is damped by a zero in its integrator (RINT) and small detector holds, not by a lower crossover (DR35, DR42); the replica loop has its own zero (RBR).} 0 0 0 0 0.25 0.25 {}
T {EN = 1 on (1.8 V logic); EN = 0 turns the mirrors off, holds VBN and VBNR low and VBP at VRING. NBIAS: gate of the 10 uA diode (W=2 L=2).} 0 20 0 0 0.25 0.25 {}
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
C {ipin.sym} -200 260 0 0 {name=p7 lab=OUTP}
C {lab_pin.sym} -200 260 0 0 {name=lp7 sig_type=std_logic lab=OUTP}
C {ipin.sym} -200 280 0 0 {name=p8 lab=OUTN}
C {lab_pin.sym} -200 280 0 0 {name=lp8 sig_type=std_logic lab=OUTN}
C {opin.sym} -200 300 0 0 {name=p9 lab=VBN}
C {lab_pin.sym} -200 300 0 0 {name=lp9 sig_type=std_logic lab=VBN}
C {opin.sym} -200 320 0 0 {name=p10 lab=VBP}
C {lab_pin.sym} -200 320 0 0 {name=lp10 sig_type=std_logic lab=VBP}
C {sky130_fd_pr/pfet_01v8.sym} 200 140 0 0 {name=MIEP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 110 0 0 {name=lp11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 140 0 0 {name=lp12 sig_type=std_logic lab=EN}
C {lab_pin.sym} 220 170 0 0 {name=lp13 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 220 140 0 0 {name=lp14 sig_type=std_logic lab=VDD}
T {EN inverter} 140 190 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 140 0 0 {name=MIEN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 110 0 0 {name=lp15 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 600 140 0 0 {name=lp16 sig_type=std_logic lab=EN}
C {lab_pin.sym} 640 170 0 0 {name=lp17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 140 0 0 {name=lp18 sig_type=std_logic lab=VSS}
T {EN inverter} 560 190 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 140 0 0 {name=MNS L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 110 0 0 {name=lp19 sig_type=std_logic lab=NBS}
C {lab_pin.sym} 1020 140 0 0 {name=lp20 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1060 170 0 0 {name=lp21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 140 0 0 {name=lp22 sig_type=std_logic lab=VSS}
T {enable switch under every NBIAS mirror (their sources share NBS)} 980 190 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 140 0 0 {name=MB1 L=2 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 110 0 0 {name=lp23 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1440 140 0 0 {name=lp24 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 1480 170 0 0 {name=lp25 sig_type=std_logic lab=NBS}
C {lab_pin.sym} 1480 140 0 0 {name=lp26 sig_type=std_logic lab=VSS}
T {mirror of the 10 uA diode (W=2 L=2 per 10 uA): 40 uA into the pfet diode} 1400 190 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 140 0 0 {name=MPB L=1 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 110 0 0 {name=lp27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1860 140 0 0 {name=lp28 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1900 170 0 0 {name=lp29 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1900 140 0 0 {name=lp30 sig_type=std_logic lab=VDD}
T {pfet diode, 40 uA: the PMOS sources below are W=1 L=1 per 5 uA} 1820 190 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 140 0 0 {name=MPEN L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 110 0 0 {name=lp31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2280 140 0 0 {name=lp32 sig_type=std_logic lab=EN}
C {lab_pin.sym} 2320 170 0 0 {name=lp33 sig_type=std_logic lab=P1}
C {lab_pin.sym} 2320 140 0 0 {name=lp34 sig_type=std_logic lab=VDD}
T {pulls P1 to VDD when EN=0: every PMOS source is off} 2240 190 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 400 0 0 {name=MVD L=0.38 W=0.7 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=lp35 sig_type=std_logic lab=VRING}
C {lab_pin.sym} 180 400 0 0 {name=lp36 sig_type=std_logic lab=VX}
C {lab_pin.sym} 220 430 0 0 {name=lp37 sig_type=std_logic lab=VX}
C {lab_pin.sym} 220 400 0 0 {name=lp38 sig_type=std_logic lab=VRING}
T {VSW reference: one load unit (lvt L=0.38 W=0.7) as a diode, body at VRING (the span's middle, so WELL still tunes)} 140 450 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 400 0 0 {name=MVN1 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 370 0 0 {name=lp39 sig_type=std_logic lab=VX}
C {lab_pin.sym} 600 400 0 0 {name=lp40 sig_type=std_logic lab=VG}
C {lab_pin.sym} 640 430 0 0 {name=lp41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 400 0 0 {name=lp42 sig_type=std_logic lab=VSS}
T {sinks the diode's current; matched to MVN2} 560 450 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 400 0 0 {name=MVN2 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 370 0 0 {name=lp43 sig_type=std_logic lab=VW}
C {lab_pin.sym} 1020 400 0 0 {name=lp44 sig_type=std_logic lab=VG}
C {lab_pin.sym} 1060 430 0 0 {name=lp45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 400 0 0 {name=lp46 sig_type=std_logic lab=VSS}
T {sinks the string's current: equal to the diode's} 980 450 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 400 0 0 {name=MVSU L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 370 0 0 {name=lp47 sig_type=std_logic lab=VX}
C {lab_pin.sym} 1440 400 0 0 {name=lp48 sig_type=std_logic lab=SUG}
C {lab_pin.sym} 1480 430 0 0 {name=lp49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 400 0 0 {name=lp50 sig_type=std_logic lab=VSS}
T {start-up: pulls VX down while VG is low, so the zero-current state is left (VW above VX)} 1400 450 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 400 0 0 {name=MVSP L=4 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 370 0 0 {name=lp51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1860 400 0 0 {name=lp52 sig_type=std_logic lab=VG}
C {lab_pin.sym} 1900 430 0 0 {name=lp53 sig_type=std_logic lab=SUG}
C {lab_pin.sym} 1900 400 0 0 {name=lp54 sig_type=std_logic lab=VDD}
T {start-up detector: weak pull-up of SUG, on while VG is low} 1820 450 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 400 0 0 {name=MVSN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 370 0 0 {name=lp55 sig_type=std_logic lab=SUG}
C {lab_pin.sym} 2280 400 0 0 {name=lp56 sig_type=std_logic lab=VG}
C {lab_pin.sym} 2320 430 0 0 {name=lp57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 400 0 0 {name=lp58 sig_type=std_logic lab=VSS}
T {start-up detector: VG up (loop running) pulls SUG low and the start-up off} 2240 450 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 660 0 0 {name=RS0 L=13.6 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 200 630 0 0 {name=lp59 sig_type=std_logic lab=VRING}
C {lab_pin.sym} 200 690 0 0 {name=lp60 sig_type=std_logic lab=TH}
C {lab_pin.sym} 180 660 0 0 {name=lp61 sig_type=std_logic lab=VSS}
T {string 0.20 R: TH = VRING - 0.20 VSW, near the ring's peak: the peak detector's replica input} 140 710 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 620 660 0 0 {name=RS1 L=27.2 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 620 630 0 0 {name=lp62 sig_type=std_logic lab=TH}
C {lab_pin.sym} 620 690 0 0 {name=lp63 sig_type=std_logic lab=VSR}
C {lab_pin.sym} 600 660 0 0 {name=lp64 sig_type=std_logic lab=VSS}
T {string: VSR = VRING - 0.60 VSW, the static target VSET (DR28); 0.6, not 0.7: the top band 9 % faster at ss -40 C for 9 % less current, band 0 at ff 125 C unchanged (failure notes)} 560 710 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 660 0 0 {name=RS2 L=13.6 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1040 630 0 0 {name=lp65 sig_type=std_logic lab=VSR}
C {lab_pin.sym} 1040 690 0 0 {name=lp66 sig_type=std_logic lab=TL}
C {lab_pin.sym} 1020 660 0 0 {name=lp67 sig_type=std_logic lab=VSS}
T {string: TL = VRING - 0.80 VSW = TH - VSET, the valley detector's replica input} 980 710 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1460 660 0 0 {name=RS3 L=13.6 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1460 630 0 0 {name=lp68 sig_type=std_logic lab=TL}
C {lab_pin.sym} 1460 690 0 0 {name=lp69 sig_type=std_logic lab=VW}
C {lab_pin.sym} 1440 660 0 0 {name=lp70 sig_type=std_logic lab=VSS}
T {string: its bottom VW = VX = VRING - VSW; about 68 kOhm in all (1 kOhm/um)} 1400 710 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 660 0 0 {name=MQT L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 630 0 0 {name=lp71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1860 660 0 0 {name=lp72 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1900 690 0 0 {name=lp73 sig_type=std_logic lab=QT}
C {lab_pin.sym} 1900 660 0 0 {name=lp74 sig_type=std_logic lab=VDD}
T {VSW amplifier tail, 20 uA} 1820 710 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 660 0 0 {name=MQ1 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 630 0 0 {name=lp75 sig_type=std_logic lab=QT}
C {lab_pin.sym} 2280 660 0 0 {name=lp76 sig_type=std_logic lab=VW}
C {lab_pin.sym} 2320 690 0 0 {name=lp77 sig_type=std_logic lab=QA}
C {lab_pin.sym} 2320 660 0 0 {name=lp78 sig_type=std_logic lab=VDD}
T {VSW amplifier input: the string's bottom VW; drawn as two W=2 halves, interleaved with MQ2's (ABBA)} 2240 710 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 920 0 0 {name=MQ2 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 890 0 0 {name=lp79 sig_type=std_logic lab=QT}
C {lab_pin.sym} 180 920 0 0 {name=lp80 sig_type=std_logic lab=VX}
C {lab_pin.sym} 220 950 0 0 {name=lp81 sig_type=std_logic lab=VG}
C {lab_pin.sym} 220 920 0 0 {name=lp82 sig_type=std_logic lab=VDD}
T {VSW amplifier input: the diode VX; drives VG until VW = VX, i.e. I = VSW/R} 140 970 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 920 0 0 {name=MQ3 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 890 0 0 {name=lp83 sig_type=std_logic lab=QA}
C {lab_pin.sym} 600 920 0 0 {name=lp84 sig_type=std_logic lab=QA}
C {lab_pin.sym} 640 950 0 0 {name=lp85 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 920 0 0 {name=lp86 sig_type=std_logic lab=VSS}
T {mirror load} 560 970 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 920 0 0 {name=MQ4 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 890 0 0 {name=lp87 sig_type=std_logic lab=VG}
C {lab_pin.sym} 1020 920 0 0 {name=lp88 sig_type=std_logic lab=QA}
C {lab_pin.sym} 1060 950 0 0 {name=lp89 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 920 0 0 {name=lp90 sig_type=std_logic lab=VSS}
T {mirror load, output VG} 980 970 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 920 0 0 {name=CVG model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 1460 890 0 0 {name=lp91 sig_type=std_logic lab=VG}
C {lab_pin.sym} 1460 950 0 0 {name=lp92 sig_type=std_logic lab=VSS}
T {VSW loop compensation, about 0.5 pF} 1400 970 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 920 0 0 {name=MVGE L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 890 0 0 {name=lp93 sig_type=std_logic lab=VG}
C {lab_pin.sym} 1860 920 0 0 {name=lp94 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1900 950 0 0 {name=lp95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1900 920 0 0 {name=lp96 sig_type=std_logic lab=VSS}
T {holds VG low when EN=0} 1820 970 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2300 920 0 0 {name=RF L=250 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 2300 890 0 0 {name=lp97 sig_type=std_logic lab=VXH}
C {lab_pin.sym} 2300 950 0 0 {name=lp98 sig_type=std_logic lab=VBPH}
C {lab_pin.sym} 2280 920 0 0 {name=lp99 sig_type=std_logic lab=VSS}
T {swing-reference filter on the level-shifted VXH, xhigh_po, about 1.8 MOhm (DR13); drawn as ten 25 um kit segments in series (nine more contact ends, under 1 %)} 2240 970 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1180 0 0 {name=CF model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 1150 0 0 {name=lp100 sig_type=std_logic lab=VBPH}
C {lab_pin.sym} 200 1210 0 0 {name=lp101 sig_type=std_logic lab=VRING}
T {about 10 pF to VRING: with RF a pole near 9 kHz (DR13); VBPH now carries only MF's gate, no ring gate; drawn as nine 23.33 um units, three kit columns of three (same area)} 140 1230 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 620 1180 0 0 {name=RFS L=250 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 620 1150 0 0 {name=lp102 sig_type=std_logic lab=VSR}
C {lab_pin.sym} 620 1210 0 0 {name=lp103 sig_type=std_logic lab=VSF}
C {lab_pin.sym} 600 1180 0 0 {name=lp104 sig_type=std_logic lab=VSS}
T {VSET filter, about 1.8 MOhm; drawn as ten 25 um kit segments in series, as RF} 560 1230 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 1180 0 0 {name=CFS model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 1150 0 0 {name=lp105 sig_type=std_logic lab=VSF}
C {lab_pin.sym} 1040 1210 0 0 {name=lp106 sig_type=std_logic lab=VRING}
T {about 3.3 pF to VRING: VSF = VRING - VSET, filtered; drawn as four 20 um units, two kit columns of two (same area)} 980 1230 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 1180 0 0 {name=MRS L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1150 0 0 {name=lp107 sig_type=std_logic lab=VRING}
C {lab_pin.sym} 1440 1180 0 0 {name=lp108 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 1210 0 0 {name=lp109 sig_type=std_logic lab=RSR}
C {lab_pin.sym} 1480 1180 0 0 {name=lp110 sig_type=std_logic lab=VRING}
T {replica of one unit: load switch, always on} 1400 1230 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 1180 0 0 {name=MRD L=0.38 W=0.7 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1900 1150 0 0 {name=lp111 sig_type=std_logic lab=RSR}
C {lab_pin.sym} 1860 1180 0 0 {name=lp112 sig_type=std_logic lab=VREPL}
C {lab_pin.sym} 1900 1210 0 0 {name=lp113 sig_type=std_logic lab=VREPL}
C {lab_pin.sym} 1900 1180 0 0 {name=lp114 sig_type=std_logic lab=WELL}
T {replica of one unit: diode half of the load} 1820 1230 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 1180 0 0 {name=MRB L=0.38 W=0.7 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 1150 0 0 {name=lp115 sig_type=std_logic lab=RSR}
C {lab_pin.sym} 2280 1180 0 0 {name=lp116 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2320 1210 0 0 {name=lp117 sig_type=std_logic lab=VREPL}
C {lab_pin.sym} 2320 1180 0 0 {name=lp118 sig_type=std_logic lab=WELL}
T {replica of one unit: bias half of the load, gate at VBP} 2240 1230 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1440 0 0 {name=MRDS L=0.15 W=0.7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1410 0 0 {name=lp119 sig_type=std_logic lab=VREPL}
C {lab_pin.sym} 180 1440 0 0 {name=lp120 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 1470 0 0 {name=lp121 sig_type=std_logic lab=RDR}
C {lab_pin.sym} 220 1440 0 0 {name=lp122 sig_type=std_logic lab=VSS}
T {replica of one drain switch (W=0.7, as in the ring), on} 140 1490 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1440 0 0 {name=MRP L=0.15 W=0.84 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1410 0 0 {name=lp123 sig_type=std_logic lab=RDR}
C {lab_pin.sym} 600 1440 0 0 {name=lp124 sig_type=std_logic lab=VRING}
C {lab_pin.sym} 640 1470 0 0 {name=lp125 sig_type=std_logic lab=RCS}
C {lab_pin.sym} 640 1440 0 0 {name=lp126 sig_type=std_logic lab=VSS}
T {replica of one unit of the pair, gate at VRING: all the unit current on this side; drawn as its two W=0.42 fingers side by side} 560 1490 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1440 0 0 {name=MRTS L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1410 0 0 {name=lp127 sig_type=std_logic lab=RCS}
C {lab_pin.sym} 1020 1440 0 0 {name=lp128 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1060 1470 0 0 {name=lp129 sig_type=std_logic lab=RTS}
C {lab_pin.sym} 1060 1440 0 0 {name=lp130 sig_type=std_logic lab=VSS}
T {replica of one tail switch; EN=0 opens it} 980 1490 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1440 0 0 {name=MRT L=0.5 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1410 0 0 {name=lp131 sig_type=std_logic lab=RTS}
C {lab_pin.sym} 1440 1440 0 0 {name=lp132 sig_type=std_logic lab=VBNR}
C {lab_pin.sym} 1480 1470 0 0 {name=lp133 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 1440 0 0 {name=lp134 sig_type=std_logic lab=VSS}
T {replica of one unit tail; its gate VBNR sets the unit current I_u at which the unit drops VSET} 1400 1490 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 1440 0 0 {name=MPT L=1 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 1410 0 0 {name=lp135 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1860 1440 0 0 {name=lp136 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1900 1470 0 0 {name=lp137 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1900 1440 0 0 {name=lp138 sig_type=std_logic lab=VDD}
T {replica amplifier tail, 40 uA} 1820 1490 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 1440 0 0 {name=MA1 L=0.5 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 1410 0 0 {name=lp139 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 2280 1440 0 0 {name=lp140 sig_type=std_logic lab=VREPL}
C {lab_pin.sym} 2320 1470 0 0 {name=lp141 sig_type=std_logic lab=OA1}
C {lab_pin.sym} 2320 1440 0 0 {name=lp142 sig_type=std_logic lab=VDD}
T {replica amplifier input (+): the replica node; drawn as two W=4 halves, interleaved with MA2's (ABBA)} 2240 1490 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1700 0 0 {name=MA2 L=0.5 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1670 0 0 {name=lp143 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 180 1700 0 0 {name=lp144 sig_type=std_logic lab=VSF}
C {lab_pin.sym} 220 1730 0 0 {name=lp145 sig_type=std_logic lab=VBNR}
C {lab_pin.sym} 220 1700 0 0 {name=lp146 sig_type=std_logic lab=VDD}
T {replica amplifier input (-): the target VRING - VSET} 140 1750 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1700 0 0 {name=MA3 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1670 0 0 {name=lp147 sig_type=std_logic lab=OA1}
C {lab_pin.sym} 600 1700 0 0 {name=lp148 sig_type=std_logic lab=OA1}
C {lab_pin.sym} 640 1730 0 0 {name=lp149 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 1700 0 0 {name=lp150 sig_type=std_logic lab=VSS}
T {mirror load} 560 1750 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1700 0 0 {name=MA4 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1670 0 0 {name=lp151 sig_type=std_logic lab=VBNR}
C {lab_pin.sym} 1020 1700 0 0 {name=lp152 sig_type=std_logic lab=OA1}
C {lab_pin.sym} 1060 1730 0 0 {name=lp153 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 1700 0 0 {name=lp154 sig_type=std_logic lab=VSS}
T {mirror load, output VBNR} 980 1750 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 1700 0 0 {name=CBR model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1460 1670 0 0 {name=lp155 sig_type=std_logic lab=VBNRC}
C {lab_pin.sym} 1460 1730 0 0 {name=lp156 sig_type=std_logic lab=VSS}
T {replica loop compensation, about 1 pF, in series with RBR} 1400 1750 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 1700 0 0 {name=MNEN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 1670 0 0 {name=lp157 sig_type=std_logic lab=VBNR}
C {lab_pin.sym} 1860 1700 0 0 {name=lp158 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1900 1730 0 0 {name=lp159 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1900 1700 0 0 {name=lp160 sig_type=std_logic lab=VSS}
T {holds VBNR low when EN=0} 1820 1750 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1700 0 0 {name=MNU L=0.5 W=2.0 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 1670 0 0 {name=lp161 sig_type=std_logic lab=PU}
C {lab_pin.sym} 2280 1700 0 0 {name=lp162 sig_type=std_logic lab=VBNR}
C {lab_pin.sym} 2320 1730 0 0 {name=lp163 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 1700 0 0 {name=lp164 sig_type=std_logic lab=VSS}
T {copies 2 x I_u: the base of the ring's tail current, 2/4 of the unit current} 2240 1750 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1960 0 0 {name=MPU1 L=0.5 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1930 0 0 {name=lp165 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 1960 0 0 {name=lp166 sig_type=std_logic lab=PU}
C {lab_pin.sym} 220 1990 0 0 {name=lp167 sig_type=std_logic lab=PU}
C {lab_pin.sym} 220 1960 0 0 {name=lp168 sig_type=std_logic lab=VDD}
T {pfet mirror of the base current} 140 2010 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 1960 0 0 {name=MPU2 L=0.5 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1930 0 0 {name=lp169 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 1960 0 0 {name=lp170 sig_type=std_logic lab=PU}
C {lab_pin.sym} 640 1990 0 0 {name=lp171 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 640 1960 0 0 {name=lp172 sig_type=std_logic lab=VDD}
T {into the ring's tail diode, twice MPU1: the diode has 8 units} 560 2010 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1960 0 0 {name=MRRT L=0.5 W=2.0 nf=1 mult=10 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1930 0 0 {name=lp173 sig_type=std_logic lab=RRS}
C {lab_pin.sym} 1020 1960 0 0 {name=lp174 sig_type=std_logic lab=VBNR}
C {lab_pin.sym} 1060 1990 0 0 {name=lp175 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 1960 0 0 {name=lp176 sig_type=std_logic lab=VSS}
T {ratio pair tail: 10 x I_u, the loop's whole range above the base: the ring's tail unit runs 2/4 to 12/4 of I_u} 980 2010 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1960 0 0 {name=MRRA L=0.5 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1930 0 0 {name=lp177 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1440 1960 0 0 {name=lp178 sig_type=std_logic lab=VINT}
C {lab_pin.sym} 1480 1990 0 0 {name=lp179 sig_type=std_logic lab=RRS}
C {lab_pin.sym} 1480 1960 0 0 {name=lp180 sig_type=std_logic lab=VSS}
T {ratio pair: VINT up takes the current away from the ring} 1400 2010 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 1960 0 0 {name=MRRB L=0.5 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 1930 0 0 {name=lp181 sig_type=std_logic lab=PE}
C {lab_pin.sym} 1860 1960 0 0 {name=lp182 sig_type=std_logic lab=TH}
C {lab_pin.sym} 1900 1990 0 0 {name=lp183 sig_type=std_logic lab=RRS}
C {lab_pin.sym} 1900 1960 0 0 {name=lp184 sig_type=std_logic lab=VSS}
T {ratio pair: reference side at TH} 1820 2010 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1960 0 0 {name=MPE1 L=0.5 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 1930 0 0 {name=lp185 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2280 1960 0 0 {name=lp186 sig_type=std_logic lab=PE}
C {lab_pin.sym} 2320 1990 0 0 {name=lp187 sig_type=std_logic lab=PE}
C {lab_pin.sym} 2320 1960 0 0 {name=lp188 sig_type=std_logic lab=VDD}
T {pfet mirror of the loop's share} 2240 2010 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2220 0 0 {name=MPE2 L=0.5 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2190 0 0 {name=lp189 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 2220 0 0 {name=lp190 sig_type=std_logic lab=PE}
C {lab_pin.sym} 220 2250 0 0 {name=lp191 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 220 2220 0 0 {name=lp192 sig_type=std_logic lab=VDD}
T {into the ring's tail diode, twice MPE1: the diode has 8 units} 140 2270 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 2220 0 0 {name=MND L=0.5 W=2.0 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 2190 0 0 {name=lp193 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 600 2220 0 0 {name=lp194 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 640 2250 0 0 {name=lp195 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 2220 0 0 {name=lp196 sig_type=std_logic lab=VSS}
T {the ring's tail diode: 8 tail units at twice the current, which halves VBN's time constant on the ring's tail gates; at 4 units VBN's pole sat beside the detectors' and the swing loop overshot (failure notes)} 560 2270 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2220 0 0 {name=MNEN2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 2190 0 0 {name=lp197 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1020 2220 0 0 {name=lp198 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1060 2250 0 0 {name=lp199 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 2220 0 0 {name=lp200 sig_type=std_logic lab=VSS}
T {holds VBN low when EN=0 (ring stopped)} 980 2270 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 2220 0 0 {name=MDNOUTP L=0.15 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 2190 0 0 {name=lp201 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1440 2220 0 0 {name=lp202 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1480 2250 0 0 {name=lp203 sig_type=std_logic lab=SMAX}
C {lab_pin.sym} 1480 2220 0 0 {name=lp204 sig_type=std_logic lab=SMAX}
T {peak follower on the ring's OUTP, W=8 at 0.6 uA: weak inversion at every corner, so K gives n Ut ln K (failure notes, attempt 4); body at its source (deep n-well) so the ring's falling peak level adds no body effect} 1400 2270 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 2220 0 0 {name=MDNOUTN L=0.15 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 2190 0 0 {name=lp205 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1860 2220 0 0 {name=lp206 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1900 2250 0 0 {name=lp207 sig_type=std_logic lab=SMAX}
C {lab_pin.sym} 1900 2220 0 0 {name=lp208 sig_type=std_logic lab=SMAX}
T {peak follower on the ring's OUTN, W=8 at 0.6 uA: weak inversion at every corner; body at its source (deep n-well) so the ring's falling peak level adds no body effect} 1820 2270 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 2220 0 0 {name=MDNR1 L=0.15 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 2190 0 0 {name=lp209 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2280 2220 0 0 {name=lp210 sig_type=std_logic lab=TH}
C {lab_pin.sym} 2320 2250 0 0 {name=lp211 sig_type=std_logic lab=RMAX}
C {lab_pin.sym} 2320 2220 0 0 {name=lp212 sig_type=std_logic lab=RMAX}
T {replica of the peak follower, gate at TH, body at its source} 2240 2270 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2480 0 0 {name=MDNR2 L=0.15 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2450 0 0 {name=lp213 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 2480 0 0 {name=lp214 sig_type=std_logic lab=TH}
C {lab_pin.sym} 220 2510 0 0 {name=lp215 sig_type=std_logic lab=RMAX}
C {lab_pin.sym} 220 2480 0 0 {name=lp216 sig_type=std_logic lab=RMAX}
T {replica of the peak follower, gate at TH, body at its source} 140 2530 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 2480 0 0 {name=MDNI L=8 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 2450 0 0 {name=lp217 sig_type=std_logic lab=SMAX}
C {lab_pin.sym} 600 2480 0 0 {name=lp218 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 640 2510 0 0 {name=lp219 sig_type=std_logic lab=NBS}
C {lab_pin.sym} 640 2480 0 0 {name=lp220 sig_type=std_logic lab=VSS}
T {peak detector sink, about 0.6 uA (L=8): its followers stay in weak inversion; the hold falls 5 mV/ns} 560 2530 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2480 0 0 {name=MDNIR L=8 W=0.5 nf=1 mult=5 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 2450 0 0 {name=lp221 sig_type=std_logic lab=RMAX}
C {lab_pin.sym} 1020 2480 0 0 {name=lp222 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 1060 2510 0 0 {name=lp223 sig_type=std_logic lab=NBS}
C {lab_pin.sym} 1060 2480 0 0 {name=lp224 sig_type=std_logic lab=VSS}
T {replica sink, 5 x 0.6 uA: n Ut ln 5 more Vgs, the PTAT offset (DR29)} 980 2530 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 2480 0 0 {name=CSMAX model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1460 2450 0 0 {name=lp225 sig_type=std_logic lab=SMAX}
C {lab_pin.sym} 1460 2510 0 0 {name=lp226 sig_type=std_logic lab=VSS}
T {peak hold, about 0.03 pF: the 0.6 uA sink slews it fast enough to follow the ring through a band change} 1400 2530 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1880 2480 0 0 {name=CRMAX model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1880 2450 0 0 {name=lp227 sig_type=std_logic lab=RMAX}
C {lab_pin.sym} 1880 2510 0 0 {name=lp228 sig_type=std_logic lab=VSS}
T {matched to CSMAX} 1820 2530 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 2480 0 0 {name=MDPOUTP L=0.35 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 2450 0 0 {name=lp229 sig_type=std_logic lab=SMIN}
C {lab_pin.sym} 2280 2480 0 0 {name=lp230 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 2320 2510 0 0 {name=lp231 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 2480 0 0 {name=lp232 sig_type=std_logic lab=SMIN}
T {valley follower on the ring's OUTP, lvt, body at its source; W=8 at 0.6 uA: weak inversion at every corner} 2240 2530 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 2740 0 0 {name=MDPOUTN L=0.35 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 2710 0 0 {name=lp233 sig_type=std_logic lab=SMIN}
C {lab_pin.sym} 180 2740 0 0 {name=lp234 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 220 2770 0 0 {name=lp235 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 2740 0 0 {name=lp236 sig_type=std_logic lab=SMIN}
T {valley follower on the ring's OUTN, lvt, body at its source; W=8 at 0.6 uA} 140 2790 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 2740 0 0 {name=MDPR1 L=0.35 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 2710 0 0 {name=lp237 sig_type=std_logic lab=RMIN}
C {lab_pin.sym} 600 2740 0 0 {name=lp238 sig_type=std_logic lab=TL}
C {lab_pin.sym} 640 2770 0 0 {name=lp239 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 2740 0 0 {name=lp240 sig_type=std_logic lab=RMIN}
T {replica of the valley follower, gate at TL (= TH - VSET)} 560 2790 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 2740 0 0 {name=MDPR2 L=0.35 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 2710 0 0 {name=lp241 sig_type=std_logic lab=RMIN}
C {lab_pin.sym} 1020 2740 0 0 {name=lp242 sig_type=std_logic lab=TL}
C {lab_pin.sym} 1060 2770 0 0 {name=lp243 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 2740 0 0 {name=lp244 sig_type=std_logic lab=RMIN}
T {replica of the valley follower, gate at TL (= TH - VSET)} 980 2790 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 2740 0 0 {name=MDPI L=4 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 2710 0 0 {name=lp245 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1440 2740 0 0 {name=lp246 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1480 2770 0 0 {name=lp247 sig_type=std_logic lab=SMIN}
C {lab_pin.sym} 1480 2740 0 0 {name=lp248 sig_type=std_logic lab=VDD}
T {valley detector source, about 0.6 uA (L=4)} 1400 2790 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 2740 0 0 {name=MDPIR L=4 W=0.5 nf=1 mult=5 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 2710 0 0 {name=lp249 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1860 2740 0 0 {name=lp250 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1900 2770 0 0 {name=lp251 sig_type=std_logic lab=RMIN}
C {lab_pin.sym} 1900 2740 0 0 {name=lp252 sig_type=std_logic lab=VDD}
T {replica source, 5 x 0.6 uA (PTAT offset)} 1820 2790 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 2740 0 0 {name=CSMIN model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2300 2710 0 0 {name=lp253 sig_type=std_logic lab=SMIN}
C {lab_pin.sym} 2300 2770 0 0 {name=lp254 sig_type=std_logic lab=VSS}
T {valley hold, about 0.03 pF: the 0.6 uA sink slews it fast enough to follow the ring through a band change} 2240 2790 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 3000 0 0 {name=CRMIN model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 2970 0 0 {name=lp255 sig_type=std_logic lab=RMIN}
C {lab_pin.sym} 200 3030 0 0 {name=lp256 sig_type=std_logic lab=VSS}
T {matched to CSMIN} 140 3050 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 3000 0 0 {name=META1 L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 2970 0 0 {name=lp257 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 3000 0 0 {name=lp258 sig_type=std_logic lab=P1}
C {lab_pin.sym} 640 3030 0 0 {name=lp259 sig_type=std_logic lab=EA1S}
C {lab_pin.sym} 640 3000 0 0 {name=lp260 sig_type=std_logic lab=VDD}
T {peak comparator, one of two 10 uA tails} 560 3050 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 3000 0 0 {name=METB1 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 2970 0 0 {name=lp261 sig_type=std_logic lab=EB1S}
C {lab_pin.sym} 1020 3000 0 0 {name=lp262 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 1060 3030 0 0 {name=lp263 sig_type=std_logic lab=NBS}
C {lab_pin.sym} 1060 3000 0 0 {name=lp264 sig_type=std_logic lab=VSS}
T {valley comparator, one of two 10 uA tails} 980 3050 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 3000 0 0 {name=META2 L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 2970 0 0 {name=lp265 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1440 3000 0 0 {name=lp266 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1480 3030 0 0 {name=lp267 sig_type=std_logic lab=EA2S}
C {lab_pin.sym} 1480 3000 0 0 {name=lp268 sig_type=std_logic lab=VDD}
T {peak comparator, one of two 10 uA tails} 1400 3050 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 3000 0 0 {name=METB2 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 2970 0 0 {name=lp269 sig_type=std_logic lab=EB2S}
C {lab_pin.sym} 1860 3000 0 0 {name=lp270 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 1900 3030 0 0 {name=lp271 sig_type=std_logic lab=NBS}
C {lab_pin.sym} 1900 3000 0 0 {name=lp272 sig_type=std_logic lab=VSS}
T {valley comparator, one of two 10 uA tails} 1820 3050 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2300 3000 0 0 {name=RDA L=30 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 2300 2970 0 0 {name=lp273 sig_type=std_logic lab=EA1S}
C {lab_pin.sym} 2300 3030 0 0 {name=lp274 sig_type=std_logic lab=EA2S}
C {lab_pin.sym} 2280 3000 0 0 {name=lp275 sig_type=std_logic lab=VSS}
T {peak comparator degeneration, about 30 kOhm: linear over +-0.3 V, so a common-mode shift of the ring's levels cancels between the two comparators} 2240 3050 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 3260 0 0 {name=RDB L=30 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 200 3230 0 0 {name=lp276 sig_type=std_logic lab=EB1S}
C {lab_pin.sym} 200 3290 0 0 {name=lp277 sig_type=std_logic lab=EB2S}
C {lab_pin.sym} 180 3260 0 0 {name=lp278 sig_type=std_logic lab=VSS}
T {valley comparator degeneration, matched to RDA} 140 3310 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 3260 0 0 {name=MEA1 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 3230 0 0 {name=lp279 sig_type=std_logic lab=EA1S}
C {lab_pin.sym} 600 3260 0 0 {name=lp280 sig_type=std_logic lab=SMAX}
C {lab_pin.sym} 640 3290 0 0 {name=lp281 sig_type=std_logic lab=EA1}
C {lab_pin.sym} 640 3260 0 0 {name=lp282 sig_type=std_logic lab=VDD}
T {peak comparator: the ring's peak} 560 3310 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 3260 0 0 {name=MEA2 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 3230 0 0 {name=lp283 sig_type=std_logic lab=EA2S}
C {lab_pin.sym} 1020 3260 0 0 {name=lp284 sig_type=std_logic lab=RMAX}
C {lab_pin.sym} 1060 3290 0 0 {name=lp285 sig_type=std_logic lab=EA2}
C {lab_pin.sym} 1060 3260 0 0 {name=lp286 sig_type=std_logic lab=VDD}
T {peak comparator: its replica; VINT rises when the ring's peak is above} 980 3310 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 3260 0 0 {name=MEA3 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 3230 0 0 {name=lp287 sig_type=std_logic lab=EA1}
C {lab_pin.sym} 1440 3260 0 0 {name=lp288 sig_type=std_logic lab=EA1}
C {lab_pin.sym} 1480 3290 0 0 {name=lp289 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 3260 0 0 {name=lp290 sig_type=std_logic lab=VSS}
T {nfet diode of the ring side} 1400 3310 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 3260 0 0 {name=MEA4 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 3230 0 0 {name=lp291 sig_type=std_logic lab=VINT}
C {lab_pin.sym} 1860 3260 0 0 {name=lp292 sig_type=std_logic lab=EA1}
C {lab_pin.sym} 1900 3290 0 0 {name=lp293 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1900 3260 0 0 {name=lp294 sig_type=std_logic lab=VSS}
T {sinks the ring side's current from VINT} 1820 3310 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 3260 0 0 {name=MEA5 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 3230 0 0 {name=lp295 sig_type=std_logic lab=EA2}
C {lab_pin.sym} 2280 3260 0 0 {name=lp296 sig_type=std_logic lab=EA2}
C {lab_pin.sym} 2320 3290 0 0 {name=lp297 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 3260 0 0 {name=lp298 sig_type=std_logic lab=VSS}
T {nfet diode of the replica side} 2240 3310 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 3520 0 0 {name=MEA6 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 3490 0 0 {name=lp299 sig_type=std_logic lab=PF}
C {lab_pin.sym} 180 3520 0 0 {name=lp300 sig_type=std_logic lab=EA2}
C {lab_pin.sym} 220 3550 0 0 {name=lp301 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 3520 0 0 {name=lp302 sig_type=std_logic lab=VSS}
T {folds the replica side's current up} 140 3570 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 3520 0 0 {name=MEP1 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 3490 0 0 {name=lp303 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 3520 0 0 {name=lp304 sig_type=std_logic lab=PF}
C {lab_pin.sym} 640 3550 0 0 {name=lp305 sig_type=std_logic lab=PF}
C {lab_pin.sym} 640 3520 0 0 {name=lp306 sig_type=std_logic lab=VDD}
T {pfet diode of the fold} 560 3570 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 3520 0 0 {name=MEP2 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 3490 0 0 {name=lp307 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 3520 0 0 {name=lp308 sig_type=std_logic lab=PF}
C {lab_pin.sym} 1060 3550 0 0 {name=lp309 sig_type=std_logic lab=VINT}
C {lab_pin.sym} 1060 3520 0 0 {name=lp310 sig_type=std_logic lab=VDD}
T {sources the replica side's current into VINT: the comparator's output sits wherever VINT needs (0.3 to 1.5 V)} 980 3570 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 3520 0 0 {name=MEB1 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 3490 0 0 {name=lp311 sig_type=std_logic lab=VINT}
C {lab_pin.sym} 1440 3520 0 0 {name=lp312 sig_type=std_logic lab=SMIN}
C {lab_pin.sym} 1480 3550 0 0 {name=lp313 sig_type=std_logic lab=EB1S}
C {lab_pin.sym} 1480 3520 0 0 {name=lp314 sig_type=std_logic lab=VSS}
T {valley comparator: the ring's valley; VINT rises when it is below its replica} 1400 3570 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 3520 0 0 {name=MEB2 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 3490 0 0 {name=lp315 sig_type=std_logic lab=EB2}
C {lab_pin.sym} 1860 3520 0 0 {name=lp316 sig_type=std_logic lab=RMIN}
C {lab_pin.sym} 1900 3550 0 0 {name=lp317 sig_type=std_logic lab=EB2S}
C {lab_pin.sym} 1900 3520 0 0 {name=lp318 sig_type=std_logic lab=VSS}
T {valley comparator: its replica} 1820 3570 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 3520 0 0 {name=MEB3 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 3490 0 0 {name=lp319 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2280 3520 0 0 {name=lp320 sig_type=std_logic lab=EB2}
C {lab_pin.sym} 2320 3550 0 0 {name=lp321 sig_type=std_logic lab=EB2}
C {lab_pin.sym} 2320 3520 0 0 {name=lp322 sig_type=std_logic lab=VDD}
T {mirror load} 2240 3570 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 3780 0 0 {name=MEB4 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 3750 0 0 {name=lp323 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 3780 0 0 {name=lp324 sig_type=std_logic lab=EB2}
C {lab_pin.sym} 220 3810 0 0 {name=lp325 sig_type=std_logic lab=VINT}
C {lab_pin.sym} 220 3780 0 0 {name=lp326 sig_type=std_logic lab=VDD}
T {mirror load} 140 3830 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 3780 0 0 {name=CINT model=cap_mim_m3_1 W=14.1 L=14.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 620 3750 0 0 {name=lp327 sig_type=std_logic lab=VINTC}
C {lab_pin.sym} 620 3810 0 0 {name=lp328 sig_type=std_logic lab=VSS}
T {integrating capacitor, about 0.4 pF, with RINT in series (DR35, DR42)} 560 3830 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 4300 0 0 {name=RBR L=1 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 200 4270 0 0 {name=lp401 sig_type=std_logic lab=VBNR}
C {lab_pin.sym} 200 4330 0 0 {name=lp402 sig_type=std_logic lab=VBNRC}
C {lab_pin.sym} 180 4300 0 0 {name=lp403 sig_type=std_logic lab=VSS}
T {about 1.6 kOhm in series with CBR: a zero near 100 MHz that damps the replica loop} 140 4350 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 3780 0 0 {name=RINT L=10 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1040 3750 0 0 {name=lp404 sig_type=std_logic lab=VINT}
C {lab_pin.sym} 1040 3810 0 0 {name=lp405 sig_type=std_logic lab=VINTC}
C {lab_pin.sym} 1020 3780 0 0 {name=lp406 sig_type=std_logic lab=VSS}
T {about 11 kOhm: a zero at about 4.5 ns with CINT, near the detectors' and the tail node's poles, so the loop is damped at a high crossover} 980 3830 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 3780 0 0 {name=MFRS L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 3750 0 0 {name=lp407 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1440 3780 0 0 {name=lp408 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1480 3810 0 0 {name=lp409 sig_type=std_logic lab=VXH}
C {lab_pin.sym} 1480 3780 0 0 {name=lp410 sig_type=std_logic lab=VDD}
T {level-shift replica's current, about 1.2 uA (W=1 L=1 per 5 uA, long for a high output resistance)} 1400 3830 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 3780 0 0 {name=MFRW L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 3750 0 0 {name=lp411 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1860 3780 0 0 {name=lp412 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1900 3810 0 0 {name=lp413 sig_type=std_logic lab=VW}
C {lab_pin.sym} 1900 3780 0 0 {name=lp414 sig_type=std_logic lab=VDD}
T {the same current into the string's bottom: MVN1 and MVN2 both carry it, so the diode still runs at the string's current} 1820 3830 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 3780 0 0 {name=MFR L=1 W=3.1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 3750 0 0 {name=lp415 sig_type=std_logic lab=VXH}
C {lab_pin.sym} 2280 3780 0 0 {name=lp416 sig_type=std_logic lab=VXH}
C {lab_pin.sym} 2320 3810 0 0 {name=lp417 sig_type=std_logic lab=VX}
C {lab_pin.sym} 2320 3780 0 0 {name=lp418 sig_type=std_logic lab=VSS}
T {level-shift replica of MF: VXH = VX + Vgs, filtered to VBPH, so VBP = VX; W=3.1 (not 2.5) matches its Vgs to MF's, since the two mirrors feeding them run off their nominal ratio} 2240 3830 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 4040 0 0 {name=MF L=1 W=10 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 4010 0 0 {name=lp419 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 4040 0 0 {name=lp420 sig_type=std_logic lab=VBPH}
C {lab_pin.sym} 220 4070 0 0 {name=lp421 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 220 4040 0 0 {name=lp422 sig_type=std_logic lab=VSS}
T {VBP follower, 40 uA, weak to moderate inversion: 1/gm about 1.2 kOhm takes a band change's gate charge (0.47 pC) off VBP in well under 0.3 us, and VBPH's filter sees none of it (DR40)} 140 4090 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 4040 0 0 {name=MFB L=4 W=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 4010 0 0 {name=lp423 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 600 4040 0 0 {name=lp424 sig_type=std_logic lab=NBF}
C {lab_pin.sym} 640 4070 0 0 {name=lp425 sig_type=std_logic lab=NBS}
C {lab_pin.sym} 640 4040 0 0 {name=lp426 sig_type=std_logic lab=VSS}
T {follower sink, 40 uA; long and wide for low flicker, its gate filtered} 560 4090 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1040 4040 0 0 {name=RNB L=100 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1040 4010 0 0 {name=lp427 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 1040 4070 0 0 {name=lp428 sig_type=std_logic lab=NBF}
C {lab_pin.sym} 1020 4040 0 0 {name=lp429 sig_type=std_logic lab=VSS}
T {about 0.7 MOhm: with CNB keeps the bias diode's noise out of the sink} 980 4090 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 4040 0 0 {name=CNB model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} 1460 4010 0 0 {name=lp430 sig_type=std_logic lab=NBF}
C {lab_pin.sym} 1460 4070 0 0 {name=lp431 sig_type=std_logic lab=VSS}
T {about 2 pF: a pole near 100 kHz on the sink's gate} 1400 4090 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 4040 0 0 {name=CBP L=10 W=10 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 4010 0 0 {name=lp432 sig_type=std_logic lab=VRING}
C {lab_pin.sym} 1860 4040 0 0 {name=lp433 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1900 4070 0 0 {name=lp434 sig_type=std_logic lab=VRING}
C {lab_pin.sym} 1900 4040 0 0 {name=lp435 sig_type=std_logic lab=VRING}
T {VBP decoupling to VRING, an inverted pfet (gate at VBP): with the ring's gates it sets the glitch of a band change and the follower's noise bandwidth} 1820 4090 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 4040 0 0 {name=MFEN L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 4010 0 0 {name=lp436 sig_type=std_logic lab=VRING}
C {lab_pin.sym} 2280 4040 0 0 {name=lp437 sig_type=std_logic lab=EN}
C {lab_pin.sym} 2320 4070 0 0 {name=lp438 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2320 4040 0 0 {name=lp439 sig_type=std_logic lab=VRING}
T {pulls VBP to VRING when EN=0 (follower off, loads off)} 2240 4090 0 0 0.18 0.18 {}
