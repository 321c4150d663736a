* inverter switching threshold as a fraction of vdd
*==============================================================================
* inverter.sp    switching threshold of the HV inverter
*==============================================================================
Vsupply vdd 0 {vdd}
Vground vss 0 0
Vin     in  0 0

xdut in out vdd vss inverter

.control
dc Vin 0 3.3 0.001
let crossing = v(out) - v(in)
meas dc vm find v(in) when crossing=0
let vm_ratio = vm / v(vdd)[0]
print vm_ratio
.endc

.end
