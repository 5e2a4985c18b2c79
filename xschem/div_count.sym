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
L 4 -80 140 80 140 {}
L 4 -80 -20 -80 140 {}
L 4 80 -20 80 140 {}
T {@symname} -60 -40 0 0 0.3 0.3 {}
T {@name} -60 145 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VDD dir=inout}
L 7 -100 0 -80 0 {}
T {VDD} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VSS dir=inout}
L 7 -100 20 -80 20 {}
T {VSS} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=CLK dir=in}
L 7 -100 40 -80 40 {}
T {CLK} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=N0 dir=in}
L 7 -100 60 -80 60 {}
T {N0} -75 54 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=N1 dir=in}
L 7 -100 80 -80 80 {}
T {N1} -75 74 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=N2 dir=in}
L 7 -100 100 -80 100 {}
T {N2} -75 94 0 0 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=EN dir=in}
L 7 -100 120 -80 120 {}
T {EN} -75 114 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=FB dir=out}
L 7 80 0 100 0 {}
T {FB} 75 -6 0 1 0.15 0.15 {}
