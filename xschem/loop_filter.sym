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
L 4 -80 80 80 80 {}
L 4 -80 -20 -80 80 {}
L 4 80 -20 80 80 {}
T {@symname} -60 -40 0 0 0.3 0.3 {}
T {@name} -60 85 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=WELL dir=inout}
L 7 -100 0 -80 0 {}
T {WELL} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=C1TOP dir=inout}
L 7 -100 20 -80 20 {}
T {C1TOP} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=VRING dir=inout}
L 7 -100 40 -80 40 {}
T {VRING} -75 34 0 0 0.15 0.15 {}
