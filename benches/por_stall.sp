* power-on reset with the rail stalled below the rising trip
*==============================================================================
* por_stall.sp    reset held while the rail stalls at 0.95 V
*==============================================================================
.param ramp   = 100u
.param stall  = 10m
.param vstall = 0.95

Vsup  VDD 0 pwl(0 0  {ramp} {vstall}  {ramp + stall} {vstall})
xdut  VDD RST_N 0 por
Cload RST_N 0 50f

* the reference runs on nA, and with the default tolerances the step
* stalls on its mirror gate near a trip in about one run in sixteen, and a
* charge tolerance of 0.1 fC, a hundredth of the default, keeps the step off
* that node (tt, sample 13, with MDET at 0.84/10 um)
.options method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16
.tran 1u {ramp + stall} 0 2u

.control
set num_threads = 1
save v(VDD) v(RST_N)
run
meas tran high_max max v(RST_N) from = 100e-6 to = 10.1e-3
print high_max
.endc

.end
