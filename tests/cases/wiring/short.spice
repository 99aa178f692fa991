* a capacitor line without its value
.subckt cdac VDD VSS TOPP
X0 TOPP bp1 cap_cmim l=1.15u w=1.15u
C0 bp1 TOPP 1.5e-15
C1 bp1 VSS
.ends cdac
