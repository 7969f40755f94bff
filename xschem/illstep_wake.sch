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
C {iopin.sym} -600 80 0 0 {name=p5 lab=VB3}
C {iopin.sym} -600 100 0 0 {name=p6 lab=TAP}
C {iopin.sym} -600 120 0 0 {name=p7 lab=SENSE}
C {iopin.sym} -600 140 0 0 {name=p10 lab=VREF}
C {iopin.sym} -600 160 0 0 {name=p11 lab=VB2B}
C {iopin.sym} -600 180 0 0 {name=p8 lab=VCC}
C {iopin.sym} -600 200 0 0 {name=p9 lab=GND}
T {Illstep wake: PD buffers, fast-charge one-shot, BQ1, TAP, VREF and VB2B charge paths} -600 -120 0 0 0.4 0.4 {}
T {MOS junction areas are left at 0, so the kit subcircuit computes them.} -600 -80 0 0 0.2 0.2 {}
T {SENSE is the DAC's sense-tree output, the selected string tap with no load but QLS's base current.} -600 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MNI1 model=sg13_hv_nmos spiceprefix=X w=1e-6 l=0.45e-6 ng=1 m=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=PDN}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=PDIN}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=GND}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=GND}
T {input inverter, small load on the pin} 80 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 160 0 0 {name=MPI1 model=sg13_hv_pmos spiceprefix=X w=2e-6 l=0.45e-6 ng=1 m=1}
C {lab_pin.sym} 20 190 0 1 {name=l5 sig_type=std_logic lab=PDN}
C {lab_pin.sym} -20 160 0 0 {name=l6 sig_type=std_logic lab=PDIN}
C {lab_pin.sym} 20 130 0 1 {name=l7 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 20 160 0 1 {name=l8 sig_type=std_logic lab=VCC}
T {twice the NMOS width, threshold near VCC/2} 80 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 320 0 0 {name=MNI2 model=sg13_hv_nmos spiceprefix=X w=4e-6 l=0.45e-6 ng=1 m=1}
C {lab_pin.sym} 20 290 0 1 {name=l9 sig_type=std_logic lab=PD}
C {lab_pin.sym} -20 320 0 0 {name=l10 sig_type=std_logic lab=PDN}
C {lab_pin.sym} 20 350 0 1 {name=l11 sig_type=std_logic lab=GND}
C {lab_pin.sym} 20 320 0 1 {name=l12 sig_type=std_logic lab=GND}
T {PD driver, about 0.3 pF of switch gates and wire} 80 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 480 0 0 {name=MPI2 model=sg13_hv_pmos spiceprefix=X w=8e-6 l=0.45e-6 ng=1 m=1}
C {lab_pin.sym} 20 510 0 1 {name=l13 sig_type=std_logic lab=PD}
C {lab_pin.sym} -20 480 0 0 {name=l14 sig_type=std_logic lab=PDN}
C {lab_pin.sym} 20 450 0 1 {name=l15 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 20 480 0 1 {name=l16 sig_type=std_logic lab=VCC}
T {twice the NMOS width, threshold near VCC/2} 80 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 640 0 0 {name=MNI3 model=sg13_hv_nmos spiceprefix=X w=4e-6 l=0.45e-6 ng=1 m=1}
C {lab_pin.sym} 20 610 0 1 {name=l17 sig_type=std_logic lab=PDB}
C {lab_pin.sym} -20 640 0 0 {name=l18 sig_type=std_logic lab=PD}
C {lab_pin.sym} 20 670 0 1 {name=l19 sig_type=std_logic lab=GND}
C {lab_pin.sym} 20 640 0 1 {name=l20 sig_type=std_logic lab=GND}
T {PDB driver} 80 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=MPI3 model=sg13_hv_pmos spiceprefix=X w=8e-6 l=0.45e-6 ng=1 m=1}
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
C {sg13g2_pr/rppd.sym} 0 1280 0 0 {name=RDL model=rppd body=GND spiceprefix=X b=0 m=1 w=0.5e-6 l=30.9e-6}
C {lab_pin.sym} 0 1250 0 1 {name=l29 sig_type=std_logic lab=PD}
C {lab_pin.sym} 0 1310 0 1 {name=l30 sig_type=std_logic lab=DL}
T {16 kOhm with CDL: FC lasts about 15.5 ns at tt} 80 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1440 0 0 {name=CDL model=cap_cmim spiceprefix=X m=1 w=26e-6 l=26e-6}
C {lab_pin.sym} 0 1410 0 1 {name=l31 sig_type=std_logic lab=DL}
C {lab_pin.sym} 0 1470 0 1 {name=l32 sig_type=std_logic lab=GND}
T {1.0 pF delay capacitor} 80 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1600 0 0 {name=MPDL model=sg13_hv_pmos spiceprefix=X w=1e-6 l=0.45e-6 ng=1 m=1}
C {lab_pin.sym} 20 1630 0 1 {name=l33 sig_type=std_logic lab=DL}
C {lab_pin.sym} -20 1600 0 0 {name=l34 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 20 1570 0 1 {name=l35 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 20 1600 0 1 {name=l36 sig_type=std_logic lab=VCC}
T {resets DL to VCC on entry into power-down, so a short power-down still gives a full one-shot} 80 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1760 0 0 {name=MNI4 model=sg13_hv_nmos spiceprefix=X w=1e-6 l=0.45e-6 ng=1 m=1}
C {lab_pin.sym} 20 1730 0 1 {name=l37 sig_type=std_logic lab=DLB}
C {lab_pin.sym} -20 1760 0 0 {name=l38 sig_type=std_logic lab=DL}
C {lab_pin.sym} 20 1790 0 1 {name=l39 sig_type=std_logic lab=GND}
C {lab_pin.sym} 20 1760 0 1 {name=l40 sig_type=std_logic lab=GND}
T {slow-edge inverter, crowbar current only during the edge} 80 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 0 0 0 {name=MPI4 model=sg13_hv_pmos spiceprefix=X w=2e-6 l=0.45e-6 ng=1 m=1}
C {lab_pin.sym} 720 30 0 1 {name=l41 sig_type=std_logic lab=DLB}
C {lab_pin.sym} 680 0 0 0 {name=l42 sig_type=std_logic lab=DL}
C {lab_pin.sym} 720 -30 0 1 {name=l43 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 720 0 0 1 {name=l44 sig_type=std_logic lab=VCC}
T {twice the NMOS width, threshold near VCC/2} 780 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 160 0 0 {name=MPN1 model=sg13_hv_pmos spiceprefix=X w=4e-6 l=0.45e-6 ng=1 m=1}
C {lab_pin.sym} 720 190 0 1 {name=l45 sig_type=std_logic lab=NX}
C {lab_pin.sym} 680 160 0 0 {name=l46 sig_type=std_logic lab=PD}
C {lab_pin.sym} 720 130 0 1 {name=l47 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 720 160 0 1 {name=l48 sig_type=std_logic lab=VCC}
T {NOR(PD, DLB) is FC: high from PD falling until DL crosses the threshold} 780 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 320 0 0 {name=MPN2 model=sg13_hv_pmos spiceprefix=X w=4e-6 l=0.45e-6 ng=1 m=1}
C {lab_pin.sym} 720 350 0 1 {name=l49 sig_type=std_logic lab=FC}
C {lab_pin.sym} 680 320 0 0 {name=l50 sig_type=std_logic lab=DLB}
C {lab_pin.sym} 720 290 0 1 {name=l51 sig_type=std_logic lab=NX}
C {lab_pin.sym} 720 320 0 1 {name=l52 sig_type=std_logic lab=VCC}
T {series PMOS of the NOR, as MPN1} 780 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 480 0 0 {name=MNN1 model=sg13_hv_nmos spiceprefix=X w=1e-6 l=0.45e-6 ng=1 m=1}
C {lab_pin.sym} 720 450 0 1 {name=l53 sig_type=std_logic lab=FC}
C {lab_pin.sym} 680 480 0 0 {name=l54 sig_type=std_logic lab=PD}
C {lab_pin.sym} 720 510 0 1 {name=l55 sig_type=std_logic lab=GND}
C {lab_pin.sym} 720 480 0 1 {name=l56 sig_type=std_logic lab=GND}
T {NOR pull-down} 780 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 640 0 0 {name=MNN2 model=sg13_hv_nmos spiceprefix=X w=1e-6 l=0.45e-6 ng=1 m=1}
C {lab_pin.sym} 720 610 0 1 {name=l57 sig_type=std_logic lab=FC}
C {lab_pin.sym} 680 640 0 0 {name=l58 sig_type=std_logic lab=DLB}
C {lab_pin.sym} 720 670 0 1 {name=l59 sig_type=std_logic lab=GND}
C {lab_pin.sym} 720 640 0 1 {name=l60 sig_type=std_logic lab=GND}
T {NOR pull-down, as MNN1} 780 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 800 0 0 {name=MNI6 model=sg13_hv_nmos spiceprefix=X w=2e-6 l=0.45e-6 ng=1 m=1}
C {lab_pin.sym} 720 770 0 1 {name=l61 sig_type=std_logic lab=FCB}
C {lab_pin.sym} 680 800 0 0 {name=l62 sig_type=std_logic lab=FC}
C {lab_pin.sym} 720 830 0 1 {name=l63 sig_type=std_logic lab=GND}
C {lab_pin.sym} 720 800 0 1 {name=l64 sig_type=std_logic lab=GND}
T {FCB for the PMOS switches} 780 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 960 0 0 {name=MPI6 model=sg13_hv_pmos spiceprefix=X w=4e-6 l=0.45e-6 ng=1 m=1}
C {lab_pin.sym} 720 990 0 1 {name=l65 sig_type=std_logic lab=FCB}
C {lab_pin.sym} 680 960 0 0 {name=l66 sig_type=std_logic lab=FC}
C {lab_pin.sym} 720 930 0 1 {name=l67 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 720 960 0 1 {name=l68 sig_type=std_logic lab=VCC}
T {twice the NMOS width, threshold near VCC/2} 780 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 1120 0 0 {name=MPQ model=sg13_hv_pmos spiceprefix=X w=40e-6 l=0.45e-6 ng=4 m=1}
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
C {sg13g2_pr/rppd.sym} 700 1600 0 0 {name=RDE model=rppd body=GND spiceprefix=X b=0 m=1 w=25e-6 l=0.6e-6}
C {lab_pin.sym} 700 1570 0 1 {name=l79 sig_type=std_logic lab=AE}
C {lab_pin.sym} 700 1630 0 1 {name=l80 sig_type=std_logic lab=GND}
T {9.04 Ohm, as RER in the bias cell} 780 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1760 0 0 {name=MNQ model=sg13_hv_nmos spiceprefix=X w=8e-6 l=0.45e-6 ng=1 m=1}
C {lab_pin.sym} 720 1730 0 1 {name=l81 sig_type=std_logic lab=A1}
C {lab_pin.sym} 680 1760 0 0 {name=l82 sig_type=std_logic lab=FC}
C {lab_pin.sym} 720 1790 0 1 {name=l83 sig_type=std_logic lab=BQ1}
C {lab_pin.sym} 720 1760 0 1 {name=l84 sig_type=std_logic lab=GND}
T {pass switch, about 300 Ohm with CBQ: 0.6 ns} 780 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 0 0 0 {name=MPR model=sg13_hv_pmos spiceprefix=X w=10e-6 l=0.45e-6 ng=1 m=1}
C {lab_pin.sym} 1420 30 0 1 {name=l85 sig_type=std_logic lab=BIAS_TOP}
C {lab_pin.sym} 1380 0 0 0 {name=l86 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1420 -30 0 1 {name=l87 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1420 0 0 1 {name=l88 sig_type=std_logic lab=VCC}
T {buffer bias, on whenever PD is low; wide, so BIAS_TOP is within 0.1 V of VCC} 1480 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 160 0 0 {name=RREF model=rppd body=GND spiceprefix=X b=0 m=1 w=1e-6 l=40e-6}
C {lab_pin.sym} 1400 130 0 1 {name=l89 sig_type=std_logic lab=BIAS_TOP}
C {lab_pin.sym} 1400 190 0 1 {name=l90 sig_type=std_logic lab=BIAS}
T {10.5 kOhm, about 120 uA, so 30 uA a unit} 1480 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 320 0 0 {name=MNR[3:0] model=sg13_hv_nmos spiceprefix=X w=2e-6 l=1e-6 ng=1 m=1}
C {lab_pin.sym} 1420 290 0 1 {name=l91 sig_type=std_logic lab=BIAS}
C {lab_pin.sym} 1380 320 0 0 {name=l92 sig_type=std_logic lab=BIAS}
C {lab_pin.sym} 1420 350 0 1 {name=l93 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1420 320 0 1 {name=l94 sig_type=std_logic lab=GND}
T {reference diode, four units} 1480 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 480 0 0 {name=MNSE model=sg13_hv_nmos spiceprefix=X w=1e-6 l=0.45e-6 ng=1 m=1}
C {lab_pin.sym} 1420 450 0 1 {name=l95 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 1380 480 0 0 {name=l96 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1420 510 0 1 {name=l97 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1420 480 0 1 {name=l98 sig_type=std_logic lab=GND}
T {grounds SENSE in power-down, where the sense tree floats: a floating base at VCE = VCC breaks down} 1480 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 640 0 0 {name=MNHO model=sg13_hv_nmos spiceprefix=X w=1e-6 l=0.45e-6 ng=1 m=1}
C {lab_pin.sym} 1420 610 0 1 {name=l99 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 1380 640 0 0 {name=l100 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1420 670 0 1 {name=l101 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1420 640 0 1 {name=l102 sig_type=std_logic lab=GND}
T {grounds HOLD in power-down, for the same reason} 1480 620 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1400 800 0 0 {name=QLS[3:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 770 0 1 {name=l103 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1380 800 0 0 {name=l104 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 1420 830 0 1 {name=l105 sig_type=std_logic lab=SENSE_LOW}
C {lab_pin.sym} 1420 800 0 1 {name=l106 sig_type=std_logic lab=GND}
T {sense shifter; its base current through the sense tree copies the tree drop of the VB3 follower's base current} 1480 780 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1400 960 0 0 {name=QLH[3:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 930 0 1 {name=l107 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1380 960 0 0 {name=l108 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 1420 990 0 1 {name=l109 sig_type=std_logic lab=HOLD_LOW}
C {lab_pin.sym} 1420 960 0 1 {name=l110 sig_type=std_logic lab=GND}
T {matches QLS} 1480 940 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1400 1120 0 0 {name=QLF model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 1090 0 1 {name=l111 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1380 1120 0 0 {name=l112 sig_type=std_logic lab=FLOOR}
C {lab_pin.sym} 1420 1150 0 1 {name=l113 sig_type=std_logic lab=SENSE_LOW}
C {lab_pin.sym} 1420 1120 0 1 {name=l114 sig_type=std_logic lab=GND}
T {takes over SENSE_LOW while the main tree's charging current pulls a deep tap below FLOOR} 1480 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 1280 0 0 {name=RF model=rppd body=GND spiceprefix=X b=0 m=1 w=1e-6 l=44e-6}
C {lab_pin.sym} 1400 1250 0 1 {name=l115 sig_type=std_logic lab=BIAS_TOP}
C {lab_pin.sym} 1400 1310 0 1 {name=l116 sig_type=std_logic lab=FLOOR}
T {11.5 kOhm: FLOOR about 0.45 V below VCC, about 0.2 V under code 0's TAP} 1480 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1440 0 0 {name=MNF model=sg13_hv_nmos spiceprefix=X w=2e-6 l=1e-6 ng=1 m=1}
C {lab_pin.sym} 1420 1410 0 1 {name=l117 sig_type=std_logic lab=FLOOR}
C {lab_pin.sym} 1380 1440 0 0 {name=l118 sig_type=std_logic lab=BIAS}
C {lab_pin.sym} 1420 1470 0 1 {name=l119 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1420 1440 0 1 {name=l120 sig_type=std_logic lab=GND}
T {30 uA} 1480 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1600 0 0 {name=MNLS[1:0] model=sg13_hv_nmos spiceprefix=X w=2e-6 l=1e-6 ng=1 m=1}
C {lab_pin.sym} 1420 1570 0 1 {name=l121 sig_type=std_logic lab=SENSE_LOW}
C {lab_pin.sym} 1380 1600 0 0 {name=l122 sig_type=std_logic lab=BIAS}
C {lab_pin.sym} 1420 1630 0 1 {name=l123 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1420 1600 0 1 {name=l124 sig_type=std_logic lab=GND}
T {60 uA} 1480 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1760 0 0 {name=MNLH[1:0] model=sg13_hv_nmos spiceprefix=X w=2e-6 l=1e-6 ng=1 m=1}
C {lab_pin.sym} 1420 1730 0 1 {name=l125 sig_type=std_logic lab=HOLD_LOW}
C {lab_pin.sym} 1380 1760 0 0 {name=l126 sig_type=std_logic lab=BIAS}
C {lab_pin.sym} 1420 1790 0 1 {name=l127 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1420 1760 0 1 {name=l128 sig_type=std_logic lab=GND}
T {60 uA} 1480 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2100 0 0 0 {name=QPH[3:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2120 -30 0 1 {name=l129 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 2080 0 0 0 {name=l130 sig_type=std_logic lab=HOLD_LOW}
C {lab_pin.sym} 2120 30 0 1 {name=l131 sig_type=std_logic lab=PAIR}
C {lab_pin.sym} 2120 0 0 1 {name=l132 sig_type=std_logic lab=GND}
T {input pair, HOLD side} 2180 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2100 160 0 0 {name=QPS[3:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2120 130 0 1 {name=l133 sig_type=std_logic lab=DRIVE}
C {lab_pin.sym} 2080 160 0 0 {name=l134 sig_type=std_logic lab=SENSE_LOW}
C {lab_pin.sym} 2120 190 0 1 {name=l135 sig_type=std_logic lab=PAIR}
C {lab_pin.sym} 2120 160 0 1 {name=l136 sig_type=std_logic lab=GND}
T {input pair, SENSE side} 2180 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 320 0 0 {name=MNPT[3:0] model=sg13_hv_nmos spiceprefix=X w=2e-6 l=1e-6 ng=1 m=1}
C {lab_pin.sym} 2120 290 0 1 {name=l137 sig_type=std_logic lab=PAIR}
C {lab_pin.sym} 2080 320 0 0 {name=l138 sig_type=std_logic lab=BIAS}
C {lab_pin.sym} 2120 350 0 1 {name=l139 sig_type=std_logic lab=GND}
C {lab_pin.sym} 2120 320 0 1 {name=l140 sig_type=std_logic lab=GND}
T {120 uA tail} 2180 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 480 0 0 {name=MPM1 model=sg13_hv_pmos spiceprefix=X w=20e-6 l=1e-6 ng=1 m=1}
C {lab_pin.sym} 2120 510 0 1 {name=l141 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 2080 480 0 0 {name=l142 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 2120 450 0 1 {name=l143 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 2120 480 0 1 {name=l144 sig_type=std_logic lab=VCC}
T {mirror load; 1 um length for a small systematic offset} 2180 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 640 0 0 {name=MPM2 model=sg13_hv_pmos spiceprefix=X w=20e-6 l=1e-6 ng=1 m=1}
C {lab_pin.sym} 2120 670 0 1 {name=l145 sig_type=std_logic lab=DRIVE}
C {lab_pin.sym} 2080 640 0 0 {name=l146 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 2120 610 0 1 {name=l147 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 2120 640 0 1 {name=l148 sig_type=std_logic lab=VCC}
T {as MPM1} 2180 620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 800 0 0 {name=CCM model=cap_cmim spiceprefix=X m=1 w=5e-6 l=5e-6}
C {lab_pin.sym} 2100 770 0 1 {name=l149 sig_type=std_logic lab=DRIVE}
C {lab_pin.sym} 2100 830 0 1 {name=l150 sig_type=std_logic lab=HOLD}
T {Miller capacitor, 40 fF} 2180 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 960 0 0 {name=MPDR model=sg13_hv_pmos spiceprefix=X w=1e-6 l=0.45e-6 ng=1 m=1}
C {lab_pin.sym} 2120 990 0 1 {name=l151 sig_type=std_logic lab=DRIVE}
C {lab_pin.sym} 2080 960 0 0 {name=l152 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 2120 930 0 1 {name=l153 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 2120 960 0 1 {name=l154 sig_type=std_logic lab=VCC}
T {holds MPO off in power-down; DRIVE would float and MPO would feed MNHO} 2180 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1120 0 0 {name=MPMR model=sg13_hv_pmos spiceprefix=X w=1e-6 l=0.45e-6 ng=1 m=1}
C {lab_pin.sym} 2120 1150 0 1 {name=l155 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 2080 1120 0 0 {name=l156 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 2120 1090 0 1 {name=l157 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 2120 1120 0 1 {name=l158 sig_type=std_logic lab=VCC}
T {holds the mirror off in power-down} 2180 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1280 0 0 {name=MPO model=sg13_hv_pmos spiceprefix=X w=100e-6 l=0.45e-6 ng=10 m=1}
C {lab_pin.sym} 2120 1310 0 1 {name=l159 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 2080 1280 0 0 {name=l160 sig_type=std_logic lab=DRIVE}
C {lab_pin.sym} 2120 1250 0 1 {name=l161 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 2120 1280 0 1 {name=l162 sig_type=std_logic lab=VCC}
T {about 3 mA while TAP is low; in triode near VCC once it has arrived} 2180 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1440 0 0 {name=MNO[7:0] model=sg13_hv_nmos spiceprefix=X w=2e-6 l=1e-6 ng=1 m=1}
C {lab_pin.sym} 2120 1410 0 1 {name=l163 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 2080 1440 0 0 {name=l164 sig_type=std_logic lab=BIAS}
C {lab_pin.sym} 2120 1470 0 1 {name=l165 sig_type=std_logic lab=GND}
C {lab_pin.sym} 2120 1440 0 1 {name=l166 sig_type=std_logic lab=GND}
T {240 uA sink, so HOLD can pull TAP down after an overshoot} 2180 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1600 0 0 {name=MSW model=sg13_hv_pmos spiceprefix=X w=20e-6 l=0.45e-6 ng=2 m=1}
C {lab_pin.sym} 2120 1630 0 1 {name=l167 sig_type=std_logic lab=TAP}
C {lab_pin.sym} 2080 1600 0 0 {name=l168 sig_type=std_logic lab=RAMP}
C {lab_pin.sym} 2120 1570 0 1 {name=l169 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 2120 1600 0 1 {name=l170 sig_type=std_logic lab=VCC}
T {joins HOLD to TAP, about 350 Ohm; wider rings with TAP's capacitance} 2180 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1760 0 0 {name=MNRP model=sg13_hv_nmos spiceprefix=X w=2e-6 l=0.45e-6 ng=1 m=1}
C {lab_pin.sym} 2120 1730 0 1 {name=l171 sig_type=std_logic lab=RAMP}
C {lab_pin.sym} 2080 1760 0 0 {name=l172 sig_type=std_logic lab=FC}
C {lab_pin.sym} 2120 1790 0 1 {name=l173 sig_type=std_logic lab=GND}
C {lab_pin.sym} 2120 1760 0 1 {name=l174 sig_type=std_logic lab=GND}
T {closes the switch within 1 ns of PD falling} 2180 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 0 0 0 {name=RRP model=rppd body=GND spiceprefix=X b=0 m=1 w=0.5e-6 l=130e-6}
C {lab_pin.sym} 2800 -30 0 1 {name=l175 sig_type=std_logic lab=FCB}
C {lab_pin.sym} 2800 30 0 1 {name=l176 sig_type=std_logic lab=RAMP}
T {67 kOhm with CRP: the switch opens about 30 ns after FC ends} 2880 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 160 0 0 {name=CRP model=cap_cmim spiceprefix=X m=1 w=14e-6 l=14e-6}
C {lab_pin.sym} 2800 130 0 1 {name=l177 sig_type=std_logic lab=RAMP}
C {lab_pin.sym} 2800 190 0 1 {name=l178 sig_type=std_logic lab=GND}
T {0.3 pF} 2880 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 320 0 0 {name=MPRB model=sg13_hv_pmos spiceprefix=X w=2e-6 l=0.45e-6 ng=1 m=1}
C {lab_pin.sym} 2820 350 0 1 {name=l179 sig_type=std_logic lab=RAMPB}
C {lab_pin.sym} 2780 320 0 0 {name=l180 sig_type=std_logic lab=FCB}
C {lab_pin.sym} 2820 290 0 1 {name=l181 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 2820 320 0 1 {name=l182 sig_type=std_logic lab=VCC}
T {sets RAMPB to VCC while FC is high} 2880 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 480 0 0 {name=RRPB model=rppd body=GND spiceprefix=X b=0 m=1 w=0.5e-6 l=130e-6}
C {lab_pin.sym} 2800 450 0 1 {name=l183 sig_type=std_logic lab=FC}
C {lab_pin.sym} 2800 510 0 1 {name=l184 sig_type=std_logic lab=RAMPB}
T {as RRP, so RAMPB falls as RAMP rises} 2880 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 640 0 0 {name=CRPB model=cap_cmim spiceprefix=X m=1 w=14e-6 l=14e-6}
C {lab_pin.sym} 2800 610 0 1 {name=l185 sig_type=std_logic lab=RAMPB}
C {lab_pin.sym} 2800 670 0 1 {name=l186 sig_type=std_logic lab=GND}
T {as CRP} 2880 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 800 0 0 {name=MND model=sg13_hv_nmos spiceprefix=X w=20e-6 l=0.45e-6 ng=2 m=1}
C {lab_pin.sym} 2820 770 0 1 {name=l187 sig_type=std_logic lab=TAP}
C {lab_pin.sym} 2780 800 0 0 {name=l188 sig_type=std_logic lab=RAMPB}
C {lab_pin.sym} 2820 830 0 1 {name=l189 sig_type=std_logic lab=TAP}
C {lab_pin.sym} 2820 800 0 1 {name=l190 sig_type=std_logic lab=GND}
T {dummy, never conducts at TAP's level; its overlap charge cancels that of MSW's gate; 20 um brought the late TAP bump at slow_cold from +0.5 to +0.4 mV} 2880 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 960 0 0 {name=CVB3 model=cap_cmim spiceprefix=X m=1 w=45e-6 l=45e-6}
C {lab_pin.sym} 2800 930 0 1 {name=l191 sig_type=std_logic lab=VB3}
C {lab_pin.sym} 2800 990 0 1 {name=l192 sig_type=std_logic lab=GND}
T {3 pF, so the VB3 follower conducts while TAP rises instead of VB3 riding up on its base-emitter capacitance} 2880 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 1120 0 0 {name=MNV3 model=sg13_hv_nmos spiceprefix=X w=4e-6 l=0.45e-6 ng=1 m=1}
C {lab_pin.sym} 2820 1090 0 1 {name=l193 sig_type=std_logic lab=VB3}
C {lab_pin.sym} 2780 1120 0 0 {name=l194 sig_type=std_logic lab=PD}
C {lab_pin.sym} 2820 1150 0 1 {name=l195 sig_type=std_logic lab=GND}
C {lab_pin.sym} 2820 1120 0 1 {name=l196 sig_type=std_logic lab=GND}
T {discharges CVB3 in power-down} 2880 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 0 0 0 {name=MPVB model=sg13_hv_pmos spiceprefix=X w=200e-6 l=0.45e-6 ng=20 m=1}
C {lab_pin.sym} 3520 -30 0 1 {name=l197 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 3480 0 0 0 {name=l198 sig_type=std_logic lab=RAMP2}
C {lab_pin.sym} 3520 30 0 1 {name=l199 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 3520 0 0 1 {name=l200 sig_type=std_logic lab=VCC}
T {about 30 Ohm: VREF within 10 mV of VCC until about 3.5 ns after FC, so the string charges some 40 mV ahead of its final level} 3580 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 160 0 0 {name=MNRP2 model=sg13_hv_nmos spiceprefix=X w=8e-6 l=0.45e-6 ng=1 m=1}
C {lab_pin.sym} 3520 130 0 1 {name=l201 sig_type=std_logic lab=RAMP2}
C {lab_pin.sym} 3480 160 0 0 {name=l202 sig_type=std_logic lab=FCD}
C {lab_pin.sym} 3520 190 0 1 {name=l203 sig_type=std_logic lab=GND}
C {lab_pin.sym} 3520 160 0 1 {name=l204 sig_type=std_logic lab=GND}
T {starts the boost within 1 ns of PD falling} 3580 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3500 320 0 0 {name=RRP2 model=rppd body=GND spiceprefix=X b=0 m=1 w=0.5e-6 l=9e-6}
C {lab_pin.sym} 3500 290 0 1 {name=l205 sig_type=std_logic lab=FCE}
C {lab_pin.sym} 3500 350 0 1 {name=l206 sig_type=std_logic lab=RAMP2}
T {4.7 kOhm with MPVB's gate: the boost ends about 3.5 ns after FC, and its gate edge lifts VREF little} 3580 300 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3500 480 0 0 {name=QVR[15:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3520 450 0 1 {name=l207 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 3480 480 0 0 {name=l208 sig_type=std_logic lab=VBR}
C {lab_pin.sym} 3520 510 0 1 {name=l209 sig_type=std_logic lab=VER}
C {lab_pin.sym} 3520 480 0 1 {name=l210 sig_type=std_logic lab=GND}
T {VB2 follower replica: 16 x Nx=1 at 200 uA, 8 times the array's current} 3580 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3500 640 0 0 {name=RVR model=rppd body=GND spiceprefix=X b=0 m=1 w=1e-6 l=15e-6}
C {lab_pin.sym} 3500 610 0 1 {name=l211 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 3500 670 0 1 {name=l212 sig_type=std_logic lab=VBR}
T {4 kOhm, about RO/8 less the replica's higher beta: VBR lies within a few mV of VB2B's final value} 3580 620 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3500 800 0 0 {name=REV model=rppd body=GND spiceprefix=X b=0 m=1 w=8e-6 l=15e-6}
C {lab_pin.sym} 3500 770 0 1 {name=l213 sig_type=std_logic lab=VER}
C {lab_pin.sym} 3500 830 0 1 {name=l214 sig_type=std_logic lab=SR}
T {500 Ohm, about 3 mA in the replica} 3580 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 960 0 0 {name=MNEV model=sg13_hv_nmos spiceprefix=X w=80e-6 l=0.45e-6 ng=8 m=1}
C {lab_pin.sym} 3520 930 0 1 {name=l215 sig_type=std_logic lab=SR}
C {lab_pin.sym} 3480 960 0 0 {name=l216 sig_type=std_logic lab=EN2}
C {lab_pin.sym} 3520 990 0 1 {name=l217 sig_type=std_logic lab=GND}
C {lab_pin.sym} 3520 960 0 1 {name=l218 sig_type=std_logic lab=GND}
T {replica on from PD falling until 12 to 16 ns after FC, 1 to 2 ns before RAMP3 reaches 90 %, when MSB barely conducts} 3580 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 1120 0 0 {name=MNI7 model=sg13_hv_nmos spiceprefix=X w=1e-6 l=0.45e-6 ng=1 m=1}
C {lab_pin.sym} 3520 1090 0 1 {name=l219 sig_type=std_logic lab=EN2}
C {lab_pin.sym} 3480 1120 0 0 {name=l220 sig_type=std_logic lab=RAMP4}
C {lab_pin.sym} 3520 1150 0 1 {name=l221 sig_type=std_logic lab=GND}
C {lab_pin.sym} 3520 1120 0 1 {name=l222 sig_type=std_logic lab=GND}
T {EN2 is RAMP4 inverted} 3580 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 1280 0 0 {name=MPI7 model=sg13_hv_pmos spiceprefix=X w=2e-6 l=0.45e-6 ng=1 m=1}
C {lab_pin.sym} 3520 1250 0 1 {name=l223 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 3480 1280 0 0 {name=l224 sig_type=std_logic lab=RAMP4}
C {lab_pin.sym} 3520 1310 0 1 {name=l225 sig_type=std_logic lab=EN2}
C {lab_pin.sym} 3520 1280 0 1 {name=l226 sig_type=std_logic lab=VCC}
T {twice the NMOS width, threshold near VCC/2} 3580 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 1440 0 0 {name=MSB model=sg13_hv_pmos spiceprefix=X w=4e-6 l=0.45e-6 ng=1 m=1}
C {lab_pin.sym} 3520 1410 0 1 {name=l227 sig_type=std_logic lab=VBR}
C {lab_pin.sym} 3480 1440 0 0 {name=l228 sig_type=std_logic lab=RAMP3}
C {lab_pin.sym} 3520 1470 0 1 {name=l229 sig_type=std_logic lab=VB2B}
C {lab_pin.sym} 3520 1440 0 1 {name=l230 sig_type=std_logic lab=VCC}
T {joins VBR to VB2B, about 1 kOhm, so VB2B follows VBR back from the boost within a few ns} 3580 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 1600 0 0 {name=MNRP3 model=sg13_hv_nmos spiceprefix=X w=2e-6 l=0.45e-6 ng=1 m=1}
C {lab_pin.sym} 3520 1570 0 1 {name=l231 sig_type=std_logic lab=RAMP3}
C {lab_pin.sym} 3480 1600 0 0 {name=l232 sig_type=std_logic lab=FCD}
C {lab_pin.sym} 3520 1630 0 1 {name=l233 sig_type=std_logic lab=GND}
C {lab_pin.sym} 3520 1600 0 1 {name=l234 sig_type=std_logic lab=GND}
T {closes MSB within 1 ns of PD falling} 3580 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3500 1760 0 0 {name=RRP3 model=rppd body=GND spiceprefix=X b=0 m=1 w=0.5e-6 l=35e-6}
C {lab_pin.sym} 3500 1730 0 1 {name=l235 sig_type=std_logic lab=FCE}
C {lab_pin.sym} 3500 1790 0 1 {name=l236 sig_type=std_logic lab=RAMP3}
T {18 kOhm with CRP3: MSB opens about 7 ns after FC, 3 ns after the boost, once VB2B has mostly followed VBR down} 3580 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3500 1920 0 0 {name=CRP3 model=cap_cmim spiceprefix=X m=1 w=14e-6 l=14e-6}
C {lab_pin.sym} 3500 1890 0 1 {name=l237 sig_type=std_logic lab=RAMP3}
C {lab_pin.sym} 3500 1950 0 1 {name=l238 sig_type=std_logic lab=GND}
T {0.3 pF} 3580 1900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 2080 0 0 {name=MNRP4 model=sg13_hv_nmos spiceprefix=X w=2e-6 l=0.45e-6 ng=1 m=1}
C {lab_pin.sym} 3520 2050 0 1 {name=l239 sig_type=std_logic lab=RAMP4}
C {lab_pin.sym} 3480 2080 0 0 {name=l240 sig_type=std_logic lab=FCD}
C {lab_pin.sym} 3520 2110 0 1 {name=l241 sig_type=std_logic lab=GND}
C {lab_pin.sym} 3520 2080 0 1 {name=l242 sig_type=std_logic lab=GND}
T {turns the replica on within 1 ns of PD falling} 3580 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3500 2240 0 0 {name=RRP4 model=rppd body=GND spiceprefix=X b=0 m=1 w=0.5e-6 l=84e-6}
C {lab_pin.sym} 3500 2210 0 1 {name=l243 sig_type=std_logic lab=FCE}
C {lab_pin.sym} 3500 2270 0 1 {name=l244 sig_type=std_logic lab=RAMP4}
T {43 kOhm with CRP4: RAMP4 crosses mid-rail 12 to 16 ns after FC} 3580 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3500 2400 0 0 {name=CRP4 model=cap_cmim spiceprefix=X m=1 w=14e-6 l=14e-6}
C {lab_pin.sym} 3500 2370 0 1 {name=l245 sig_type=std_logic lab=RAMP4}
C {lab_pin.sym} 3500 2430 0 1 {name=l246 sig_type=std_logic lab=GND}
T {0.3 pF} 3580 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 2560 0 0 {name=MNI10 model=sg13_hv_nmos spiceprefix=X w=2e-6 l=0.45e-6 ng=1 m=1}
C {lab_pin.sym} 3520 2530 0 1 {name=l247 sig_type=std_logic lab=FCD}
C {lab_pin.sym} 3480 2560 0 0 {name=l248 sig_type=std_logic lab=FCB}
C {lab_pin.sym} 3520 2590 0 1 {name=l249 sig_type=std_logic lab=GND}
C {lab_pin.sym} 3520 2560 0 1 {name=l250 sig_type=std_logic lab=GND}
T {FCD is FC buffered, so the ramps below leave FC and FCB as they were} 3580 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 2720 0 0 {name=MPI10 model=sg13_hv_pmos spiceprefix=X w=4e-6 l=0.45e-6 ng=1 m=1}
C {lab_pin.sym} 3520 2690 0 1 {name=l251 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 3480 2720 0 0 {name=l252 sig_type=std_logic lab=FCB}
C {lab_pin.sym} 3520 2750 0 1 {name=l253 sig_type=std_logic lab=FCD}
C {lab_pin.sym} 3520 2720 0 1 {name=l254 sig_type=std_logic lab=VCC}
T {twice the NMOS width} 3580 2700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 2880 0 0 {name=MPR3B model=sg13_hv_pmos spiceprefix=X w=2e-6 l=0.45e-6 ng=1 m=1}
C {lab_pin.sym} 3520 2850 0 1 {name=l255 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 3480 2880 0 0 {name=l256 sig_type=std_logic lab=FCE}
C {lab_pin.sym} 3520 2910 0 1 {name=l257 sig_type=std_logic lab=RAMP3B}
C {lab_pin.sym} 3520 2880 0 1 {name=l258 sig_type=std_logic lab=VCC}
T {sets RAMP3B to VCC while FC is high} 3580 2860 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3500 3040 0 0 {name=RRP3B model=rppd body=GND spiceprefix=X b=0 m=1 w=0.5e-6 l=35e-6}
C {lab_pin.sym} 3500 3010 0 1 {name=l259 sig_type=std_logic lab=FCD}
C {lab_pin.sym} 3500 3070 0 1 {name=l260 sig_type=std_logic lab=RAMP3B}
T {as RRP3, so RAMP3B falls as RAMP3 rises} 3580 3020 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3500 3200 0 0 {name=CRP3B model=cap_cmim spiceprefix=X m=1 w=14e-6 l=14e-6}
C {lab_pin.sym} 3500 3170 0 1 {name=l261 sig_type=std_logic lab=RAMP3B}
C {lab_pin.sym} 3500 3230 0 1 {name=l262 sig_type=std_logic lab=GND}
T {as CRP3} 3580 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 3360 0 0 {name=MNDB model=sg13_hv_nmos spiceprefix=X w=2.4e-6 l=0.45e-6 ng=1 m=1}
C {lab_pin.sym} 3520 3330 0 1 {name=l263 sig_type=std_logic lab=VB2B}
C {lab_pin.sym} 3480 3360 0 0 {name=l264 sig_type=std_logic lab=RAMP3B}
C {lab_pin.sym} 3520 3390 0 1 {name=l265 sig_type=std_logic lab=VB2B}
C {lab_pin.sym} 3520 3360 0 1 {name=l266 sig_type=std_logic lab=GND}
T {dummy, never conducts at VB2B's level; its overlap charge cancels that of MSB's gate on VB2B's 0.2 pF; 2.4 um left VB2B within 0.3 mV of final from 35 ns at tt} 3580 3340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 3520 0 0 {name=MNI11 model=sg13_hv_nmos spiceprefix=X w=4e-6 l=0.45e-6 ng=1 m=1}
C {lab_pin.sym} 3520 3490 0 1 {name=l267 sig_type=std_logic lab=FCE}
C {lab_pin.sym} 3480 3520 0 0 {name=l268 sig_type=std_logic lab=FCD}
C {lab_pin.sym} 3520 3550 0 1 {name=l269 sig_type=std_logic lab=GND}
C {lab_pin.sym} 3520 3520 0 1 {name=l270 sig_type=std_logic lab=GND}
T {FCE is FCB buffered, for the ramp resistors} 3580 3500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 3680 0 0 {name=MPI11 model=sg13_hv_pmos spiceprefix=X w=8e-6 l=0.45e-6 ng=1 m=1}
C {lab_pin.sym} 3520 3650 0 1 {name=l271 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 3480 3680 0 0 {name=l272 sig_type=std_logic lab=FCD}
C {lab_pin.sym} 3520 3710 0 1 {name=l273 sig_type=std_logic lab=FCE}
C {lab_pin.sym} 3520 3680 0 1 {name=l274 sig_type=std_logic lab=VCC}
T {twice the NMOS width} 3580 3660 0 0 0.2 0.2 {}
