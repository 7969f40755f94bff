Illstep wake-up bench
* ----------------------------------------------------------------------------
* wakeup.sp    PD release under a 12 GHz tone, codes 0 and 31
* ----------------------------------------------------------------------------

.include ../spice/illstep.spice
.include refs.spice

* ----------------------------------------------------------------------------
* Timing and levels
* ----------------------------------------------------------------------------

* The wake runs start from the active operating point and assert PD at 1 ns,
* because the powered-down operating point does not converge with the HBTs
* at zero current. 40 ns of power-down discharge every bias node to within
* a few per cent (VREF is the slowest, about 10 ns).
.param trel  = 41n
.param ton   = 37n
.param pdon  = 1
.param g31   = 0
.param pdlev = {pdon * vdd}
.param glev  = {g31 * vdd}

* -30 dBm available from 50 Ohm
.param vtone = 0.02

* Trapezoidal steps of a fixed 8 ps (about ten a period) in every run, so the
* wake and final runs share one discretisation and its error cancels in the
* settling ratio. Gear at these steps loses 0.8 dB and 10 deg and lets the
* error vary with the step; at its own error control it needs 2.4 ps steps
* and about three times the run time.
.option method=trap trtol=50

* ----------------------------------------------------------------------------
* Macro and bench sources
* ----------------------------------------------------------------------------

Xdut  rfin rfout vcc 0 pd g4 g3 g2 g1 g0 iref iptat  illstep

Vdd   vcc   0  {vdd}
Xiref iref  0  bench_iref
Xipt  iptat 0  bench_iptat

Vsrc  rfsrc 0  sin(0 {vtone} 12g {ton})
Rsrc  rfsrc rfin  50
Rload rfout 0     50

Vpd   pds 0  pwl(0 0 1n 0 1.1n {pdlev} {trel} {pdlev} {trel + 0.1n} 0)
Rpd   pds pd 1k
Vg4   g4s 0  {glev}
Vg3   g3s 0  {glev}
Vg2   g2s 0  {glev}
Vg1   g1s 0  {glev}
Vg0   g0s 0  {glev}
Rg4   g4s g4 1k
Rg3   g3s g3 1k
Rg2   g2s g2 1k
Rg1   g1s g1 1k
Rg0   g0s g0 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save rfout xdut.bq1 xdut.vb2 xdut.vb3

* settled reference runs, PD low throughout
alterparam pdon = 0
alterparam ton = 0
alterparam g31 = 0
reset
tran 8p 12n 0 8p
wrdata wakeup_final00.txt v(rfout)
destroy all

alterparam g31 = 1
reset
tran 8p 12n 0 8p
wrdata wakeup_final31.txt v(rfout)
destroy all

* wake-up runs
alterparam pdon = 1
alterparam ton = 37e-9
alterparam g31 = 0
reset
tran 8p 141n 35n 8p
wrdata wakeup_wake00.txt v(rfout) v(xdut.bq1) v(xdut.vb2) v(xdut.vb3)
destroy all

alterparam g31 = 1
reset
tran 8p 141n 35n 8p
wrdata wakeup_wake31.txt v(rfout) v(xdut.bq1) v(xdut.vb2) v(xdut.vb3)
.endc

.end
