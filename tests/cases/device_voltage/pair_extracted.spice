* pair.spice as an extraction writes it, with area and perimeter parameters and parasitic capacitors
.subckt dut VDD VSS A B
X0 mid A VSS VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X1 mid B VDD VDD sg13_lv_pmos ad=0.68p pd=4.68u
+ as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
C0 mid VSS 1.3f
C1 A VSS 0.21f
.ends
