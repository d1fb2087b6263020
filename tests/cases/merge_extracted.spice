* merge test cell, written in the form Magic extracts
.subckt merge_cell vdd gnd a b out
X0 out a gnd gnd sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=1u pre_layout=0
X1 gnd a out gnd sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=1u pre_layout=0
X2 out a gnd gnd sg13_lv_nmos ad=1.9p pd=10.38u
+ as=3.4p ps=20.68u w=10u l=1u pre_layout=0
X3 out a gnd gnd sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=1u pre_layout=0
X4 out b gnd gnd sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=1u pre_layout=0
X5 out a gnd gnd sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.5u pre_layout=0
X6 out a b gnd sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=1u pre_layout=0
X7 out a vdd vdd sg13_lv_pmos ad=2.85p pd=15.38u as=5.1p ps=30.68u w=15u l=1u pre_layout=0
X8 vdd a out vdd sg13_lv_pmos ad=2.85p pd=15.38u as=2.85p ps=15.38u w=15u l=1u pre_layout=0
X9 out vdd gnd rppd l=4u w=2u b=0
X10 out vdd gnd rppd l=4u w=2u b=0
X11 b a cap_cmim l=30u w=30u
Xq1 vdd a b gnd npn13g2 nx=2
Cw0 out gnd 1.5e-15
Cw1 out a 2.5e-16
Cw2 a gnd 7.1e-16
Cw3 out b 4e-17
Cw4 b gnd 3e-16
Rfloat0 net_1 0 1e15
.ends merge_cell
