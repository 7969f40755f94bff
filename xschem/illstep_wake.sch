v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=PDIN}
C {iopin.sym} -600 20 0 0 {name=p2 lab=PD}
C {iopin.sym} -600 40 0 0 {name=p3 lab=PDB}
C {iopin.sym} -600 60 0 0 {name=p4 lab=BQ1}
C {iopin.sym} -600 80 0 0 {name=p5 lab=VREF}
C {iopin.sym} -600 100 0 0 {name=p6 lab=VB2}
C {iopin.sym} -600 120 0 0 {name=p7 lab=VB3}
C {iopin.sym} -600 140 0 0 {name=p8 lab=VC3}
C {iopin.sym} -600 160 0 0 {name=p9 lab=VCC}
C {iopin.sym} -600 180 0 0 {name=p10 lab=GND}
T {Illstep wake: PD buffers, fast-charge one-shot and charge paths} -600 -120 0 0 0.4 0.4 {}
T {MOS junction areas are left at 0, so the kit subcircuit computes them.} -600 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MNI1 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1e-6 l=0.45e-6}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=PDN}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=PDIN}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=GND}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=GND}
T {input inverter, small load on the pin} 80 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 160 0 0 {name=MPI1 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=2e-6 l=0.45e-6}
C {lab_pin.sym} 20 190 0 1 {name=l5 sig_type=std_logic lab=PDN}
C {lab_pin.sym} -20 160 0 0 {name=l6 sig_type=std_logic lab=PDIN}
C {lab_pin.sym} 20 130 0 1 {name=l7 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 20 160 0 1 {name=l8 sig_type=std_logic lab=VCC}
T {twice the NMOS width, threshold near VCC/2} 80 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 320 0 0 {name=MNI2 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=4e-6 l=0.45e-6}
C {lab_pin.sym} 20 290 0 1 {name=l9 sig_type=std_logic lab=PD}
C {lab_pin.sym} -20 320 0 0 {name=l10 sig_type=std_logic lab=PDN}
C {lab_pin.sym} 20 350 0 1 {name=l11 sig_type=std_logic lab=GND}
C {lab_pin.sym} 20 320 0 1 {name=l12 sig_type=std_logic lab=GND}
T {PD driver, about 0.3 pF of switch gates and wire} 80 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 480 0 0 {name=MPI2 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=8e-6 l=0.45e-6}
C {lab_pin.sym} 20 510 0 1 {name=l13 sig_type=std_logic lab=PD}
C {lab_pin.sym} -20 480 0 0 {name=l14 sig_type=std_logic lab=PDN}
C {lab_pin.sym} 20 450 0 1 {name=l15 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 20 480 0 1 {name=l16 sig_type=std_logic lab=VCC}
T {twice the NMOS width, threshold near VCC/2} 80 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 640 0 0 {name=MNI3 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=4e-6 l=0.45e-6}
C {lab_pin.sym} 20 610 0 1 {name=l17 sig_type=std_logic lab=PDB}
C {lab_pin.sym} -20 640 0 0 {name=l18 sig_type=std_logic lab=PD}
C {lab_pin.sym} 20 670 0 1 {name=l19 sig_type=std_logic lab=GND}
C {lab_pin.sym} 20 640 0 1 {name=l20 sig_type=std_logic lab=GND}
T {PDB driver} 80 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=MPI3 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=8e-6 l=0.45e-6}
C {lab_pin.sym} 20 830 0 1 {name=l21 sig_type=std_logic lab=PDB}
C {lab_pin.sym} -20 800 0 0 {name=l22 sig_type=std_logic lab=PD}
C {lab_pin.sym} 20 770 0 1 {name=l23 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 20 800 0 1 {name=l24 sig_type=std_logic lab=VCC}
T {twice the NMOS width, threshold near VCC/2} 80 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 960 0 0 {name=CWPD model=cap_cmim spiceprefix=X m=1 w=8e-6 l=8e-6}
C {lab_pin.sym} 0 930 0 1 {name=l25 sig_type=std_logic lab=PD}
C {lab_pin.sym} 0 990 0 1 {name=l26 sig_type=std_logic lab=GND}
T {PD route to four cells, wire load estimate 95 fF} 80 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1120 0 0 {name=CWPDB model=cap_cmim spiceprefix=X m=1 w=8e-6 l=8e-6}
C {lab_pin.sym} 0 1090 0 1 {name=l27 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 0 1150 0 1 {name=l28 sig_type=std_logic lab=GND}
T {PDB route, wire load estimate 95 fF} 80 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1280 0 0 {name=RDL model=rppd body=GND spiceprefix=X b=0 m=1 w=0.5e-6 l=39.6e-6}
C {lab_pin.sym} 0 1250 0 1 {name=l29 sig_type=std_logic lab=PD}
C {lab_pin.sym} 0 1310 0 1 {name=l30 sig_type=std_logic lab=DL}
T {20.5 kOhm with CDL: DL falls to the inverter threshold about 15 ns after PD} 80 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1440 0 0 {name=CDL model=cap_cmim spiceprefix=X m=1 w=26e-6 l=26e-6}
C {lab_pin.sym} 0 1410 0 1 {name=l31 sig_type=std_logic lab=DL}
C {lab_pin.sym} 0 1470 0 1 {name=l32 sig_type=std_logic lab=GND}
T {1.0 pF delay capacitor} 80 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1600 0 0 {name=MPDL model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=1e-6 l=0.45e-6}
C {lab_pin.sym} 20 1630 0 1 {name=l33 sig_type=std_logic lab=DL}
C {lab_pin.sym} -20 1600 0 0 {name=l34 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 20 1570 0 1 {name=l35 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 20 1600 0 1 {name=l36 sig_type=std_logic lab=VCC}
T {resets DL to VCC on entry into power-down, so a short power-down still gives a full one-shot} 80 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1760 0 0 {name=MNI4 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1e-6 l=0.45e-6}
C {lab_pin.sym} 20 1730 0 1 {name=l37 sig_type=std_logic lab=DLB}
C {lab_pin.sym} -20 1760 0 0 {name=l38 sig_type=std_logic lab=DL}
C {lab_pin.sym} 20 1790 0 1 {name=l39 sig_type=std_logic lab=GND}
C {lab_pin.sym} 20 1760 0 1 {name=l40 sig_type=std_logic lab=GND}
T {slow-edge inverter, crowbar current only during the edge} 80 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 0 0 0 {name=MPI4 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=2e-6 l=0.45e-6}
C {lab_pin.sym} 720 30 0 1 {name=l41 sig_type=std_logic lab=DLB}
C {lab_pin.sym} 680 0 0 0 {name=l42 sig_type=std_logic lab=DL}
C {lab_pin.sym} 720 -30 0 1 {name=l43 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 720 0 0 1 {name=l44 sig_type=std_logic lab=VCC}
T {twice the NMOS width, threshold near VCC/2} 780 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 160 0 0 {name=MPN1 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=4e-6 l=0.45e-6}
C {lab_pin.sym} 720 190 0 1 {name=l45 sig_type=std_logic lab=NX}
C {lab_pin.sym} 680 160 0 0 {name=l46 sig_type=std_logic lab=PD}
C {lab_pin.sym} 720 130 0 1 {name=l47 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 720 160 0 1 {name=l48 sig_type=std_logic lab=VCC}
T {NOR(PD, DLB) is FC: high from PD falling until DL crosses the threshold} 780 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 320 0 0 {name=MPN2 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=4e-6 l=0.45e-6}
C {lab_pin.sym} 720 350 0 1 {name=l49 sig_type=std_logic lab=FC}
C {lab_pin.sym} 680 320 0 0 {name=l50 sig_type=std_logic lab=DLB}
C {lab_pin.sym} 720 290 0 1 {name=l51 sig_type=std_logic lab=NX}
C {lab_pin.sym} 720 320 0 1 {name=l52 sig_type=std_logic lab=VCC}
T {series PMOS of the NOR, as MPN1} 780 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 480 0 0 {name=MNN1 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1e-6 l=0.45e-6}
C {lab_pin.sym} 720 450 0 1 {name=l53 sig_type=std_logic lab=FC}
C {lab_pin.sym} 680 480 0 0 {name=l54 sig_type=std_logic lab=PD}
C {lab_pin.sym} 720 510 0 1 {name=l55 sig_type=std_logic lab=GND}
C {lab_pin.sym} 720 480 0 1 {name=l56 sig_type=std_logic lab=GND}
T {NOR pull-down, FC drives only MNQ and I6} 780 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 640 0 0 {name=MNN2 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1e-6 l=0.45e-6}
C {lab_pin.sym} 720 610 0 1 {name=l57 sig_type=std_logic lab=FC}
C {lab_pin.sym} 680 640 0 0 {name=l58 sig_type=std_logic lab=DLB}
C {lab_pin.sym} 720 670 0 1 {name=l59 sig_type=std_logic lab=GND}
C {lab_pin.sym} 720 640 0 1 {name=l60 sig_type=std_logic lab=GND}
T {NOR pull-down, as MNN1} 780 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 800 0 0 {name=MNI6 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=2e-6 l=0.45e-6}
C {lab_pin.sym} 720 770 0 1 {name=l61 sig_type=std_logic lab=FCB}
C {lab_pin.sym} 680 800 0 0 {name=l62 sig_type=std_logic lab=FC}
C {lab_pin.sym} 720 830 0 1 {name=l63 sig_type=std_logic lab=GND}
C {lab_pin.sym} 720 800 0 1 {name=l64 sig_type=std_logic lab=GND}
T {FCB for the PMOS switches} 780 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 960 0 0 {name=MPI6 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=4e-6 l=0.45e-6}
C {lab_pin.sym} 720 990 0 1 {name=l65 sig_type=std_logic lab=FCB}
C {lab_pin.sym} 680 960 0 0 {name=l66 sig_type=std_logic lab=FC}
C {lab_pin.sym} 720 930 0 1 {name=l67 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 720 960 0 1 {name=l68 sig_type=std_logic lab=VCC}
T {twice the NMOS width, threshold near VCC/2} 780 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 1120 0 0 {name=MPQ model=sg13_hv_pmos spiceprefix=X ng=4 m=1 w=40e-6 l=0.45e-6}
C {lab_pin.sym} 720 1150 0 1 {name=l69 sig_type=std_logic lab=A0}
C {lab_pin.sym} 680 1120 0 0 {name=l70 sig_type=std_logic lab=FCB}
C {lab_pin.sym} 720 1090 0 1 {name=l71 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 720 1120 0 1 {name=l72 sig_type=std_logic lab=VCC}
T {feeds the replica diode during FC only; wide, so its Ron is small against RQ} 780 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 1280 0 0 {name=RQ model=rppd body=GND spiceprefix=X b=0 m=1 w=2e-6 l=12.8e-6}
C {lab_pin.sym} 700 1250 0 1 {name=l73 sig_type=std_logic lab=A0}
C {lab_pin.sym} 700 1310 0 1 {name=l74 sig_type=std_logic lab=A1}
T {1.7 kOhm, about 0.87 mA in the diode at tt} 780 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 700 1440 0 0 {name=DQ model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 720 1410 0 1 {name=l75 sig_type=std_logic lab=A1}
C {lab_pin.sym} 680 1440 0 0 {name=l76 sig_type=std_logic lab=A1}
C {lab_pin.sym} 720 1470 0 1 {name=l77 sig_type=std_logic lab=AE}
C {lab_pin.sym} 720 1440 0 1 {name=l78 sig_type=std_logic lab=GND}
T {one Q1 instance at its own current and VCE near VBE, so A1 is BQ1's final value within a few mV} 780 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 1600 0 0 {name=RDE model=rppd body=GND spiceprefix=X b=0 m=1 w=20e-6 l=0.658e-6}
C {lab_pin.sym} 700 1570 0 1 {name=l79 sig_type=std_logic lab=AE}
C {lab_pin.sym} 700 1630 0 1 {name=l80 sig_type=std_logic lab=GND}
T {12 Ohm, as RER in the bias cell} 780 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1760 0 0 {name=MNQ model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=8e-6 l=0.45e-6}
C {lab_pin.sym} 720 1730 0 1 {name=l81 sig_type=std_logic lab=A1}
C {lab_pin.sym} 680 1760 0 0 {name=l82 sig_type=std_logic lab=FC}
C {lab_pin.sym} 720 1790 0 1 {name=l83 sig_type=std_logic lab=BQ1}
C {lab_pin.sym} 720 1760 0 1 {name=l84 sig_type=std_logic lab=GND}
T {pass switch, about 300 Ohm with CBQ: 0.6 ns} 780 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 0 0 0 {name=MPT3 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=4e-6 l=0.45e-6}
C {lab_pin.sym} 1420 30 0 1 {name=l85 sig_type=std_logic lab=T0}
C {lab_pin.sym} 1380 0 0 0 {name=l86 sig_type=std_logic lab=FCB}
C {lab_pin.sym} 1420 -30 0 1 {name=l87 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1420 0 0 1 {name=l88 sig_type=std_logic lab=VCC}
T {turns the divider on during FC only; at the top, so T3 and the follower rest at ground otherwise} 1480 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 160 0 0 {name=RT3 model=rppd body=GND spiceprefix=X b=0 m=1 w=1e-6 l=11.3e-6}
C {lab_pin.sym} 1400 130 0 1 {name=l89 sig_type=std_logic lab=T0}
C {lab_pin.sym} 1400 190 0 1 {name=l90 sig_type=std_logic lab=T3}
T {3 kOhm over 22 kOhm: T3 at 0.88 VCC, so the follower aims about 110 mV under VB3 at code 0} 1480 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 320 0 0 {name=RB3 model=rppd body=GND spiceprefix=X b=0 m=1 w=1e-6 l=84.3e-6}
C {lab_pin.sym} 1400 290 0 1 {name=l91 sig_type=std_logic lab=T3}
C {lab_pin.sym} 1400 350 0 1 {name=l92 sig_type=std_logic lab=GND}
T {22 kOhm, 100 uA during FC only} 1480 300 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1400 480 0 0 {name=QF3[3:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 450 0 1 {name=l93 sig_type=std_logic lab=C3}
C {lab_pin.sym} 1380 480 0 0 {name=l94 sig_type=std_logic lab=T3}
C {lab_pin.sym} 1420 510 0 1 {name=l95 sig_type=std_logic lab=E3}
C {lab_pin.sym} 1420 480 0 1 {name=l96 sig_type=std_logic lab=GND}
T {VB3 charge follower, 4 x Nx=1, up to about 1 mA into VB3's follower array} 1480 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 640 0 0 {name=RC3 model=rppd body=GND spiceprefix=X b=0 m=1 w=1e-6 l=3.58e-6}
C {lab_pin.sym} 1400 610 0 1 {name=l97 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1400 670 0 1 {name=l98 sig_type=std_logic lab=C3}
T {1 kOhm limits the charging current and the follower's VCE} 1480 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 800 0 0 {name=MPS3 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=16e-6 l=0.45e-6}
C {lab_pin.sym} 1420 830 0 1 {name=l99 sig_type=std_logic lab=VB3}
C {lab_pin.sym} 1380 800 0 0 {name=l100 sig_type=std_logic lab=FCB}
C {lab_pin.sym} 1420 770 0 1 {name=l101 sig_type=std_logic lab=E3}
C {lab_pin.sym} 1420 800 0 1 {name=l102 sig_type=std_logic lab=VCC}
T {PMOS pass, since VB3 sits near 1.7 V; 16 um to beat the 200 uA sink} 1480 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 960 0 0 {name=MNE3 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1e-6 l=0.45e-6}
C {lab_pin.sym} 1420 930 0 1 {name=l103 sig_type=std_logic lab=E3}
C {lab_pin.sym} 1380 960 0 0 {name=l104 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1420 990 0 1 {name=l105 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1420 960 0 1 {name=l106 sig_type=std_logic lab=GND}
T {grounds the isolated emitter in power-down, so no VBE is left reversed} 1480 940 0 0 0.2 0.2 {}
T {VREF, VB2 and VC3 get no switched path. VREF charges through the divider's 127 Ohm top leg (0.6 pF)
in 5 ns; VB2 is charged by its own 48-instance follower array; VC3 rests at VCC through its 66 Ohm
resistor in power-down and settles with a 0.5 ns time constant once Q3 conducts.} 1500 1800 0 0 0.2 0.2 {}
