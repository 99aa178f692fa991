* a comparator, and no cdac
.subckt comparator INP INN OUT VDD VSS
XM1 OUT INP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
C0 OUT VSS 1.2f
.ends comparator
