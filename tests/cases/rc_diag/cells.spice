* a made-up extracted netlist with wiring resistors, for the tests of benches/study/rc_diag.py
.subckt sar_core VDD VSS TOPP
R0 TOPP__1 TOPP__2 12.5
R1 TOPP__2 topp__3 3
R2 TOPP__3 VCM__1 7
R3 BP9__1 BP9__a_1 40
R4 BPD__1 BPD__2 2
R5 BN9__1 VSS__1 5
X0 TOPP__1 BP9__1 cap_cmim w=1.15u l=1.15u
.ends sar_core
