* power-on reset through a brown-out dip to 0.7 V
*==============================================================================
* por_brownout.sp    brown-out dip, lowest RST_N and reset width
*==============================================================================
.param ramp  = 100u
.param start = 300u
.param edge  = 1u
.param dip   = 5u
.param vdip  = 0.7

Vsup  VDD 0 pwl(0 0  {ramp} {vdd}  {start} {vdd}  {start + edge} {vdip}
+               {start + edge + dip} {vdip}  {start + 2 * edge + dip} {vdd})
xdut  VDD RST_N 0 por
Cload RST_N 0 50f

* the reference runs on nA, and with the default tolerances the step
* stalls on its mirror gate near a trip in about one run in sixteen, and a
* charge tolerance of 0.1 fC, a hundredth of the default, keeps the step off
* that node (tt, sample 13, with MDET at 0.84/10 um)
.options method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16
.tran 10n {start + 2 * edge + dip + 100u} 0 20n

.control
set num_threads = 1
save v(VDD) v(RST_N)
run
let crossing = v(RST_N) - v(VDD) / 2

* released before the dip
let first = -1
meas tran first when crossing = 0 rise = 1 from = 10e-6
if first < 0 or first > 300e-6
  echo "por_brownout: RST_N not released before the dip"
  quit 1
end

* dip and recovery
* lowest RST_N while VDD sits at vdip; the return edge is left out,
* because RST_N pulled down there only would pass a reset never asserted
* in the dip
meas tran low_min min v(RST_N) from = 301e-6 to = 306e-6
let t10 = -1
let release = -1
meas tran t10 when v(VDD) = 1.0 rise = 1 from = 306e-6
meas tran release when crossing = 0 rise = 1 from = 300e-6
if t10 < 0 or release < 0
  echo "por_brownout: no release after the dip"
  quit 1
end
let width_us = (release - t10) * 1e6

print low_min width_us
.endc

.end
