* hand-written for tests/test_bench_netlist.py: flat rectifier in the form Magic extracts it
.subckt rectifier IN OUT GND
X0 OUT x1_G1 IN OUT sg13_hv_pmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=0.45u pre_layout=0
X1 IN x1_G1 OUT OUT sg13_hv_pmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=0.45u pre_layout=0
X2 OUT x1_G1 IN OUT sg13_hv_pmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=0.45u pre_layout=0
X3 IN x1_G1 OUT OUT sg13_hv_pmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=0.45u pre_layout=0
X4 OUT x1_G1 IN OUT sg13_hv_pmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=0.45u pre_layout=0
X5 IN x1_G1 OUT OUT sg13_hv_pmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=0.45u pre_layout=0
X6 OUT x1_G1 IN OUT sg13_hv_pmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=0.45u pre_layout=0
X7 IN x1_G1 OUT OUT sg13_hv_pmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=0.45u pre_layout=0
X8 OUT x1_G1 IN OUT sg13_hv_pmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=0.45u pre_layout=0
X9 IN x1_G1 OUT OUT sg13_hv_pmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=0.45u pre_layout=0
X10 OUT x1_G1 IN OUT sg13_hv_pmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=0.45u pre_layout=0
X11 IN x1_G1 OUT OUT sg13_hv_pmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=0.45u pre_layout=0
X12 x1_G1 x1_G1 OUT OUT sg13_hv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=0.45u pre_layout=0
X13 OUT x1_X x1_G1 OUT sg13_hv_pmos ad=1.02p pd=6.68u as=1.02p ps=6.68u w=3u l=0.45u pre_layout=0
X14 x1_G1 IN x1_S4 GND sg13_hv_nmos ad=1.02p pd=6.68u as=1.02p ps=6.68u w=3u l=0.45u pre_layout=0
X15 OUT IN x1_X GND sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.45u pre_layout=0
X16 GND x1_S4 GND rhigh l=150.44u w=0.5u b=10 ps=0.18u
X17 x1_X GND GND rhigh l=260.18u w=0.5u b=18 ps=0.18u
X18 OUT GND cap_cmim l=72.975u w=72.975u
X19 OUT GND cap_cmim l=72.975u w=72.975u
X20 OUT GND cap_cmim l=72.975u w=72.975u
X21 OUT GND cap_cmim l=72.975u w=72.975u
X22 OUT GND cap_cmim l=72.975u w=72.975u
X23 OUT GND cap_cmim l=72.975u w=72.975u
X24 OUT GND cap_cmim l=72.975u w=72.975u
X25 OUT GND cap_cmim l=72.975u w=72.975u
X26 OUT GND cap_cmim l=72.975u w=72.975u
X27 OUT GND cap_cmim l=72.975u w=72.975u
X28 OUT GND cap_cmim l=72.975u w=72.975u
X29 OUT GND cap_cmim l=72.975u w=72.975u
Cw0 IN GND 1.824e-14
Cw1 OUT GND 2.9403e-13
Cw2 x1_G1 GND 6.217e-15
Cw3 x1_G1 IN 3.11e-15
Cw4 x1_G1 OUT 2.04e-15
Cw5 x1_X GND 1.602e-14
Cw6 x1_S4 GND 9.31e-15
Cw7 IN OUT 1.25e-15
Rfloat0 GND 0 1e15
.ends rectifier
