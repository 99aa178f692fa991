* an NMOS line whose m is a word
.subckt dut d g s vss
XM1 d g s vss sg13_lv_nmos w=1u l=0.2u m=two
.ends dut
