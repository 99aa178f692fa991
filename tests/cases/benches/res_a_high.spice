* res_pair_ptap stand-in: A 6060 Ohm, B 5940 Ohm
.subckt res_pair_ptap A1 A2 B1 B2 VSS
R1 A1 A2 6060
R2 B1 B2 5940
.ends res_pair_ptap
