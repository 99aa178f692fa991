* res_pair_ptap stand-in: A 5940 Ohm, B 6060 Ohm
.subckt res_pair_ptap A1 A2 B1 B2 VSS
R1 A1 A2 5940
R2 B1 B2 6060
.ends res_pair_ptap
