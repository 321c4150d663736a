* cap_cmim array against its generator target, AC at 1 MHz
*==============================================================================
* capacitor.sp    cap_cmim array against its target
*==============================================================================
.include "$ROOT/build/netlist/targets.spice"

* target carried as the AC voltage of a node for the control block
Vtarget tc 0 dc 0 ac {target_cap_array}

Vplate plus 0 dc 0 ac 1
xdut plus 0 cap_array

.control
ac lin 1 1meg 1meg
let farads = abs(imag(i(vplate))) / (2 * pi * 1e6)
let target = real(v(tc))
let error_pct = 100 * abs(farads - target) / target
print error_pct
.endc

.end
