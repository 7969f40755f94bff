* ----------------------------------------------------------------------------
* passives.spice    lumped inductor model, Q of 10 at 12 GHz
* ----------------------------------------------------------------------------

* series loss fixed at 12 GHz, so Q rises with frequency
.subckt ind_q10 a b l=1n
L1  a  mid  {l}
R1  mid  b  {2*3.14159265*12e9*l/10}
.ends ind_q10
