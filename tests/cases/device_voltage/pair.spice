* two transistors on one inner node, as our schematics write them
.subckt dut vdd vss a b
XN1 mid a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XP1 mid b vdd vdd sg13_lv_pmos w=2u
+ l=0.13u ng=1 m=1
C1 mid vss 1.3f
XC1 mid b cap_cmim w=5u l=5u m=1
.ends
