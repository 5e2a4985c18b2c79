v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 400 80 400 {}
L 4 -80 -20 -80 400 {}
L 4 80 -20 80 400 {}
T {@symname} -60 -40 0 0 0.3 0.3 {}
T {@name} -60 405 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VDD dir=inout}
L 7 -100 0 -80 0 {}
T {VDD} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VSS dir=inout}
L 7 -100 20 -80 20 {}
T {VSS} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=VRING dir=inout}
L 7 -100 40 -80 40 {}
T {VRING} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=VREF dir=in}
L 7 -100 60 -80 60 {}
T {VREF} -75 54 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=UP dir=in}
L 7 -100 80 -80 80 {}
T {UP} -75 74 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=UPB dir=in}
L 7 -100 100 -80 100 {}
T {UPB} -75 94 0 0 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=DN dir=in}
L 7 -100 120 -80 120 {}
T {DN} -75 114 0 0 0.15 0.15 {}
B 5 -102.5 137.5 -97.5 142.5 {name=DNB dir=in}
L 7 -100 140 -80 140 {}
T {DNB} -75 134 0 0 0.15 0.15 {}
B 5 -102.5 157.5 -97.5 162.5 {name=CP_EN dir=in}
L 7 -100 160 -80 160 {}
T {CP_EN} -75 154 0 0 0.15 0.15 {}
B 5 -102.5 177.5 -97.5 182.5 {name=PRE0 dir=in}
L 7 -100 180 -80 180 {}
T {PRE0} -75 174 0 0 0.15 0.15 {}
B 5 -102.5 197.5 -97.5 202.5 {name=PRE1 dir=in}
L 7 -100 200 -80 200 {}
T {PRE1} -75 194 0 0 0.15 0.15 {}
B 5 -102.5 217.5 -97.5 222.5 {name=ICP0 dir=in}
L 7 -100 220 -80 220 {}
T {ICP0} -75 214 0 0 0.15 0.15 {}
B 5 -102.5 237.5 -97.5 242.5 {name=ICP1 dir=in}
L 7 -100 240 -80 240 {}
T {ICP1} -75 234 0 0 0.15 0.15 {}
B 5 -102.5 257.5 -97.5 262.5 {name=ICP2 dir=in}
L 7 -100 260 -80 260 {}
T {ICP2} -75 254 0 0 0.15 0.15 {}
B 5 -102.5 277.5 -97.5 282.5 {name=ICP3 dir=in}
L 7 -100 280 -80 280 {}
T {ICP3} -75 274 0 0 0.15 0.15 {}
B 5 -102.5 297.5 -97.5 302.5 {name=ICP4 dir=in}
L 7 -100 300 -80 300 {}
T {ICP4} -75 294 0 0 0.15 0.15 {}
B 5 -102.5 317.5 -97.5 322.5 {name=ICP5 dir=in}
L 7 -100 320 -80 320 {}
T {ICP5} -75 314 0 0 0.15 0.15 {}
B 5 -102.5 337.5 -97.5 342.5 {name=WELL dir=inout}
L 7 -100 340 -80 340 {}
T {WELL} -75 334 0 0 0.15 0.15 {}
B 5 -102.5 357.5 -97.5 362.5 {name=C1TOP dir=inout}
L 7 -100 360 -80 360 {}
T {C1TOP} -75 354 0 0 0.15 0.15 {}
