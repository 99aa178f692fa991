* small.spice with a capacitance that is no number
.subckt cdac VDD VSS TOPP
X0 TOPP bp1 cap_cmim l=1.15u w=1.15u
C0 bp1 TOPP 1.5e-15
C1 bp1 VSS 2.1e-15x
.ends cdac
