v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {buf_d2s: ring (INP/INN about VRING - VSW/2, VSW 0.4 to 0.7 V) to 1.8 V CMOS. Each side is AC-coupled into an inverter self-biased at its own trip point, so the crossing sits at 50% whatever VSW, VRING and the corner; the two paths are cross-coupled before the driver, which averages their rise/fall skew. No bias pin; VRING is a port of the block but the AC-coupled input needs nothing from it.} -300 -260 0 0 0.4 0.4 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 30 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 60 0 0 {name=p3 lab=VRING}
C {ipin.sym} -300 90 0 0 {name=p4 lab=INP}
C {ipin.sym} -300 120 0 0 {name=p5 lab=INN}
C {opin.sym} -300 150 0 0 {name=p6 lab=CLK}
T {P path (INP)} -40 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CCP model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=INP}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=ap}
T {72 fF: about 15x the inverter input with its Miller part, so the gate gets most of the swing and the ring sees 3.6 to 3.8 fF (div bench, cin_inp_ff)} 60 18 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 140 0 0 {name=RFP L=70 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 110 0 0 {name=l3 sig_type=std_logic lab=bp}
C {lab_pin.sym} 0 170 0 0 {name=l4 sig_type=std_logic lab=ap}
C {lab_pin.sym} -20 140 0 0 {name=l5 sig_type=std_logic lab=VSS}
T {400 kOhm (200 squares of xhigh_po): with the 72 fF and the loop gain the high-pass corner is 43.9 MHz (small signal, tt 27 C), far under 400 MHz} 60 158 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 280 0 0 {name=M1NP L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 250 0 1 {name=l6 sig_type=std_logic lab=bp}
C {lab_pin.sym} -20 280 0 0 {name=l7 sig_type=std_logic lab=ap}
C {lab_pin.sym} 20 310 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 280 0 1 {name=l9 sig_type=std_logic lab=VSS}
T {self-biased inverter: 0.84/2.0, a small standing current at its trip point (hand estimate 70 uA) with enough gain at 800 MHz to square the sine in two stages} 60 298 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 420 0 0 {name=M1PP L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l10 sig_type=std_logic lab=bp}
C {lab_pin.sym} -20 420 0 0 {name=l11 sig_type=std_logic lab=ap}
C {lab_pin.sym} 20 390 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 420 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 560 0 0 {name=M2NP L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l14 sig_type=std_logic lab=cp}
C {lab_pin.sym} -20 560 0 0 {name=l15 sig_type=std_logic lab=bp}
C {lab_pin.sym} 20 590 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 560 0 1 {name=l17 sig_type=std_logic lab=VSS}
T {second gain stage, same ratio so its trip point matches the first stage bias} 60 578 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=M2PP L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 730 0 1 {name=l18 sig_type=std_logic lab=cp}
C {lab_pin.sym} -20 700 0 0 {name=l19 sig_type=std_logic lab=bp}
C {lab_pin.sym} 20 670 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 700 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 840 0 0 {name=M3NP L=0.15 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l22 sig_type=std_logic lab=dp}
C {lab_pin.sym} -20 840 0 0 {name=l23 sig_type=std_logic lab=cp}
C {lab_pin.sym} 20 870 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 840 0 1 {name=l25 sig_type=std_logic lab=VSS}
T {pre-driver: 1.2/3.0 drives the 3/7.5 driver with about 3x fan-out} 60 858 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 980 0 0 {name=M3PP L=0.15 W=3.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l26 sig_type=std_logic lab=dp}
C {lab_pin.sym} -20 980 0 0 {name=l27 sig_type=std_logic lab=cp}
C {lab_pin.sym} 20 950 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 980 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1120 0 0 {name=M4NP L=0.15 W=3.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1090 0 1 {name=l30 sig_type=std_logic lab=CLK}
C {lab_pin.sym} -20 1120 0 0 {name=l31 sig_type=std_logic lab=dp}
C {lab_pin.sym} 20 1150 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1120 0 1 {name=l33 sig_type=std_logic lab=VSS}
T {driver: 3/7.5 for fast edges into 100 fF plus the div2; P/N 2.5 for equal rise and fall (duty 49.7 to 50.3% over the corners run)} 60 1138 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1260 0 0 {name=M4PP L=0.15 W=7.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1290 0 1 {name=l34 sig_type=std_logic lab=CLK}
C {lab_pin.sym} -20 1260 0 0 {name=l35 sig_type=std_logic lab=dp}
C {lab_pin.sym} 20 1230 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1260 0 1 {name=l37 sig_type=std_logic lab=VDD}
T {N path (INN)} 660 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 0 0 0 {name=CCN model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=l38 sig_type=std_logic lab=INN}
C {lab_pin.sym} 700 30 0 0 {name=l39 sig_type=std_logic lab=an}
T {matched to CCP} 760 18 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 700 140 0 0 {name=RFN L=70 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 700 110 0 0 {name=l40 sig_type=std_logic lab=bn}
C {lab_pin.sym} 700 170 0 0 {name=l41 sig_type=std_logic lab=an}
C {lab_pin.sym} 680 140 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {matched to RFP} 760 158 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 280 0 0 {name=M1NN L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 250 0 1 {name=l43 sig_type=std_logic lab=bn}
C {lab_pin.sym} 680 280 0 0 {name=l44 sig_type=std_logic lab=an}
C {lab_pin.sym} 720 310 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 280 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 420 0 0 {name=M1PN L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 450 0 1 {name=l47 sig_type=std_logic lab=bn}
C {lab_pin.sym} 680 420 0 0 {name=l48 sig_type=std_logic lab=an}
C {lab_pin.sym} 720 390 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 420 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 560 0 0 {name=M2NN L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 530 0 1 {name=l51 sig_type=std_logic lab=cn}
C {lab_pin.sym} 680 560 0 0 {name=l52 sig_type=std_logic lab=bn}
C {lab_pin.sym} 720 590 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 560 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 700 0 0 {name=M2PN L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 730 0 1 {name=l55 sig_type=std_logic lab=cn}
C {lab_pin.sym} 680 700 0 0 {name=l56 sig_type=std_logic lab=bn}
C {lab_pin.sym} 720 670 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 700 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 840 0 0 {name=M3NN L=0.15 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 810 0 1 {name=l59 sig_type=std_logic lab=dn}
C {lab_pin.sym} 680 840 0 0 {name=l60 sig_type=std_logic lab=cn}
C {lab_pin.sym} 720 870 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 840 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 980 0 0 {name=M3PN L=0.15 W=3.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1010 0 1 {name=l63 sig_type=std_logic lab=dn}
C {lab_pin.sym} 680 980 0 0 {name=l64 sig_type=std_logic lab=cn}
C {lab_pin.sym} 720 950 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 980 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 1120 0 0 {name=M4NN L=0.15 W=3.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1090 0 1 {name=l67 sig_type=std_logic lab=clkd}
C {lab_pin.sym} 680 1120 0 0 {name=l68 sig_type=std_logic lab=dn}
C {lab_pin.sym} 720 1150 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 1120 0 1 {name=l70 sig_type=std_logic lab=VSS}
T {unloaded twin of the driver: gives dn the same load as dp so the two paths stay symmetric} 760 1138 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1260 0 0 {name=M4PN L=0.15 W=7.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1290 0 1 {name=l71 sig_type=std_logic lab=clkd}
C {lab_pin.sym} 680 1260 0 0 {name=l72 sig_type=std_logic lab=dn}
C {lab_pin.sym} 720 1230 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 1260 0 1 {name=l74 sig_type=std_logic lab=VDD}
T {cross-coupling and wire loads} 1360 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MKNP L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l75 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1380 0 0 0 {name=l76 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1420 30 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 0 0 1 {name=l78 sig_type=std_logic lab=VSS}
T {weak cross-coupled pair (1/3 of the pre-driver): pulls dp and dn into complementary timing, averaging the skew of the two paths} 1460 18 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 140 0 0 {name=MKPP L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l79 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1380 140 0 0 {name=l80 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1420 110 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 140 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 280 0 0 {name=MKNN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 250 0 1 {name=l83 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1380 280 0 0 {name=l84 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1420 310 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 280 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 420 0 0 {name=MKPN L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 450 0 1 {name=l87 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1380 420 0 0 {name=l88 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1420 390 0 1 {name=l89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 420 0 1 {name=l90 sig_type=std_logic lab=VDD}
C {capa.sym} 1400 560 0 0 {name=CWdp m=1 value=2f}
C {lab_pin.sym} 1400 530 0 0 {name=l91 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1400 590 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {wire-load estimate on dp until the block is drawn} 1460 578 0 0 0.15 0.15 {}
C {capa.sym} 1400 700 0 0 {name=CWdn m=1 value=2f}
C {lab_pin.sym} 1400 670 0 0 {name=l93 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1400 730 0 0 {name=l94 sig_type=std_logic lab=VSS}
T {wire-load estimate on dn until the block is drawn} 1460 718 0 0 0.15 0.15 {}
C {capa.sym} 1400 840 0 0 {name=CWCLK m=1 value=3f}
C {lab_pin.sym} 1400 810 0 0 {name=l95 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1400 870 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {wire-load estimate on CLK until the block is drawn} 1460 858 0 0 0.15 0.15 {}
