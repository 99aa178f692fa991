* an NMOS line without its bulk node
.subckt dut d g s vss
XM1 d g s sg13_lv_nmos w=1u l=0.2u
.ends dut
