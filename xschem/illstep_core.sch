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
C {sg13g2_pr/npn13G2.sym} 0 400 0 0 {name=Q3[47:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 370 0 1 {name=l31 sig_type=std_logic lab=C3}
C {lab_pin.sym} -20 400 0 0 {name=l32 sig_type=std_logic lab=B3}
C {lab_pin.sym} 20 430 0 1 {name=l33 sig_type=std_logic lab=E3}
C {lab_pin.sym} 20 400 0 1 {name=l34 sig_type=std_logic lab=GND}
T {Q3: 48 x Nx=1, matched to Q2 in layout; its Cmu with Cx\nsets alpha and keeps the 1 kOhm base open at RF} 60 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 0 0 0 {name=R2 w=1.0e-6 l=3.6e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -30 0 1 {name=l37 sig_type=std_logic lab=VB2}
C {lab_pin.sym} 500 30 0 1 {name=l38 sig_type=std_logic lab=B2}
T {R2: rppd 1000 Ohm, Q2 base feed behind\nthe decoupling, matches R3} 540 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 200 0 0 {name=R3 w=1.0e-6 l=3.6e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 170 0 1 {name=l41 sig_type=std_logic lab=VB3}
C {lab_pin.sym} 500 230 0 1 {name=l42 sig_type=std_logic lab=B3}
T {R3: rppd 1000 Ohm, open-base phase compensation\nof Q3 (omega*(Cmu3+Cx)*R3 >= 4 at 10 GHz)} 540 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 400 0 0 {name=C2 model=cap_cmim w=36.0e-6 l=36.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 370 0 1 {name=l45 sig_type=std_logic lab=B2}
C {lab_pin.sym} 500 430 0 1 {name=l46 sig_type=std_logic lab=GND}
T {C2: cmim 1.95 pF, AC ground for Q2's bases\n(8 Ohm at 10 GHz), 1 kOhm x C2 well inside wake-up} 540 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 600 0 0 {name=CX model=cap_cmim w=5.0e-6 l=5.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 570 0 1 {name=l49 sig_type=std_logic lab=B3}
C {lab_pin.sym} 500 630 0 1 {name=l50 sig_type=std_logic lab=GND}
T {CX: cmim 38 fF, raises alpha of the open-base Q3 (lower TAIL\nimpedance in the deep codes); larger CX costs phase at 15 GHz} 540 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 0 0 0 {name=CW1 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l53 sig_type=std_logic lab=B2}
C {lab_pin.sym} 1100 30 0 1 {name=l54 sig_type=std_logic lab=GND}
T {CW1: wire load, Q2 base rail, 25 fF estimate} 1140 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 160 0 0 {name=CW2 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 130 0 1 {name=l57 sig_type=std_logic lab=B3}
C {lab_pin.sym} 1100 190 0 1 {name=l58 sig_type=std_logic lab=GND}
T {CW2: wire load, Q3 base rail, 25 fF estimate} 1140 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 320 0 0 {name=CW3 model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 290 0 1 {name=l61 sig_type=std_logic lab=E2}
C {lab_pin.sym} 1100 350 0 1 {name=l62 sig_type=std_logic lab=GND}
T {CW3: wire load, Q2 emitter rail, 14 fF estimate} 1140 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 480 0 0 {name=CW4 model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 450 0 1 {name=l65 sig_type=std_logic lab=E3}
C {lab_pin.sym} 1100 510 0 1 {name=l66 sig_type=std_logic lab=GND}
T {CW4: wire load, Q3 emitter rail, 14 fF estimate} 1140 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 640 0 0 {name=CW5 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 610 0 1 {name=l69 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1100 670 0 1 {name=l70 sig_type=std_logic lab=GND}
T {CW5: wire load, Q2 collector rail, 38 fF estimate} 1140 620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 800 0 0 {name=CW6 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 770 0 1 {name=l73 sig_type=std_logic lab=C3}
C {lab_pin.sym} 1100 830 0 1 {name=l74 sig_type=std_logic lab=GND}
T {CW6: wire load, Q3 collector rail, 38 fF estimate} 1140 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 960 0 0 {name=CW7 model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 930 0 1 {name=l77 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1100 990 0 1 {name=l78 sig_type=std_logic lab=GND}
T {CW7: wire load, Q1 collector rail, 14 fF estimate} 1140 940 0 0 0.2 0.2 {}
T {MIM wire loads stand in for the routing of the arrays until the core is drawn and extracted.} -400 700 0 0 0.3 0.3 {}
