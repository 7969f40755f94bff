v {xschem version=3.4.5 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -10 60 -10 {}
L 4 -60 230 60 230 {}
L 4 -60 -10 -60 230 {}
L 4 60 -10 60 230 {}
T {@symname} -50 -30 0 0 0.25 0.25 {}
B 5 -82.5 7.5 -77.5 12.5 {name=PDIN dir=inout}
L 7 -80 10 -60 10 {}
T {PDIN} -55 4 0 0 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=PD dir=inout}
L 7 -80 30 -60 30 {}
T {PD} -55 24 0 0 0.15 0.15 {}
B 5 -82.5 47.5 -77.5 52.5 {name=PDB dir=inout}
L 7 -80 50 -60 50 {}
T {PDB} -55 44 0 0 0.15 0.15 {}
B 5 -82.5 67.5 -77.5 72.5 {name=BQ1 dir=inout}
L 7 -80 70 -60 70 {}
T {BQ1} -55 64 0 0 0.15 0.15 {}
B 5 -82.5 87.5 -77.5 92.5 {name=VB3 dir=inout}
L 7 -80 90 -60 90 {}
T {VB3} -55 84 0 0 0.15 0.15 {}
B 5 -82.5 107.5 -77.5 112.5 {name=TAP dir=inout}
L 7 -80 110 -60 110 {}
T {TAP} -55 104 0 0 0.15 0.15 {}
B 5 -82.5 127.5 -77.5 132.5 {name=SENSE dir=inout}
L 7 -80 130 -60 130 {}
T {SENSE} -55 124 0 0 0.15 0.15 {}
B 5 -82.5 147.5 -77.5 152.5 {name=VREF dir=inout}
L 7 -80 150 -60 150 {}
T {VREF} -55 144 0 0 0.15 0.15 {}
B 5 -82.5 167.5 -77.5 172.5 {name=VB2B dir=inout}
L 7 -80 170 -60 170 {}
T {VB2B} -55 164 0 0 0.15 0.15 {}
B 5 -82.5 187.5 -77.5 192.5 {name=VCC dir=inout}
L 7 -80 190 -60 190 {}
T {VCC} -55 184 0 0 0.15 0.15 {}
B 5 -82.5 207.5 -77.5 212.5 {name=GND dir=inout}
L 7 -80 210 -60 210 {}
T {GND} -55 204 0 0 0.15 0.15 {}
