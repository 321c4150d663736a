* power-on reset supply current after release
*==============================================================================
* por_iq.sp    quiescent current at the deck's vdd
*==============================================================================
.param ramp = 100u

Vsup  VDD 0 pwl(0 0  {ramp} {vdd})
xdut  VDD RST_N 0 por
Cload RST_N 0 50f

* the reference runs on nA, and with the default tolerances the step
* stalls on its mirror gate near a trip in about one run in sixteen, and a
* charge tolerance of 0.1 fC, a hundredth of the default, keeps the step off
* that node (tt, sample 13, with MDET at 0.84/10 um)
.options method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16
.tran 1u 600u 0 1u

.control
set num_threads = 1
save v(VDD) v(RST_N) i(Vsup)
run
let crossing = v(RST_N) - v(VDD) / 2
let release = -1
meas tran release when crossing = 0 rise = 1 from = 10e-6
if release < 0 or release > 400e-6
  echo "por_iq: RST_N not released within 400 us"
  quit 1
end

* average over the last 100 us
meas tran supply avg i(Vsup) from = 500e-6 to = 600e-6
let iq_na = -supply * 1e9
print iq_na
.endc

.end
