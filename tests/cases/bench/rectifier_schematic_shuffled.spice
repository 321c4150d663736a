* hand-written for tests/test_bench_netlist.py: rectifier_schematic.spice with subcircuits, devices and names reordered
.subckt active_diode IN OUT GND
XR7 GND X GND rhigh w=0.5u l=260.11u m=1 b=18
XM9 X IN OUT GND sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM3 OUT G1 G1 OUT sg13_hv_pmos w=4u l=0.45u ng=1 m=1
XR3 GND S4 GND rhigh w=0.5u l=150.37u m=1 b=10
XM7 S4 IN G1 GND sg13_hv_nmos w=3u l=0.45u ng=1 m=1
XM2 IN G1 OUT OUT sg13_hv_pmos w=60u l=0.45u ng=12 m=1
XM1 OUT X G1 OUT sg13_hv_pmos w=3u l=0.45u ng=1 m=1
.ends

.subckt rectifier IN OUT GND
XC12 OUT GND cap_cmim w=72.975u l=72.975u m=1
XC11 OUT GND cap_cmim w=72.975u l=72.975u m=1
XC10 OUT GND cap_cmim w=72.975u l=72.975u m=1
XC9 OUT GND cap_cmim w=72.975u l=72.975u m=1
xdiode IN OUT GND active_diode
XC8 OUT GND cap_cmim w=72.975u l=72.975u m=1
XC7 OUT GND cap_cmim w=72.975u l=72.975u m=1
XC6 OUT GND cap_cmim w=72.975u l=72.975u m=1
XC5 OUT GND cap_cmim w=72.975u l=72.975u m=1
XC4 OUT GND cap_cmim w=72.975u l=72.975u m=1
XC3 OUT GND cap_cmim w=72.975u l=72.975u m=1
XC2 OUT GND cap_cmim w=72.975u l=72.975u m=1
XC1 OUT GND cap_cmim w=72.975u l=72.975u m=1
.ends
.end
