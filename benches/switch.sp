* switch_p on resistance, |VGS| = vdd, |VDS| = 50 mV
*==============================================================================
* switch.sp    on resistance of the 60 um HV PMOS switch
*==============================================================================
.param vds = 0.05

Vsource s 0 {vdd}
Vbulk   b 0 {vdd}
Vgate   g 0 0
Vdrain  d 0 {vdd - vds}

xdut d g s b switch_p

.control
op
let ron = 0.05 / abs(i(vdrain))
print ron
.endc

.end
