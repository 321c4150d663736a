* rectifier start-up, cycles from an empty store to within 2 % of settled OUT
*==============================================================================
* startup.sp    start-up of the rectifier into its storage cap
*==============================================================================
.param cycles = 600
.param steps  = 400

Vin   IN 0 sin(0 {vdd} {freq})
Rload OUT 0 82k
xdut  IN OUT 0 rectifier

* freq reaches the control section only through a node
Bfreq nfreq 0 V = {freq}

.ic v(OUT) = 0
.tran {1 / (steps * freq)} {cycles / freq} 0 {1 / (steps * freq)}

.control
set num_threads = 1
save v(OUT) v(nfreq)
run
linearize v(OUT) v(nfreq)
let f = v(nfreq)[0]

* settled level from the last 10 cycles, and a drift check on the 10 before
let from_last   = 590 / f
let to_last     = 600 / f
let from_before = 580 / f
meas tran vsettled avg v(OUT) from = $&from_last to = $&to_last
meas tran vbefore  avg v(OUT) from = $&from_before to = $&from_last
if abs(vsettled - vbefore) > 1e-3
  echo "startup: OUT moved by more than 1 mV between the last two 10-cycle windows"
  quit 1
end
if vsettled < 0.1
  echo "startup: OUT settled below 0.1 V"
  quit 1
end

* last sample outside the 2 % band, as a cycle count
let index   = vector(length(time))
let outside = abs(v(OUT) - vsettled) gt 0.02 * vsettled
let last    = vecmax(outside * index)
let cycles  = ceil(time[last] * f)
let vout_settled = vsettled
print cycles vout_settled
.endc

.end
