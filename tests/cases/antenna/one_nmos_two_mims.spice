* one NMOS finger fewer than the layout draws
XM1 d g s vss sg13_lv_nmos w=1u l=0.2u
XC1 top bot cap_cmim w=1.15u l=1.15u m=2
