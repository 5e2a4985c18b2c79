v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -20 120 -20 {}
L 4 -120 200 120 200 {}
L 4 -120 -20 -120 200 {}
L 4 120 -20 120 200 {}
L 7 -140 0 -120 0 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=VDD dir=inout}
T {VDD} -115 -6 0 0 0.2 0.2 {}
L 7 -140 20 -120 20 {}
B 5 -142.5 17.5 -137.5 22.5 {name=VSS dir=inout}
T {VSS} -115 14 0 0 0.2 0.2 {}
L 7 -140 40 -120 40 {}
B 5 -142.5 37.5 -137.5 42.5 {name=VRING dir=inout}
T {VRING} -115 34 0 0 0.2 0.2 {}
L 7 -140 60 -120 60 {}
B 5 -142.5 57.5 -137.5 62.5 {name=WELL dir=inout}
T {WELL} -115 54 0 0 0.2 0.2 {}
L 7 -140 80 -120 80 {}
B 5 -142.5 77.5 -137.5 82.5 {name=NBIAS dir=in}
T {NBIAS} -115 74 0 0 0.2 0.2 {}
L 7 -140 100 -120 100 {}
B 5 -142.5 97.5 -137.5 102.5 {name=EN dir=in}
T {EN} -115 94 0 0 0.2 0.2 {}
L 7 -140 120 -120 120 {}
B 5 -142.5 117.5 -137.5 122.5 {name=OUTP dir=in}
T {OUTP} -115 114 0 0 0.2 0.2 {}
L 7 -140 140 -120 140 {}
B 5 -142.5 137.5 -137.5 142.5 {name=OUTN dir=in}
T {OUTN} -115 134 0 0 0.2 0.2 {}
L 7 -140 160 -120 160 {}
B 5 -142.5 157.5 -137.5 162.5 {name=VBN dir=out}
T {VBN} -115 154 0 0 0.2 0.2 {}
L 7 -140 180 -120 180 {}
B 5 -142.5 177.5 -137.5 182.5 {name=VBP dir=out}
T {VBP} -115 174 0 0 0.2 0.2 {}
T {@symname} -60 205 0 0 0.25 0.25 {}
T {@name} -60 -45 0 0 0.25 0.25 {}
