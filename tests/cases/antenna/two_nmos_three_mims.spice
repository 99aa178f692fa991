* one cap_cmim unit more than the layout draws
XM1 d g s vss sg13_lv_nmos w=1u l=0.2u m=2
XC1 top bot cap_cmim w=1.15u l=1.15u m=2
XC2 top bot cap_cmim w=1.15u l=1.15u
