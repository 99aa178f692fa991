* the transistor one level down, in a subcircuit of the DUT
.subckt dut vdd vss a b
Xleft mid a vss half
R1 b vss 1k
.ends

.subckt half out in low
XN1 out in inner low sg13_lv_nmos w=1u l=0.13u ng=1 m=1
R1 inner low 1k
.ends
