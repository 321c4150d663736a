* written by hand for tests/test_bench_netlist.py: rectifier with net pieces as Magic's "rc" extraction names them
.subckt rectifier IN OUT GND
X0 OUT__p1 x1_g1 IN__p1 OUT__p2 sg13_hv_pmos w=4.805u l=0.45u
X1 IN__p2 x1_g1__a1 OUT__p1 OUT__p2 sg13_hv_pmos w=4.805u l=0.45u
X2 OUT__p3 x1_g1__a2 IN__p1 OUT__p2 sg13_hv_pmos w=4.805u l=0.45u
X3 x1_g1__a1 x1_g1 OUT__p3 OUT sg13_hv_pmos w=3.265u l=0.45u
X4 x1_g1__a2 x1_x OUT__p1 OUT sg13_hv_pmos w=1.075u l=0.45u
X5 OUT__p2 IN__p3 x1_x__b1 GND__p1 sg13_hv_nmos w=2.44u l=0.45u
X6 x1_s4 IN__p3 x1_g1__a1 GND__p1 sg13_hv_nmos w=2.24u l=0.45u
X7 x1_s4__c1 GND__p2 GND__p1 rppd l=19.518u w=0.5u b=14
X8 GND__p2 x1_x GND__p1 rhigh l=19.74u w=0.5u b=7
X9 OUT__p4 GND__p2 cap_cmim l=74.48u w=74.48u
Rw0 IN IN__p1 2.5
Rw1 IN__p1 IN__p2 1.2
Rw2 IN IN__p3 30
Rw3 OUT OUT__p1 0.5
Rw4 OUT__p1 OUT__p2 0.8
Rw5 OUT OUT__p3 4
Rw6 OUT OUT__p4 0.1
Rw7 x1_g1 x1_g1__a1 6
Rw8 x1_g1 x1_g1__a2 9
Rw9 x1_x x1_x__b1 11
Rw10 x1_s4 x1_s4__c1 3
Rw11 GND GND__p1 0.2
Rw12 GND GND__p2 0.3
Cw0 x1_g1 GND 2.1e-15
.ends
