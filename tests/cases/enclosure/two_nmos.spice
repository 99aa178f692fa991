* two NMOS fingers, one of them thick-oxide and written over two lines
.subckt dut d1 d2 g s vss
XM1 d1 g s vss sg13_lv_nmos w=1u l=0.2u
XM2 d2 g s vss sg13_hv_nmos
+ w=1u l=0.45u
.ends dut
