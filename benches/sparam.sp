Illstep S-parameter bench
* ----------------------------------------------------------------------------
* sparam.sp    S21 and S11 over 10 to 15 GHz, every gain code
* ----------------------------------------------------------------------------

.include ../spice/illstep.spice
.include refs.spice

.param b4 = 0 b3 = 0 b2 = 0 b1 = 0 b0 = 0

* supply and references
Vcc     vcc   0     {vdd}
Xiref   iref  0     bench_iref
Xiptat  iptat 0     bench_iptat

* static pins through 1 kOhm, held from time 0
Vpd     pds   0     dc 0         pwl(0 0 100p 0)
Vg4     g4s   0     dc {vdd*b4}  pwl(0 {vdd*b4} 100p {vdd*b4})
Vg3     g3s   0     dc {vdd*b3}  pwl(0 {vdd*b3} 100p {vdd*b3})
Vg2     g2s   0     dc {vdd*b2}  pwl(0 {vdd*b2} 100p {vdd*b2})
Vg1     g1s   0     dc {vdd*b1}  pwl(0 {vdd*b1} 100p {vdd*b1})
Vg0     g0s   0     dc {vdd*b0}  pwl(0 {vdd*b0} 100p {vdd*b0})
Rpd     pds   pd    1k
Rg4     g4s   g4    1k
Rg3     g3s   g3    1k
Rg2     g2s   g2    1k
Rg1     g1s   g1    1k
Rg0     g0s   g0    1k

* 50 Ohm ports
Vs      src   0     dc 0 ac 1
Rs      src   rfin  50
Rl      rfout 0     50

Xdut rfin rfout vcc 0 pd g4 g3 g2 g1 g0 iref iptat illstep

* One operating point a code: the AC analysis keeps its own as a plot, from
* which dV is read, because the whole macro's operating point takes most of
* the run time.
.options keepopinfo

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  setplot const
  let c = $code
  let bit4 = floor(c/16)
  let bit3 = floor(c/8) - 2*floor(c/16)
  let bit2 = floor(c/4) - 2*floor(c/8)
  let bit1 = floor(c/2) - 2*floor(c/4)
  let bit0 = c - 2*floor(c/2)
  alterparam b4 = $&bit4
  alterparam b3 = $&bit3
  alterparam b2 = $&bit2
  alterparam b1 = $&bit1
  alterparam b0 = $&bit0
  reset

  ac lin 26 10e9 15e9
  let s21 = 2*v(rfout)
  let s11 = 2*v(rfin) - 1
  wrdata sparam_$code s21 s11

  * the AC analysis's own operating point, kept by keepopinfo
  setplot previous
  let dv = v(xdut.vb3) - v(xdut.vb2)
  wrdata dv_$code dv
  destroy all
end
.endc

.end
