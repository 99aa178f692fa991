* a cap_cmim line with one node
XM1 d g s vss sg13_lv_nmos w=1u l=0.2u m=2
XC1 top cap_cmim w=1.15u l=1.15u m=2
