* res_pair_ptap stand-in: A 6000 Ohm and B missing
.subckt res_pair_ptap A1 A2 B1 B2 VSS
R1 A1 A2 6000
.ends res_pair_ptap
