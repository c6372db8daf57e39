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
B 5 -102.5 -2.5 -97.5 2.5 {name=INP dir=inout}
L 4 -100 0 -80 0 {}
T {INP} -75 -4 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=INN dir=inout}
L 4 -100 20 -80 20 {}
T {INN} -75 16 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=OUTP dir=inout}
L 4 -100 40 -80 40 {}
T {OUTP} -75 36 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=OUTN dir=inout}
L 4 -100 60 -80 60 {}
T {OUTN} -75 56 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=VIN dir=inout}
L 4 80 0 100 0 {}
T {VIN} 75 -4 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=VDL dir=inout}
L 4 80 20 100 20 {}
T {VDL} 75 16 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=VSS dir=inout}
L 4 80 40 100 40 {}
T {VSS} 75 36 0 1 0.2 0.2 {}
T {@symname} -60 -40 0 0 0.25 0.25 {}
T {@name} -60 85 0 0 0.2 0.2 {}
