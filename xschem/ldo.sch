v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ldo: the ring rail VRING = 1.40 V from VREF = 1.20 V (architecture, section 3; DR11)} -400 -560 0 0 0.4 0.4 {}
T {Two stages: an NMOS-input current-mirror stage (M1-M8, its one high-impedance node PG) and the pass device MP as the} -400 -510 0 0 0.2 0.2 {}
T {common-source output stage, Miller compensated by CC + RZ from VRING to PG. PG swings nearly rail to rail (M6 up, M8 down),} -400 -485 0 0 0.2 0.2 {}
T {so MP can be a standard pfet_01v8. Decoupling on VRING: none in this cell; the rail carries the loop filter (about 265 pF),} -400 -460 0 0 0.2 0.2 {}
T {and the loop keeps about 60 deg of phase margin from 250 pF to 600 pF, so up to about 335 pF of MIM decap can be added there.} -400 -435 0 0 0.2 0.2 {}
T {EN = 0: tail off (MTE), PG to VDD (MOFF), VRING to VSS (MDIS); the IREF diode MBD stays on.} -400 -410 0 0 0.2 0.2 {}
C {iopin.sym} -380 -340 0 0 {name=p1 lab=VDD}
C {iopin.sym} -380 -310 0 0 {name=p2 lab=VSS}
C {ipin.sym} -380 -280 0 0 {name=p3 lab=VREF}
C {ipin.sym} -380 -250 0 0 {name=p4 lab=IREF}
C {ipin.sym} -380 -220 0 0 {name=p5 lab=EN}
C {opin.sym} -380 -190 0 0 {name=p6 lab=VRING}
C {opin.sym} -380 -160 0 0 {name=p7 lab=NBIAS}
C {sky130_fd_pr/nfet_01v8.sym} -320 0 0 0 {name=MBD L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -300 -30 0 0 {name=l1 sig_type=std_logic lab=IREF}
C {lab_pin.sym} -340 0 0 0 {name=l2 sig_type=std_logic lab=IREF}
C {lab_pin.sym} -300 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -300 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {MBD: the IREF diode, W=2 L=2 (the project's
unit: replica bias mirrors W=2 L=2 per 10 uA).
No switch: alive when EN = 0.} -275 -25 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} -320 240 0 0 {name=RF W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -320 210 0 0 {name=l5 sig_type=std_logic lab=IREF}
C {lab_pin.sym} -320 270 0 0 {name=l6 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} -340 240 0 0 {name=l7 sig_type=std_logic lab=VSS}
T {RF ~ 97 kOhm (W=0.35, L=100): keeps IREF and
NBIAS two ports and, with CF, filters the
diode's and IREF's noise; no DC drop (gates
only)} -275 215 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -320 416 0 0 {name=CF model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} -320 386 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -320 446 0 0 {name=l9 sig_type=std_logic lab=NBIAS}
T {CF ~ 1.8 pF (MIM 30 x 30): NBIAS corner ~ 0.9
MHz (0.18 us, well inside the start-up
budget). Bottom plate on VSS.} -275 391 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -320 640 0 0 {name=MIP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -300 610 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -340 640 0 0 {name=l11 sig_type=std_logic lab=EN}
C {lab_pin.sym} -300 670 0 0 {name=l12 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -300 640 0 0 {name=l13 sig_type=std_logic lab=VDD}
T {MIP, MIN: EN inverter for MDIS; minimum
devices, no static current} -275 615 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -320 768 0 0 {name=MIN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -300 738 0 0 {name=l14 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -340 768 0 0 {name=l15 sig_type=std_logic lab=EN}
C {lab_pin.sym} -300 798 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -300 768 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 640 0 0 {name=MT L=2 W=2 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 610 0 0 {name=l18 sig_type=std_logic lab=TAILS}
C {lab_pin.sym} 780 640 0 0 {name=l19 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 820 670 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 640 0 0 {name=l21 sig_type=std_logic lab=VSS}
T {MT: 4 x the W=2 L=2 unit = 40 uA tail (20 uA a
side); start-up slew of VRING = 40 uA / CC ~ 4
V/us} 845 615 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 480 0 0 {name=MTE L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 450 0 0 {name=l22 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 780 480 0 0 {name=l23 sig_type=std_logic lab=EN}
C {lab_pin.sym} 820 510 0 0 {name=l24 sig_type=std_logic lab=TAILS}
C {lab_pin.sym} 820 480 0 0 {name=l25 sig_type=std_logic lab=VSS}
T {MTE: tail switch; W=4 L=0.15 drops < 10 mV at
40 uA} 845 455 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 160 0 0 {name=M1 L=1 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 130 0 0 {name=l26 sig_type=std_logic lab=DA}
C {lab_pin.sym} 620 160 0 0 {name=l27 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 660 190 0 0 {name=l28 sig_type=std_logic lab=S1}
C {lab_pin.sym} 660 160 0 0 {name=l29 sig_type=std_logic lab=VSS}
T {M1 (VREF), M2 (FB): nfet_01v8_lvt W=4 L=1,
moderate inversion; lvt so the sources sit
~0.55 V above VSS at VREF = 1.2 V} 685 135 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1120 160 0 0 {name=M2 L=1 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1140 130 0 0 {name=l30 sig_type=std_logic lab=DB}
C {lab_pin.sym} 1100 160 0 0 {name=l31 sig_type=std_logic lab=FB}
C {lab_pin.sym} 1140 190 0 0 {name=l32 sig_type=std_logic lab=S2}
C {lab_pin.sym} 1140 160 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 640 320 0 0 {name=RS1 W=1.41 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 640 290 0 0 {name=l34 sig_type=std_logic lab=S1}
C {lab_pin.sym} 640 350 0 0 {name=l35 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 620 320 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {RS1, RS2 ~ 4.3 kOhm (W=1.41, L=18):
degeneration, so the 0.75 MHz crossover comes
with 4 V/us of slew; costs 0.09 V of headroom} 685 295 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1120 320 0 0 {name=RS2 W=1.41 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1120 290 0 0 {name=l37 sig_type=std_logic lab=S2}
C {lab_pin.sym} 1120 350 0 0 {name=l38 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1100 320 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 -160 0 0 {name=M3 L=2 W=30 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 -190 0 0 {name=l40 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -160 0 0 {name=l41 sig_type=std_logic lab=DA}
C {lab_pin.sym} 660 -130 0 0 {name=l42 sig_type=std_logic lab=DA}
C {lab_pin.sym} 660 -160 0 0 {name=l43 sig_type=std_logic lab=VDD}
T {M3-M6: pfet_01v8_lvt W=30 L=2, 1:1 mirrors;
lvt keeps DA, DB >= 0.9 V at 1.71 V (M1, M2
saturated); W=30 keeps M6 saturated with PG at
VDD - 0.35 V (0.2 mA, ff 125 C)} 685 -185 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 -160 0 0 {name=M5 L=2 W=30 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 -190 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 -160 0 0 {name=l45 sig_type=std_logic lab=DA}
C {lab_pin.sym} 340 -130 0 0 {name=l46 sig_type=std_logic lab=DC}
C {lab_pin.sym} 340 -160 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 -160 0 0 {name=M4 L=2 W=30 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1140 -190 0 0 {name=l48 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1100 -160 0 0 {name=l49 sig_type=std_logic lab=DB}
C {lab_pin.sym} 1140 -130 0 0 {name=l50 sig_type=std_logic lab=DB}
C {lab_pin.sym} 1140 -160 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 -160 0 0 {name=M6 L=2 W=30 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 -190 0 0 {name=l52 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 -160 0 0 {name=l53 sig_type=std_logic lab=DB}
C {lab_pin.sym} 1460 -130 0 0 {name=l54 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1460 -160 0 0 {name=l55 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 320 160 0 0 {name=M7 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 130 0 0 {name=l56 sig_type=std_logic lab=DC}
C {lab_pin.sym} 300 160 0 0 {name=l57 sig_type=std_logic lab=DC}
C {lab_pin.sym} 340 190 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 160 0 0 {name=l59 sig_type=std_logic lab=VSS}
T {M7, M8: nfet W=4 L=2 mirror; L=2 on M6, M8
gives ~0.5 MOhm at PG, ~33 dB for the first
stage} 365 135 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 160 0 0 {name=M8 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 130 0 0 {name=l60 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1420 160 0 0 {name=l61 sig_type=std_logic lab=DC}
C {lab_pin.sym} 1460 190 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 160 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2080 -160 0 0 {name=MP L=0.15 W=576 nf=96 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 -190 0 0 {name=l64 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2060 -160 0 0 {name=l65 sig_type=std_logic lab=PG}
C {lab_pin.sym} 2100 -130 0 0 {name=l66 sig_type=std_logic lab=VRING}
C {lab_pin.sym} 2100 -160 0 0 {name=l67 sig_type=std_logic lab=VDD}
T {MP: pfet_01v8 W=576 (96 fingers of 6 um)
L=0.15: 6 mA at VSD = 0.25 V needs VSG ~ 0.95
V at ss 125 C and ~1.15 V at ss -40 C; PG
reaches both} 2125 -185 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 -400 0 0 {name=MOFF L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 -430 0 0 {name=l68 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1740 -400 0 0 {name=l69 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1780 -370 0 0 {name=l70 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1780 -400 0 0 {name=l71 sig_type=std_logic lab=VDD}
T {MOFF: EN = 0 holds PG at VDD (pass off)} 1805 -425 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 400 0 0 {name=MDIS L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 370 0 0 {name=l72 sig_type=std_logic lab=VRING}
C {lab_pin.sym} 2060 400 0 0 {name=l73 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2100 430 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2100 400 0 0 {name=l75 sig_type=std_logic lab=VSS}
T {MDIS: EN = 0 takes VRING to 0 (discharges ~265
pF in < 1 us, sinks MP's off leakage)} 2125 375 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1760 160 0 0 {name=RZ W=1.41 L=22 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1760 130 0 0 {name=l76 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1760 190 0 0 {name=l77 sig_type=std_logic lab=CZ}
C {lab_pin.sym} 1740 160 0 0 {name=l78 sig_type=std_logic lab=VSS}
T {RZ ~ 5.2 kOhm (W=1.41, L=22): with CC a left-
half-plane zero near 3 MHz (RZ >> 1/gm of MP
at 0.2 mA, ~ 0.3 kOhm)} 1805 135 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 352 0 0 {name=CC model=cap_mim_m3_1 W=50 L=50 MF=2 spiceprefix=X}
C {lab_pin.sym} 1760 322 0 0 {name=l79 sig_type=std_logic lab=VRING}
C {lab_pin.sym} 1760 382 0 0 {name=l80 sig_type=std_logic lab=CZ}
T {CC ~ 10.1 pF (2 x MIM 50 x 50): crossover 0.8
to 1.6 MHz over corners; the RZ zero covers
MP's pole at 0.2 mA and 600 pF (~1.7 MHz).
Bottom plate on VRING.} 1805 327 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2560 0 0 0 {name=R1 W=1.41 L=56 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2560 -30 0 0 {name=l81 sig_type=std_logic lab=VRING}
C {lab_pin.sym} 2560 30 0 0 {name=l82 sig_type=std_logic lab=FB}
C {lab_pin.sym} 2540 0 0 0 {name=l83 sig_type=std_logic lab=VSS}
T {R1-R7: seven equal units of ~12.9 kOhm
(W=1.41, L=56), tap after one: VRING = 7/6
VREF = 1.40 V; ~15 uA} 2605 -25 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2560 160 0 0 {name=R2 W=1.41 L=56 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2560 130 0 0 {name=l84 sig_type=std_logic lab=FB}
C {lab_pin.sym} 2560 190 0 0 {name=l85 sig_type=std_logic lab=N1}
C {lab_pin.sym} 2540 160 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2560 320 0 0 {name=R3 W=1.41 L=56 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2560 290 0 0 {name=l87 sig_type=std_logic lab=N1}
C {lab_pin.sym} 2560 350 0 0 {name=l88 sig_type=std_logic lab=N2}
C {lab_pin.sym} 2540 320 0 0 {name=l89 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2560 480 0 0 {name=R4 W=1.41 L=56 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2560 450 0 0 {name=l90 sig_type=std_logic lab=N2}
C {lab_pin.sym} 2560 510 0 0 {name=l91 sig_type=std_logic lab=N3}
C {lab_pin.sym} 2540 480 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2560 640 0 0 {name=R5 W=1.41 L=56 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2560 610 0 0 {name=l93 sig_type=std_logic lab=N3}
C {lab_pin.sym} 2560 670 0 0 {name=l94 sig_type=std_logic lab=N4}
C {lab_pin.sym} 2540 640 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2560 800 0 0 {name=R6 W=1.41 L=56 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2560 770 0 0 {name=l96 sig_type=std_logic lab=N4}
C {lab_pin.sym} 2560 830 0 0 {name=l97 sig_type=std_logic lab=N5}
C {lab_pin.sym} 2540 800 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2560 960 0 0 {name=R7 W=1.41 L=56 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2560 930 0 0 {name=l99 sig_type=std_logic lab=N5}
C {lab_pin.sym} 2560 990 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2540 960 0 0 {name=l101 sig_type=std_logic lab=VSS}
C {capa.sym} 1440 480 0 0 {name=CWPG m=1 value=100f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1440 450 0 0 {name=l102 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1440 510 0 0 {name=l103 sig_type=std_logic lab=VSS}
T {CWPG: wire-load estimate, PG to the 96-finger
pass gate} 1485 455 0 0 0.15 0.15 {}
C {capa.sym} 2880 240 0 0 {name=CWFB m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2880 210 0 0 {name=l104 sig_type=std_logic lab=FB}
C {lab_pin.sym} 2880 270 0 0 {name=l105 sig_type=std_logic lab=VSS}
T {CWFB: wire-load estimate, FB to M2} 2925 215 0 0 0.15 0.15 {}
