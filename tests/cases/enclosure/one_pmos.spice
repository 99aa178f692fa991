* one PMOS finger
.subckt dut d g s vdd
XM1 d g s vdd sg13_lv_pmos w=1u l=0.2u
.ends dut
