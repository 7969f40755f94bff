Illstep bias loop step bench
* ----------------------------------------------------------------------------
* bias_loop.sp    Q1 current after a 10 % step of IREF
* ----------------------------------------------------------------------------

.include ../spice/illstep.spice
.include refs.spice

* ----------------------------------------------------------------------------
* Stepped reference
* ----------------------------------------------------------------------------

* bench_iref with its 1.2 V stepped by 10 % at 20 ns over 100 ps
.subckt step_iref pin gnd
Vref    top   gnd   pwl(0 1.2 20n 1.2 20.1n 1.32)
Vsense  top   r1    0
X1      r1    r2    gnd  rppd_unit36
X2      r2    gnd   gnd  rppd_unit
F1      gnd   pin   Vsense 1
Rout    pin   gnd   1e6
Cout    pin   gnd   0.2p
.ends step_iref

* ----------------------------------------------------------------------------
* Macro and bench sources
* ----------------------------------------------------------------------------

Xdut  rfin rfout vcc 0 pd g4 g3 g2 g1 g0 iref iptat  illstep

Vdd   vcc   0  {vdd}
Xiref iref  0  step_iref
Xipt  iptat 0  bench_iptat

Vsrc  rfsrc 0  0
Rsrc  rfsrc rfin  50
Rload rfout 0     50

Vpd   pds 0  0
Rpd   pds pd 1k
Vg4   g4s 0  0
Vg3   g3s 0  0
Vg2   g2s 0  0
Vg1   g1s 0  0
Vg0   g0s 0  0
Rg4   g4s g4 1k
Rg3   g3s g3 1k
Rg2   g2s g2 1k
Rg1   g1s g1 1k
Rg0   g0s g0 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

* Q1's collector current reaches the pair through the emitter traces
save l.xdut.xtraces.le2#branch l.xdut.xtraces.le3#branch xdut.bq1 v.xiref.vsense#branch
tran 10p 120n 0 100p

let iq1 = -(l.xdut.xtraces.le2#branch + l.xdut.xtraces.le3#branch)
let iref = v.xiref.vsense#branch
wrdata bias_loop_tran.txt iq1 iref v(xdut.bq1)
.endc

.end
