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
L 4 -120 240 120 240 {}
L 4 -120 -20 -120 240 {}
L 4 120 -20 120 240 {}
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
B 5 -142.5 77.5 -137.5 82.5 {name=VBN dir=in}
T {VBN} -115 74 0 0 0.2 0.2 {}
L 7 -140 100 -120 100 {}
B 5 -142.5 97.5 -137.5 102.5 {name=VBP dir=in}
T {VBP} -115 94 0 0 0.2 0.2 {}
L 7 -140 120 -120 120 {}
B 5 -142.5 117.5 -137.5 122.5 {name=B0 dir=in}
T {B0} -115 114 0 0 0.2 0.2 {}
L 7 -140 140 -120 140 {}
B 5 -142.5 137.5 -137.5 142.5 {name=B1 dir=in}
T {B1} -115 134 0 0 0.2 0.2 {}
L 7 -140 160 -120 160 {}
B 5 -142.5 157.5 -137.5 162.5 {name=B2 dir=in}
T {B2} -115 154 0 0 0.2 0.2 {}
L 7 -140 180 -120 180 {}
B 5 -142.5 177.5 -137.5 182.5 {name=B3 dir=in}
T {B3} -115 174 0 0 0.2 0.2 {}
L 7 -140 200 -120 200 {}
B 5 -142.5 197.5 -137.5 202.5 {name=B4 dir=in}
T {B4} -115 194 0 0 0.2 0.2 {}
L 7 -140 220 -120 220 {}
B 5 -142.5 217.5 -137.5 222.5 {name=B5 dir=in}
T {B5} -115 214 0 0 0.2 0.2 {}
L 7 120 100 140 100 {}
B 5 137.5 97.5 142.5 102.5 {name=OUTP dir=out}
T {OUTP} 115 94 0 1 0.2 0.2 {}
L 7 120 120 140 120 {}
B 5 137.5 117.5 142.5 122.5 {name=OUTN dir=out}
T {OUTN} 115 114 0 1 0.2 0.2 {}
T {@symname} -60 245 0 0 0.25 0.25 {}
T {@name} -60 -45 0 0 0.25 0.25 {}
