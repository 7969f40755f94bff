Illstep core phase bench: deepest state against the reference
* ----------------------------------------------------------------------------
* core_phase.sp    S21 phase of the deepest state, core alone
* ----------------------------------------------------------------------------

.include ../spice/emitter_traces.spice

* ----------------------------------------------------------------------------
* Supply and bias levels
* ----------------------------------------------------------------------------

* VB2 as in the core's own sweeps, VC3 near its level in the deep codes
Vcc     vcc   0     {vdd}
Vb2     vb2   0     1.65
Vc3     vc3   0     {vdd - 0.45}

* dV = VB3 - VB2, set for each state in the control block
Vdv     vb3   vb2   -0.1201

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
set wr_singlescale
set wr_vecnames

* The loop's vectors live in the const plot, which every other plot sees.
setplot const
let target = 0

* reference state, code 0
alter vdv dc = -0.1201
ac lin 11 10e9 15e9
let s21 = 2*v(outl)
wrdata core_phase_ref s21
let const.target = abs(s21[4]) * 10^(-15.5/20)
destroy $curplot
setplot const

* The deepest state, code 31, lies 15.5 dB below the reference at 12 GHz.
* Its dV is found by bisection at each corner rather than taken from the
* DAC, whose law over the corners is judged in the macro's own rows.
let low = 0
let high = 0.2
let pass = 0
while pass < 16
  let middle = (low + high) / 2
  alter vdv dc = $&middle
  ac lin 1 12e9 12e9
  let gain = abs(2*v(outl))
  if gain > const.target
    let const.low = const.middle
  else
    let const.high = const.middle
  end
  destroy $curplot
  setplot const
  let pass = pass + 1
end

* deepest state over the band, then its operating point
let middle = (low + high) / 2
alter vdv dc = $&middle
ac lin 11 10e9 15e9
let s21 = 2*v(outl)
wrdata core_phase_deep s21

op
let ic_q1 = i(vtail)
let dv = v(vb3) - v(vb2)
wrdata core_phase_op ic_q1 dv
.endc

.end
