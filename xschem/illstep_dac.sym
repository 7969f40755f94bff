v {xschem version=3.4.5 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -10 60 -10 {}
L 4 -60 330 60 330 {}
L 4 -60 -10 -60 330 {}
L 4 60 -10 60 330 {}
T {@symname} -50 -30 0 0 0.25 0.25 {}
B 5 -82.5 7.5 -77.5 12.5 {name=G4 dir=inout}
L 7 -80 10 -60 10 {}
T {G4} -55 4 0 0 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=G3 dir=inout}
L 7 -80 30 -60 30 {}
T {G3} -55 24 0 0 0.15 0.15 {}
B 5 -82.5 47.5 -77.5 52.5 {name=G2 dir=inout}
L 7 -80 50 -60 50 {}
T {G2} -55 44 0 0 0.15 0.15 {}
B 5 -82.5 67.5 -77.5 72.5 {name=G1 dir=inout}
L 7 -80 70 -60 70 {}
T {G1} -55 64 0 0 0.15 0.15 {}
B 5 -82.5 87.5 -77.5 92.5 {name=G0 dir=inout}
L 7 -80 90 -60 90 {}
T {G0} -55 84 0 0 0.15 0.15 {}
B 5 -82.5 107.5 -77.5 112.5 {name=IPTAT dir=inout}
L 7 -80 110 -60 110 {}
T {IPTAT} -55 104 0 0 0.15 0.15 {}
B 5 -82.5 127.5 -77.5 132.5 {name=VREF dir=inout}
L 7 -80 130 -60 130 {}
T {VREF} -55 124 0 0 0.15 0.15 {}
B 5 -82.5 147.5 -77.5 152.5 {name=VB3 dir=inout}
L 7 -80 150 -60 150 {}
T {VB3} -55 144 0 0 0.15 0.15 {}
B 5 -82.5 167.5 -77.5 172.5 {name=TAP dir=inout}
L 7 -80 170 -60 170 {}
T {TAP} -55 164 0 0 0.15 0.15 {}
B 5 -82.5 187.5 -77.5 192.5 {name=SENSE dir=inout}
L 7 -80 190 -60 190 {}
T {SENSE} -55 184 0 0 0.15 0.15 {}
B 5 -82.5 207.5 -77.5 212.5 {name=VB2B dir=inout}
L 7 -80 210 -60 210 {}
T {VB2B} -55 204 0 0 0.15 0.15 {}
B 5 -82.5 227.5 -77.5 232.5 {name=QBE dir=inout}
L 7 -80 230 -60 230 {}
T {QBE} -55 224 0 0 0.15 0.15 {}
B 5 -82.5 247.5 -77.5 252.5 {name=PD dir=inout}
L 7 -80 250 -60 250 {}
T {PD} -55 244 0 0 0.15 0.15 {}
B 5 -82.5 267.5 -77.5 272.5 {name=PDB dir=inout}
L 7 -80 270 -60 270 {}
T {PDB} -55 264 0 0 0.15 0.15 {}
B 5 -82.5 287.5 -77.5 292.5 {name=VCC dir=inout}
L 7 -80 290 -60 290 {}
T {VCC} -55 284 0 0 0.15 0.15 {}
B 5 -82.5 307.5 -77.5 312.5 {name=GND dir=inout}
L 7 -80 310 -60 310 {}
T {GND} -55 304 0 0 0.15 0.15 {}
