* one NMOS finger on its gate wire
XM1 d g s vss sg13_lv_nmos w=1u l=0.2u
