* cdac with its drivers only
.subckt cdac VDD VSS D0 BP0
XIDB0_N_F0 BP0 D0 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XIDB0_P_F0 BP0 D0 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
.ends cdac
