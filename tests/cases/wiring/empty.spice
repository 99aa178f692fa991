* capacitor lines outside any subcircuit
X0 TOPP bp1 cap_cmim l=1.15u w=1.15u
C0 bp1 TOPP 1.5e-15
