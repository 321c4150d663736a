* serpentine resistors against their generator targets
*==============================================================================
* resistor.sp    rhigh and rppd serpentines against their targets
*==============================================================================
.include "$ROOT/build/netlist/targets.spice"

* targets carried as node voltages for the control block
Vtarget_high th 0 {target_rhigh}
Vtarget_ppd  tp 0 {target_rppd}

Vhigh  ph 0 0.1
Vppd   pp 0 0.1
Vsub   sub 0 0

xhigh ph 0 sub res_rhigh
xppd  pp 0 sub res_rppd

.control
op
let rhigh_error_pct = 100 * abs(0.1 / abs(i(vhigh)) - v(th)) / v(th)
let rppd_error_pct  = 100 * abs(0.1 / abs(i(vppd))  - v(tp)) / v(tp)
print rhigh_error_pct rppd_error_pct
.endc

.end
