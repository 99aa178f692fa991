* one NMOS instance of two in parallel
.subckt dut d g s vss
XM1 d g s vss sg13_lv_nmos w=1u l=0.2u m=2
.ends dut
