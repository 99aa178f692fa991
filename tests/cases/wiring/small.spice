* two bottom plates, their top plates and a switch, with parasitic capacitors in the forms extraction writes
.subckt cdac VDD VSS VIN TOPP TOPN
X0 TOPP bp1 cap_cmim l=1.15u w=1.15u
X1 TOPN bn1 cap_cmim l=1.15u w=1.15u
X2 bp1 ss VIN VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X3 bn1 ss VIN VSS sg13_lv_nmos ad=0.34p pd=2.68u
+ as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X4 bp1 sb VIN VDD sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
C0 bp1 TOPP 1.5e-15
C1 topp BP1 1.5f
C2 VSS bp1 0.002p
C3 bp1 VDD 3e-18
C4 BN1 TOPN 0.25f
C5 bn1 vss
+ 4e-16
C6 TOPP TOPN 1f
C7 TOPP VSS 2.5f
C8 bp1 bn1 0.1f
.ends cdac
