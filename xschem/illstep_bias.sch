v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=IREF}
C {iopin.sym} -600 20 0 0 {name=p2 lab=BQ1}
C {iopin.sym} -600 40 0 0 {name=p3 lab=VB2}
C {iopin.sym} -600 60 0 0 {name=p4 lab=VB3}
C {iopin.sym} -600 80 0 0 {name=p5 lab=QBE}
C {iopin.sym} -600 100 0 0 {name=p6 lab=PD}
C {iopin.sym} -600 120 0 0 {name=p7 lab=PDB}
C {iopin.sym} -600 140 0 0 {name=p8 lab=VCC}
C {iopin.sym} -600 160 0 0 {name=p9 lab=GND}
T {Illstep bias: beta-helper replica mirror for Q1, follower sinks, power-down} -600 -120 0 0 0.4 0.4 {}
T {MOS junction areas are left at 0, so the kit subcircuit computes them.} -600 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MNR[3:0] model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=2e-6 l=1e-6}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=IREF}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=GND}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=GND}
T {IREF diode, 4 units of 25 uA; L=1u for matching and output resistance} 80 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 160 0 0 {name=MN2[15:0] model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=2e-6 l=1e-6}
C {lab_pin.sym} 20 130 0 1 {name=l5 sig_type=std_logic lab=VB2}
C {lab_pin.sym} -20 160 0 0 {name=l6 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 20 190 0 1 {name=l7 sig_type=std_logic lab=GND}
C {lab_pin.sym} 20 160 0 1 {name=l8 sig_type=std_logic lab=GND}
T {VB2 follower sink, 16 units = 400 uA; hv device takes the full VB2 swing} 80 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 320 0 0 {name=MN3[7:0] model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=2e-6 l=1e-6}
C {lab_pin.sym} 20 290 0 1 {name=l9 sig_type=std_logic lab=VB3}
C {lab_pin.sym} -20 320 0 0 {name=l10 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 20 350 0 1 {name=l11 sig_type=std_logic lab=GND}
C {lab_pin.sym} 20 320 0 1 {name=l12 sig_type=std_logic lab=GND}
T {VB3 follower sink, 8 units = 200 uA, exactly half of MN2 by unit count} 80 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 320 0 0 {name=MNQB model=sg13_hv_nmos spiceprefix=X ng=58 m=1 w=116e-6 l=1e-6}
C {lab_pin.sym} 2820 290 0 1 {name=lq1 sig_type=std_logic lab=QBE}
C {lab_pin.sym} 2780 320 0 0 {name=lq2 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 2820 350 0 1 {name=lq3 sig_type=std_logic lab=GND}
C {lab_pin.sym} 2820 320 0 1 {name=lq4 sig_type=std_logic lab=GND}
T {beta replica sink, 58 fingers of the 25 uA unit = 1.45 mA, so the DAC's QB runs at Q3's\ncurrent per instance in code 31 and follows I_tail over the resistor corner} 2880 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 480 0 0 {name=MNP[3:0] model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=2e-6 l=1e-6}
C {lab_pin.sym} 20 450 0 1 {name=l13 sig_type=std_logic lab=PG}
C {lab_pin.sym} -20 480 0 0 {name=l14 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 20 510 0 1 {name=l15 sig_type=std_logic lab=GND}
C {lab_pin.sym} 20 480 0 1 {name=l16 sig_type=std_logic lab=GND}
T {feeds the PMOS diode with 100 uA} 80 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 640 0 0 {name=MPR[3:0] model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=5e-6 l=0.5e-6}
C {lab_pin.sym} 20 670 0 1 {name=l17 sig_type=std_logic lab=PG}
C {lab_pin.sym} -20 640 0 0 {name=l18 sig_type=std_logic lab=PG}
C {lab_pin.sym} 20 610 0 1 {name=l19 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 20 640 0 1 {name=l20 sig_type=std_logic lab=VCC}
T {PMOS diode, 4 units of 25 uA, Vov about 0.3 V} 80 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=MPO[34:0] model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=5e-6 l=0.5e-6}
C {lab_pin.sym} 20 830 0 1 {name=l21 sig_type=std_logic lab=D}
C {lab_pin.sym} -20 800 0 0 {name=l22 sig_type=std_logic lab=PG}
C {lab_pin.sym} 20 770 0 1 {name=l23 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 20 800 0 1 {name=l24 sig_type=std_logic lab=VCC}
T {35 units = 875 uA, one Q1 instance's current into the replica} 80 780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 960 0 0 {name=RER model=rppd body=GND spiceprefix=X b=0 m=1 w=25e-6 l=0.6e-6}
C {lab_pin.sym} 0 930 0 1 {name=l25 sig_type=std_logic lab=ER}
C {lab_pin.sym} 0 990 0 1 {name=l26 sig_type=std_logic lab=GND}
T {9.04 Ohm = 8 x the 1.13 Ohm series loss of Q1's degeneration inductor (0.15 nH)} 80 940 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1120 0 0 {name=QR model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1090 0 1 {name=l27 sig_type=std_logic lab=CR}
C {lab_pin.sym} -20 1120 0 0 {name=l28 sig_type=std_logic lab=BR}
C {lab_pin.sym} 20 1150 0 1 {name=l29 sig_type=std_logic lab=ER}
C {lab_pin.sym} 20 1120 0 1 {name=l30 sig_type=std_logic lab=GND}
T {replica of one Q1 instance (Nx=1 at 875 uA, same density and dissipation)} 80 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1280 0 0 {name=QC[5:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1250 0 1 {name=l31 sig_type=std_logic lab=D}
C {lab_pin.sym} -20 1280 0 0 {name=l32 sig_type=std_logic lab=VB2}
C {lab_pin.sym} 20 1310 0 1 {name=l33 sig_type=std_logic lab=CR}
C {lab_pin.sym} 20 1280 0 1 {name=l34 sig_type=std_logic lab=GND}
T {cascode at Q2's density (6 x 146 uA) holds QR's VCE at Q1's VCE, VB2 - VBE2} 80 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1440 0 0 {name=QH model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1410 0 1 {name=l35 sig_type=std_logic lab=HC}
C {lab_pin.sym} -20 1440 0 0 {name=l36 sig_type=std_logic lab=D}
C {lab_pin.sym} 20 1470 0 1 {name=l37 sig_type=std_logic lab=H}
C {lab_pin.sym} 20 1440 0 1 {name=l38 sig_type=std_logic lab=GND}
T {beta helper} 80 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1600 0 0 {name=RHC model=rppd body=GND spiceprefix=X b=0 m=1 w=1e-6 l=18.96e-6}
C {lab_pin.sym} 0 1570 0 1 {name=l39 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 0 1630 0 1 {name=l40 sig_type=std_logic lab=HC}
T {5 kOhm keeps the helper's VCE near 1 V, under BVCEO} 80 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1760 0 0 {name=RBL model=rppd body=GND spiceprefix=X b=0 m=1 w=1e-6 l=45.9e-6}
C {lab_pin.sym} 0 1730 0 1 {name=l41 sig_type=std_logic lab=H}
C {lab_pin.sym} 0 1790 0 1 {name=l42 sig_type=std_logic lab=GND}
T {12 kOhm bleed, about 75 uA, sets the helper's gm for phase margin} 80 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 0 0 0 {name=RS model=rppd body=GND spiceprefix=X b=0 m=1 w=1e-6 l=1.654e-6}
C {lab_pin.sym} 700 -30 0 1 {name=l43 sig_type=std_logic lab=H}
C {lab_pin.sym} 700 30 0 1 {name=l44 sig_type=std_logic lab=BQ1}
T {500 Ohm isolates BQ1's decoupling and the choke from the loop} 780 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 160 0 0 {name=RRL model=rppd body=GND spiceprefix=X b=0 m=1 w=1e-6 l=0.658e-6}
C {lab_pin.sym} 700 130 0 1 {name=l45 sig_type=std_logic lab=R8}
C {lab_pin.sym} 700 190 0 1 {name=l46 sig_type=std_logic lab=BR}
T {241 Ohm = 8 x the 30 Ohm series loss of the 4 nH bias choke} 780 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 320 0 0 {name=RR0 model=rppd body=GND spiceprefix=X b=0 m=1 w=1e-6 l=1.654e-6}
C {lab_pin.sym} 700 290 0 1 {name=l47 sig_type=std_logic lab=H}
C {lab_pin.sym} 700 350 0 1 {name=l48 sig_type=std_logic lab=R1}
T {RR0..7: 8 x RS in series, so QR sees the same base-current drop as Q1} 780 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 480 0 0 {name=RR1 model=rppd body=GND spiceprefix=X b=0 m=1 w=1e-6 l=1.654e-6}
C {lab_pin.sym} 700 450 0 1 {name=l49 sig_type=std_logic lab=R1}
C {lab_pin.sym} 700 510 0 1 {name=l50 sig_type=std_logic lab=R2}
T {unit of the RR chain, same geometry as RS} 780 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 640 0 0 {name=RR2 model=rppd body=GND spiceprefix=X b=0 m=1 w=1e-6 l=1.654e-6}
C {lab_pin.sym} 700 610 0 1 {name=l51 sig_type=std_logic lab=R2}
C {lab_pin.sym} 700 670 0 1 {name=l52 sig_type=std_logic lab=R3}
T {unit of the RR chain, same geometry as RS} 780 620 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 800 0 0 {name=RR3 model=rppd body=GND spiceprefix=X b=0 m=1 w=1e-6 l=1.654e-6}
C {lab_pin.sym} 700 770 0 1 {name=l53 sig_type=std_logic lab=R3}
C {lab_pin.sym} 700 830 0 1 {name=l54 sig_type=std_logic lab=R4}
T {unit of the RR chain, same geometry as RS} 780 780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 960 0 0 {name=RR4 model=rppd body=GND spiceprefix=X b=0 m=1 w=1e-6 l=1.654e-6}
C {lab_pin.sym} 700 930 0 1 {name=l55 sig_type=std_logic lab=R4}
C {lab_pin.sym} 700 990 0 1 {name=l56 sig_type=std_logic lab=R5}
T {unit of the RR chain, same geometry as RS} 780 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 1120 0 0 {name=RR5 model=rppd body=GND spiceprefix=X b=0 m=1 w=1e-6 l=1.654e-6}
C {lab_pin.sym} 700 1090 0 1 {name=l57 sig_type=std_logic lab=R5}
C {lab_pin.sym} 700 1150 0 1 {name=l58 sig_type=std_logic lab=R6}
T {unit of the RR chain, same geometry as RS} 780 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 1280 0 0 {name=RR6 model=rppd body=GND spiceprefix=X b=0 m=1 w=1e-6 l=1.654e-6}
C {lab_pin.sym} 700 1250 0 1 {name=l59 sig_type=std_logic lab=R6}
C {lab_pin.sym} 700 1310 0 1 {name=l60 sig_type=std_logic lab=R7}
T {unit of the RR chain, same geometry as RS} 780 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 1440 0 0 {name=RR7 model=rppd body=GND spiceprefix=X b=0 m=1 w=1e-6 l=1.654e-6}
C {lab_pin.sym} 700 1410 0 1 {name=l61 sig_type=std_logic lab=R7}
C {lab_pin.sym} 700 1470 0 1 {name=l62 sig_type=std_logic lab=R8}
T {unit of the RR chain, same geometry as RS} 780 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 1600 0 0 {name=CBQ model=cap_cmim spiceprefix=X m=1 w=36e-6 l=36e-6}
C {lab_pin.sym} 700 1570 0 1 {name=l63 sig_type=std_logic lab=BQ1}
C {lab_pin.sym} 700 1630 0 1 {name=l64 sig_type=std_logic lab=GND}
T {1.9 pF BQ1 decoupling, 7 Ohm at 12 GHz; RS*CBQ about 1 ns} 780 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 1760 0 0 {name=CD model=cap_cmim spiceprefix=X m=1 w=20e-6 l=20e-6}
C {lab_pin.sym} 700 1730 0 1 {name=l65 sig_type=std_logic lab=D}
C {lab_pin.sym} 700 1790 0 1 {name=l66 sig_type=std_logic lab=GND}
T {0.6 pF dominant pole on the diode node} 780 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=CWI model=cap_cmim spiceprefix=X m=1 w=4e-6 l=4e-6}
C {lab_pin.sym} 1400 -30 0 1 {name=l67 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1400 30 0 1 {name=l68 sig_type=std_logic lab=GND}
T {IREF route wire load estimate, 25 fF} 1480 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 160 0 0 {name=MSI model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=2e-6 l=0.45e-6}
C {lab_pin.sym} 1420 130 0 1 {name=l69 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1380 160 0 0 {name=l70 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1420 190 0 1 {name=l71 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1420 160 0 1 {name=l72 sig_type=std_logic lab=GND}
T {shunts IREF to ground and turns every NMOS unit off} 1480 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 320 0 0 {name=MSD model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=2e-6 l=0.45e-6}
C {lab_pin.sym} 1420 290 0 1 {name=l73 sig_type=std_logic lab=D}
C {lab_pin.sym} 1380 320 0 0 {name=l74 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1420 350 0 1 {name=l75 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1420 320 0 1 {name=l76 sig_type=std_logic lab=GND}
T {diode node switch, helper and Q1 off} 1480 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 480 0 0 {name=MSB model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=2e-6 l=0.45e-6}
C {lab_pin.sym} 1420 450 0 1 {name=l77 sig_type=std_logic lab=BQ1}
C {lab_pin.sym} 1380 480 0 0 {name=l78 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1420 510 0 1 {name=l79 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1420 480 0 1 {name=l80 sig_type=std_logic lab=GND}
T {discharges BQ1 and, through RS, H within a few ns of PD} 1480 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 640 0 0 {name=MSP model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=2e-6 l=0.45e-6}
C {lab_pin.sym} 1420 670 0 1 {name=l81 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1380 640 0 0 {name=l82 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 1420 610 0 1 {name=l83 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1420 640 0 1 {name=l84 sig_type=std_logic lab=VCC}
T {holds the PMOS mirror off} 1480 620 0 0 0.2 0.2 {}
