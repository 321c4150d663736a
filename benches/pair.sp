* matched pair offset, gate of A minus gate of B at 1.5 uA each
*==============================================================================
* pair.sp    offset of the matched diode-connected HV PMOS pair
*==============================================================================
Vsupply s 0 {vdd}
Vwell   w s 0
Isink_a a 0 1.5u
Isink_b b 0 1.5u

xdut a b s w pair_p

.control
op
let offset_mv = (v(a) - v(b)) * 1000
print offset_mv
.endc

.end
