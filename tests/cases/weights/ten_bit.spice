* ten-bit cdac: cap_cmim units, a dummy ring, one driver and a little wiring
.subckt cdac VDD VSS D0 TOPP TOPN
XPCB9 TOPP BP9 cap_cmim w=1.15u l=1.15u m=512
XPCB8 TOPP BP8 cap_cmim w=1.15u l=1.15u m=256
XPCB7 TOPP BP7 cap_cmim w=1.15u l=1.15u m=128
XPCB6 TOPP BP6 cap_cmim w=1.15u l=1.15u m=64
XPCB5 TOPP BP5 cap_cmim w=1.15u l=1.15u m=32
XPCB4 TOPP BP4 cap_cmim w=1.15u l=1.15u m=16
XPCB3 TOPP BP3 cap_cmim w=1.15u l=1.15u m=8
XPCB2 TOPP BP2 cap_cmim w=1.15u l=1.15u m=4
XPCB1 TOPP BP1 cap_cmim w=1.15u l=1.15u m=2
XPCB0 TOPP BP0 cap_cmim w=1.15u l=1.15u m=1
XPCBD TOPP BPD cap_cmim w=1.15u l=1.15u m=1
XPCRING VSS VSS cap_cmim w=1.15u l=1.15u m=132
XNCB9 TOPN BN9 cap_cmim w=1.15u l=1.15u m=512
XNCB8 TOPN BN8 cap_cmim w=1.15u l=1.15u m=256
XNCB7 TOPN BN7 cap_cmim w=1.15u l=1.15u m=128
XNCB6 TOPN BN6 cap_cmim w=1.15u l=1.15u m=64
XNCB5 TOPN BN5 cap_cmim w=1.15u l=1.15u m=32
XNCB4 TOPN BN4 cap_cmim w=1.15u l=1.15u m=16
XNCB3 TOPN BN3 cap_cmim w=1.15u l=1.15u m=8
XNCB2 TOPN BN2 cap_cmim w=1.15u l=1.15u m=4
XNCB1 TOPN BN1 cap_cmim w=1.15u l=1.15u m=2
XNCB0 TOPN BN0 cap_cmim w=1.15u l=1.15u m=1
XNCBD TOPN BND cap_cmim w=1.15u l=1.15u m=1
XNCRING VSS VSS cap_cmim w=1.15u l=1.15u m=132
XIDB0_N_F0 DB0 D0 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Cw0 TOPP BP9 2.1e-15
Cw1 TOPN BN9 1.9e-15
Cw2 TOPP VSS 8.4e-15
Cw3 TOPN VSS 8.1e-15
Cw4 TOPP TOPN 3.2e-16
Cw5 BP9 VSS 4.6e-14
.ends cdac
