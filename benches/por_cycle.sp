* power-on reset after the rail is cycled through 0 V
*==============================================================================
* por_cycle.sp    reset width after 10 us at 0 V
*==============================================================================
.param ramp  = 100u
.param start = 300u
.param edge  = 1u
.param off   = 10u

Vsup  VDD 0 pwl(0 0  {ramp} {vdd}  {start} {vdd}  {start + edge} 0
+               {start + edge + off} 0  {start + 2 * edge + off} {vdd})
xdut  VDD RST_N 0 por
Cload RST_N 0 50f

* the reference runs on nA, and with the default tolerances the step
* stalls on its mirror gate near a trip in about one run in sixteen, and a
* charge tolerance of 0.1 fC, a hundredth of the default, keeps the step off
* that node (tt, sample 13, with MDET at 0.84/10 um)
.options method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16
.tran 10n {start + 2 * edge + off + 100u} 0 20n

.control
set num_threads = 1
save v(VDD) v(RST_N)
run
let crossing = v(RST_N) - v(VDD) / 2
let first = -1
meas tran first when crossing = 0 rise = 1 from = 10e-6
if first < 0 or first > 300e-6
  echo "por_cycle: RST_N not released before the cycle"
  quit 1
end

let t10 = -1
let release = -1
meas tran t10 when v(VDD) = 1.0 rise = 1 from = 311e-6
* RST_N sits above VDD/2 while VDD is at 0 V, so the search starts with the return
meas tran release when crossing = 0 rise = 1 from = 311e-6
if t10 < 0 or release < 0
  echo "por_cycle: no release after the cycle"
  quit 1
end
let width_us = (release - t10) * 1e6
print width_us
.endc

.end
