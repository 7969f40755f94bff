3 dB pad at 85 C, noise of the pad alone
.temp 85
Vs  src  0    dc 0 ac 1
Rs  src  in   50 noisy=0
R1  in   0    292.4
R2  in   out  17.6
R3  out  0    292.4
Rl  out  0    50 noisy=0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(out) Vs lin 1 12e9 12e9
setplot noise1
let onoise_v2 = onoise_spectrum^2
wrdata attenuator_noise.txt onoise_v2
setplot
ac lin 1 12e9 12e9
wrdata attenuator_gain.txt v(out)
.endc
.end
