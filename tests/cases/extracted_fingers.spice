* ==============================================================================
* extracted_fingers.spice  Small netlist in the form Magic extracts
* ==============================================================================

* posy_small, extracted by Magic
.subckt posy_small vdd vss in out bias
X0 out in tail vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.3u pre_layout=0
X1 tail in out vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.3u pre_layout=0
X2 out in tail vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.3u pre_layout=0
X3 out in tail vss sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.3u pre_layout=0
X4 out bias vdd vdd sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X5 vss vss vss vss sg13_lv_nmos ad=3.4p pd=20.68u as=0 ps=0 w=10u l=2u pre_layout=0
X6 out out cap_cmim l=9.2u w=9.2u
X7 out tail cap_cmim l=9.2u w=9.2u
X8 out tail cap_cmim l=9.2u w=9.2u
X9 in net_4_1_20_5 vss rhigh l=10.14u w=1u b=0
X10 net_4_1_20_5 tail vss rhigh l=10.14u w=1u b=0
Cw0 in out 2.5e-16
Cw1 out in 1.5e-16
Cw2 out vss 3.04133e-14
Cw3 tail tail 1e-17
Cw4 net_9_9_30_1 vss 3.1e-15
Rfloat0 net_9_9_30_1 0 1e15
.ends posy_small
