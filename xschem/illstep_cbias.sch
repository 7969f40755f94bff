v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=VREF}
C {iopin.sym} -600 20 0 0 {name=p2 lab=VB2B}
C {iopin.sym} -600 40 0 0 {name=p3 lab=VB2}
C {iopin.sym} -600 60 0 0 {name=p4 lab=VB3}
C {iopin.sym} -600 80 0 0 {name=p5 lab=VC3}
C {iopin.sym} -600 100 0 0 {name=p6 lab=PD}
C {iopin.sym} -600 120 0 0 {name=p7 lab=PDB}
C {iopin.sym} -600 140 0 0 {name=p8 lab=VCC}
C {iopin.sym} -600 160 0 0 {name=p9 lab=GND}
T {illstep_cbias: cascode-base reference, VB2 follower, Q3 collector node} -600 -120 0 0 0.4 0.4 {}
T {MOS junction areas are left to the kit subcircuit (as=ad=0).} -600 200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPT w=200u l=0.45u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=NTOP}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=PD}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VCC}
T {divider top switch, opens in power-down;\nRon about 32 Ohm is part of the top leg} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 150 0 0 {name=RT w=2e-6 l=1e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 120 0 1 {name=l5 sig_type=std_logic lab=NTOP}
C {lab_pin.sym} 0 180 0 1 {name=l6 sig_type=std_logic lab=VREF}
T {top leg, 165 Ohm: with the switch it sets VREF about 50 mV below VCC\nat 200 uA divider plus the 54 uA string load} 60 130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=RB w=1e-6 l=46.8e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 1 {name=l7 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 0 330 0 1 {name=l8 sig_type=std_logic lab=GND}
T {bottom leg, 12.2 kOhm: 200 uA, so the string and base currents\nmove VREF by little; pulls VREF to 0 V in power-down} 60 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 300 0 0 {name=CREF model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 270 0 1 {name=l9 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 300 330 0 1 {name=l10 sig_type=std_logic lab=GND}
T {VREF decoupling and wire load to the DAC, 0.6 pF} 360 280 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 500 0 0 {name=Q2F[95:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 470 0 1 {name=l11 sig_type=std_logic lab=VCC}
C {lab_pin.sym} -20 500 0 0 {name=l12 sig_type=std_logic lab=VB2B}
C {lab_pin.sym} 20 530 0 1 {name=l13 sig_type=std_logic lab=VB2}
C {lab_pin.sym} 20 500 0 1 {name=l14 sig_type=std_logic lab=GND}
T {VB2 follower: 96 x Nx=1 at 400 uA (4.2 uA each), separate instances so the\nper-instance area draw averages; density N = 20 times the VB3 follower's; its base\ncurrent through the DAC's RO lowers VB2 as the beta replica's lowers the upper taps} 60 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 500 0 0 {name=CVB2 model=cap_cmim w=40e-6 l=40e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 300 470 0 1 {name=l15 sig_type=std_logic lab=VB2}
C {lab_pin.sym} 300 530 0 1 {name=l16 sig_type=std_logic lab=GND}
T {VB2 decoupling, 4.9 pF} 360 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 700 0 0 {name=MNB2 w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l17 sig_type=std_logic lab=VB2}
C {lab_pin.sym} -20 700 0 0 {name=l18 sig_type=std_logic lab=PD}
C {lab_pin.sym} 20 730 0 1 {name=l19 sig_type=std_logic lab=GND}
C {lab_pin.sym} 20 700 0 1 {name=l20 sig_type=std_logic lab=GND}
T {pulls VB2 to 0 V in power-down, so the follower VBE is never reversed} 60 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 700 0 0 {name=MNB3 w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 670 0 1 {name=l21 sig_type=std_logic lab=VB3}
C {lab_pin.sym} 280 700 0 0 {name=l22 sig_type=std_logic lab=PD}
C {lab_pin.sym} 320 730 0 1 {name=l23 sig_type=std_logic lab=GND}
C {lab_pin.sym} 320 700 0 1 {name=l24 sig_type=std_logic lab=GND}
T {pulls VB3 to 0 V in power-down} 360 680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 700 0 0 {name=CWB3 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 670 0 1 {name=l25 sig_type=std_logic lab=VB3}
C {lab_pin.sym} 600 730 0 1 {name=l26 sig_type=std_logic lab=GND}
T {VB3 wire load from the DAC, about 40 fF} 660 680 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 900 0 0 {name=RC3 w=12e-6 l=2.8e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 870 0 1 {name=l27 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 0 930 0 1 {name=l28 sig_type=std_logic lab=VC3}
T {66 Ohm: VC3 near VCC - 0.45 V at code 31 (Q3 about 7 mA),\nso Q3 stays below BVCEO and dissipates less in the deep codes;\n12 um wide for the 7 mA} 60 880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 900 0 0 {name=CVC3 model=cap_cmim w=40e-6 l=40e-6 m=3 spiceprefix=X}
C {lab_pin.sym} 300 870 0 1 {name=l29 sig_type=std_logic lab=VC3}
C {lab_pin.sym} 300 930 0 1 {name=l30 sig_type=std_logic lab=GND}
T {VC3 decoupling, 7.3 pF, about 2 Ohm at 12 GHz} 360 880 0 0 0.2 0.2 {}
