* two NMOS and two cap_cmim units, one line each as Magic extracts them
.subckt two_gates_two_mims g1 g2 top b1 b2 vss
X0 d1 g1 s1 vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.2u pre_layout=0
X1 d2 g2 s2 vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.2u pre_layout=0
X2 top b1 cap_cmim l=1.15u w=1.15u
X3 top b2 cap_cmim l=1.15u w=1.15u
.ends
