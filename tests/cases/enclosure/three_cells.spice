* one netlist of three cells, as a command bench of several cells gets it
.subckt closed_ptap d g s vss
XM1 d g s vss sg13_lv_nmos w=1u l=0.2u
.ends closed_ptap
.subckt gap_ptap d g s vss
XM1 d g s vss sg13_lv_nmos w=1u l=0.2u
.ends gap_ptap
.subckt ptap_around_pmos d g s vdd
XM1 d g s vdd sg13_lv_pmos w=1u l=0.2u
.ends ptap_around_pmos
