* ----------------------------------------------------------------------------
* refs.spice    bench IREF and IPTAT sources
* ----------------------------------------------------------------------------

* Both are built from the DAC string's unit segment (rppd w=1u l=1u), so the
* sheet and contact corners track the string as they do on a die.

* unit strings
.subckt rppd_unit a b gnd
XR1  a  b  gnd  rppd w=1e-6 l=1e-6 m=1 b=0
.ends rppd_unit

.subckt rppd_unit4 a b gnd
X1  a   n1  gnd  rppd_unit
X2  n1  n2  gnd  rppd_unit
X3  n2  n3  gnd  rppd_unit
X4  n3  b   gnd  rppd_unit
.ends rppd_unit4

.subckt rppd_unit36 a b gnd
X1  a   n1  gnd  rppd_unit4
X2  n1  n2  gnd  rppd_unit4
X3  n2  n3  gnd  rppd_unit4
X4  n3  n4  gnd  rppd_unit4
X5  n4  n5  gnd  rppd_unit4
X6  n5  n6  gnd  rppd_unit4
X7  n6  n7  gnd  rppd_unit4
X8  n7  n8  gnd  rppd_unit4
X9  n8  b   gnd  rppd_unit4
.ends rppd_unit36

* IREF: 1.2 V over 37 units, about 100 uA, into the pin
.subckt bench_iref pin gnd
Vref    top   gnd   1.2
Vsense  top   r1    0
X1      r1    r2    gnd  rppd_unit36
X2      r2    gnd   gnd  rppd_unit
F1      gnd   pin   Vsense 1
Rout    pin   gnd   1e6
Cout    pin   gnd   0.2p
.ends bench_iref

* IPTAT: ln(8)·VT over 3 units, about 54 uA at 27 C, into the pin
.subckt bench_iptat pin gnd
Bptat   top   gnd   v = 2.0794415 * 8.617333e-5 * (temper + 273.15)
Vsense  top   r1    0
X1      r1    r2    gnd  rppd_unit
X2      r2    r3    gnd  rppd_unit
X3      r3    gnd   gnd  rppd_unit
F1      gnd   pin   Vsense 1
Rout    pin   gnd   1e6
Cout    pin   gnd   0.2p
.ends bench_iptat
