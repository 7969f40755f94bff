Illstep compression bench
* ----------------------------------------------------------------------------
* compression.sp    12 GHz tone stepped in available power
* ----------------------------------------------------------------------------

.include ../spice/illstep.spice
.include refs.spice

.param b4 = 0 b3 = 0 b2 = 0 b1 = 0 b0 = 0

* compression.py sets these from a sweep's parameters. A hold_from above 90
* keeps each code's own held levels.
.param lead_periods = 48
.param hold_periods = 24
.param hold_from    = 99
.param hold_to      = 99
.csparam lead = {lead_periods}
.csparam held_from = {hold_from}
.csparam held_to = {hold_to}
.csparam held_periods = {hold_periods}

* Trapezoidal steps of at most 2 ps (about 42 a period), shortened by the
* simulator's truncation-error control at large drive. With that control
* relaxed (trtol=50) the rule rang at Q1's collector, and code 16 stopped on
* a too-small timestep at +7 dBm at slow_cold. compression.py runs each
* code with KLU first, which reads the same points in about two thirds of
* the time, and again with the default sparse solver if KLU fails (code 31
* at tt finds no operating point with KLU).
.option method=trap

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

* The control block writes the source EMF's peak as a PWL of levels
Vamp    amp   0     pwl(0 0 1 0)
Bemf    emf   0     v = v(amp) * sin(2 * pi * 12e9 * time)
Rs      emf   rfin  50
Rl      rfout 0     50

Xdut rfin rfout vcc 0 pd g4 g3 g2 g1 g0 iref iptat illstep

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ----------------------------------------------------------------------------
* Codes
* ----------------------------------------------------------------------------

* -20 to +8 dBm available in 1 dB steps. Code 16 expands by almost 1 dB
* near 0 dBm at tt and comes back through its small-signal gain at +4 dBm,
* so the sweep goes on until it has compressed.
*
* The tone rises from zero over 6 periods and holds -20 dBm for lead_periods
* in all, so the input network's start-up ringing and the first bias shift
* have died out before the small-signal gain is read. Every later level is
* ramped in over half a period and lasts 6 periods, or hold_periods on the
* held levels. compression.py reads the last 3 periods of each level from
* the table written for each code.
*
* After each step the gain near the compression point keeps moving for a
* few ns while the bias nodes follow the drive. On 6-period levels this
* moved the points of codes 0 and 31 at tt by about 0.3 dB in the first
* core. The levels about those two points, wide enough for tt, slow_cold and
* fast_hot, are therefore held for hold_periods, and compression.py fails if
* a point leaves them. Code 16 peaks within 0.05 dB
* of a 1 dB expansion, so its point moves by more than 10 dB over the
* corners, and it is read on 6-period levels.
foreach code 0 16 31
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

  * held levels of this code
  setplot const
  let hold_low = held_from
  let hold_high = held_to
  if held_from > 90
    if c = 0
      let hold_low = -7
      let hold_high = 0
    end
    if c = 31
      let hold_low = -12
      let hold_high = -7
    end
  end

  * level schedule and the source PWL
  setplot new
  set schedule = $curplot
  let period = 1/12e9
  let levels = 29

  * A held code's point must lie within its held levels, so its sweep ends
  * one level above them. That drops the most compressed levels, which are
  * the slowest to simulate.
  if hold_high < 7
    let levels = hold_high + 22
  end
  let pin_dbm = vector(levels) - 20
  let emf_v = sqrt(8 * 50 * 1e-3 * 10^(pin_dbm/10))
  let periods = 0*pin_dbm + 6
  let periods[0] = lead
  let level = 1
  while level < levels
    if pin_dbm[level] >= hold_low
      if pin_dbm[level] <= hold_high
        let periods[level] = held_periods
      end
    end
    let level = level + 1
  end

  let end_s = 0*pin_dbm
  let tone = 0*vector(2 + 4*levels)
  let tone[2] = 6*period
  let tone[3] = emf_v[0]
  let now = 0
  let level = 0
  while level < levels
    if level > 0
      let tone[4*level + 2] = now + period/2
      let tone[4*level + 3] = emf_v[level]
    end
    let now = now + periods[level]*period
    let end_s[level] = now
    let tone[4*level + 4] = now
    let tone[4*level + 5] = emf_v[level]
    let level = level + 1
  end
  let stop = now + 2p
  setscale pin_dbm
  wrdata compression_levels_$code emf_v end_s periods
  alter @vamp[pwl] = tone

  * transient
  set stop_s = $&stop
  save v(rfout) v(amp) v(xdut.tail)
  tran 2p $&stop 0 2p

  * An aborted transient leaves a short plot and ngspice still exits 0. The
  * record is written only when it reaches the end, so a missing table marks
  * the failed code for compression.py.
  let last = length(time) - 1
  let reached = time[last]
  if reached > $stop_s - 1p
    wrdata compression_$code v(rfout) v(amp) v(xdut.tail)
  else
    echo "code $code: the transient stopped at $&reached s"
  end
  destroy $curplot
  destroy $schedule
end
.endc

.end
