* one NMOS instance of two fingers
.subckt dut d g s vss
XM1 d g s vss sg13_lv_nmos w=2u l=0.2u ng=2
.ends dut
