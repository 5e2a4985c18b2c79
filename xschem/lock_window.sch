v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lock_window: INWIN is high in a reference cycle whose UP and DN differed for less than about 0.5 ns (DR18, DR25). Only UP.DNB and DN.UPB are timed, so the reset pulse that both carry in lock never counts; the time is an RC of kit parts; a flag set by a long pulse is read on REF falling into a flip-flop (INWIN, held for the REF-clocked logic at REF rising) and then cleared} -300 -420 0 0 0.4 0.4 {}
T {G1 = NAND(UP, DNB): low while UP and not DN; kit nand2_1 size (n 0.65, p 1.0; standard-Vt PMOS in the timed path, as in the detector, since the hvt PMOS doubles the delay at ss -40 C); the four pump lines each see one gate} -20 -200 0 0 0.15 0.15 {}
T {G2 = NAND(DN, UPB): low while DN and not UP} 220 -200 0 0 0.15 0.15 {}
T {X = NAND(G1, G2): high only while UP and DN differ (edge error), never in the reset pulse} 460 -200 0 0 0.15 0.15 {}
T {timer: while X is high, M falls from VDD through RD (res_high_po 0.35 x 8.5 um, about 9 kOhm) and MNX (2 x 0.65/0.15, a few hundred ohm) into MCD, the gate of an nfet 3/2 um (about 46 fF in inversion, within 1 % over the corners, where a MIM capacitor moves 15 % with the resistor and doubles the spread) plus the detector gate; it crosses mid-supply about 0.5 ns after X rose (0.69 RC plus the gates). MPX (p 1.0) precharges M as soon as X falls} 700 -300 0 0 0.15 0.15 {}
T {D = NOT M: high once X has lasted the window; n 0.42, p 2 (standard Vt): trips at about 0.55 VDD, so that the time to the trip, RC ln(VDD/Vtrip), depends little on the trip point} 1020 -200 0 0 0.15 0.15 {}
T {flag latch (two NOR2, kit nor2_1 size): F = NOR(CLR, QB)} 1260 -250 0 0 0.15 0.15 {}
T {QB = NOR(D, F): D sets the flag (F high, QB low); CLR clears it after each read} 1500 -250 0 0 0.15 0.15 {}
T {REF (buffered, as the detector sees it) to CK = NOT REF} 1740 -200 0 0 0.15 0.15 {}
T {CKB = REF, one gate later} 1980 -200 0 0 0.15 0.15 {}
T {RD4: REF delayed four gates, so the flip-flop has closed before the flag clears} 2460 -200 0 0 0.15 0.15 {}
T {five inverters: the clear pulse lasts five gate delays, twice what the NOR latch needs to flip} 2700 -200 0 0 0.15 0.15 {}
T {CLR = NOR(RD4, RDN): a pulse of five gate delays after REF falls, far from REF rising where the edge errors lie} 3900 -250 0 0 0.15 0.15 {}
T {master (transmission gates, nfet 0.65 and p_hvt 1.0): follows QB while REF is high} 4100 -200 0 0 0.15 0.15 {}
T {master keeper} 4620 -200 0 0 0.15 0.15 {}
T {slave: takes the master on REF falling, holds while REF is high} 5060 -200 0 0 0.15 0.15 {}
T {slave keeper} 5580 -200 0 0 0.15 0.15 {}
T {INWIN = NOT F as read on REF falling: high for a cycle whose edge error stayed inside the window} 6060 -200 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MPAG1 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 80 -60 0 0 {name=MPBG1 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MNAG1 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 80 150 0 0 {name=MNBG1 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 60 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 240 -60 0 0 {name=MPAG2 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 320 -60 0 0 {name=MPBG2 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 240 60 0 0 {name=MNAG2 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 320 150 0 0 {name=MNBG2 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 60 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 480 -60 0 0 {name=MPAGX L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 560 -60 0 0 {name=MPBGX L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 480 60 0 0 {name=MNAGX L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 560 150 0 0 {name=MNBGX L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 60 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 720 -60 0 0 {name=MPX L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 150 0 0 {name=MNX L=0.15 W=0.65 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 820 60 0 0 {name=RD W=0.35 L=8.5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 900 30 0 0 {name=MCD L=2 W=3.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 60 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -60 0 0 {name=MPD L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1040 60 0 0 {name=MND L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1280 -150 0 0 {name=MPAL1 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1360 -60 0 0 {name=MPBL1 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1280 60 0 0 {name=MNAL1 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1360 60 0 0 {name=MNBL1 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 -60 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1520 -150 0 0 {name=MPAL2 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1600 -60 0 0 {name=MPBL2 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1520 60 0 0 {name=MNAL2 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1600 60 0 0 {name=MNBL2 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -60 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1760 -60 0 0 {name=MPK1 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1760 60 0 0 {name=MNK1 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2000 -60 0 0 {name=MPK2 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2000 60 0 0 {name=MNK2 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2240 -60 0 0 {name=MPK3 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2240 60 0 0 {name=MNK3 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2480 -60 0 0 {name=MPK4 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2480 60 0 0 {name=MNK4 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2720 -60 0 0 {name=MPK5 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2720 60 0 0 {name=MNK5 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2960 -60 0 0 {name=MPK6 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2960 60 0 0 {name=MNK6 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3200 -60 0 0 {name=MPK7 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3200 60 0 0 {name=MNK7 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3440 -60 0 0 {name=MPK8 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3440 60 0 0 {name=MNK8 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3680 -60 0 0 {name=MPK9 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3680 60 0 0 {name=MNK9 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3920 -150 0 0 {name=MPACP L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4000 -60 0 0 {name=MPBCP L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3920 60 0 0 {name=MNACP L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4000 60 0 0 {name=MNBCP L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 -60 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4160 -60 0 0 {name=MPTTM L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4160 60 0 0 {name=MNTTM L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4180 -60 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4180 60 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4400 -60 0 0 {name=MPIM L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4400 60 0 0 {name=MNIM L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4640 -60 0 0 {name=MPIMF L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4640 60 0 0 {name=MNIMF L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4880 -60 0 0 {name=MPTTMF L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4880 60 0 0 {name=MNTTMF L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4900 -60 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4900 60 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 5120 -60 0 0 {name=MPTTS L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5120 60 0 0 {name=MNTTS L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5140 -60 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5140 60 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 5360 -60 0 0 {name=MPIS L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5360 60 0 0 {name=MNIS L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 5600 -60 0 0 {name=MPISF L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5600 60 0 0 {name=MNISF L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 5840 -60 0 0 {name=MPTTSF L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5840 60 0 0 {name=MNTTSF L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5860 -60 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5860 60 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 6080 -60 0 0 {name=MPIO L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 6080 60 0 0 {name=MNIO L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {ipin.sym} -200 300 0 0 {name=p1 lab=UP}
C {ipin.sym} -200 330 0 0 {name=p2 lab=DNB}
C {ipin.sym} -200 390 0 0 {name=p3 lab=DN}
C {ipin.sym} -200 420 0 0 {name=p4 lab=UPB}
C {ipin.sym} -200 660 0 0 {name=p5 lab=REF}
C {opin.sym} -200 1140 0 0 {name=p6 lab=INWIN}
C {iopin.sym} -200 -220 0 0 {name=p7 lab=VDD}
C {iopin.sym} -200 220 0 0 {name=p8 lab=VSS}
N 20 -90 20 -220 {lab=VDD}
N 20 -60 20 -90 {lab=VDD}
N 100 -90 100 -220 {lab=VDD}
N 100 -60 100 -90 {lab=VDD}
N 20 90 100 90 {lab=G1_m}
N 100 90 100 120 {lab=G1_m}
N 100 180 100 220 {lab=VSS}
N 100 150 100 180 {lab=VSS}
N -20 -60 -20 60 {lab=UP}
N 60 -60 60 150 {lab=DNB}
N 20 -30 100 -30 {lab=G1}
N 20 -30 20 30 {lab=G1}
N 100 -30 130 -30 {lab=G1}
N 260 -90 260 -220 {lab=VDD}
N 260 -60 260 -90 {lab=VDD}
N 340 -90 340 -220 {lab=VDD}
N 340 -60 340 -90 {lab=VDD}
N 260 90 340 90 {lab=G2_m}
N 340 90 340 120 {lab=G2_m}
N 340 180 340 220 {lab=VSS}
N 340 150 340 180 {lab=VSS}
N 220 -60 220 60 {lab=DN}
N 300 -60 300 150 {lab=UPB}
N 260 -30 340 -30 {lab=G2}
N 260 -30 260 30 {lab=G2}
N 340 -30 370 -30 {lab=G2}
N 500 -90 500 -220 {lab=VDD}
N 500 -60 500 -90 {lab=VDD}
N 580 -90 580 -220 {lab=VDD}
N 580 -60 580 -90 {lab=VDD}
N 500 90 580 90 {lab=GX_m}
N 580 90 580 120 {lab=GX_m}
N 580 180 580 220 {lab=VSS}
N 580 150 580 180 {lab=VSS}
N 460 -60 460 60 {lab=G1}
N 540 -60 540 150 {lab=G2}
N 500 -30 580 -30 {lab=X}
N 500 -30 500 30 {lab=X}
N 580 -30 610 -30 {lab=X}
N 740 -90 740 -220 {lab=VDD}
N 740 -60 740 -90 {lab=VDD}
N 740 -30 740 0 {lab=M}
N 740 0 820 0 {lab=M}
N 820 0 820 30 {lab=M}
N 820 0 860 0 {lab=M}
N 860 0 880 0 {lab=M}
N 880 0 880 30 {lab=M}
N 820 90 820 120 {lab=K}
N 820 180 820 220 {lab=VSS}
N 820 150 820 180 {lab=VSS}
N 920 0 920 30 {lab=VSS}
N 920 30 920 60 {lab=VSS}
N 920 60 920 220 {lab=VSS}
N 700 -60 700 150 {lab=X}
N 700 150 780 150 {lab=X}
N 1060 -90 1060 -220 {lab=VDD}
N 1060 -60 1060 -90 {lab=VDD}
N 1060 90 1060 220 {lab=VSS}
N 1060 60 1060 90 {lab=VSS}
N 1020 -60 1020 60 {lab=M}
N 1060 -30 1060 0 {lab=D}
N 1060 0 1060 30 {lab=D}
N 1060 0 1090 0 {lab=D}
N 1300 -180 1300 -220 {lab=VDD}
N 1300 -150 1300 -180 {lab=VDD}
N 1300 -120 1380 -120 {lab=L1_m}
N 1380 -120 1380 -90 {lab=L1_m}
N 1300 90 1300 220 {lab=VSS}
N 1300 60 1300 90 {lab=VSS}
N 1380 90 1380 220 {lab=VSS}
N 1380 60 1380 90 {lab=VSS}
N 1260 -150 1260 60 {lab=CLR}
N 1340 -60 1340 60 {lab=QB}
N 1300 30 1380 30 {lab=F}
N 1380 -30 1380 30 {lab=F}
N 1380 30 1410 30 {lab=F}
N 1540 -180 1540 -220 {lab=VDD}
N 1540 -150 1540 -180 {lab=VDD}
N 1540 -120 1620 -120 {lab=L2_m}
N 1620 -120 1620 -90 {lab=L2_m}
N 1540 90 1540 220 {lab=VSS}
N 1540 60 1540 90 {lab=VSS}
N 1620 90 1620 220 {lab=VSS}
N 1620 60 1620 90 {lab=VSS}
N 1500 -150 1500 60 {lab=D}
N 1580 -60 1580 60 {lab=F}
N 1540 30 1620 30 {lab=QB}
N 1620 -30 1620 30 {lab=QB}
N 1620 30 1650 30 {lab=QB}
N 1780 -90 1780 -220 {lab=VDD}
N 1780 -60 1780 -90 {lab=VDD}
N 1780 90 1780 220 {lab=VSS}
N 1780 60 1780 90 {lab=VSS}
N 1740 -60 1740 60 {lab=REF}
N 1780 -30 1780 0 {lab=CK}
N 1780 0 1780 30 {lab=CK}
N 1780 0 1810 0 {lab=CK}
N 2020 -90 2020 -220 {lab=VDD}
N 2020 -60 2020 -90 {lab=VDD}
N 2020 90 2020 220 {lab=VSS}
N 2020 60 2020 90 {lab=VSS}
N 1980 -60 1980 60 {lab=CK}
N 2020 -30 2020 0 {lab=CKB}
N 2020 0 2020 30 {lab=CKB}
N 2020 0 2050 0 {lab=CKB}
N 2260 -90 2260 -220 {lab=VDD}
N 2260 -60 2260 -90 {lab=VDD}
N 2260 90 2260 220 {lab=VSS}
N 2260 60 2260 90 {lab=VSS}
N 2220 -60 2220 60 {lab=CKB}
N 2260 -30 2260 0 {lab=K3o}
N 2260 0 2260 30 {lab=K3o}
N 2260 0 2290 0 {lab=K3o}
N 2500 -90 2500 -220 {lab=VDD}
N 2500 -60 2500 -90 {lab=VDD}
N 2500 90 2500 220 {lab=VSS}
N 2500 60 2500 90 {lab=VSS}
N 2460 -60 2460 60 {lab=K3o}
N 2500 -30 2500 0 {lab=RD4}
N 2500 0 2500 30 {lab=RD4}
N 2500 0 2530 0 {lab=RD4}
N 2740 -90 2740 -220 {lab=VDD}
N 2740 -60 2740 -90 {lab=VDD}
N 2740 90 2740 220 {lab=VSS}
N 2740 60 2740 90 {lab=VSS}
N 2700 -60 2700 60 {lab=RD4}
N 2740 -30 2740 0 {lab=K5o}
N 2740 0 2740 30 {lab=K5o}
N 2740 0 2770 0 {lab=K5o}
N 2980 -90 2980 -220 {lab=VDD}
N 2980 -60 2980 -90 {lab=VDD}
N 2980 90 2980 220 {lab=VSS}
N 2980 60 2980 90 {lab=VSS}
N 2940 -60 2940 60 {lab=K5o}
N 2980 -30 2980 0 {lab=K6o}
N 2980 0 2980 30 {lab=K6o}
N 2980 0 3010 0 {lab=K6o}
N 3220 -90 3220 -220 {lab=VDD}
N 3220 -60 3220 -90 {lab=VDD}
N 3220 90 3220 220 {lab=VSS}
N 3220 60 3220 90 {lab=VSS}
N 3180 -60 3180 60 {lab=K6o}
N 3220 -30 3220 0 {lab=K7o}
N 3220 0 3220 30 {lab=K7o}
N 3220 0 3250 0 {lab=K7o}
N 3460 -90 3460 -220 {lab=VDD}
N 3460 -60 3460 -90 {lab=VDD}
N 3460 90 3460 220 {lab=VSS}
N 3460 60 3460 90 {lab=VSS}
N 3420 -60 3420 60 {lab=K7o}
N 3460 -30 3460 0 {lab=K8o}
N 3460 0 3460 30 {lab=K8o}
N 3460 0 3490 0 {lab=K8o}
N 3700 -90 3700 -220 {lab=VDD}
N 3700 -60 3700 -90 {lab=VDD}
N 3700 90 3700 220 {lab=VSS}
N 3700 60 3700 90 {lab=VSS}
N 3660 -60 3660 60 {lab=K8o}
N 3700 -30 3700 0 {lab=RDN}
N 3700 0 3700 30 {lab=RDN}
N 3700 0 3730 0 {lab=RDN}
N 3940 -180 3940 -220 {lab=VDD}
N 3940 -150 3940 -180 {lab=VDD}
N 3940 -120 4020 -120 {lab=CP_m}
N 4020 -120 4020 -90 {lab=CP_m}
N 3940 90 3940 220 {lab=VSS}
N 3940 60 3940 90 {lab=VSS}
N 4020 90 4020 220 {lab=VSS}
N 4020 60 4020 90 {lab=VSS}
N 3900 -150 3900 60 {lab=RD4}
N 3980 -60 3980 60 {lab=RDN}
N 3940 30 4020 30 {lab=CLR}
N 4020 -30 4020 30 {lab=CLR}
N 4020 30 4050 30 {lab=CLR}
N 4180 -30 4180 0 {lab=QB}
N 4180 0 4180 30 {lab=QB}
N 4180 0 4120 0 {lab=QB}
N 4180 90 4220 90 {lab=M1}
N 4220 90 4220 -90 {lab=M1}
N 4220 -90 4180 -90 {lab=M1}
N 4140 -60 4100 -60 {lab=CK}
N 4420 -90 4420 -220 {lab=VDD}
N 4420 -60 4420 -90 {lab=VDD}
N 4420 90 4420 220 {lab=VSS}
N 4420 60 4420 90 {lab=VSS}
N 4380 -60 4380 60 {lab=M1}
N 4420 -30 4420 0 {lab=M2}
N 4420 0 4420 30 {lab=M2}
N 4420 0 4450 0 {lab=M2}
N 4660 -90 4660 -220 {lab=VDD}
N 4660 -60 4660 -90 {lab=VDD}
N 4660 90 4660 220 {lab=VSS}
N 4660 60 4660 90 {lab=VSS}
N 4620 -60 4620 60 {lab=M2}
N 4660 -30 4660 0 {lab=MF}
N 4660 0 4660 30 {lab=MF}
N 4660 0 4690 0 {lab=MF}
N 4900 -30 4900 0 {lab=MF}
N 4900 0 4900 30 {lab=MF}
N 4900 0 4840 0 {lab=MF}
N 4900 90 4940 90 {lab=M1}
N 4940 90 4940 -90 {lab=M1}
N 4940 -90 4900 -90 {lab=M1}
N 4860 -60 4820 -60 {lab=CKB}
N 5140 -30 5140 0 {lab=M2}
N 5140 0 5140 30 {lab=M2}
N 5140 0 5080 0 {lab=M2}
N 5140 90 5180 90 {lab=S1}
N 5180 90 5180 -90 {lab=S1}
N 5180 -90 5140 -90 {lab=S1}
N 5100 -60 5060 -60 {lab=CKB}
N 5380 -90 5380 -220 {lab=VDD}
N 5380 -60 5380 -90 {lab=VDD}
N 5380 90 5380 220 {lab=VSS}
N 5380 60 5380 90 {lab=VSS}
N 5340 -60 5340 60 {lab=S1}
N 5380 -30 5380 0 {lab=S2}
N 5380 0 5380 30 {lab=S2}
N 5380 0 5410 0 {lab=S2}
N 5620 -90 5620 -220 {lab=VDD}
N 5620 -60 5620 -90 {lab=VDD}
N 5620 90 5620 220 {lab=VSS}
N 5620 60 5620 90 {lab=VSS}
N 5580 -60 5580 60 {lab=S2}
N 5620 -30 5620 0 {lab=SF}
N 5620 0 5620 30 {lab=SF}
N 5620 0 5650 0 {lab=SF}
N 5860 -30 5860 0 {lab=SF}
N 5860 0 5860 30 {lab=SF}
N 5860 0 5800 0 {lab=SF}
N 5860 90 5900 90 {lab=S1}
N 5900 90 5900 -90 {lab=S1}
N 5900 -90 5860 -90 {lab=S1}
N 5820 -60 5780 -60 {lab=CK}
N 6100 -90 6100 -220 {lab=VDD}
N 6100 -60 6100 -90 {lab=VDD}
N 6100 90 6100 220 {lab=VSS}
N 6100 60 6100 90 {lab=VSS}
N 6060 -60 6060 60 {lab=S1}
N 6100 -30 6100 0 {lab=INWIN}
N 6100 0 6100 30 {lab=INWIN}
N 6100 0 6130 0 {lab=INWIN}
N -20 60 -20 300 {lab=UP}
N -200 300 -20 300 {lab=UP}
N 60 150 60 330 {lab=DNB}
N -200 330 60 330 {lab=DNB}
N 130 -30 130 360 {lab=G1}
N 460 60 460 360 {lab=G1}
N 130 360 460 360 {lab=G1}
N 220 60 220 390 {lab=DN}
N -200 390 220 390 {lab=DN}
N 300 150 300 420 {lab=UPB}
N -200 420 300 420 {lab=UPB}
N 370 -30 370 450 {lab=G2}
N 540 150 540 450 {lab=G2}
N 370 450 540 450 {lab=G2}
N 610 -30 610 480 {lab=X}
N 700 150 700 480 {lab=X}
N 610 480 700 480 {lab=X}
N 860 0 860 510 {lab=M}
N 1020 60 1020 510 {lab=M}
N 860 510 1020 510 {lab=M}
N 1090 0 1090 540 {lab=D}
N 1500 60 1500 540 {lab=D}
N 1090 540 1500 540 {lab=D}
N 1260 60 1260 570 {lab=CLR}
N 4050 30 4050 570 {lab=CLR}
N 1260 570 4050 570 {lab=CLR}
N 1340 60 1340 600 {lab=QB}
N 1650 30 1650 600 {lab=QB}
N 4120 0 4120 600 {lab=QB}
N 1340 600 1650 600 {lab=QB}
N 1650 600 4120 600 {lab=QB}
N 1410 30 1410 630 {lab=F}
N 1580 60 1580 630 {lab=F}
N 1410 630 1580 630 {lab=F}
N 1740 60 1740 660 {lab=REF}
N -200 660 1740 660 {lab=REF}
N 1810 0 1810 690 {lab=CK}
N 1980 60 1980 690 {lab=CK}
N 4100 -60 4100 690 {lab=CK}
N 4860 60 4860 690 {lab=CK}
N 5100 60 5100 690 {lab=CK}
N 5780 -60 5780 690 {lab=CK}
N 1810 690 1980 690 {lab=CK}
N 1980 690 4100 690 {lab=CK}
N 4100 690 4860 690 {lab=CK}
N 4860 690 5100 690 {lab=CK}
N 5100 690 5780 690 {lab=CK}
N 2050 0 2050 720 {lab=CKB}
N 2220 60 2220 720 {lab=CKB}
N 4140 60 4140 720 {lab=CKB}
N 4820 -60 4820 720 {lab=CKB}
N 5060 -60 5060 720 {lab=CKB}
N 5820 60 5820 720 {lab=CKB}
N 2050 720 2220 720 {lab=CKB}
N 2220 720 4140 720 {lab=CKB}
N 4140 720 4820 720 {lab=CKB}
N 4820 720 5060 720 {lab=CKB}
N 5060 720 5820 720 {lab=CKB}
N 2290 0 2290 750 {lab=K3o}
N 2460 60 2460 750 {lab=K3o}
N 2290 750 2460 750 {lab=K3o}
N 2530 0 2530 780 {lab=RD4}
N 2700 60 2700 780 {lab=RD4}
N 3900 60 3900 780 {lab=RD4}
N 2530 780 2700 780 {lab=RD4}
N 2700 780 3900 780 {lab=RD4}
N 2770 0 2770 810 {lab=K5o}
N 2940 60 2940 810 {lab=K5o}
N 2770 810 2940 810 {lab=K5o}
N 3010 0 3010 840 {lab=K6o}
N 3180 60 3180 840 {lab=K6o}
N 3010 840 3180 840 {lab=K6o}
N 3250 0 3250 870 {lab=K7o}
N 3420 60 3420 870 {lab=K7o}
N 3250 870 3420 870 {lab=K7o}
N 3490 0 3490 900 {lab=K8o}
N 3660 60 3660 900 {lab=K8o}
N 3490 900 3660 900 {lab=K8o}
N 3730 0 3730 930 {lab=RDN}
N 3980 60 3980 930 {lab=RDN}
N 3730 930 3980 930 {lab=RDN}
N 4220 90 4220 960 {lab=M1}
N 4380 60 4380 960 {lab=M1}
N 4940 90 4940 960 {lab=M1}
N 4220 960 4380 960 {lab=M1}
N 4380 960 4940 960 {lab=M1}
N 4450 0 4450 990 {lab=M2}
N 4620 60 4620 990 {lab=M2}
N 5080 0 5080 990 {lab=M2}
N 4450 990 4620 990 {lab=M2}
N 4620 990 5080 990 {lab=M2}
N 4690 0 4690 1020 {lab=MF}
N 4840 0 4840 1020 {lab=MF}
N 4690 1020 4840 1020 {lab=MF}
N 5180 90 5180 1050 {lab=S1}
N 5340 60 5340 1050 {lab=S1}
N 5900 90 5900 1050 {lab=S1}
N 6060 60 6060 1050 {lab=S1}
N 5180 1050 5340 1050 {lab=S1}
N 5340 1050 5900 1050 {lab=S1}
N 5900 1050 6060 1050 {lab=S1}
N 5410 0 5410 1080 {lab=S2}
N 5580 60 5580 1080 {lab=S2}
N 5410 1080 5580 1080 {lab=S2}
N 5650 0 5650 1110 {lab=SF}
N 5800 0 5800 1110 {lab=SF}
N 5650 1110 5800 1110 {lab=SF}
N 6130 0 6130 1140 {lab=INWIN}
N -200 1140 6130 1140 {lab=INWIN}
N -200 -220 20 -220 {lab=VDD}
N 20 -220 100 -220 {lab=VDD}
N 100 -220 260 -220 {lab=VDD}
N 260 -220 340 -220 {lab=VDD}
N 340 -220 500 -220 {lab=VDD}
N 500 -220 580 -220 {lab=VDD}
N 580 -220 740 -220 {lab=VDD}
N 740 -220 1060 -220 {lab=VDD}
N 1060 -220 1300 -220 {lab=VDD}
N 1300 -220 1540 -220 {lab=VDD}
N 1540 -220 1780 -220 {lab=VDD}
N 1780 -220 2020 -220 {lab=VDD}
N 2020 -220 2260 -220 {lab=VDD}
N 2260 -220 2500 -220 {lab=VDD}
N 2500 -220 2740 -220 {lab=VDD}
N 2740 -220 2980 -220 {lab=VDD}
N 2980 -220 3220 -220 {lab=VDD}
N 3220 -220 3460 -220 {lab=VDD}
N 3460 -220 3700 -220 {lab=VDD}
N 3700 -220 3940 -220 {lab=VDD}
N 3940 -220 4420 -220 {lab=VDD}
N 4420 -220 4660 -220 {lab=VDD}
N 4660 -220 5380 -220 {lab=VDD}
N 5380 -220 5620 -220 {lab=VDD}
N 5620 -220 6100 -220 {lab=VDD}
N -200 220 100 220 {lab=VSS}
N 100 220 340 220 {lab=VSS}
N 340 220 580 220 {lab=VSS}
N 580 220 820 220 {lab=VSS}
N 820 220 920 220 {lab=VSS}
N 920 220 1060 220 {lab=VSS}
N 1060 220 1300 220 {lab=VSS}
N 1300 220 1380 220 {lab=VSS}
N 1380 220 1540 220 {lab=VSS}
N 1540 220 1620 220 {lab=VSS}
N 1620 220 1780 220 {lab=VSS}
N 1780 220 2020 220 {lab=VSS}
N 2020 220 2260 220 {lab=VSS}
N 2260 220 2500 220 {lab=VSS}
N 2500 220 2740 220 {lab=VSS}
N 2740 220 2980 220 {lab=VSS}
N 2980 220 3220 220 {lab=VSS}
N 3220 220 3460 220 {lab=VSS}
N 3460 220 3700 220 {lab=VSS}
N 3700 220 3940 220 {lab=VSS}
N 3940 220 4020 220 {lab=VSS}
N 4020 220 4420 220 {lab=VSS}
N 4420 220 4660 220 {lab=VSS}
N 4660 220 5380 220 {lab=VSS}
N 5380 220 5620 220 {lab=VSS}
N 5620 220 6100 220 {lab=VSS}
