Illstep compression bench
* ----------------------------------------------------------------------------
* compression.sp    12 GHz tone stepped in available power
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

* ----------------------------------------------------------------------------
* Stepped tone
* ----------------------------------------------------------------------------

* Source EMF peak for -20 to +4 dBm available, one level every 6 periods,
* each new level ramped in over half a period. compression.py holds the same
* grid and reads the last 3 periods of each level.
Vamp    amp   0     pwl(
+ 0 6.32456e-02  5.00000e-10 6.32456e-02  5.41667e-10 7.09627e-02  1.00000e-09 7.09627e-02
+ 1.04167e-09 7.96214e-02  1.50000e-09 7.96214e-02  1.54167e-09 8.93367e-02  2.00000e-09 8.93367e-02
+ 2.04167e-09 1.00237e-01  2.50000e-09 1.00237e-01  2.54167e-09 1.12468e-01  3.00000e-09 1.12468e-01
+ 3.04167e-09 1.26191e-01  3.50000e-09 1.26191e-01  3.54167e-09 1.41589e-01  4.00000e-09 1.41589e-01
+ 4.04167e-09 1.58866e-01  4.50000e-09 1.58866e-01  4.54167e-09 1.78250e-01  5.00000e-09 1.78250e-01
+ 5.04167e-09 2.00000e-01  5.50000e-09 2.00000e-01  5.54167e-09 2.24404e-01  6.00000e-09 2.24404e-01
+ 6.04167e-09 2.51785e-01  6.50000e-09 2.51785e-01  6.54167e-09 2.82508e-01  7.00000e-09 2.82508e-01
+ 7.04167e-09 3.16979e-01  7.50000e-09 3.16979e-01  7.54167e-09 3.55656e-01  8.00000e-09 3.55656e-01
+ 8.04167e-09 3.99052e-01  8.50000e-09 3.99052e-01  8.54167e-09 4.47744e-01  9.00000e-09 4.47744e-01
+ 9.04167e-09 5.02377e-01  9.50000e-09 5.02377e-01  9.54167e-09 5.63677e-01  1.00000e-08 5.63677e-01
+ 1.00417e-08 6.32456e-01  1.05000e-08 6.32456e-01  1.05417e-08 7.09627e-01  1.10000e-08 7.09627e-01
+ 1.10417e-08 7.96214e-01  1.15000e-08 7.96214e-01  1.15417e-08 8.93367e-01  1.20000e-08 8.93367e-01
+ 1.20417e-08 1.00237e+00  1.25000e-08 1.00237e+00
+ )
Bemf    emf   0     v = v(amp) * sin(2 * pi * 12e9 * time)
Rs      emf   rfin  50
Rl      rfout 0     50

Xdut rfin rfout vcc 0 pd g4 g3 g2 g1 g0 iref iptat illstep

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set codes = ( 0 16 31 )

foreach code $codes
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

  save v(rfout) v(amp) v(xdut.tail)
  tran 4p 12.51n 0 4p
  wrdata compression_$code v(rfout) v(amp) v(xdut.tail)
end
.endc

.end
