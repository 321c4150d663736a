* power-on reset through a shallow rail dip to 1.5 V
*==============================================================================
* por_glitch.sp    RST_N over VDD through a 1.5 V dip
*==============================================================================
.param ramp  = 100u
.param start = 300u
.param edge  = 1u
.param dip   = 10u
.param vdip  = 1.5

Vsup  VDD 0 pwl(0 0  {ramp} {vdd}  {start} {vdd}  {start + edge} {vdip}
+               {start + edge + dip} {vdip}  {start + 2 * edge + dip} {vdd})
xdut  VDD RST_N 0 por
Cload RST_N 0 50f

* the reference runs on nA, and with the default tolerances the step
* stalls on its mirror gate near a trip in about one run in sixteen, and a
* charge tolerance of 0.1 fC, a hundredth of the default, keeps the step off
* that node (tt, sample 13, with MDET at 0.84/10 um)
.options method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16
.tran 10n {start + 2 * edge + dip + 50u} 0 20n

.control
set num_threads = 1
save v(VDD) v(RST_N)
run
let crossing = v(RST_N) - v(VDD) / 2
let first = -1
meas tran first when crossing = 0 rise = 1 from = 10e-6
if first < 0 or first > 300e-6
  echo "por_glitch: RST_N not released before the dip"
  quit 1
end

* dip and 50 us after it, 1 nV keeps t = 0 from dividing by zero
let ratio = v(RST_N) / (v(VDD) + 1e-9)
meas tran ratio_min min ratio from = 300e-6 to = 362e-6
print ratio_min
.endc

.end
