* rectifier with the power-on reset on its rail, release and hold
*==============================================================================
* por_rail.sp    input cycles to release, and RST_N on a rail below the trip
*==============================================================================
* An input of 1.5 V or more lifts the rail past the rising trip, and the run
* counts cycles from an empty store to release. Below it the run holds: the
* store charges from empty over the first 100 cycles, where the rail settles
* (trial at tt: 0.835 V at 1.24 V input, within 1 mV by cycle 100), and
* RST_N is watched over the 200 cycles after.
.param amp    = 2.0
.param freq   = 13.56e6
.param below  = 1.5
.param cycles = {amp < below ? 300 : 2200}

Vin   IN 0 sin(0 {amp} {freq})
xdut  IN OUT RST_N 0 tag_supply
Cload RST_N 0 50f

* 20 uA load, faded out below 50 mV so that the empty store starts at 0 V
Bload OUT 0 I = 20u * min(1, max(0, v(OUT)) / 0.05)

* settings reach the control section only through nodes
Bfreq nfreq 0 V = {freq}
Bhold nhold 0 V = {amp < below ? 1 : 0}
Brel  nrel  0 V = v(RST_N) - v(OUT) / 2

.options method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16
.tran {1 / freq / 400} {cycles / freq} 0 {1 / freq / 200}

.control
set num_threads = 1
save v(OUT) v(RST_N) v(nrel) v(nfreq) v(nhold)
stop when v(nrel) > 0.05
run
let hz = v(nfreq)[0]
let t100 = 100 / hz

if v(nhold)[0] < 0.5
  let trel = -1
  meas tran trel when v(nrel) = 0 rise = 1
  if trel < 0
    echo "por_rail: RST_N never rose through OUT/2 within 2200 input cycles"
    quit 1
  end
  let release_cycles = trel * hz
  print release_cycles
else
  let last = length(time) - 1
  if time[last] < t100
    echo "por_rail: RST_N released before the rail settled"
    let hold_max = vecmax(v(RST_N))
    print hold_max
    quit 0
  end
  meas tran hold_max max v(RST_N) from = $&t100

  * the rail must have settled, unless RST_N was released and the run stopped
  let t90 = 90 / hz
  let t290 = 290 / hz
  let t300 = 300 / hz
  if time[last] >= t300 * 0.999
    meas tran rail_start avg v(OUT) from = $&t90 to = $&t100
    meas tran rail_end avg v(OUT) from = $&t290 to = $&t300
    if abs(rail_end - rail_start) > 0.005
      echo "por_rail: the rail moved by more than 5 mV after cycle 100"
      quit 1
    end
  end
  print hold_max
end
.endc

.end
