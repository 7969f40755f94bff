Illstep wake-up bench
* ----------------------------------------------------------------------------
* wakeup.sp    PD release under a 12 GHz tone, codes 0 and 31
* ----------------------------------------------------------------------------

.include ../spice/illstep.spice
.include refs.spice

* ----------------------------------------------------------------------------
* Timing and levels
* ----------------------------------------------------------------------------

* The wake runs start from a fully discharged macro, every node at 0 V
* (uic), and ramp VCC and PD together over 2 ns, because the powered-down
* operating point does not converge with the HBTs at zero current, and a
* release 40 ns after a PD assertion from the active state would still find
* VREF at 0.42 V. A step of VCC from 0 V stops on a too-small timestep at
* slow_cold. The 41 ns before release let the PD buffers and the one-shot's
* delay node settle. The reference runs start from the active operating
* point at full VCC.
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

Vdd   vcc   0  pwl(0 {vdd * (1 - pdon)} 2n {vdd})
Xiref iref  0  bench_iref
Xipt  iptat 0  bench_iptat

Vsrc  rfsrc 0  sin(0 {vtone} 12g {ton})
Rsrc  rfsrc rfin  50
Rload rfout 0     50

Vpd   pds 0  pwl(0 0 2n {pdlev} {trel} {pdlev} {trel + 0.1n} 0)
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
* bias nodes for their departures from final at 30 ns, the one-shot and the
* gate ramp of the VB2B hold switch
save rfout xdut.bq1 xdut.vref xdut.vb2b xdut.vb2 xdut.vb3 xdut.tap xdut.vc3 xdut.xwake.fc
+ xdut.xwake.ramp3

* ----------------------------------------------------------------------------
* Codes
* ----------------------------------------------------------------------------

* wakeup.py runs each code of this list as its own ngspice process. Every
* gate pin follows g31, so only codes 0 and 31 can be listed.
foreach code 0 31
  setplot const
  let gate = $code / 31
  alterparam g31 = $&gate

  * The tag is quoted to stay a string (00), and braced where a file name
  * goes on after it, because ngspice reads $tag.txt as one variable.
  set tag = $code
  if $code < 10
    set tag = "0$code"
  end

  * settled reference run, PD low throughout
  alterparam pdon = 0
  alterparam ton = 0
  reset
  tran 8p 12n 0 8p

  * An aborted transient leaves a short plot and ngspice still exits 0, so
  * each table is written only when its run reached the end.
  let last = length(time) - 1
  let reached = time[last]
  if reached > 12n - 1p
    wrdata wakeup_final{$tag}.txt v(rfout) v(xdut.bq1) v(xdut.vref) v(xdut.vb2b) v(xdut.vb2) v(xdut.vb3)
+   v(xdut.tap) v(xdut.vc3)
  else
    echo "code $code: the final transient stopped at $&reached s"
  end
  destroy all

  * wake-up run
  alterparam pdon = 1
  alterparam ton = 37e-9
  reset
  tran 8p 141n 35n 8p uic
  let last = length(time) - 1
  let reached = time[last]
  if reached > 141n - 1p
    wrdata wakeup_wake{$tag}.txt v(rfout) v(xdut.bq1) v(xdut.vref) v(xdut.vb2b) v(xdut.vb2) v(xdut.vb3)
+   v(xdut.tap) v(xdut.vc3) v(xdut.xwake.fc) v(xdut.xwake.ramp3)
  else
    echo "code $code: the wake transient stopped at $&reached s"
  end
  destroy all
end
.endc

.end
