Illstep steering law: core gain and phase against dV
* ----------------------------------------------------------------------------
* steer_law.sp    core gain and phase against dV
* ----------------------------------------------------------------------------

.include ../spice/emitter_traces.spice

* ----------------------------------------------------------------------------
* Supply and cascode-base cell
* ----------------------------------------------------------------------------

Vcc     vcc   0     {vdd}
Vpd     pd    0     0
Vpdb    pdb   0     {vdd}

* The cell gives VREF, the VB2 level and VC3 with Q3's real collector
* current in it. Its follower runs into the bias cell's 400 uA, and VREF
* carries the DAC string's 54 uA.
Xcb     vref  vref  vb2f  vb3f  vc3  pd  pdb  vcc  0  illstep_cbias
Ib2     vb2f  0     400u
Rb3     vb3f  0     1meg
Istr    vref  0     54u

* ----------------------------------------------------------------------------
* Steering sources
* ----------------------------------------------------------------------------

Eb2     vb2   0     vb2f  0  1
Vdv     vb3   vb2   0

* ----------------------------------------------------------------------------
* Core, traces and Q1 bias
* ----------------------------------------------------------------------------

Xcore   b1    e1    tailq  e2  e3  out  vc3  vb2  vb3  vcc  0  illstep_core
Vtail   tailt tailq 0
Xtr     tailt e2    e3    illstep_traces
Ve1     e1    0     0

* Q1 held at 7 mA by a DC servo behind an RC and a bias tee
Bservo  servo 0     v = 0.85 + 0.25*tanh(8000*(7m - i(Vtail)))
Rservo  servo b1dc  1k
Cservo  b1dc  0     1u
Lbias   b1dc  b1    1u

* ----------------------------------------------------------------------------
* 50 Ohm source and load
* ----------------------------------------------------------------------------

Vsrc    src   0     dc 0 ac 1
Rsrc    src   rfin  50
Cin     rfin  b1    100p
Lload   vcc   out   1u
Cout    out   outl  100p
Rload   outl  0     50

* ----------------------------------------------------------------------------
* Starting point of each operating point
* ----------------------------------------------------------------------------

* Every operating point after the first starts from the node voltages of
* the step before, given here as .nodeset. At slow_hot (ss, wcs, 2.375 V,
* 85 C) the steps from dV = +124 mV up fail gmin and source stepping from
* the default start, and the transient fallback then stops on a too-small
* timestep. The first step, dV = -150 mV, converges from the default start
* at every corner, where rough levels given as .nodeset did not.
.param seeded = 0
.param ns_vref = 0  ns_vb2f = 0  ns_vb3f = 0  ns_vc3  = 0  ns_b2 = 0
.param ns_b3   = 0  ns_tail = 0  ns_out  = 0  ns_b1   = 0  ns_b1dc = 0
.if (seeded == 1)
.nodeset v(vref)={ns_vref} v(vb2f)={ns_vb2f} v(vb3f)={ns_vb3f} v(vc3)={ns_vc3}
+ v(xcore.b2)={ns_b2} v(xcore.b3)={ns_b3} v(tailq)={ns_tail} v(out)={ns_out}
+ v(b1)={ns_b1} v(b1dc)={ns_b1dc}
.endif

.control
set num_threads=1

* The fast_hot operating point stalls at isolated dV steps without a tiny
* shunt on every node; 1 TOhm moves no figure.
option rshunt=1e12
set wr_singlescale
set wr_vecnames

* dV from -150 to +130 mV in 2 mV steps
let points = 141
setplot new
set lawplot = $curplot
let dv_mv = vector(points)
let re10 = vector(points)
let im10 = vector(points)
let re12 = vector(points)
let im12 = vector(points)
let re15 = vector(points)
let im15 = vector(points)
let op_dv_mv = vector(points)
let ic_q1_ma = vector(points)
let vc3_v = vector(points)
setplot const

let index = 0
while index < points
  let step_v = -0.150 + 0.002*index

  * operating point from the last step's nodes, then those of this one
  reset
  alter vdv dc = $&step_v
  op
  let {$lawplot}.op_dv_mv[index] = 1000*step_v
  let {$lawplot}.ic_q1_ma[index] = 1000*i(vtail)
  let {$lawplot}.vc3_v[index] = v(vc3)
  let node = v(vref)
  alterparam ns_vref = $&node
  let node = v(vb2f)
  alterparam ns_vb2f = $&node
  let node = v(vb3f)
  alterparam ns_vb3f = $&node
  let node = v(vc3)
  alterparam ns_vc3 = $&node
  let node = v(xcore.b2)
  alterparam ns_b2 = $&node
  let node = v(xcore.b3)
  alterparam ns_b3 = $&node
  let node = v(tailq)
  alterparam ns_tail = $&node
  let node = v(out)
  alterparam ns_out = $&node
  let node = v(b1)
  alterparam ns_b1 = $&node
  let node = v(b1dc)
  alterparam ns_b1dc = $&node
  alterparam seeded = 1
  destroy $curplot

  * gain and phase
  ac lin 11 10e9 15e9
  let s21 = 2*v(outl)
  let {$lawplot}.dv_mv[index] = 1000*step_v
  let {$lawplot}.re10[index] = real(s21[0])
  let {$lawplot}.im10[index] = imag(s21[0])
  let {$lawplot}.re12[index] = real(s21[4])
  let {$lawplot}.im12[index] = imag(s21[4])
  let {$lawplot}.re15[index] = real(s21[10])
  let {$lawplot}.im15[index] = imag(s21[10])
  destroy $curplot
  let index = index + 1
end

setplot $lawplot
setscale dv_mv
wrdata steer_law.txt re10 im10 re12 im12 re15 im15
setscale op_dv_mv
wrdata steer_op.txt ic_q1_ma vc3_v
.endc

.end
