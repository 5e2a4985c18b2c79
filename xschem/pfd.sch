v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfd: NAND phase-frequency detector. UP is high while REF leads (REF's flip-flop), DN while FB leads. The pump turns UP into a pull-down of WELL (Kvco < 0).} -300 -200 0 0 0.4 0.4 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 30 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 60 0 0 {name=p3 lab=REF}
C {ipin.sym} -300 90 0 0 {name=p4 lab=FB}
C {opin.sym} -300 120 0 0 {name=p5 lab=UP}
C {opin.sym} -300 150 0 0 {name=p6 lab=UPB}
C {opin.sym} -300 180 0 0 {name=p7 lab=DN}
C {opin.sym} -300 210 0 0 {name=p8 lab=DNB}
C {ipin.sym} -300 240 0 0 {name=p9 lab=EN}
T {A: edge-triggered D=1 flip-flop on REF, cleared by RB (NAND gates)} -40 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNAG1_0 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=A4}
C {lab_pin.sym} 20 -30 0 0 {name=l2 sig_type=std_logic lab=A1}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=AG1_s1}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {NAND2: NMOS 0.84/0.15 (two in series), PMOS 0.84/0.15; the fastest at minimum length} 40 18 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 140 0 0 {name=MNAG1_1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 140 0 0 {name=l5 sig_type=std_logic lab=A2}
C {lab_pin.sym} 20 110 0 0 {name=l6 sig_type=std_logic lab=AG1_s1}
C {lab_pin.sym} 20 170 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 140 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 280 0 0 {name=MPAG1_0 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 280 0 0 {name=l9 sig_type=std_logic lab=A4}
C {lab_pin.sym} 20 250 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 310 0 0 {name=l11 sig_type=std_logic lab=A1}
C {lab_pin.sym} 20 280 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 420 0 0 {name=MPAG1_1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 420 0 0 {name=l13 sig_type=std_logic lab=A2}
C {lab_pin.sym} 20 390 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 450 0 0 {name=l15 sig_type=std_logic lab=A1}
C {lab_pin.sym} 20 420 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 560 0 0 {name=MNAG2_0 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 560 0 0 {name=l17 sig_type=std_logic lab=A1}
C {lab_pin.sym} 20 530 0 0 {name=l18 sig_type=std_logic lab=A2}
C {lab_pin.sym} 20 590 0 0 {name=l19 sig_type=std_logic lab=AG2_s1}
C {lab_pin.sym} 20 560 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {NAND3: same unit devices; stack of three} 40 578 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=MNAG2_1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 700 0 0 {name=l21 sig_type=std_logic lab=REF}
C {lab_pin.sym} 20 670 0 0 {name=l22 sig_type=std_logic lab=AG2_s1}
C {lab_pin.sym} 20 730 0 0 {name=l23 sig_type=std_logic lab=AG2_s2}
C {lab_pin.sym} 20 700 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 840 0 0 {name=MNAG2_2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 840 0 0 {name=l25 sig_type=std_logic lab=RB}
C {lab_pin.sym} 20 810 0 0 {name=l26 sig_type=std_logic lab=AG2_s2}
C {lab_pin.sym} 20 870 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 840 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 980 0 0 {name=MPAG2_0 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 980 0 0 {name=l29 sig_type=std_logic lab=A1}
C {lab_pin.sym} 20 950 0 0 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1010 0 0 {name=l31 sig_type=std_logic lab=A2}
C {lab_pin.sym} 20 980 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 1120 0 0 {name=MPAG2_1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1120 0 0 {name=l33 sig_type=std_logic lab=REF}
C {lab_pin.sym} 20 1090 0 0 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1150 0 0 {name=l35 sig_type=std_logic lab=A2}
C {lab_pin.sym} 20 1120 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 1260 0 0 {name=MPAG2_2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1260 0 0 {name=l37 sig_type=std_logic lab=RB}
C {lab_pin.sym} 20 1230 0 0 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1290 0 0 {name=l39 sig_type=std_logic lab=A2}
C {lab_pin.sym} 20 1260 0 0 {name=l40 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=MNAG3_0 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1400 0 0 {name=l41 sig_type=std_logic lab=A2}
C {lab_pin.sym} 20 1370 0 0 {name=l42 sig_type=std_logic lab=A3}
C {lab_pin.sym} 20 1430 0 0 {name=l43 sig_type=std_logic lab=AG3_s1}
C {lab_pin.sym} 20 1400 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1540 0 0 {name=MNAG3_1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1540 0 0 {name=l45 sig_type=std_logic lab=REF}
C {lab_pin.sym} 20 1510 0 0 {name=l46 sig_type=std_logic lab=AG3_s1}
C {lab_pin.sym} 20 1570 0 0 {name=l47 sig_type=std_logic lab=AG3_s2}
C {lab_pin.sym} 20 1540 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1680 0 0 {name=MNAG3_2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1680 0 0 {name=l49 sig_type=std_logic lab=A4}
C {lab_pin.sym} 20 1650 0 0 {name=l50 sig_type=std_logic lab=AG3_s2}
C {lab_pin.sym} 20 1710 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1680 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1820 0 0 {name=MPAG3_0 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1820 0 0 {name=l53 sig_type=std_logic lab=A2}
C {lab_pin.sym} 20 1790 0 0 {name=l54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1850 0 0 {name=l55 sig_type=std_logic lab=A3}
C {lab_pin.sym} 20 1820 0 0 {name=l56 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 260 0 0 0 {name=MPAG3_1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 0 0 0 {name=l57 sig_type=std_logic lab=REF}
C {lab_pin.sym} 280 -30 0 0 {name=l58 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 30 0 0 {name=l59 sig_type=std_logic lab=A3}
C {lab_pin.sym} 280 0 0 0 {name=l60 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 260 140 0 0 {name=MPAG3_2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 140 0 0 {name=l61 sig_type=std_logic lab=A4}
C {lab_pin.sym} 280 110 0 0 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 170 0 0 {name=l63 sig_type=std_logic lab=A3}
C {lab_pin.sym} 280 140 0 0 {name=l64 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 260 280 0 0 {name=MNAG4_0 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 280 0 0 {name=l65 sig_type=std_logic lab=A3}
C {lab_pin.sym} 280 250 0 0 {name=l66 sig_type=std_logic lab=A4}
C {lab_pin.sym} 280 310 0 0 {name=l67 sig_type=std_logic lab=AG4_s1}
C {lab_pin.sym} 280 280 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 420 0 0 {name=MNAG4_1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 420 0 0 {name=l69 sig_type=std_logic lab=RB}
C {lab_pin.sym} 280 390 0 0 {name=l70 sig_type=std_logic lab=AG4_s1}
C {lab_pin.sym} 280 450 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 420 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 260 560 0 0 {name=MPAG4_0 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 560 0 0 {name=l73 sig_type=std_logic lab=A3}
C {lab_pin.sym} 280 530 0 0 {name=l74 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 590 0 0 {name=l75 sig_type=std_logic lab=A4}
C {lab_pin.sym} 280 560 0 0 {name=l76 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 260 700 0 0 {name=MPAG4_1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 700 0 0 {name=l77 sig_type=std_logic lab=RB}
C {lab_pin.sym} 280 670 0 0 {name=l78 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 730 0 0 {name=l79 sig_type=std_logic lab=A4}
C {lab_pin.sym} 280 700 0 0 {name=l80 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 260 840 0 0 {name=MNAG5_0 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 840 0 0 {name=l81 sig_type=std_logic lab=A2}
C {lab_pin.sym} 280 810 0 0 {name=l82 sig_type=std_logic lab=QA_I}
C {lab_pin.sym} 280 870 0 0 {name=l83 sig_type=std_logic lab=AG5_s1}
C {lab_pin.sym} 280 840 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 980 0 0 {name=MNAG5_1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 980 0 0 {name=l85 sig_type=std_logic lab=QAB_I}
C {lab_pin.sym} 280 950 0 0 {name=l86 sig_type=std_logic lab=AG5_s1}
C {lab_pin.sym} 280 1010 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 980 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 260 1120 0 0 {name=MPAG5_0 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 1120 0 0 {name=l89 sig_type=std_logic lab=A2}
C {lab_pin.sym} 280 1090 0 0 {name=l90 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 1150 0 0 {name=l91 sig_type=std_logic lab=QA_I}
C {lab_pin.sym} 280 1120 0 0 {name=l92 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 260 1260 0 0 {name=MPAG5_1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 1260 0 0 {name=l93 sig_type=std_logic lab=QAB_I}
C {lab_pin.sym} 280 1230 0 0 {name=l94 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 1290 0 0 {name=l95 sig_type=std_logic lab=QA_I}
C {lab_pin.sym} 280 1260 0 0 {name=l96 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 260 1400 0 0 {name=MNAG6_0 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 1400 0 0 {name=l97 sig_type=std_logic lab=QA_I}
C {lab_pin.sym} 280 1370 0 0 {name=l98 sig_type=std_logic lab=QAB_I}
C {lab_pin.sym} 280 1430 0 0 {name=l99 sig_type=std_logic lab=AG6_s1}
C {lab_pin.sym} 280 1400 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 1540 0 0 {name=MNAG6_1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 1540 0 0 {name=l101 sig_type=std_logic lab=A3}
C {lab_pin.sym} 280 1510 0 0 {name=l102 sig_type=std_logic lab=AG6_s1}
C {lab_pin.sym} 280 1570 0 0 {name=l103 sig_type=std_logic lab=AG6_s2}
C {lab_pin.sym} 280 1540 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 1680 0 0 {name=MNAG6_2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 1680 0 0 {name=l105 sig_type=std_logic lab=RB}
C {lab_pin.sym} 280 1650 0 0 {name=l106 sig_type=std_logic lab=AG6_s2}
C {lab_pin.sym} 280 1710 0 0 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 1680 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 260 1820 0 0 {name=MPAG6_0 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 1820 0 0 {name=l109 sig_type=std_logic lab=QA_I}
C {lab_pin.sym} 280 1790 0 0 {name=l110 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 1850 0 0 {name=l111 sig_type=std_logic lab=QAB_I}
C {lab_pin.sym} 280 1820 0 0 {name=l112 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=MPAG6_1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 0 0 0 {name=l113 sig_type=std_logic lab=A3}
C {lab_pin.sym} 540 -30 0 0 {name=l114 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 30 0 0 {name=l115 sig_type=std_logic lab=QAB_I}
C {lab_pin.sym} 540 0 0 0 {name=l116 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 520 140 0 0 {name=MPAG6_2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 140 0 0 {name=l117 sig_type=std_logic lab=RB}
C {lab_pin.sym} 540 110 0 0 {name=l118 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 170 0 0 {name=l119 sig_type=std_logic lab=QAB_I}
C {lab_pin.sym} 540 140 0 0 {name=l120 sig_type=std_logic lab=VDD}
T {B: edge-triggered D=1 flip-flop on FB, cleared by RB (NAND gates)} 740 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=MNBG1_0 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 0 0 0 {name=l121 sig_type=std_logic lab=B4}
C {lab_pin.sym} 800 -30 0 0 {name=l122 sig_type=std_logic lab=B1}
C {lab_pin.sym} 800 30 0 0 {name=l123 sig_type=std_logic lab=BG1_s1}
C {lab_pin.sym} 800 0 0 0 {name=l124 sig_type=std_logic lab=VSS}
T {NAND2: NMOS 0.84/0.15 (two in series), PMOS 0.84/0.15; the fastest at minimum length} 820 18 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 140 0 0 {name=MNBG1_1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 140 0 0 {name=l125 sig_type=std_logic lab=B2}
C {lab_pin.sym} 800 110 0 0 {name=l126 sig_type=std_logic lab=BG1_s1}
C {lab_pin.sym} 800 170 0 0 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 140 0 0 {name=l128 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 780 280 0 0 {name=MPBG1_0 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 280 0 0 {name=l129 sig_type=std_logic lab=B4}
C {lab_pin.sym} 800 250 0 0 {name=l130 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 310 0 0 {name=l131 sig_type=std_logic lab=B1}
C {lab_pin.sym} 800 280 0 0 {name=l132 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 780 420 0 0 {name=MPBG1_1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 420 0 0 {name=l133 sig_type=std_logic lab=B2}
C {lab_pin.sym} 800 390 0 0 {name=l134 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 450 0 0 {name=l135 sig_type=std_logic lab=B1}
C {lab_pin.sym} 800 420 0 0 {name=l136 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 780 560 0 0 {name=MNBG2_0 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 560 0 0 {name=l137 sig_type=std_logic lab=B1}
C {lab_pin.sym} 800 530 0 0 {name=l138 sig_type=std_logic lab=B2}
C {lab_pin.sym} 800 590 0 0 {name=l139 sig_type=std_logic lab=BG2_s1}
C {lab_pin.sym} 800 560 0 0 {name=l140 sig_type=std_logic lab=VSS}
T {NAND3: same unit devices; stack of three} 820 578 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 700 0 0 {name=MNBG2_1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 700 0 0 {name=l141 sig_type=std_logic lab=FB}
C {lab_pin.sym} 800 670 0 0 {name=l142 sig_type=std_logic lab=BG2_s1}
C {lab_pin.sym} 800 730 0 0 {name=l143 sig_type=std_logic lab=BG2_s2}
C {lab_pin.sym} 800 700 0 0 {name=l144 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 840 0 0 {name=MNBG2_2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 840 0 0 {name=l145 sig_type=std_logic lab=RB}
C {lab_pin.sym} 800 810 0 0 {name=l146 sig_type=std_logic lab=BG2_s2}
C {lab_pin.sym} 800 870 0 0 {name=l147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 840 0 0 {name=l148 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 780 980 0 0 {name=MPBG2_0 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 980 0 0 {name=l149 sig_type=std_logic lab=B1}
C {lab_pin.sym} 800 950 0 0 {name=l150 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 1010 0 0 {name=l151 sig_type=std_logic lab=B2}
C {lab_pin.sym} 800 980 0 0 {name=l152 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 780 1120 0 0 {name=MPBG2_1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 1120 0 0 {name=l153 sig_type=std_logic lab=FB}
C {lab_pin.sym} 800 1090 0 0 {name=l154 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 1150 0 0 {name=l155 sig_type=std_logic lab=B2}
C {lab_pin.sym} 800 1120 0 0 {name=l156 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 780 1260 0 0 {name=MPBG2_2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 1260 0 0 {name=l157 sig_type=std_logic lab=RB}
C {lab_pin.sym} 800 1230 0 0 {name=l158 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 1290 0 0 {name=l159 sig_type=std_logic lab=B2}
C {lab_pin.sym} 800 1260 0 0 {name=l160 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 780 1400 0 0 {name=MNBG3_0 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 1400 0 0 {name=l161 sig_type=std_logic lab=B2}
C {lab_pin.sym} 800 1370 0 0 {name=l162 sig_type=std_logic lab=B3}
C {lab_pin.sym} 800 1430 0 0 {name=l163 sig_type=std_logic lab=BG3_s1}
C {lab_pin.sym} 800 1400 0 0 {name=l164 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 1540 0 0 {name=MNBG3_1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 1540 0 0 {name=l165 sig_type=std_logic lab=FB}
C {lab_pin.sym} 800 1510 0 0 {name=l166 sig_type=std_logic lab=BG3_s1}
C {lab_pin.sym} 800 1570 0 0 {name=l167 sig_type=std_logic lab=BG3_s2}
C {lab_pin.sym} 800 1540 0 0 {name=l168 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 1680 0 0 {name=MNBG3_2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 1680 0 0 {name=l169 sig_type=std_logic lab=B4}
C {lab_pin.sym} 800 1650 0 0 {name=l170 sig_type=std_logic lab=BG3_s2}
C {lab_pin.sym} 800 1710 0 0 {name=l171 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 1680 0 0 {name=l172 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 780 1820 0 0 {name=MPBG3_0 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 1820 0 0 {name=l173 sig_type=std_logic lab=B2}
C {lab_pin.sym} 800 1790 0 0 {name=l174 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 1850 0 0 {name=l175 sig_type=std_logic lab=B3}
C {lab_pin.sym} 800 1820 0 0 {name=l176 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=MPBG3_1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 0 0 0 {name=l177 sig_type=std_logic lab=FB}
C {lab_pin.sym} 1060 -30 0 0 {name=l178 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 30 0 0 {name=l179 sig_type=std_logic lab=B3}
C {lab_pin.sym} 1060 0 0 0 {name=l180 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1040 140 0 0 {name=MPBG3_2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 140 0 0 {name=l181 sig_type=std_logic lab=B4}
C {lab_pin.sym} 1060 110 0 0 {name=l182 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 170 0 0 {name=l183 sig_type=std_logic lab=B3}
C {lab_pin.sym} 1060 140 0 0 {name=l184 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1040 280 0 0 {name=MNBG4_0 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 280 0 0 {name=l185 sig_type=std_logic lab=B3}
C {lab_pin.sym} 1060 250 0 0 {name=l186 sig_type=std_logic lab=B4}
C {lab_pin.sym} 1060 310 0 0 {name=l187 sig_type=std_logic lab=BG4_s1}
C {lab_pin.sym} 1060 280 0 0 {name=l188 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 420 0 0 {name=MNBG4_1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 420 0 0 {name=l189 sig_type=std_logic lab=RB}
C {lab_pin.sym} 1060 390 0 0 {name=l190 sig_type=std_logic lab=BG4_s1}
C {lab_pin.sym} 1060 450 0 0 {name=l191 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 420 0 0 {name=l192 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1040 560 0 0 {name=MPBG4_0 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 560 0 0 {name=l193 sig_type=std_logic lab=B3}
C {lab_pin.sym} 1060 530 0 0 {name=l194 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 590 0 0 {name=l195 sig_type=std_logic lab=B4}
C {lab_pin.sym} 1060 560 0 0 {name=l196 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1040 700 0 0 {name=MPBG4_1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 700 0 0 {name=l197 sig_type=std_logic lab=RB}
C {lab_pin.sym} 1060 670 0 0 {name=l198 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 730 0 0 {name=l199 sig_type=std_logic lab=B4}
C {lab_pin.sym} 1060 700 0 0 {name=l200 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1040 840 0 0 {name=MNBG5_0 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 840 0 0 {name=l201 sig_type=std_logic lab=B2}
C {lab_pin.sym} 1060 810 0 0 {name=l202 sig_type=std_logic lab=QB_I}
C {lab_pin.sym} 1060 870 0 0 {name=l203 sig_type=std_logic lab=BG5_s1}
C {lab_pin.sym} 1060 840 0 0 {name=l204 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 980 0 0 {name=MNBG5_1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 980 0 0 {name=l205 sig_type=std_logic lab=QBB_I}
C {lab_pin.sym} 1060 950 0 0 {name=l206 sig_type=std_logic lab=BG5_s1}
C {lab_pin.sym} 1060 1010 0 0 {name=l207 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 980 0 0 {name=l208 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1120 0 0 {name=MPBG5_0 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1120 0 0 {name=l209 sig_type=std_logic lab=B2}
C {lab_pin.sym} 1060 1090 0 0 {name=l210 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 1150 0 0 {name=l211 sig_type=std_logic lab=QB_I}
C {lab_pin.sym} 1060 1120 0 0 {name=l212 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1260 0 0 {name=MPBG5_1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1260 0 0 {name=l213 sig_type=std_logic lab=QBB_I}
C {lab_pin.sym} 1060 1230 0 0 {name=l214 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 1290 0 0 {name=l215 sig_type=std_logic lab=QB_I}
C {lab_pin.sym} 1060 1260 0 0 {name=l216 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1400 0 0 {name=MNBG6_0 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1400 0 0 {name=l217 sig_type=std_logic lab=QB_I}
C {lab_pin.sym} 1060 1370 0 0 {name=l218 sig_type=std_logic lab=QBB_I}
C {lab_pin.sym} 1060 1430 0 0 {name=l219 sig_type=std_logic lab=BG6_s1}
C {lab_pin.sym} 1060 1400 0 0 {name=l220 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1540 0 0 {name=MNBG6_1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1540 0 0 {name=l221 sig_type=std_logic lab=B3}
C {lab_pin.sym} 1060 1510 0 0 {name=l222 sig_type=std_logic lab=BG6_s1}
C {lab_pin.sym} 1060 1570 0 0 {name=l223 sig_type=std_logic lab=BG6_s2}
C {lab_pin.sym} 1060 1540 0 0 {name=l224 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1680 0 0 {name=MNBG6_2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1680 0 0 {name=l225 sig_type=std_logic lab=RB}
C {lab_pin.sym} 1060 1650 0 0 {name=l226 sig_type=std_logic lab=BG6_s2}
C {lab_pin.sym} 1060 1710 0 0 {name=l227 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 1680 0 0 {name=l228 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1820 0 0 {name=MPBG6_0 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1820 0 0 {name=l229 sig_type=std_logic lab=QB_I}
C {lab_pin.sym} 1060 1790 0 0 {name=l230 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 1850 0 0 {name=l231 sig_type=std_logic lab=QBB_I}
C {lab_pin.sym} 1060 1820 0 0 {name=l232 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=MPBG6_1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 0 0 0 {name=l233 sig_type=std_logic lab=B3}
C {lab_pin.sym} 1320 -30 0 0 {name=l234 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 30 0 0 {name=l235 sig_type=std_logic lab=QBB_I}
C {lab_pin.sym} 1320 0 0 0 {name=l236 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 140 0 0 {name=MPBG6_2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 140 0 0 {name=l237 sig_type=std_logic lab=RB}
C {lab_pin.sym} 1320 110 0 0 {name=l238 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 170 0 0 {name=l239 sig_type=std_logic lab=QBB_I}
C {lab_pin.sym} 1320 140 0 0 {name=l240 sig_type=std_logic lab=VDD}
T {reset: NAND of both outputs, then a delay of two inverters (no dead zone)} 1520 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 0 0 0 {name=MNGR_0 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 0 0 0 {name=l241 sig_type=std_logic lab=QA_I}
C {lab_pin.sym} 1580 -30 0 0 {name=l242 sig_type=std_logic lab=R0}
C {lab_pin.sym} 1580 30 0 0 {name=l243 sig_type=std_logic lab=GR_s1}
C {lab_pin.sym} 1580 0 0 0 {name=l244 sig_type=std_logic lab=VSS}
T {NAND2: low when both UP and DN are high} 1600 18 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 140 0 0 {name=MNGR_1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 140 0 0 {name=l245 sig_type=std_logic lab=QB_I}
C {lab_pin.sym} 1580 110 0 0 {name=l246 sig_type=std_logic lab=GR_s1}
C {lab_pin.sym} 1580 170 0 0 {name=l247 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 140 0 0 {name=l248 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1560 280 0 0 {name=MPGR_0 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 280 0 0 {name=l249 sig_type=std_logic lab=QA_I}
C {lab_pin.sym} 1580 250 0 0 {name=l250 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 310 0 0 {name=l251 sig_type=std_logic lab=R0}
C {lab_pin.sym} 1580 280 0 0 {name=l252 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1560 420 0 0 {name=MPGR_1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 420 0 0 {name=l253 sig_type=std_logic lab=QB_I}
C {lab_pin.sym} 1580 390 0 0 {name=l254 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 450 0 0 {name=l255 sig_type=std_logic lab=R0}
C {lab_pin.sym} 1580 420 0 0 {name=l256 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1560 560 0 0 {name=MND1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 560 0 0 {name=l257 sig_type=std_logic lab=R0}
C {lab_pin.sym} 1580 530 0 0 {name=l258 sig_type=std_logic lab=R1}
C {lab_pin.sym} 1580 590 0 0 {name=l259 sig_type=std_logic lab=D1_s}
C {lab_pin.sym} 1580 560 0 0 {name=l260 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 560 0 0 {name=MND1E L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 560 0 0 {name=l900 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1420 530 0 0 {name=l901 sig_type=std_logic lab=D1_s}
C {lab_pin.sym} 1420 590 0 0 {name=l902 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 560 0 0 {name=l903 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 700 0 0 {name=MPD1E L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 700 0 0 {name=l904 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1420 670 0 0 {name=l905 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 730 0 0 {name=l906 sig_type=std_logic lab=R1}
C {lab_pin.sym} 1420 700 0 0 {name=l907 sig_type=std_logic lab=VDD}
T {enable: the first reset inverter is a NAND with EN (series nfets 0.84 for the inverter's pull-down strength); EN low (pump off, the reset state, DR9) holds RB low, so both flip-flops stay cleared and the release starts with UP and DN low (DR16)} 1200 480 0 0 0.15 0.15 {}
T {two minimum inverters: the reset pulse (about 0.45 ns at tt) stays >= 1.5x the pump's turn-on (< 0.1 ns) at ss, yet short, since the spur grows with it} 1600 578 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 700 0 0 {name=MPD1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 700 0 0 {name=l261 sig_type=std_logic lab=R0}
C {lab_pin.sym} 1580 670 0 0 {name=l262 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 730 0 0 {name=l263 sig_type=std_logic lab=R1}
C {lab_pin.sym} 1580 700 0 0 {name=l264 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1560 840 0 0 {name=MND2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 840 0 0 {name=l265 sig_type=std_logic lab=R1}
C {lab_pin.sym} 1580 810 0 0 {name=l266 sig_type=std_logic lab=RB}
C {lab_pin.sym} 1580 870 0 0 {name=l267 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 840 0 0 {name=l268 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1560 980 0 0 {name=MPD2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 980 0 0 {name=l269 sig_type=std_logic lab=R1}
C {lab_pin.sym} 1580 950 0 0 {name=l270 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 1010 0 0 {name=l271 sig_type=std_logic lab=RB}
C {lab_pin.sym} 1580 980 0 0 {name=l272 sig_type=std_logic lab=VDD}
C {capa.sym} 1560 1120 0 0 {name=CWR m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1560 1090 0 0 {name=l273 sig_type=std_logic lab=R1}
C {lab_pin.sym} 1560 1150 0 0 {name=l274 sig_type=std_logic lab=VSS}
T {wire-load estimate, 2 fF} 1600 1138 0 0 0.15 0.15 {}
T {UP and UPB drivers: two inverters against a pass gate plus one inverter, so both edges line up} 1780 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 0 0 0 {name=MNUP1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 0 0 0 {name=l275 sig_type=std_logic lab=QA_I}
C {lab_pin.sym} 1840 -30 0 0 {name=l276 sig_type=std_logic lab=UP_N}
C {lab_pin.sym} 1840 30 0 0 {name=l277 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 0 0 0 {name=l278 sig_type=std_logic lab=VSS}
T {first stage, 2x unit} 1860 18 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 140 0 0 {name=MPUP1 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 140 0 0 {name=l279 sig_type=std_logic lab=QA_I}
C {lab_pin.sym} 1840 110 0 0 {name=l280 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1840 170 0 0 {name=l281 sig_type=std_logic lab=UP_N}
C {lab_pin.sym} 1840 140 0 0 {name=l282 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1820 280 0 0 {name=MNUP2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 280 0 0 {name=l283 sig_type=std_logic lab=UP_N}
C {lab_pin.sym} 1840 250 0 0 {name=l284 sig_type=std_logic lab=UP}
C {lab_pin.sym} 1840 310 0 0 {name=l285 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 280 0 0 {name=l286 sig_type=std_logic lab=VSS}
T {output 2/3.2 um: drives the pump's NMOS steering switch and its gate-load dummy. PMOS 3.2 um, not 4: a slower UP rise shortens the sink's window so that it equals the source's; the static charge at zero offset went from -5.3 fC (4 um) to within +-0.7 fC at the four corners (72 uA)} 1860 298 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 420 0 0 {name=MPUP2 L=0.15 W=3.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 420 0 0 {name=l287 sig_type=std_logic lab=UP_N}
C {lab_pin.sym} 1840 390 0 0 {name=l288 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1840 450 0 0 {name=l289 sig_type=std_logic lab=UP}
C {lab_pin.sym} 1840 420 0 0 {name=l290 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1820 560 0 0 {name=MNUPT L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 560 0 0 {name=l291 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1840 530 0 0 {name=l292 sig_type=std_logic lab=UP_T}
C {lab_pin.sym} 1840 590 0 0 {name=l293 sig_type=std_logic lab=QA_I}
C {lab_pin.sym} 1840 560 0 0 {name=l294 sig_type=std_logic lab=VSS}
T {always-on pass gate: stands in for the first inverter's delay} 1860 578 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 700 0 0 {name=MPUPT L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 700 0 0 {name=l295 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 670 0 0 {name=l296 sig_type=std_logic lab=QA_I}
C {lab_pin.sym} 1840 730 0 0 {name=l297 sig_type=std_logic lab=UP_T}
C {lab_pin.sym} 1840 700 0 0 {name=l298 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1820 840 0 0 {name=MNUP3 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 840 0 0 {name=l299 sig_type=std_logic lab=UP_T}
C {lab_pin.sym} 1840 810 0 0 {name=l300 sig_type=std_logic lab=UPB}
C {lab_pin.sym} 1840 870 0 0 {name=l301 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 840 0 0 {name=l302 sig_type=std_logic lab=VSS}
T {complement output, same size as the true output} 1860 858 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 980 0 0 {name=MPUP3 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 980 0 0 {name=l303 sig_type=std_logic lab=UP_T}
C {lab_pin.sym} 1840 950 0 0 {name=l304 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1840 1010 0 0 {name=l305 sig_type=std_logic lab=UPB}
C {lab_pin.sym} 1840 980 0 0 {name=l306 sig_type=std_logic lab=VDD}
C {capa.sym} 1820 1120 0 0 {name=CWUP m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1820 1090 0 0 {name=l307 sig_type=std_logic lab=UP}
C {lab_pin.sym} 1820 1150 0 0 {name=l308 sig_type=std_logic lab=VSS}
T {wire-load estimate to the pump, 5 fF} 1860 1138 0 0 0.15 0.15 {}
C {capa.sym} 1820 1260 0 0 {name=CWUPB m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1820 1230 0 0 {name=l309 sig_type=std_logic lab=UPB}
C {lab_pin.sym} 1820 1290 0 0 {name=l310 sig_type=std_logic lab=VSS}
T {wire-load estimate to the pump, 5 fF} 1860 1278 0 0 0.15 0.15 {}
T {DN and DNB drivers: two inverters against a pass gate plus one inverter, so both edges line up} 2040 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 0 0 0 {name=MNDN1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2060 0 0 0 {name=l311 sig_type=std_logic lab=QB_I}
C {lab_pin.sym} 2100 -30 0 0 {name=l312 sig_type=std_logic lab=DN_N}
C {lab_pin.sym} 2100 30 0 0 {name=l313 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2100 0 0 0 {name=l314 sig_type=std_logic lab=VSS}
T {first stage, 2x unit} 2120 18 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 140 0 0 {name=MPDN1 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2060 140 0 0 {name=l315 sig_type=std_logic lab=QB_I}
C {lab_pin.sym} 2100 110 0 0 {name=l316 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2100 170 0 0 {name=l317 sig_type=std_logic lab=DN_N}
C {lab_pin.sym} 2100 140 0 0 {name=l318 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2080 280 0 0 {name=MNDN2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2060 280 0 0 {name=l319 sig_type=std_logic lab=DN_N}
C {lab_pin.sym} 2100 250 0 0 {name=l320 sig_type=std_logic lab=DN}
C {lab_pin.sym} 2100 310 0 0 {name=l321 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2100 280 0 0 {name=l322 sig_type=std_logic lab=VSS}
T {output 2/4 um: drives the pump's lvt PMOS steering switch (about 30 fF)} 2120 298 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 420 0 0 {name=MPDN2 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2060 420 0 0 {name=l323 sig_type=std_logic lab=DN_N}
C {lab_pin.sym} 2100 390 0 0 {name=l324 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2100 450 0 0 {name=l325 sig_type=std_logic lab=DN}
C {lab_pin.sym} 2100 420 0 0 {name=l326 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2080 560 0 0 {name=MNDNT L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2060 560 0 0 {name=l327 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2100 530 0 0 {name=l328 sig_type=std_logic lab=DN_T}
C {lab_pin.sym} 2100 590 0 0 {name=l329 sig_type=std_logic lab=QB_I}
C {lab_pin.sym} 2100 560 0 0 {name=l330 sig_type=std_logic lab=VSS}
T {always-on pass gate: stands in for the first inverter's delay} 2120 578 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 700 0 0 {name=MPDNT L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2060 700 0 0 {name=l331 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2100 670 0 0 {name=l332 sig_type=std_logic lab=QB_I}
C {lab_pin.sym} 2100 730 0 0 {name=l333 sig_type=std_logic lab=DN_T}
C {lab_pin.sym} 2100 700 0 0 {name=l334 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2080 840 0 0 {name=MNDN3 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2060 840 0 0 {name=l335 sig_type=std_logic lab=DN_T}
C {lab_pin.sym} 2100 810 0 0 {name=l336 sig_type=std_logic lab=DNB}
C {lab_pin.sym} 2100 870 0 0 {name=l337 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2100 840 0 0 {name=l338 sig_type=std_logic lab=VSS}
T {complement output, same size as the true output} 2120 858 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 980 0 0 {name=MPDN3 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2060 980 0 0 {name=l339 sig_type=std_logic lab=DN_T}
C {lab_pin.sym} 2100 950 0 0 {name=l340 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2100 1010 0 0 {name=l341 sig_type=std_logic lab=DNB}
C {lab_pin.sym} 2100 980 0 0 {name=l342 sig_type=std_logic lab=VDD}
C {capa.sym} 2080 1120 0 0 {name=CWDN m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2080 1090 0 0 {name=l343 sig_type=std_logic lab=DN}
C {lab_pin.sym} 2080 1150 0 0 {name=l344 sig_type=std_logic lab=VSS}
T {wire-load estimate to the pump, 5 fF} 2120 1138 0 0 0.15 0.15 {}
C {capa.sym} 2080 1260 0 0 {name=CWDNB m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2080 1230 0 0 {name=l345 sig_type=std_logic lab=DNB}
C {lab_pin.sym} 2080 1290 0 0 {name=l346 sig_type=std_logic lab=VSS}
T {wire-load estimate to the pump, 5 fF} 2120 1278 0 0 0.15 0.15 {}
