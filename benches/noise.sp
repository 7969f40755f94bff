Illstep noise figure bench
* ----------------------------------------------------------------------------
* noise.sp    reference-state noise over 10 to 15 GHz
* ----------------------------------------------------------------------------

.include ../spice/illstep.spice
.include refs.spice

* supply and references
Vcc     vcc   0     {vdd}
Xiref   iref  0     bench_iref
Xiptat  iptat 0     bench_iptat

* PD low and code 0, through 1 kOhm
Vpd     pds   0     dc 0  pwl(0 0 100p 0)
Vg4     g4s   0     dc 0  pwl(0 0 100p 0)
Vg3     g3s   0     dc 0  pwl(0 0 100p 0)
Vg2     g2s   0     dc 0  pwl(0 0 100p 0)
Vg1     g1s   0     dc 0  pwl(0 0 100p 0)
Vg0     g0s   0     dc 0  pwl(0 0 100p 0)
Rpd     pds   pd    1k
Rg4     g4s   g4    1k
Rg3     g3s   g3    1k
Rg2     g2s   g2    1k
Rg1     g1s   g1    1k
Rg0     g0s   g0    1k

* The port resistors are noiseless, so the output noise is the amplifier's
* own and the figure refers to a source at 290 K at every corner.
Vs      src   0     dc 0 ac 1
Rs      src   rfin  50  noisy=0
Rl      rfout 0     50  noisy=0

Xdut rfin rfout vcc 0 pd g4 g3 g2 g1 g0 iref iptat illstep

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
ac lin 26 10e9 15e9
let gain = v(rfout)
wrdata noise_gain gain

noise v(rfout) Vs lin 26 10e9 15e9
setplot noise1
let onoise = onoise_spectrum^2
wrdata noise_out onoise
.endc

.end
