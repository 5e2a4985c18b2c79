v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div2_tspc: true single-phase clock flip-flop (Yuan-Svensson, nine devices) whose inverted output x is fed back to its input, so x toggles on every rising CLK edge. Dynamic: divides from about 80 MHz at ss 125 C upward; the ring never runs that low.} -300 -260 0 0 0.4 0.4 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 30 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 60 0 0 {name=p3 lab=CLK}
C {opin.sym} -300 90 0 0 {name=p4 lab=Q}
C {opin.sym} -300 120 0 0 {name=p5 lab=QB}
T {stage 1: clocked P-latch, a = NOT x while CLK is low} -40 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=n1}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {1.0/0.15: two PMOS in series must pull a up within half a period at ss} 60 18 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 140 0 0 {name=MP2 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 sig_type=std_logic lab=a}
C {lab_pin.sym} -20 140 0 0 {name=l6 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 110 0 1 {name=l7 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 140 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 280 0 0 {name=MN1 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 250 0 1 {name=l9 sig_type=std_logic lab=a}
C {lab_pin.sym} -20 280 0 0 {name=l10 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 310 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 280 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {0.64: a falls fast enough, small load on x} 60 298 0 0 0.15 0.15 {}
T {stage 2: precharged N stage, b = NOT a after CLK rises} 660 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=MP3 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 30 0 1 {name=l13 sig_type=std_logic lab=b}
C {lab_pin.sym} 680 0 0 0 {name=l14 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 720 -30 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {precharge of b while CLK is low} 760 18 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 140 0 0 {name=MN2 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 110 0 1 {name=l17 sig_type=std_logic lab=b}
C {lab_pin.sym} 680 140 0 0 {name=l18 sig_type=std_logic lab=a}
C {lab_pin.sym} 720 170 0 1 {name=l19 sig_type=std_logic lab=n2}
C {lab_pin.sym} 720 140 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {1.0/0.15 each: b must fall before stage 3 evaluates (the TSPC race)} 760 158 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 280 0 0 {name=MN3 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 250 0 1 {name=l21 sig_type=std_logic lab=n2}
C {lab_pin.sym} 680 280 0 0 {name=l22 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 720 310 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 280 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {stage 3: clocked N-latch, x = NOT b while CLK is high} 1360 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MP4 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 30 0 1 {name=l25 sig_type=std_logic lab=x}
C {lab_pin.sym} 1380 0 0 0 {name=l26 sig_type=std_logic lab=b}
C {lab_pin.sym} 1420 -30 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 0 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {1.26: x rises in under 100 ps at ss into the feedback and output inverter} 1460 18 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 140 0 0 {name=MN4 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 110 0 1 {name=l29 sig_type=std_logic lab=x}
C {lab_pin.sym} 1380 140 0 0 {name=l30 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1420 170 0 1 {name=l31 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1420 140 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {1.0 each: series pair pulls x down} 1460 158 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 280 0 0 {name=MN5 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 250 0 1 {name=l33 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1380 280 0 0 {name=l34 sig_type=std_logic lab=b}
C {lab_pin.sym} 1420 310 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 280 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {outputs} 2060 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=MP6 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 30 0 1 {name=l37 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2080 0 0 0 {name=l38 sig_type=std_logic lab=x}
C {lab_pin.sym} 2120 -30 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 0 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {Q = NOT x: 0.64/1.26 drives the counter clock inverter and wiring} 2160 18 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 140 0 0 {name=MN6 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 110 0 1 {name=l41 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2080 140 0 0 {name=l42 sig_type=std_logic lab=x}
C {lab_pin.sym} 2120 170 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 140 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2100 280 0 0 {name=MP7 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 310 0 1 {name=l45 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2080 280 0 0 {name=l46 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2120 250 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 280 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {QB = NOT Q: minimum, light load} 2160 298 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 420 0 0 {name=MN7 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 390 0 1 {name=l49 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2080 420 0 0 {name=l50 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2120 450 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 420 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {capa.sym} 2100 560 0 0 {name=CWx m=1 value=1f}
C {lab_pin.sym} 2100 530 0 0 {name=l53 sig_type=std_logic lab=x}
C {lab_pin.sym} 2100 590 0 0 {name=l54 sig_type=std_logic lab=VSS}
T {wire-load estimate on x until the block is drawn} 2160 578 0 0 0.15 0.15 {}
C {capa.sym} 2100 700 0 0 {name=CWQ m=1 value=2f}
C {lab_pin.sym} 2100 670 0 0 {name=l55 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2100 730 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {wire-load estimate on Q until the block is drawn} 2160 718 0 0 0.15 0.15 {}
