v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=B1}
C {iopin.sym} -400 20 0 0 {name=p2 lab=E1}
C {iopin.sym} -400 40 0 0 {name=p3 lab=TAIL}
C {iopin.sym} -400 60 0 0 {name=p4 lab=E2}
C {iopin.sym} -400 80 0 0 {name=p5 lab=E3}
C {iopin.sym} -400 100 0 0 {name=p6 lab=OUT}
C {iopin.sym} -400 120 0 0 {name=p7 lab=C3}
C {iopin.sym} -400 140 0 0 {name=p8 lab=VB2}
C {iopin.sym} -400 160 0 0 {name=p9 lab=VB3}
C {iopin.sym} -400 180 0 0 {name=p10 lab=VCC}
C {iopin.sym} -400 200 0 0 {name=p11 lab=GND}
T {illstep_core: input transistor, cascode and steering arrays, open-base feeds} -400 -160 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1[7:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 1 {name=l19 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -20 0 0 0 {name=l20 sig_type=std_logic lab=B1}
C {lab_pin.sym} 20 30 0 1 {name=l21 sig_type=std_logic lab=E1}
C {lab_pin.sym} 20 0 0 1 {name=l22 sig_type=std_logic lab=GND}
T {Q1: 8 x Nx=1, 0.875 mA each at 7 mA, near peak fT\nseparate instances so the bias mirror replicates one} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 200 0 0 {name=Q2[47:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 170 0 1 {name=l25 sig_type=std_logic lab=OUT}
C {lab_pin.sym} -20 200 0 0 {name=l26 sig_type=std_logic lab=B2}
C {lab_pin.sym} 20 230 0 1 {name=l27 sig_type=std_logic lab=E2}
C {lab_pin.sym} 20 200 0 1 {name=l28 sig_type=std_logic lab=GND}
T {Q2: 48 x Nx=1, separate instances so the kit's\nper-instance area draw averages down (dV mismatch)} 60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 400 0 0 {name=Q3[95:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 370 0 1 {name=l31 sig_type=std_logic lab=C3}
C {lab_pin.sym} -20 400 0 0 {name=l32 sig_type=std_logic lab=B3}
C {lab_pin.sym} 20 430 0 1 {name=l33 sig_type=std_logic lab=E3}
C {lab_pin.sym} 20 400 0 1 {name=l34 sig_type=std_logic lab=GND}
T {Q3: 96 x Nx=1, twice Q2's count: half the emitter resistance where the\nlaw is steepest (code 31); its Cmu with Cx keeps the 1 kOhm base open at RF} 60 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 0 0 0 {name=R2 w=2.0e-6 l=1.4e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -30 0 1 {name=l37 sig_type=std_logic lab=VB2}
C {lab_pin.sym} 500 30 0 1 {name=l38 sig_type=std_logic lab=B2}
T {R2: rppd 216 Ohm, Q2 base feed behind the decoupling; small, so\nQ2's base current, which avalanche reverses in the cold, moves dV by little} 540 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 200 0 0 {name=R3 w=2.0e-6 l=7.45e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 170 0 1 {name=l41 sig_type=std_logic lab=VB3}
C {lab_pin.sym} 500 230 0 1 {name=l42 sig_type=std_logic lab=B3}
T {R3: rppd 1000 Ohm, open-base phase compensation of Q3\n(omega*(Cmu3+Cx)*R3 >= 4 at 10 GHz); 2 um wide halves its mismatch} 540 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 400 0 0 {name=C2 model=cap_cmim w=36.0e-6 l=36.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 370 0 1 {name=l45 sig_type=std_logic lab=B2}
C {lab_pin.sym} 500 430 0 1 {name=l46 sig_type=std_logic lab=GND}
T {C2: cmim 1.95 pF, AC ground for Q2's bases\n(8 Ohm at 10 GHz), R2 x C2 0.42 ns} 540 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 600 0 0 {name=CX model=cap_cmim w=11.0e-6 l=11.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 570 0 1 {name=l49 sig_type=std_logic lab=B3}
C {lab_pin.sym} 500 630 0 1 {name=l50 sig_type=std_logic lab=GND}
T {CX: cmim 0.18 pF, sets alpha of the open-base Q3: with 96 instances the middle\ncodes lag without it, and more CX turns the deep codes' phase to a lead at 15 GHz} 540 580 0 0 0.2 0.2 {}
