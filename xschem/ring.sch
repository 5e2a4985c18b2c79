v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ring} -800 -260 0 0 0.4 0.4 {}
T {ring: the body-tuned oscillator core, three delay_cell stages closed as a differential ring; the drawn leaf (layout/ring.tcl).} -800 -220 0 0 0.25 0.25 {}
T {Each stage is non-inverting from (INP-INN) to (OUTP-OUTN); the wrap from x3 back to x1 is crossed (OUTP to INN, OUTN to INP),} -800 -200 0 0 0.25 0.25 {}
T {so the loop inverts once and oscillates at 1/(6 td). Three stages: the fewest that ring with a margin of phase, and the} -800 -180 0 0 0.25 0.25 {}
T {shortest chain for 800 MHz at the top band with the loads' overdrive near 0.3 V (architecture, blocks and budgets; DR23).} -800 -160 0 0 0.25 0.25 {}
T {The three cells are alike (same delay_cell, same band bits, same VBN, VBP and WELL), so the six nodes are loaded alike and the} -800 -140 0 0 0.25 0.25 {}
T {phases sit 60 degrees apart. No estimated wire or buffer load here: the extracted layout brings the wiring back, and the} -800 -120 0 0 0.25 0.25 {}
T {benches load OUTP/OUTN with the buffer (buf_d2s) as the loop does. Kick it by an initial condition on x1's outputs A1/A1N.} -800 -100 0 0 0.25 0.25 {}
T {VDD: band-bit inverters only. VRING 1.40 V: loads and load switches. WELL: every load's n-well, the tuning input} -800 -80 0 0 0.25 0.25 {}
T {(VRING-0.20 .. VRING+0.15 V). VBN, VBP from replica_bias. B0..B5: band, 1 = segment on (B5 most significant).} -800 -60 0 0 0.25 0.25 {}
C {iopin.sym} -800 0 0 0 {name=p1 lab=VDD}
C {lab_pin.sym} -800 0 0 0 {name=lp1 sig_type=std_logic lab=VDD}
C {iopin.sym} -800 20 0 0 {name=p2 lab=VSS}
C {lab_pin.sym} -800 20 0 0 {name=lp2 sig_type=std_logic lab=VSS}
C {iopin.sym} -800 40 0 0 {name=p3 lab=VRING}
C {lab_pin.sym} -800 40 0 0 {name=lp3 sig_type=std_logic lab=VRING}
C {iopin.sym} -800 60 0 0 {name=p4 lab=WELL}
C {lab_pin.sym} -800 60 0 0 {name=lp4 sig_type=std_logic lab=WELL}
C {ipin.sym} -800 80 0 0 {name=p5 lab=VBN}
C {lab_pin.sym} -800 80 0 0 {name=lp5 sig_type=std_logic lab=VBN}
C {ipin.sym} -800 100 0 0 {name=p6 lab=VBP}
C {lab_pin.sym} -800 100 0 0 {name=lp6 sig_type=std_logic lab=VBP}
C {ipin.sym} -800 120 0 0 {name=p7 lab=B0}
C {lab_pin.sym} -800 120 0 0 {name=lp7 sig_type=std_logic lab=B0}
C {ipin.sym} -800 140 0 0 {name=p8 lab=B1}
C {lab_pin.sym} -800 140 0 0 {name=lp8 sig_type=std_logic lab=B1}
C {ipin.sym} -800 160 0 0 {name=p9 lab=B2}
C {lab_pin.sym} -800 160 0 0 {name=lp9 sig_type=std_logic lab=B2}
C {ipin.sym} -800 180 0 0 {name=p10 lab=B3}
C {lab_pin.sym} -800 180 0 0 {name=lp10 sig_type=std_logic lab=B3}
C {ipin.sym} -800 200 0 0 {name=p11 lab=B4}
C {lab_pin.sym} -800 200 0 0 {name=lp11 sig_type=std_logic lab=B4}
C {ipin.sym} -800 220 0 0 {name=p12 lab=B5}
C {lab_pin.sym} -800 220 0 0 {name=lp12 sig_type=std_logic lab=B5}
C {opin.sym} 560 460 0 0 {name=p13 lab=OUTP}
C {opin.sym} 560 480 0 0 {name=p14 lab=OUTN}
C {delay_cell.sym} 0 0 0 0 {name=x1}
T {stage 1: in from the crossed wrap, out on A1/A1N} -120 330 0 0 0.18 0.18 {}
C {delay_cell.sym} 700 0 0 0 {name=x2}
T {stage 2: A1/A1N in, A2/A2N out} 580 330 0 0 0.18 0.18 {}
C {delay_cell.sym} 1400 0 0 0 {name=x3}
T {stage 3: A2/A2N in, OUTP/OUTN out (the ring's outputs: buffer and swing detectors)} 1280 330 0 0 0.18 0.18 {}
C {lab_pin.sym} -140 0 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -140 20 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -140 40 0 0 {name=l3 sig_type=std_logic lab=VRING}
C {lab_pin.sym} -140 60 0 0 {name=l4 sig_type=std_logic lab=WELL}
C {lab_pin.sym} -140 80 0 0 {name=l5 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -140 100 0 0 {name=l6 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -140 200 0 0 {name=l7 sig_type=std_logic lab=B0}
C {lab_pin.sym} -140 220 0 0 {name=l8 sig_type=std_logic lab=B1}
C {lab_pin.sym} -140 240 0 0 {name=l9 sig_type=std_logic lab=B2}
C {lab_pin.sym} -140 260 0 0 {name=l10 sig_type=std_logic lab=B3}
C {lab_pin.sym} -140 280 0 0 {name=l11 sig_type=std_logic lab=B4}
C {lab_pin.sym} -140 300 0 0 {name=l12 sig_type=std_logic lab=B5}
C {lab_pin.sym} 560 0 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 560 20 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 560 40 0 0 {name=l15 sig_type=std_logic lab=VRING}
C {lab_pin.sym} 560 60 0 0 {name=l16 sig_type=std_logic lab=WELL}
C {lab_pin.sym} 560 80 0 0 {name=l17 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 560 100 0 0 {name=l18 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 560 200 0 0 {name=l19 sig_type=std_logic lab=B0}
C {lab_pin.sym} 560 220 0 0 {name=l20 sig_type=std_logic lab=B1}
C {lab_pin.sym} 560 240 0 0 {name=l21 sig_type=std_logic lab=B2}
C {lab_pin.sym} 560 260 0 0 {name=l22 sig_type=std_logic lab=B3}
C {lab_pin.sym} 560 280 0 0 {name=l23 sig_type=std_logic lab=B4}
C {lab_pin.sym} 560 300 0 0 {name=l24 sig_type=std_logic lab=B5}
C {lab_pin.sym} 1260 0 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1260 20 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 40 0 0 {name=l27 sig_type=std_logic lab=VRING}
C {lab_pin.sym} 1260 60 0 0 {name=l28 sig_type=std_logic lab=WELL}
C {lab_pin.sym} 1260 80 0 0 {name=l29 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1260 100 0 0 {name=l30 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1260 200 0 0 {name=l31 sig_type=std_logic lab=B0}
C {lab_pin.sym} 1260 220 0 0 {name=l32 sig_type=std_logic lab=B1}
C {lab_pin.sym} 1260 240 0 0 {name=l33 sig_type=std_logic lab=B2}
C {lab_pin.sym} 1260 260 0 0 {name=l34 sig_type=std_logic lab=B3}
C {lab_pin.sym} 1260 280 0 0 {name=l35 sig_type=std_logic lab=B4}
C {lab_pin.sym} 1260 300 0 0 {name=l36 sig_type=std_logic lab=B5}
N -140 160 -280 160 {lab=A1}
N -280 160 -280 420 {lab=A1}
N -280 420 0 420 {lab=A1}
N 0 420 380 420 {lab=A1}
N 380 420 380 120 {lab=A1}
N 380 120 560 120 {lab=A1}
C {lab_wire.sym} 0 420 0 0 {name=lw1 sig_type=std_logic lab=A1}
N -140 180 -260 180 {lab=A1N}
N -260 180 -260 400 {lab=A1N}
N -260 400 100 400 {lab=A1N}
N 100 400 400 400 {lab=A1N}
N 400 400 400 140 {lab=A1N}
N 400 140 560 140 {lab=A1N}
C {lab_wire.sym} 100 400 0 0 {name=lw2 sig_type=std_logic lab=A1N}
N 560 160 420 160 {lab=A2}
N 420 160 420 420 {lab=A2}
N 420 420 700 420 {lab=A2}
N 700 420 1080 420 {lab=A2}
N 1080 420 1080 120 {lab=A2}
N 1080 120 1260 120 {lab=A2}
C {lab_wire.sym} 700 420 0 0 {name=lw3 sig_type=std_logic lab=A2}
N 560 180 440 180 {lab=A2N}
N 440 180 440 400 {lab=A2N}
N 440 400 800 400 {lab=A2N}
N 800 400 1100 400 {lab=A2N}
N 1100 400 1100 140 {lab=A2N}
N 1100 140 1260 140 {lab=A2N}
C {lab_wire.sym} 800 400 0 0 {name=lw4 sig_type=std_logic lab=A2N}
N 1260 160 1120 160 {lab=OUTP}
N 1120 160 1120 460 {lab=OUTP}
N 1120 460 560 460 {lab=OUTP}
N 560 460 -300 460 {lab=OUTP}
N -300 460 -300 140 {lab=OUTP}
N -300 140 -140 140 {lab=OUTP}
N 1260 180 1140 180 {lab=OUTN}
N 1140 180 1140 480 {lab=OUTN}
N 1140 480 560 480 {lab=OUTN}
N 560 480 -320 480 {lab=OUTN}
N -320 480 -320 120 {lab=OUTN}
N -320 120 -140 120 {lab=OUTN}
T {crossed wrap: x3's OUTP drives x1's INN and OUTN drives INP (the one inversion of the loop)} -320 500 0 0 0.18 0.18 {}
T {A1, A2 and OUTP run beside A1N, A2N and OUTN: the pairs are routed together in the layout, short and alike} -320 520 0 0 0.18 0.18 {}
