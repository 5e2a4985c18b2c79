v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {inbuf: input buffer of REF and of FB (one each, equal cells with equal loads, DR22, DR26): two inverters sized as the kit cells inv_1 and inv_2 (sky130_fd_sc_hd), so the detector sees a gate-made edge, not a bench source; Y goes to the detector only, YS to other readers} -300 -420 0 0 0.4 0.4 {}
T {inv_1 size: nfet 0.65/0.15, pfet_hvt 1.0/0.15 (the kit cell): a small load on the pin and on the source resistance} -20 -200 0 0 0.15 0.15 {}
T {inv_2 size: two fingers of inv_1 drive the two NAND inputs of the detector (about 8 fF) with a 60 to 120 ps edge} 220 -200 0 0 0.15 0.15 {}
T {inv_1 tap for side readers (the lock window reads REF here): the detector line Y carries the same load in both buffers} 460 -200 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -60 0 0 {name=MP1 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MN1 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 240 -60 0 0 {name=MP2 L=0.15 W=1.0 nf=1 mult=2 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 240 60 0 0 {name=MN2 L=0.15 W=0.65 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 480 -60 0 0 {name=MP3 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 480 60 0 0 {name=MN3 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {ipin.sym} -140 300 0 0 {name=p1 lab=A}
C {opin.sym} -140 360 0 0 {name=p2 lab=Y}
C {opin.sym} -140 390 0 0 {name=p3 lab=YS}
C {iopin.sym} -140 -220 0 0 {name=p4 lab=VDD}
C {iopin.sym} -140 220 0 0 {name=p5 lab=VSS}
N 20 -90 20 -220 {lab=VDD}
N 20 -60 20 -90 {lab=VDD}
N 20 90 20 220 {lab=VSS}
N 20 60 20 90 {lab=VSS}
N -20 -60 -20 60 {lab=A}
N 20 -30 20 0 {lab=AB}
N 20 0 20 30 {lab=AB}
N 20 0 50 0 {lab=AB}
N 260 -90 260 -220 {lab=VDD}
N 260 -60 260 -90 {lab=VDD}
N 260 90 260 220 {lab=VSS}
N 260 60 260 90 {lab=VSS}
N 220 -60 220 60 {lab=AB}
N 260 -30 260 0 {lab=Y}
N 260 0 260 30 {lab=Y}
N 260 0 290 0 {lab=Y}
N 500 -90 500 -220 {lab=VDD}
N 500 -60 500 -90 {lab=VDD}
N 500 90 500 220 {lab=VSS}
N 500 60 500 90 {lab=VSS}
N 460 -60 460 60 {lab=AB}
N 500 -30 500 0 {lab=YS}
N 500 0 500 30 {lab=YS}
N 500 0 530 0 {lab=YS}
N -20 60 -20 300 {lab=A}
N -140 300 -20 300 {lab=A}
N 50 0 50 330 {lab=AB}
N 220 60 220 330 {lab=AB}
N 460 60 460 330 {lab=AB}
N 50 330 220 330 {lab=AB}
N 220 330 460 330 {lab=AB}
N 290 0 290 360 {lab=Y}
N -140 360 290 360 {lab=Y}
N 530 0 530 390 {lab=YS}
N -140 390 530 390 {lab=YS}
N -140 -220 20 -220 {lab=VDD}
N 20 -220 260 -220 {lab=VDD}
N 260 -220 500 -220 {lab=VDD}
N -140 220 20 220 {lab=VSS}
N 20 220 260 220 {lab=VSS}
N 260 220 500 220 {lab=VSS}
