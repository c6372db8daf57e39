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
B 5 97.5 57.5 102.5 62.5 {name=PW dir=inout}
L 4 80 60 100 60 {}
T {PW} 75 56 0 1 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=DET dir=inout}
L 4 80 80 100 80 {}
T {DET} 75 76 0 1 0.2 0.2 {}
B 5 97.5 97.5 102.5 102.5 {name=START dir=inout}
L 4 80 100 100 100 {}
T {START} 75 96 0 1 0.2 0.2 {}
B 5 97.5 117.5 102.5 122.5 {name=RUN dir=inout}
L 4 80 120 100 120 {}
T {RUN} 75 116 0 1 0.2 0.2 {}
T {@symname} -60 -40 0 0 0.25 0.25 {}
T {@name} -60 145 0 0 0.2 0.2 {}
