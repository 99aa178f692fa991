* pair.spice with its transistors in the other order
.subckt dut vdd vss a b
XP1 mid b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XN1 mid a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
