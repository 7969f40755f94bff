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
Xcb     vref  vb2f  vb3f  vc3  pd  pdb  vcc  0  illstep_cbias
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

.control
set num_threads=1

* The fast_hot operating point stalls at isolated dV steps without a tiny
* shunt on every node; 1 TOhm moves no figure.
option rshunt=1e12
set wr_singlescale
set wr_vecnames

* dV from -150 to +130 mV in 2 mV steps, the operating point every 20 mV
let points = 141
let every = 10
setplot new
set lawplot = $curplot
let dv_mv = vector(points)
let re10 = vector(points)
let im10 = vector(points)
let re12 = vector(points)
let im12 = vector(points)
let re15 = vector(points)
let im15 = vector(points)
setplot new
set opplot = $curplot
let op_dv_mv = vector(floor((points - 1)/every) + 1)
let ic_q1_ma = vector(floor((points - 1)/every) + 1)
let vc3_v = vector(floor((points - 1)/every) + 1)
setplot const

let index = 0
while index < points
  let step_v = -0.150 + 0.002*index
  alter vdv dc = $&step_v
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
  if index % every = 0
    op
    let slot = floor(index/every)
    let {$opplot}.op_dv_mv[slot] = 1000*step_v
    let {$opplot}.ic_q1_ma[slot] = 1000*i(vtail)
    let {$opplot}.vc3_v[slot] = v(vc3)
    destroy $curplot
  end
  let index = index + 1
end

setplot $lawplot
setscale dv_mv
wrdata steer_law.txt re10 im10 re12 im12 re15 im15
setplot $opplot
setscale op_dv_mv
wrdata steer_op.txt ic_q1_ma vc3_v
.endc

.end
