* ----------------------------------------------------------------------------
* illstep.spice    Illstep macro, leaf cells joined
* ----------------------------------------------------------------------------

.include passives.spice
.include emitter_traces.spice

.subckt illstep rfin rfout vcc gnd pd g4 g3 g2 g1 g0 iref iptat

* RF path
Xcore   b1 e1 tail e2 e3 out vc3 vb2 vb3 vcc gnd  illstep_core
Xtraces tail e2 e3                                illstep_traces

* ----------------------------------------------------------------------------
* Input match
* ----------------------------------------------------------------------------

* The B-E capacitor lowers Q1's effective fT to about 3 times the band centre.
* A conjugate match at full fT would give Q1 some 15 dB more transconductance,
* and a -15 dBm input would then overdrive TAIL in the deep codes.
Xcin    rfin  nin   cap_cmim  w=36.46e-6  l=36.46e-6  m=1
Xlin    nin   b1    ind_q10   l=0.2n
Xcbe    b1    e1    cap_cmim  w=14.09e-6  l=14.09e-6  m=1
* Q1's input real part is about wT*Le, 52 to 112 Ohm over the corners with
* 0.2 nH. 0.15 nH lifts the reference gain by about 1.1 dB at every corner
* (8.55 dB at slow_hot against the 8 dB row) and brings S11 at fast_hot to
* -9.9 dB. The bias replica's RER and the wake cell's RDE carry 8 times its
* 1.13 Ohm series loss.
Xle     e1    gnd   ind_q10   l=0.15n

* bias choke from the decoupled mirror output
Xlch    bq1   b1    ind_q10   l=4n

* ----------------------------------------------------------------------------
* Output match
* ----------------------------------------------------------------------------

* shunt load and series DC block form a high-pass L section up from 50 Ohm
Xlout   vcc   out   ind_q10   l=0.45n
Xcout   out   rfout cap_cmim  w=12.86e-6  l=12.86e-6  m=1

* Below the band the output port is otherwise almost lossless (|S22| 0.9991
* and mu 1.0009 at 1 GHz, tt). 2 kOhm at the pin lifts mu there to 1.052.
* The reference gain fell from 9.528 to 9.469 dB at tt and from 8.785 to
* 8.617 dB at slow_cold (sparam testbench, before and after).
Xrlf    rfout gnd   gnd       rppd      w=1e-6      l=7.45e-6   m=1  b=0

* bias and steering
Xbias   iref bq1 vb2 vb3 qbe pdi pdb vcc gnd          illstep_bias
Xdac    g4 g3 g2 g1 g0 iptat vref vb3 tap sense vb2b qbe pdi pdb vcc gnd  illstep_dac
Xcbias  vref vb2b vb2 vb3 vc3 pdi pdb vcc gnd         illstep_cbias
Xwake   pd pdi pdb bq1 vb3 tap sense vref vb2b vcc gnd  illstep_wake

.ends illstep
