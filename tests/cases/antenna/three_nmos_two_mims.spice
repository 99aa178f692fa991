* one NMOS finger more than the layout draws, as three fingers of one device
XM1 d g s vss sg13_lv_nmos w=3u l=0.2u ng=3
XC1 top bot cap_cmim w=1.15u l=1.15u m=2
