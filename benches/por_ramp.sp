* power-on reset on a rail ramp, trips, hysteresis, width and low level
*==============================================================================
* por_ramp.sp    trips and reset width on a rail ramp
*==============================================================================
.param ramp = 1e-2
.param hold = {ramp + 200u}

* rise, hold, fall back to 0
Vsup  VDD 0 pwl(0 0  {ramp} {vdd}  {ramp + hold} {vdd}  {2 * ramp + hold} 0)
xdut  VDD RST_N 0 por
Cload RST_N 0 50f

* ramp reaches the control section only through a node
Bramp nramp 0 V = {ramp}

* the reference runs on nA, and with the default tolerances the step
* stalls on its mirror gate near a trip in about one run in sixteen. A
* charge tolerance of 0.1 fC kept the step off that node at tt, sample 13,
* with MDET at 0.84/10 um, but not at ff_cold, sample 13, with MFN at
* 0.5/10 um, where 0.01 fC, a thousandth of the default, does; one crossing
* run (ff, -40 C, bcs, 2.0 V, sample 6) still stalls with it
.options method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-17
.tran {ramp / 1000} {2 * ramp + hold + 50u} 0 {ramp / 1000}

.control
set num_threads = 1
save v(VDD) v(RST_N) v(nramp)
run
let r         = v(nramp)[0]
let fall_from = 2 * r + 200e-6
let crossing  = v(RST_N) - v(VDD) / 2

* rising rail
let t03 = -1
let t06 = -1
let t10 = -1
let release = -1
meas tran t03 when v(VDD) = 0.3 rise = 1
meas tran t06 when v(VDD) = 0.6 rise = 1
meas tran t10 when v(VDD) = 1.0 rise = 1
if t03 < 0 or t06 < 0 or t10 < 0
  echo "por_ramp: VDD never crossed 0.3, 0.6 or 1.0 V"
  quit 1
end
* the search stops where the fall starts, because RST_N held low meets VDD/2
* again once VDD is back at 0 V
meas tran release when crossing = 0 rise = 1 from = $&t03 to = $&fall_from
if release < 0
  echo "por_ramp: RST_N never rose through VDD/2"
  quit 1
end
let trip_rise = -1
meas tran trip_rise find v(VDD) when crossing = 0 rise = 1 from = $&t03 to = $&fall_from
meas tran low_max max v(RST_N) from = $&t06 to = $&t10
let width_us = (release - t10) * 1e6

* falling rail
let trip_fall = -1
meas tran trip_fall find v(VDD) when crossing = 0 fall = 1 from = $&fall_from
if trip_fall < 0
  echo "por_ramp: RST_N never fell through VDD/2"
  quit 1
end
let hysteresis = trip_rise - trip_fall

print trip_rise trip_fall hysteresis width_us low_max
.endc

.end
