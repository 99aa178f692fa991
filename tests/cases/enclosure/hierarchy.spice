* a netlist that calls its own subcircuit, so it is not flat
.subckt unit d g s vss
XM1 d g s vss sg13_lv_nmos w=1u l=0.2u
.ends unit
.subckt dut d g s vss
X1 d g s vss unit
.ends dut
