Illstep supply current bench
* ----------------------------------------------------------------------------
* supply.sp    supply current active and powered down, HBT stress
* ----------------------------------------------------------------------------

.include ../spice/illstep.spice
.include refs.spice

* ----------------------------------------------------------------------------
* Macro and bench sources
* ----------------------------------------------------------------------------

Xdut  rfin rfout vcc 0 pd g4 g3 g2 g1 g0 iref iptat  illstep

Vdd   vcc   0  {vdd}
Xiref iref  0  bench_iref
Xipt  iptat 0  bench_iptat

Vsrc  rfsrc 0  0
Rsrc  rfsrc rfin  50
Rload rfout 0     50

* code 0 until 60 ns, code 31 until PD is asserted at 120 ns
Vpd   pds 0  pwl(0 0 120n 0 120.1n {vdd})
Rpd   pds pd 1k
Vg4   g4s 0  pwl(0 0 60n 0 60.1n {vdd})
Vg3   g3s 0  pwl(0 0 60n 0 60.1n {vdd})
Vg2   g2s 0  pwl(0 0 60n 0 60.1n {vdd})
Vg1   g1s 0  pwl(0 0 60n 0 60.1n {vdd})
Vg0   g0s 0  pwl(0 0 60n 0 60.1n {vdd})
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

save i(vdd) xdut.tail xdut.b1 xdut.e1 xdut.out xdut.xcore.b2 xdut.e2 xdut.vc3 xdut.xcore.b3 xdut.e3
+ vcc xdut.vref xdut.vb2 xdut.vb3 xdut.bq1
+ xdut.xbias.d xdut.xbias.cr xdut.xbias.br xdut.xbias.hc xdut.xbias.h
+ xdut.tap xdut.xwake.a1 xdut.xwake.ae xdut.sense xdut.xwake.sense_low xdut.xwake.hold
+ xdut.xwake.hold_low xdut.xwake.floor xdut.vb2b xdut.xdac.t2 xdut.qbe

* the PWL corners force short steps at each edge, 200 ps at most elsewhere
tran 10p 500n 0 200p

let isupply = -i(vdd)
wrdata supply_tran.txt isupply v(vcc) v(xdut.tail) v(xdut.b1) v(xdut.e1) v(xdut.out) v(xdut.xcore.b2) v(xdut.e2)
+ v(xdut.vc3) v(xdut.xcore.b3) v(xdut.e3) v(xdut.vref) v(xdut.vb2) v(xdut.vb3) v(xdut.bq1)
+ v(xdut.xbias.d) v(xdut.xbias.cr) v(xdut.xbias.br) v(xdut.xbias.hc) v(xdut.xbias.h)
+ v(xdut.tap) v(xdut.xwake.a1) v(xdut.xwake.ae) v(xdut.sense) v(xdut.xwake.sense_low) v(xdut.xwake.hold)
+ v(xdut.xwake.hold_low) v(xdut.xwake.floor) v(xdut.vb2b) v(xdut.xdac.t2) v(xdut.qbe)
.endc

.end
